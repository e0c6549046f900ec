"""Trim search: step every V_B code in one ngspice run and keep the code with the least reading."""

import argparse
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path
from typing import NamedTuple

from itaki import filter_bench

CODES = 16
DEFAULT_CODE = 8
READINGS_FILE = "trim_readings.txt"
DECK_FILE = "trim_search.sp"
LOG_FILE = "trim_search.log"

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\nset num_threads=1\n"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?(?i:nan|inf)"
READING_LINE = re.compile(rf"trim_reading_(\d+) = ({NUMBER})")
KEPT_LINE = re.compile(rf"trim_kept = ({NUMBER})")
BEGIN = "trim_search_begin"
END = "trim_search_end"

# ngspice reports most failures on a line of its own and still exits 0
FAILURE = re.compile(
    r"^\s*error\b|simulation\(s\) aborted|^\s*doanalyses:|warning from checkvalid|\bfatal\b",
    re.IGNORECASE | re.MULTILINE,
)


class TrimError(Exception):
    pass


class SearchResult(NamedTuple):
    readings: list
    code: int
    output: str


def search_order():
    """Codes by distance from the default code, the higher one first on an equal distance.

    The least reading wins and the first code in this order wins a tie, so a
    tie goes to the code nearest 8, and between two codes equally far from 8
    (7 and 9, say) to the higher one. Higher codes carry less forward body
    bias, which keeps the wells further from the forward-bias limit.
    """
    order = [DEFAULT_CODE]
    for distance in range(1, CODES):
        for code in (DEFAULT_CODE + distance, DEFAULT_CODE - distance):
            if 0 <= code < CODES:
                order.append(code)
    return order


def select_code(readings):
    """Code with the least reading; every reading must be a finite number of at least zero."""
    if len(readings) != CODES:
        raise TrimError(f"{len(readings)} readings, {CODES} expected")
    for code, value in enumerate(readings):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise TrimError(f"code {code}: reading {value!r} is not a number")
        if not math.isfinite(value):
            raise TrimError(f"code {code}: reading {value} is not finite")
        if value < 0:
            raise TrimError(f"code {code}: reading {value} is negative")
    return min(search_order(), key=lambda code: readings[code])


def check_reapplied(readings, code, reading):
    """The reading taken again at the kept code must be that code's own.

    ngspice solves the operating point again after the code is re-applied, so
    the second reading can differ from the first by a part in a thousand. It
    must still lie within 1 % of the kept code's reading and nearer to it than
    to any other code's.
    """
    select_code(readings)
    if isinstance(reading, bool) or not isinstance(reading, (int, float)) or not math.isfinite(reading):
        raise TrimError(f"reading {reading!r} at the kept code is not a finite number")
    nearest = min(range(CODES), key=lambda other: (abs(readings[other] - reading), other != code))
    if nearest != code or not math.isclose(reading, readings[code], rel_tol=1e-2):
        raise TrimError(f"reading {reading:.6g} at code {code} is not that code's "
                        f"{readings[code]:.6g} (nearest: code {nearest})")


def parse_readings(text):
    """Readings for codes 0 to 15 from the block that the search deck writes."""
    lines = [line.strip() for line in text.splitlines()]
    if lines.count(BEGIN) != 1 or lines.count(END) != 1:
        raise TrimError("reading block markers missing or repeated")
    start, stop = lines.index(BEGIN), lines.index(END)
    if stop < start:
        raise TrimError("reading block ends before it begins")

    readings = {}
    for line in lines[start + 1:stop]:
        match = READING_LINE.fullmatch(line)
        if not match:
            raise TrimError(f"unparsed line in the reading block: {line!r}")
        code, value = int(match.group(1)), float(match.group(2))
        if code >= CODES:
            raise TrimError(f"code {code} out of range")
        if code in readings:
            raise TrimError(f"code {code} read twice")
        readings[code] = value

    missing = [code for code in range(CODES) if code not in readings]
    if missing:
        raise TrimError(f"no reading for code {', '.join(map(str, missing))}")
    return [readings[code] for code in range(CODES)]


