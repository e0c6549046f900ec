"""Counts printed by the trim-logic testbenches."""

import re

# 16 V_B codes by 16 in-phase codes with rst_n high and low, and
# the 8 code pins at 0, 1, x or z each with rst_n low
DECODER_VECTORS = 512
RESET_VECTORS = 65536

COUNT = re.compile(r"^\s*=\s*(\d+)\s*$")


class LogicError(Exception):
    pass


def counts(text, names, source):
    """Each named count exactly once, as 'name = N' with N a whole number."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        name = next((name for name in names if re.match(rf"{name}\b", words[0])), None)
        if name is None:
            continue
        match = COUNT.match(line.strip()[len(name):])
        if not match:
            raise LogicError(f"{source}: garbled line {line.strip()!r}")
        if name in found:
            raise LogicError(f"{source}: {name} is printed twice")
        found[name] = int(match.group(1))

    missing = [name for name in names if name not in found]
    if missing:
        raise LogicError(f"{source}: no {', '.join(missing)} line")
    return found


def checked_vectors(found, expected, source):
    if found["vectors"] != expected:
        raise LogicError(f"{source}: ran {found['vectors']} vectors, not {expected}")


def decoder_failures(text, source="decoder_tb"):
    """Wrong output bits of the Verilator testbench over its 512 vectors."""
    found = counts(text, ["vectors", "failures"], source)
    checked_vectors(found, DECODER_VECTORS, source)
    return found["failures"]


def reset_counts(text, source="reset_tb"):
    """Unknown and wrong output bits of one reset run, in that order."""
    found = counts(text, ["vectors", "unknowns", "wrong"], source)
    checked_vectors(found, RESET_VECTORS, source)
    return found["unknowns"], found["wrong"]


def figures(decoder, reset_runs):
    """The bench's figures: wrong known bits of every run and unknown bits of the reset runs."""
    if not reset_runs:
        raise LogicError("no reset run")
    unknowns = sum(unknown for unknown, _ in reset_runs.values())
    wrong = sum(wrong for _, wrong in reset_runs.values())
    return {"failures": decoder + wrong, "unknowns": unknowns}
