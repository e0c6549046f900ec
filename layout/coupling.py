"""Wiring capacitance of an extracted netlist, and how well the two halves of the pair match."""

import argparse
import math
import re
import sys
from collections import defaultdict
from pathlib import Path

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
            "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?(?:f)?", re.IGNORECASE)

# Mirror pairs whose difference must vanish in a symmetric drawing: gate, Cc plate and source to each drain
MIRROR_PAIRS = (
    (("inp", "fn"), ("inn", "fp")),
    (("inp", "fp"), ("inn", "fn")),
    (("cca", "fn"), ("ccb", "fp")),
    (("cca", "fp"), ("ccb", "fn")),
    (("cs", "fn"), ("cs", "fp")),
)
NETS = ("cs", "fn", "fp", "inp", "inn", "cca", "ccb")


class CouplingError(ValueError):
    pass


def spice_number(text):
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise CouplingError(f"{text!r} is not a SPICE number")
    value = float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)
    if not math.isfinite(value):
        raise CouplingError(f"{text!r} is not finite")
    return value


def read_capacitors(text):
    """Capacitor values in farads by net pair from a netlist's C lines; continuation lines are refused."""
    pairs = defaultdict(float)
    count = 0
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words or not words[0][0] in "cC":
            if words and words[0].startswith("+"):
                raise CouplingError(f"line {number}: continuation lines are not read")
            continue
        if len(words) < 4:
            raise CouplingError(f"line {number}: {line.strip()!r} is not a capacitor")
        first, second = words[1], words[2]
        value = spice_number(words[3])
        if value < 0:
            raise CouplingError(f"line {number}: negative capacitance {words[3]}")
        if first != second:
            pairs[frozenset((first, second))] += value
        count += 1
    if count == 0:
        raise CouplingError("no capacitor in the netlist")
    return dict(pairs)


def total(pairs, net):
    return sum(value for pair, value in pairs.items() if net in pair)


def between(pairs, first, second):
    return pairs.get(frozenset((first, second)), 0.0)


def mirror_differences(pairs):
    """Side A coupling minus its mirror on side B, in farads, for each pair in MIRROR_PAIRS."""
    known = set().union(*pairs)
    for net in NETS:
        if net not in known:
            raise CouplingError(f"net {net} has no capacitance in the netlist")
    return {f"{a[0]}-{a[1]} vs {b[0]}-{b[1]}": between(pairs, *a) - between(pairs, *b) for a, b in MIRROR_PAIRS}


def report(pairs):
    lines = [f"total_{net}_ff = {total(pairs, net) * 1e15:.4f}" for net in NETS]
    for pair in MIRROR_PAIRS:
        for first, second in pair:
            lines.append(f"c_{first}_{second}_ff = {between(pairs, first, second) * 1e15:.5f}")
    differences = mirror_differences(pairs)
    worst = max(differences.values(), key=abs)
    lines.append(f"mirror_difference_ff = {abs(worst) * 1e15:.5f}")
    for name, value in differences.items():
        lines.append(f"* {name}: {value * 1e15:+.5f} fF")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", default="build/extracted/ota.spice")
    parser.add_argument("--limit", type=float, default=0.02, help="largest mirror difference in fF")
    arguments = parser.parse_args()
    path = Path(arguments.netlist)
    if not path.is_file():
        raise SystemExit(f"coupling: {path} does not exist (run signoff extract first)")
    try:
        pairs = read_capacitors(path.read_text())
        lines = report(pairs)
    except CouplingError as error:
        raise SystemExit(f"coupling: {path}: {error}")
    print("\n".join(lines))
    worst = abs(max(mirror_differences(pairs).values(), key=abs)) * 1e15
    if worst > arguments.limit:
        print(f"coupling: mirror difference {worst:.5f} fF over {arguments.limit} fF", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