def parse_kept_code(text):
    """Code that the simulator applied again after the search."""
    values = [KEPT_LINE.fullmatch(line.strip()) for line in text.splitlines()]
    values = [match for match in values if match]
    if len(values) != 1:
        raise TrimError(f"{len(values)} kept-code lines, 1 expected")
    value = float(values[0].group(1))
    if not (math.isfinite(value) and value == int(value) and 0 <= value < CODES):
        raise TrimError(f"kept code {value} is not a code")
    return int(value)


def _check_name(name, what):
    if not isinstance(name, str) or not re.fullmatch(r"[A-Za-z_][\w.]*", name):
        raise TrimError(f"{what} {name!r} is not a plain name")


def _check_positive(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise TrimError(f"{what} {value!r} is not a number")
    if not (math.isfinite(value) and value > 0):
        raise TrimError(f"{what} {value} must be finite and above zero")


def _code_levels(trim_sources, vdd, code):
    return [f"alter {source} dc={vdd if (code >> bit) & 1 else 0}"
            for bit, source in enumerate(trim_sources)]


def build_search_deck(dut_deck, trim_sources, vdd, freq, reading_expr, after=(),
                      readings_file=READINGS_FILE):
    """The DUT deck with a control block that steps every code and applies the least one again.

    dut_deck has no control block of its own, and trim_sources names the
    voltage sources of trim bits 0 to 3. A bit is high at vdd and low at 0 V.
    Each code is followed by a single-frequency AC analysis at freq, and the
    reading is reading_expr evaluated on it. The lines in after run once the
    kept code is applied again, so a bench can measure at that code in the
    same run.
    """
    trim_sources = list(trim_sources)
    if len(trim_sources) != 4:
        raise TrimError(f"{len(trim_sources)} trim sources, 4 expected")
    for source in trim_sources:
        _check_name(source, "trim source")
    _check_positive(vdd, "vdd")
    _check_positive(freq, "frequency")
    if not isinstance(reading_expr, str) or not reading_expr.strip() or "\n" in reading_expr:
        raise TrimError("the reading expression must be one non-empty line")
    after = [after] if isinstance(after, str) else list(after)
    if any(not isinstance(line, str) or "\n" in line for line in after):
        raise TrimError("every extra control line must be one line of text")
    _check_name(readings_file, "readings file")

    body = dut_deck.rstrip().splitlines()
    if any(line.strip().lower().startswith(".control") for line in body):
        raise TrimError("the DUT deck already has a control block")
    while body and body[-1].strip().lower() in (".end", ""):
        body.pop()

    control = [
        ".control",
        "set num_threads=1",
        "set numdgt=17",
        f"echo {BEGIN} > {readings_file}",
    ]

    # step every code
    for code in range(CODES):
        control += _code_levels(trim_sources, vdd, code)
        control += [
            f"ac lin 1 {freq:.9g} {freq:.9g}",
            f"let trim_reading_{code} = {reading_expr}",
            f"print trim_reading_{code} >> {readings_file}",
            f'set trim_plot_{code} = "$curplot"',
        ]
    control.append(f"echo {END} >> {readings_file}")

    # pick the least reading in the same order as select_code
    control.append("setplot new")
    control += [f"let trim_reading_{code} = {{$trim_plot_{code}}}.trim_reading_{code}"
                for code in range(CODES)]
    order = search_order()
    control += [f"let trim_least = trim_reading_{order[0]}", f"let trim_kept = {order[0]}"]
    for code in order[1:]:
        control += [
            f"if trim_reading_{code} < trim_least",
            f"  let trim_least = trim_reading_{code}",
            f"  let trim_kept = {code}",
            "end",
        ]
    control.append(f"print trim_kept >> {readings_file}")

    # apply the kept code again
    for code in range(CODES):
        control.append(f"if trim_kept = {code}")
        control += ["  " + line for line in _code_levels(trim_sources, vdd, code)]
        control.append("end")

    control += after
    control += [".endc", ".end"]
    return "\n".join(body + [""] + control) + "\n"


def run_search(deck_text, workdir, trim_sources, vdd, freq, reading_expr, after=(),
               ngspice="ngspice"):
    """Run the search in workdir and return the 16 readings, the kept code and ngspice's output.

    Raises TrimError when ngspice fails, reports an error, or leaves readings
    that are missing or garbled. The output holds stdout and stderr, where the
    lines in after print their own results.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    deck = build_search_deck(deck_text, trim_sources, vdd, freq, reading_expr, after)
    (workdir / DECK_FILE).write_text(deck)
    readings_path = workdir / READINGS_FILE
    readings_path.unlink(missing_ok=True)

    # One thread a run. An existing .spiceinit is left alone, because the
    # control block sets the thread count as well.
    spiceinit = workdir / ".spiceinit"
    if not spiceinit.exists():
        spiceinit.write_text(SPICEINIT)

    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run([ngspice, "-b", DECK_FILE], cwd=workdir, env=env,
                                capture_output=True, text=True)
    except OSError as error:
        raise TrimError(f"cannot run {ngspice}: {error}") from error
    output = result.stdout + result.stderr
    (workdir / LOG_FILE).write_text(output)

    failure = FAILURE.search(output)
    reported = f": {output[failure.start():].splitlines()[0].strip()}" if failure else ""
    if result.returncode != 0:
        raise TrimError(f"ngspice exited with {result.returncode}{reported} "
                        f"(see {workdir / LOG_FILE})")
    if failure:
        raise TrimError(f"ngspice reported an error{reported} (see {workdir / LOG_FILE})")
    if not readings_path.exists():
        raise TrimError(f"ngspice wrote no readings (see {workdir / LOG_FILE})")

    text = readings_path.read_text()
    readings = parse_readings(text)
    code = select_code(readings)
    if parse_kept_code(text) != code:
        raise TrimError(f"ngspice applied code {parse_kept_code(text)}, the search keeps {code}")
    return SearchResult(readings, code, output)


def main(argv=None):
    root = Path(__file__).resolve().parent.parent
    parser = argparse.ArgumentParser(description="Trim search on the whole filter.")
    parser.add_argument("--netlist", nargs="+", required=True,
                        help="SPICE files with the cells (and the parents, if they are in them)")
    parser.add_argument("--ftone", type=float, default=30e6)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=27.0)
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--vcm", type=float, default=0.55)
    parser.add_argument("--rsrc", type=float, default=50.0)
    parser.add_argument("--workdir", default=str(root / "build" / "trim"))
    args = parser.parse_args(argv)

    try:
        includes = [Path(name).resolve() for name in args.netlist]
        missing = [str(path) for path in includes if not path.is_file()]
        if missing:
            raise TrimError(f"missing netlist {', '.join(missing)}")
        includes += filter_bench.parents_missing_from(includes, root)
        header = filter_bench.kit_header(args.corner)
        deck = filter_bench.testbench(header, includes, vdd=args.vdd, vcm=args.vcm,
                                      rsrc=args.rsrc, temp=args.temp)
        start = time.monotonic()
        result = run_search(deck, args.workdir, filter_bench.TRIM_SOURCES, args.vdd,
                            args.ftone, filter_bench.READING)
        seconds = time.monotonic() - start
    except (TrimError, filter_bench.BenchError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    print(f"CM-to-DM gain at {args.ftone:g} Hz, corner {args.corner}, {args.temp:g} C, "
          f"vdd {args.vdd:g} V")
    print("code  gain        dB")
    for code, value in enumerate(result.readings):
        level = 20 * math.log10(value) if value > 0 else float("-inf")
        mark = "  kept" if code == result.code else ""
        print(f"{code:4d}  {value:.4e}  {level:7.2f}{mark}")
    print(f"kept code {result.code} ({seconds:.1f} s, {args.workdir})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
