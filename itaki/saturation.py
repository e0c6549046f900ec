"""Saturation margins of the OTAs' pair, tail, CMFB tail and folding devices, from ngspice's `show` tables."""

import math
import os
import re
import sys
from pathlib import Path

# Each pattern must match inside one of the four OTAs (xg1 to xg4).
GROUPS = {
    "pair": re.compile(r"\.xg\d+\.xp[ab]\d+(?=[.:]|$)"),
    "tail": re.compile(r"\.xg\d+\.xtl\d+(?=[.:]|$)"),
    "cmfb_tail": re.compile(r"\.xg\d+\.xcm\.xt[ab](?=[.:]|$)"),
    # folding sinks, CMFB-steered sinks, NMOS cascodes, PMOS sources and cascodes
    "folding": re.compile(r"\.xg\d+\.x(sf|sc|nc|tp|cp)[pn]\d+(?=[.:]|$)"),
}

# the operating points that filter_ac writes, by trim code
TABLES = {8: "devices.txt", 0: "devices_code0.txt", 15: "devices_code15.txt"}

QUANTITIES = ("vds", "vdsat")

# model family, e.g. "BSIM4v5: Berkeley Short Channel IGFET Model-4"
HEADING = re.compile(r"^\s*\w+: .*\bmodel\b", re.IGNORECASE)


# On the extracted core the devices are numbered (xg1.x15), so each is placed in its group by the nets
# of its drain, gate and source in the extracted subckt ota: (gate or None, one of the two channel ends).
EXTRACTED = {
    "pair": [({"inp", "inn"}, {"cs"})],
    "tail": [({"bt"}, {"cs"})],
    "cmfb_tail": [(None, {"vdd", "xcm_ta"}), (None, {"vdd", "xcm_tb"})],
    "folding": [(None, {"fp", "vss"}), (None, {"fn", "vss"}), (None, {"outp", "fp"}), (None, {"outn", "fn"}),
                (None, {"tp", "vdd"}), (None, {"tn", "vdd"}), (None, {"outp", "tp"}), (None, {"outn", "tn"})],
}
CELL_FILE = "cells.spice"
EXTRACTED_NAME = re.compile(r"\.xg\d+\.(x\d+)$")


class SaturationError(Exception):
    pass


def extracted_groups(text):
    """Device name (x15) to group for the MOS devices of an extracted subckt ota.

    Returns an empty dict where subckt ota holds named devices (the schematic). Dummies, whose
    drain and source share a net, belong to no group.
    """
    lines = text.splitlines()
    starts = [i for i, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", "ota"]]
    if len(starts) != 1:
        raise SaturationError(f"{len(starts)} subckt ota in the cells, 1 expected")
    groups = {}
    numbered = False
    for line in lines[starts[0] + 1:]:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".ends":
            break
        if not re.fullmatch(r"[Xx]\d+", fields[0]) or len(fields) < 6 or "fet" not in fields[5]:
            continue
        numbered = True
        drain, gate, source = fields[1], fields[2], fields[3]
        if drain == source:
            continue
        for group, rules in EXTRACTED.items():
            if any((gates is None or gate in gates) and (ends == {drain, source} or ends <= {drain, source})
                   for gates, ends in rules):
                groups[fields[0].lower()] = group
                break
    return groups if numbered else {}


def read_show(text):
    """(name, {vds, vdsat}) of every device in the blocks that `show m : vds vdsat` prints.

    ngspice cuts every column to 21 characters, so m.xf.xcore.xg1.xcm.xta.msky130... and
    its xtb twin print the same device name. The model column starts with the instance
    path without the "m.", so we take the name from it, up to the colon, where it has one.
    """
    devices = []
    block = None

    def close(block):
        if block is None:
            return
        missing = [quantity for quantity in QUANTITIES if quantity not in block["values"]]
        if missing:
            raise SaturationError(f"{block['names'][0]}: no {', '.join(missing)}")
        for index, name in enumerate(block["names"]):
            values = {quantity: block["values"][quantity][index] for quantity in QUANTITIES}
            devices.append((name, values))

    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        key = fields[0]
        if key == "device":
            close(block)
            block = {"names": fields[1:], "values": {}}
            continue
        if HEADING.match(line) and key.lower() not in ("error:", "warning:", "note:"):
            continue
        if block is None or len(fields) != len(block["names"]) + 1:
            raise SaturationError(f"unparsed line: {line.strip()!r}")
        if key == "model":
            block["names"] = [
                model.split(":")[0] if ":" in model else name
                for name, model in zip(block["names"], fields[1:])
            ]
            continue
        if key not in QUANTITIES or key in block["values"]:
            raise SaturationError(f"unparsed line: {line.strip()!r}")
        numbers = []
        for name, text_value in zip(block["names"], fields[1:]):
            try:
                value = float(text_value)
            except ValueError:
                raise SaturationError(f"{name}: {key} {text_value!r} is no number") from None
            if not math.isfinite(value):
                raise SaturationError(f"{name}: {key} is {value}")
            numbers.append(value)
        block["values"][key] = numbers
    close(block)
    return devices


def group_of(name, extracted):
    match = EXTRACTED_NAME.search(name)
    if match and extracted:
        return extracted.get(match.group(1))
    for group, pattern in GROUPS.items():
        if pattern.search(name):
            return group
    return None


def group_margins(devices, extracted=None):
    """Group to a list of (|Vds| - Vdsat in volts, name); every group must hold a device."""
    groups = {group: [] for group in GROUPS}
    for name, values in devices:
        group = group_of(name, extracted or {})
        if group is not None:
            groups[group].append((abs(values["vds"]) - abs(values["vdsat"]), name))
    empty = [group for group, margins in groups.items() if not margins]
    if empty:
        raise SaturationError(f"no {', '.join(empty)} device in the table")
    return groups


def summarise(tables, extracted=None):
    """Per group over every code: least margin, its device and code, and the most devices
    out of saturation at any one code."""
    by_code = {code: group_margins(devices, extracted) for code, devices in tables.items()}
    summary = {}
    for group in GROUPS:
        counts = {code: len(groups[group]) for code, groups in by_code.items()}
        if len(set(counts.values())) != 1:
            raise SaturationError(f"{group}: device counts differ between codes {counts}")
        points = [(margin, code, name) for code, groups in by_code.items() for margin, name in groups[group]]
        margin, code, name = min(points)
        unsaturated = max(sum(1 for value, _ in groups[group] if value <= 0) for groups in by_code.values())
        summary[group] = {"margin": margin, "device": name, "code": code,
                          "unsaturated": unsaturated, "devices": next(iter(counts.values()))}
    return summary


def main(environ=None):
    environ = os.environ if environ is None else environ
    folder = environ.get("SIGNOFF_DIR")
    if not folder:
        print("saturation: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        tables = {code: read_show((Path(folder) / name).read_text()) for code, name in TABLES.items()}
        extracted = extracted_groups((Path(folder) / CELL_FILE).read_text())
        summary = summarise(tables, extracted)
    except (OSError, SaturationError) as error:
        print(f"saturation: {error}", file=sys.stderr)
        return 1

    for group, figures in summary.items():
        print(f"{group}_margin_mv = {1000 * figures['margin']:.1f}")
        print(f"{group}_unsaturated = {figures['unsaturated']}")
    print(f"unsaturated = {sum(figures['unsaturated'] for figures in summary.values())}")
    for group, figures in summary.items():
        print(f"{group}: {figures['devices']} devices, least margin in {figures['device']}"
              f" at code {figures['code']}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
