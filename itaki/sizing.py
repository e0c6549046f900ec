"""Transconductance and capacitor sizes of the filter for a given cut-off frequency."""

import argparse
import math
import sys
import tomllib
from pathlib import Path

DEVICE_DATA = Path(__file__).resolve().parent / "device_data.toml"
DEVICE_KEYS = ("eta", "cgs_ff", "cgb_ff", "cgd_ff", "cs_ff", "cc_drawn_ff", "output_junction_ff",
               "cmfb_sense_ff", "wire_ff")

# Node capacitances per side. The noise budget asked for 6 and 12 pF at least; both are 5.8 % above
# that, so that f-3dB sits in the middle of its window over temperature and supply with the bias's gm
# (doc/attempts/f3db_supply.md, attempt 5). A smaller gm would have needed less OTA current, and the
# null follows the OTA's current.
C1 = 6.35e-12
C2 = 12.7e-12
LOAD = 0.5e-12

FEMTO = 1e-15


class SizingError(Exception):
    pass


def load_device_data(path=DEVICE_DATA):
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"cannot read {path}: {error}") from error
    missing = [key for key in DEVICE_KEYS if key not in data]
    unknown = [key for key in data if key not in DEVICE_KEYS]
    if missing or unknown:
        raise SizingError(f"{path}: missing {missing}, unknown {unknown}")
    for key in DEVICE_KEYS:
        value = data[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise SizingError(f"{path}: {key} = {value!r} is not a number")
        if not math.isfinite(value) or value < 0:
            raise SizingError(f"{path}: {key} = {value} must be finite and not negative")
    if data["eta"] <= 0:
        raise SizingError(f"{path}: eta must be above zero")
    return {key: float(data[key]) for key in DEVICE_KEYS}


def parse_frequency(text):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise SizingError(f"cut-off frequency {text!r} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise SizingError(f"cut-off frequency {text!r} must be finite and above zero")
    return value


def size(fc, device):
    """G, Cc and the drawn capacitors C1 and C2 per side, in S and F."""
    fc = parse_frequency(fc)
    g = 2 * math.pi * fc * math.sqrt(C1 * C2)

    # Cc from the null condition C_s = eta C_i with C_i = 2 (Cgs + Cc)
    cc = device["cs_ff"] * FEMTO / (2 * device["eta"]) - device["cgs_ff"] * FEMTO
    if cc <= 0:
        raise SizingError(f"Cc = {cc / FEMTO:.1f} fF, so Cgs alone overshoots the null")

    # The loads take the drawn Cc, which the OTA trim runs set. The equation
    # above is first order and leaves out the gate-body and junction terms.
    drawn_cc = device["cc_drawn_ff"] * FEMTO if device["cc_drawn_ff"] > 0 else cc
    gate = drawn_cc + (device["cgs_ff"] + device["cgb_ff"] + device["cgd_ff"]) * FEMTO
    output = device["output_junction_ff"] * FEMTO
    sense = device["cmfb_sense_ff"] * FEMTO
    wire = device["wire_ff"] * FEMTO

    # node 1: G2 and G3 inputs, G1, G2 and G4 outputs with their CMFB
    # node 2: G4 input, G3 output with its CMFB, and the macro's load
    loads = {
        "C1": {"OTA inputs": 2 * gate, "OTA outputs": 3 * output, "CMFB sense gates": 3 * sense,
               "wiring": wire},
        "C2": {"OTA inputs": gate, "OTA outputs": output, "CMFB sense gates": sense,
               "wiring": wire, "output load": LOAD},
    }
    drawn = {}
    for name, total in (("C1", C1), ("C2", C2)):
        drawn[name] = total - sum(loads[name].values())
        if drawn[name] <= 0:
            raise SizingError(f"{name}: the loads alone exceed {total / 1e-12:g} pF")
    return {"G": g, "Cc": cc, "Cc_drawn": drawn_cc, "C1": C1, "C2": C2, "loads": loads, "drawn": drawn}


def report(fc, sizes):
    lines = [
        f"fc  {fc / 1e6:.4g} MHz",
        f"G   {sizes['G'] / 1e-6:.2f} uS per OTA",
        f"C1  {sizes['C1'] / 1e-12:.3f} pF per side on node 1",
        f"C2  {sizes['C2'] / 1e-12:.3f} pF per side on node 2",
        f"Cc  {sizes['Cc'] / FEMTO:.1f} fF per gate from the null condition",
        f"Cc  {sizes['Cc_drawn'] / FEMTO:.1f} fF per gate as drawn",
    ]
    for name in ("C1", "C2"):
        lines.append(f"{name} drawn {sizes['drawn'][name] / 1e-12:.4f} pF per side")
        for what, value in sizes["loads"][name].items():
            lines.append(f"      less {value / FEMTO:6.1f} fF of {what}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--fc", required=True, help="cut-off frequency in Hz")
    parser.add_argument("--device-data", default=str(DEVICE_DATA))
    args = parser.parse_args(argv)
    try:
        fc = parse_frequency(args.fc)
        sizes = size(fc, load_device_data(args.device_data))
    except SizingError as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    print(report(fc, sizes))
    return 0


if __name__ == "__main__":
    sys.exit(main())
