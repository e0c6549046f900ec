"""vb against the tap of its code, as a share of the local step of the string."""

import argparse
import math
import os
import re
import sys
from pathlib import Path
from typing import NamedTuple

CODES = 16
TAPS_FILE = "vb_taps.txt"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?(?i:nan|inf)"
TAPS_LINE = re.compile(rf"(vb|tap|below|above)_code(\d+) = ({NUMBER})")

# the tap each name of a taps file stands for, relative to the code
NEIGHBOURS = {"below": -1, "tap": 0, "above": 1}


class TapError(Exception):
    pass


class TapReading(NamedTuple):
    code: int
    vb: float
    tap: float
    step: float
    fraction: float


def _voltage(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise TapError(f"{what} {value!r} is not a finite voltage")
    return float(value)


def step_fraction(vb, taps, code):
    """|vb - tap of code| over the tap step on the side where vb lies.

    taps maps a tap index to its voltage, or is the list of all 16. Both
    neighbours of the code must be there, or the one neighbour at the ends of
    the string, and every tap given must lie above the one below it. vb
    between tap k and tap k + 1 is judged against tap(k + 1) - tap(k).
    """
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < CODES:
        raise TapError(f"{code!r} is not a trim code")
    taps = dict(enumerate(taps)) if isinstance(taps, (list, tuple)) else dict(taps)
    if any(isinstance(index, bool) or not isinstance(index, int) or not 0 <= index < CODES
           for index in taps):
        raise TapError(f"tap indices {sorted(taps, key=str)} are not all codes")
    taps = {index: _voltage(value, f"tap {index}") for index, value in taps.items()}
    vb = _voltage(vb, "vb")

    needed = [index for index in (code - 1, code, code + 1) if 0 <= index < CODES]
    missing = [index for index in needed if index not in taps]
    if missing:
        raise TapError(f"code {code}: no tap {', '.join(map(str, missing))}")
    for index in sorted(taps):
        if index + 1 in taps and not taps[index + 1] > taps[index]:
            raise TapError(f"tap {index + 1} ({taps[index + 1]:.6g} V) is not above "
                           f"tap {index} ({taps[index]:.6g} V)")

    # toward vb, or toward the one neighbour at an end
    upward = (vb >= taps[code] and code < CODES - 1) or code == 0
    step = taps[code + 1] - taps[code] if upward else taps[code] - taps[code - 1]
    return TapReading(code, vb, taps[code], step, abs(vb - taps[code]) / step)


def parse_taps(text):
    """vb, tap, below and above for each code from a taps file, by code.

    Every line must be a figure of that form or a comment starting with '*',
    and each figure must appear exactly once.
    """
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        match = TAPS_LINE.fullmatch(line)
        if not match:
            raise TapError(f"line {number}: unparsed {line!r}")
        name, code, value = match.group(1), int(match.group(2)), float(match.group(3))
        if code >= CODES:
            raise TapError(f"line {number}: code {code} out of range")
        entry = values.setdefault(code, {})
        if name in entry:
            raise TapError(f"{name}_code{code} appears twice")
        entry[name] = value

    readings = {}
    for code, entry in sorted(values.items()):
        if "vb" not in entry:
            raise TapError(f"no vb_code{code}")
        taps = {code + NEIGHBOURS[name]: value for name, value in entry.items() if name != "vb"}
        readings[code] = step_fraction(entry["vb"], taps, code)
    return readings


def worst(readings):
    """The reading with the largest fraction; the lower code wins a tie."""
    readings = list(readings)
    if not readings:
        raise TapError("no code was read")
    return max(readings, key=lambda reading: (reading.fraction, -reading.code))


def parse_codes(text):
    """'12' or '0-15' as a list of codes."""
    match = re.fullmatch(r"(\d+)(?:-(\d+))?", text.strip())
    if not match:
        raise TapError(f"codes {text!r} are neither N nor N-M")
    first, last = int(match.group(1)), int(match.group(match.lastindex))
    if not 0 <= first <= last < CODES:
        raise TapError(f"codes {text!r} are not within 0 to {CODES - 1}")
    return list(range(first, last + 1))


def main(argv=None, environ=None):
    environ = os.environ if environ is None else environ
    parser = argparse.ArgumentParser(description="vb against its tap, from a deck's taps file.")
    parser.add_argument("--codes", required=True, help="the codes the deck read: N or N-M")
    args = parser.parse_args(argv)

    try:
        codes = parse_codes(args.codes)
        folder = environ.get("SIGNOFF_DIR")
        if not folder:
            raise TapError("SIGNOFF_DIR is not set")
        path = Path(folder) / TAPS_FILE
        if not path.is_file():
            raise TapError(f"missing {path}")
        readings = parse_taps(path.read_text())
        if sorted(readings) != codes:
            raise TapError(f"{path} holds codes {sorted(readings)}, {codes} expected")
        largest = worst(readings.values())
    except TapError as error:
        print(f"vb_tap: {error}", file=sys.stderr)
        return 1

    for reading in readings.values():
        print(f"code {reading.code:2d}: vb {reading.vb:.5f} V, tap {reading.tap:.5f} V, "
              f"step {1e3 * reading.step:.2f} mV, {reading.fraction:.3f} of it", file=sys.stderr)
    print(f"vb_tap_step = {largest.fraction:.4f}")
    print(f"vb_tap_mv = {1e3 * abs(largest.vb - largest.tap):.3f}")
    print(f"tap_step_mv = {1e3 * largest.step:.3f}")
    print(f"vb_tap_code = {largest.code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
