"""Saturation margin of the OTAs' folding devices, from ngspice's `show` table."""

import math
import os
import re
import sys
from pathlib import Path

# folding sinks, CMFB-steered sinks, NMOS cascodes, PMOS sources and cascodes
FOLDING = re.compile(r"\.x(sf|sc|nc|tp|cp)[pn]\d+\.")
QUANTITIES = ("vds", "vdsat")


class SaturationError(Exception):
    pass


def read_show(text):
    """Device name to {vds, vdsat} from the blocks that `show m : vds vdsat` prints."""
    devices = {}
    names = None
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "device":
            names = fields[1:]
            continue
        if fields[0] in QUANTITIES:
            if names is None or len(fields) != len(names) + 1:
                raise SaturationError(f"unparsed line: {line.strip()!r}")
            for name, text_value in zip(names, fields[1:]):
                try:
                    value = float(text_value)
                except ValueError:
                    raise SaturationError(f"{name}: {fields[0]} {text_value!r} is no number") from None
                if not math.isfinite(value):
                    raise SaturationError(f"{name}: {fields[0]} is {value}")
                devices.setdefault(name, {})[fields[0]] = value
    for name, values in devices.items():
        missing = [quantity for quantity in QUANTITIES if quantity not in values]
        if missing:
            raise SaturationError(f"{name}: no {', '.join(missing)}")
    return devices


def folding_margins(devices):
    """|Vds| - Vdsat in volts for every folding device."""
    margins = {name: abs(values["vds"]) - abs(values["vdsat"])
               for name, values in devices.items() if FOLDING.search(name)}
    if not margins:
        raise SaturationError("no folding device in the table")
    return margins


def main(environ=None):
    environ = os.environ if environ is None else environ
    folder = environ.get("SIGNOFF_DIR")
    if not folder:
        print("saturation: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    path = Path(folder) / "devices.txt"
    try:
        margins = folding_margins(read_show(path.read_text()))
    except (OSError, SaturationError) as error:
        print(f"saturation: {error}", file=sys.stderr)
        return 1
    worst = min(margins, key=lambda name: (margins[name], name))
    print(f"folding_devices = {len(margins)}")
    print(f"folding_unsaturated = {sum(1 for value in margins.values() if value <= 0)}")
    print(f"folding_margin_mv = {1000 * margins[worst]:.1f}")
    print(f"worst folding device: {worst}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
