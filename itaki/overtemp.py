"""Rejection over temperature and supply after one trim, from the model bench's transistor figures."""

import argparse
import math
import re
import sys
from pathlib import Path

CODES = 16
KINDS = {"width": ("p", "n"), "offset": ("plus", "minus")}
FIGURE = re.compile(r"^(rej_transistor_([a-z]+)_code(\d+)|null_code_transistor_([a-z]+)) = (\S+)\s*$")
POINT = re.compile(r"_temp_(-?\d+(?:\.\d+)?)_vdd_(\d+(?:\.\d+)?)$")


class OvertempError(ValueError):
    pass


def read_run(text, where):
    """Rejection at every code and the kept code of each case, from one model bench log."""
    cases = {case for names in KINDS.values() for case in names}
    rejection = {case: [None] * CODES for case in cases}
    kept = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        value = match.group(5)
        if match.group(2):
            case, code = match.group(2), int(match.group(3))
            if case not in cases or code >= CODES:
                raise OvertempError(f"{where}: unexpected figure {line.strip()!r}")
            try:
                number = float(value)
            except ValueError:
                raise OvertempError(f"{where}: {line.strip()!r} is not a number") from None
            if not math.isfinite(number):
                raise OvertempError(f"{where}: {line.strip()!r} is not finite")
            if rejection[case][code] is not None:
                raise OvertempError(f"{where}: {case} code {code} given twice")
            rejection[case][code] = number
        else:
            case = match.group(4)
            if case in cases:
                if not value.isdigit() or int(value) >= CODES:
                    raise OvertempError(f"{where}: {line.strip()!r} is not a trim code")
                kept[case] = int(value)
    for case in sorted(cases):
        missing = [code for code, number in enumerate(rejection[case]) if number is None]
        if missing:
            raise OvertempError(f"{where}: no rejection of {case} at codes {missing}")
        if case not in kept:
            raise OvertempError(f"{where}: no kept code of {case}")
    return {"rejection": rejection, "kept": kept}


def point_of(folder):
    """Temperature and supply from a run folder named CORNER_temp_T_vdd_V."""
    match = POINT.search(Path(folder).name)
    if match is None:
        raise OvertempError(f"{folder}: the folder's name gives no temperature and supply")
    return float(match.group(1)), float(match.group(2))


def once_trimmed(runs, trim_point):
    """Worse case of each kind at every point: rejection at the code kept at trim_point, and at the point's own code.

    runs maps (temp, vdd) to read_run's result. Returns rows sorted by temperature, then supply.
    """
    if trim_point not in runs:
        raise OvertempError(f"no run at {trim_point[0]:g} C, {trim_point[1]:g} V, where the part is trimmed")
    trimmed = runs[trim_point]["kept"]
    rows = []
    for point in sorted(runs):
        run = runs[point]
        row = {"temp": point[0], "vdd": point[1]}
        for kind, cases in KINDS.items():
            row[kind] = {
                "once": min(run["rejection"][case][trimmed[case]] for case in cases),
                "search": min(run["rejection"][case][run["kept"][case]] for case in cases),
                "codes": tuple(run["kept"][case] for case in cases),
            }
        rows.append(row)
    return rows


def markdown(rows, trim_point, corner):
    lines = [f"| {corner} | Width, trimmed at {trim_point[0]:g} C and {trim_point[1]:g} V | Width, searched here "
             f"(codes) | Threshold, trimmed at {trim_point[0]:g} C and {trim_point[1]:g} V | Threshold, searched here (codes) |",
             "|---|---|---|---|---|"]
    for row in rows:
        cells = [f"{row['temp']:g} C, {row['vdd']:g} V"]
        for kind in KINDS:
            values = row[kind]
            cells += [f"{values['once']:.1f} dB", f"{values['search']:.1f} dB ({', '.join(map(str, values['codes']))})"]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m itaki.overtemp", description=__doc__)
    parser.add_argument("folders", nargs="+", type=Path, help="model bench run folders, CORNER_temp_T_vdd_V")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--trim-temp", type=float, default=27.0)
    parser.add_argument("--trim-vdd", type=float, default=1.8)
    arguments = parser.parse_args(argv)
    try:
        runs = {}
        for folder in arguments.folders:
            point = point_of(folder)
            if point in runs:
                raise OvertempError(f"two runs at {point[0]:g} C, {point[1]:g} V")
            log = folder / "command.log"
            try:
                text = log.read_text()
            except OSError as error:
                raise OvertempError(f"cannot read {log}: {error}") from None
            runs[point] = read_run(text, log)
        trim_point = (arguments.trim_temp, arguments.trim_vdd)
        print(markdown(once_trimmed(runs, trim_point), trim_point, arguments.corner))
    except OvertempError as error:
        print(f"overtemp: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
