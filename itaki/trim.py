"""Trim search: step every V_B code in one ngspice run and keep the code with the least reading."""

import argparse
import cmath
import math
import numbers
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
SERIES_LINE = re.compile(rf"trim_([a-z]+)_(\d+) = ({NUMBER})")
KEPT_LINE = re.compile(rf"trim_kept = ({NUMBER})")
BEGIN = "trim_search_begin"
END = "trim_search_end"
EXCHANGE_PARTS = ("firstreal", "firstimag", "secondreal", "secondimag")
MAGNITUDE = re.compile(r"\s*mag\((.+)\)\s*")

# ngspice reports most failures on a line of its own and still exits 0
FAILURE = re.compile(
    r"^[ \t]*error\b|simulation\(s\) aborted|^[ \t]*doanalyses:|warning from checkvalid|\bfatal\b",
    re.IGNORECASE | re.MULTILINE,
)


class TrimError(Exception):
    pass


class Lead(NamedTuple):
    source: str
    magnitude: float
    phase: float


class SearchResult(NamedTuple):
    readings: list
    code: int
    output: str
    open_end: int
    parts: dict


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


def open_end(readings):
    """1 when the kept code is 0 or 15 and the readings still fall over the last two steps toward it.

    The null then lies beyond that end of the range. A flat or rising step
    next to the end, or any kept code from 1 to 14, gives 0.
    """
    code = select_code(readings)
    if code == 0:
        return int(readings[2] > readings[1] > readings[0])
    if code == CODES - 1:
        return int(readings[CODES - 3] > readings[CODES - 2] > readings[CODES - 1])
    return 0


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


def average_exchanged(first, second):
    """Mean of the complex readings taken before and after the drive leads are exchanged.

    The differential part of the drive changes sign between the two readings
    and the filter's own CM-to-DM part does not, so the mean holds only the latter.
    """
    for name, value in (("first", first), ("second", second)):
        if isinstance(value, bool) or not isinstance(value, numbers.Complex):
            raise TrimError(f"{name} reading {value!r} is not a number")
        if not cmath.isfinite(value):
            raise TrimError(f"{name} reading {value} is not finite")
    return (complex(first) + complex(second)) / 2


def parse_series(text, labels=()):
    """Per-code values from the block that the search deck writes.

    Returns the readings under "reading" and one list for each extra label.
    A reading may parse as nan or below zero and is refused by select_code
    later, but an extra value must be finite here.
    """
    names = ("reading", *labels)
    lines = [line.strip() for line in text.splitlines()]
    if lines.count(BEGIN) != 1 or lines.count(END) != 1:
        raise TrimError("reading block markers missing or repeated")
    start, stop = lines.index(BEGIN), lines.index(END)
    if stop < start:
        raise TrimError("reading block ends before it begins")

    values = {name: {} for name in names}
    for line in lines[start + 1:stop]:
        match = SERIES_LINE.fullmatch(line)
        if not match or match.group(1) not in values:
            raise TrimError(f"unparsed line in the reading block: {line!r}")
        name, code, value = match.group(1), int(match.group(2)), float(match.group(3))
        if code >= CODES:
            raise TrimError(f"code {code} out of range")
        if code in values[name]:
            raise TrimError(f"code {code} read twice ({name})")
        if name != "reading" and not math.isfinite(value):
            raise TrimError(f"code {code}: {name} {value} is not finite")
        values[name][code] = value

    for name, series in values.items():
        missing = [code for code in range(CODES) if code not in series]
        if missing:
            raise TrimError(f"no {name} for code {', '.join(map(str, missing))}")
    return {name: [series[code] for code in range(CODES)] for name, series in values.items()}


def parse_readings(text):
    """Readings for codes 0 to 15 from a block that holds nothing else."""
    return parse_series(text)["reading"]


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


def _check_extras(extras):
    extras = dict(extras or {})
    for label, expression in extras.items():
        if not isinstance(label, str) or not re.fullmatch(r"[a-z]+", label) or label == "reading":
            raise TrimError(f"extra label {label!r} must be lower-case letters other than 'reading'")
        if not isinstance(expression, str) or not expression.strip() or "\n" in expression:
            raise TrimError(f"the expression for {label} must be one non-empty line")
    return extras


def _check_positive(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise TrimError(f"{what} {value!r} is not a number")
    if not (math.isfinite(value) and value > 0):
        raise TrimError(f"{what} {value} must be finite and above zero")


def _check_leads(leads):
    leads = [Lead(*lead) for lead in leads]
    if len(leads) != 2:
        raise TrimError(f"{len(leads)} drive leads, 2 expected")
    for lead in leads:
        _check_name(lead.source, "lead source")
        _check_positive(lead.magnitude, f"{lead.source} magnitude")
        if isinstance(lead.phase, bool) or not isinstance(lead.phase, (int, float)) \
                or not math.isfinite(lead.phase):
            raise TrimError(f"{lead.source} phase {lead.phase!r} is not a finite number")
    if leads[0].source.lower() == leads[1].source.lower():
        raise TrimError(f"both leads are driven by {leads[0].source}")
    return leads


def _signal(reading_expr):
    """The complex expression inside a reading of the form mag(...)."""
    match = MAGNITUDE.fullmatch(reading_expr)
    depth = 0
    for character in match.group(1) if match else "":
        depth += {"(": 1, ")": -1}.get(character, 0)
        if depth < 0:
            break
    if not match or depth != 0:
        raise TrimError(f"the reading {reading_expr!r} is not mag() of one expression, "
                        "which the lead exchange needs")
    return match.group(1)


def _lead_lines(leads, exchanged=False):
    settings = [(lead.magnitude, lead.phase) for lead in leads]
    if exchanged:
        settings.reverse()
    lines = []
    for lead, (magnitude, phase) in zip(leads, settings):
        lines += [f"alter {lead.source} acmag={magnitude:.12g}",
                  f"alter {lead.source} acphase={phase:.12g}"]
    return lines


def _exchanged_reading(code, freq, signal, leads, readings_file):
    """Control lines for one code's reading taken twice, the second time with the leads exchanged."""
    first, second = f"trim_first_{code}", f"trim_second_{code}"
    first_plot = f"{{$trim_first_plot_{code}}}.{first}"
    lines = _lead_lines(leads) + [
        f"ac lin 1 {freq:.9g} {freq:.9g}",
        f"let {first} = {signal}",
        f'set trim_first_plot_{code} = "$curplot"',
    ]
    lines += _lead_lines(leads, exchanged=True) + [
        f"ac lin 1 {freq:.9g} {freq:.9g}",
        f"let {second} = {signal}",
        f"let trim_reading_{code} = mag(({first_plot} + {second}) / 2)",
        f"print trim_reading_{code} >> {readings_file}",
    ]
    parts = {"firstreal": f"real({first_plot})", "firstimag": f"imag({first_plot})",
             "secondreal": f"real({second})", "secondimag": f"imag({second})"}
    for label in EXCHANGE_PARTS:
        lines += [f"let trim_{label}_{code} = {parts[label]}",
                  f"print trim_{label}_{code} >> {readings_file}"]
    return lines


def _code_levels(trim_sources, vdd, code):
    return [f"alter {source} dc={vdd if (code >> bit) & 1 else 0}"
            for bit, source in enumerate(trim_sources)]


def build_search_deck(dut_deck, trim_sources, vdd, freq, reading_expr, after=(),
                      readings_file=READINGS_FILE, extras=None, leads=None, exchange=False):
    """The DUT deck with a control block that steps every code and applies the least one again.

    dut_deck has no control block of its own, and trim_sources names the
    voltage sources of trim bits 0 to 3. A bit is high at vdd and low at 0 V.
    Each code is followed by a single-frequency AC analysis at freq, and the
    reading is reading_expr evaluated on it. Each entry of extras (label to
    expression) is evaluated on the same analysis and written beside the
    reading. The lines in after run once the kept code is applied again, so a
    bench can measure at that code in the same run.

    leads holds two Lead settings (source, AC magnitude, phase in degrees),
    applied with alter before the codes are stepped. With exchange, each code
    is read twice, the second time with the two settings exchanged between the
    sources, and the reading is the magnitude of the mean of the two complex
    values inside reading_expr, which must then be mag() of one expression.
    The readings file then holds the real and imaginary parts of both, and the
    leads are set back to the first order before the lines in after.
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
    extras = _check_extras(extras)
    if leads is not None:
        leads = _check_leads(leads)
    if exchange:
        if leads is None:
            raise TrimError("the lead exchange needs the two drive leads")
        if extras:
            raise TrimError("extra expressions are not read with the lead exchange")
        signal = _signal(reading_expr)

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

    if leads is not None and not exchange:
        control += _lead_lines(leads)

    # step every code
    for code in range(CODES):
        control += _code_levels(trim_sources, vdd, code)
        if exchange:
            control += _exchanged_reading(code, freq, signal, leads, readings_file)
            control.append(f'set trim_plot_{code} = "$curplot"')
            continue
        control += [
            f"ac lin 1 {freq:.9g} {freq:.9g}",
            f"let trim_reading_{code} = {reading_expr}",
            f"print trim_reading_{code} >> {readings_file}",
        ]
        for label, expression in extras.items():
            control += [f"let trim_{label}_{code} = {expression}",
                        f"print trim_{label}_{code} >> {readings_file}"]
        control.append(f'set trim_plot_{code} = "$curplot"')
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
    if exchange:
        control += _lead_lines(leads)

    control += after
    control += [".endc", ".end"]
    return "\n".join(body + [""] + control) + "\n"


def run_search(deck_text, workdir, trim_sources, vdd, freq, reading_expr, after=(),
               ngspice="ngspice", extras=None, leads=None, exchange=False):
    """Run the search in workdir and return the readings, the kept code and ngspice's output.

    The result also holds the open-end figure of the readings and, under
    parts, the 16 values of each extra expression. With exchange (see
    build_search_deck), each reading is the magnitude of average_exchanged
    over the two complex readings, whose parts are under parts, and it must
    agree with the one that ngspice chose the code by.

    Raises TrimError when ngspice fails, reports an error, or leaves readings
    that are missing or garbled. The output holds stdout and stderr, where the
    lines in after print their own results.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    deck = build_search_deck(deck_text, trim_sources, vdd, freq, reading_expr, after,
                             extras=extras, leads=leads, exchange=exchange)
    labels = EXCHANGE_PARTS if exchange else tuple(_check_extras(extras))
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
    series = parse_series(text, labels)
    readings = series.pop("reading")
    if exchange:
        readings = exchanged_readings(readings, series)
    code = select_code(readings)
    if parse_kept_code(text) != code:
        raise TrimError(f"ngspice applied code {parse_kept_code(text)}, the search keeps {code}")
    return SearchResult(readings, code, output, open_end(readings), series)


def exchanged_readings(simulated, parts):
    """Readings from both lead orders' complex parts, checked against the ones ngspice kept its code by."""
    if len(simulated) != CODES:
        raise TrimError(f"{len(simulated)} readings, {CODES} expected")
    for label in EXCHANGE_PARTS:
        if len(parts.get(label, ())) != CODES:
            raise TrimError(f"no {label} part for every code")
    readings = []
    for code in range(CODES):
        values = [parts[label][code] for label in EXCHANGE_PARTS]
        if any(isinstance(value, bool) or not isinstance(value, (int, float)) for value in values):
            raise TrimError(f"code {code}: a part of the two readings is not a number")
        first, second = complex(*values[:2]), complex(*values[2:])
        reading = abs(average_exchanged(first, second))
        if not math.isclose(reading, simulated[code], rel_tol=1e-9):
            raise TrimError(f"code {code}: ngspice read {simulated[code]:.6g} from the two lead "
                            f"orders, their parts give {reading:.6g}")
        readings.append(reading)
    return readings


def main(argv=None):
    root = Path(__file__).resolve().parent.parent
    parser = argparse.ArgumentParser(description="Trim search on the whole filter.")
    parser.add_argument("--netlist", nargs="+", required=True,
                        help="SPICE files with the cells (and the parents, if they are in them)")
    parser.add_argument("--ftone", type=float, default=30e6)
    parser.add_argument("--corner", help="kit model section (default tt)")
    parser.add_argument("--temp", type=float, help="default 27")
    parser.add_argument("--vdd", type=float, help="default 1.8")
    parser.add_argument("--vcm", type=float, help="default 0.55")
    parser.add_argument("--rsrc", type=float, help="default 50")
    parser.add_argument("--workdir", default=str(root / "build" / "trim"))
    args = parser.parse_args(argv)

    try:
        includes = [Path(name).resolve() for name in args.netlist]
        missing = [str(path) for path in includes if not path.is_file()]
        if missing:
            raise TrimError(f"missing netlist {', '.join(missing)}")
        includes += filter_bench.parents_missing_from(includes, root)

        # A recorded mismatch sample brings its own models, seed, temperature and supply.
        carried = filter_bench.carried_settings(includes)
        given = {name: getattr(args, name) for name in ("corner", "temp", "vdd", "vcm", "rsrc")}
        if carried:
            clashes = [f"--{name}" for name, value in given.items() if value is not None]
            if clashes:
                raise TrimError(f"the netlist sets its own corner, so {', '.join(clashes)} "
                                "cannot be given")
            settings, header = carried, ""
            where = f"corner, seed and models of {', '.join(args.netlist)}"
        else:
            defaults = {"corner": "tt", "temp": 27.0, "vdd": 1.8, "vcm": 0.55, "rsrc": 50.0}
            settings = {name: defaults[name] if value is None else value
                        for name, value in given.items()}
            header = filter_bench.kit_header(settings["corner"])
            where = f"corner {settings['corner']}"
        deck = filter_bench.testbench(header, includes, vdd=settings["vdd"], vcm=settings["vcm"],
                                      rsrc=settings["rsrc"], temp=settings["temp"])

        # ngspice draws another mismatch sample from the same seed under other
        # .spiceinit lines, so the search folder always gets ours.
        workdir = Path(args.workdir)
        workdir.mkdir(parents=True, exist_ok=True)
        (workdir / ".spiceinit").write_text(SPICEINIT)

        start = time.monotonic()
        result = run_search(deck, workdir, filter_bench.TRIM_SOURCES, settings["vdd"],
                            args.ftone, filter_bench.READING)
        seconds = time.monotonic() - start
    except (TrimError, filter_bench.BenchError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    print(f"CM-to-DM gain at {args.ftone:g} Hz, {where}, {settings['temp']:g} C, "
          f"vdd {settings['vdd']:g} V")
    print("code  gain        dB")
    for code, value in enumerate(result.readings):
        level = 20 * math.log10(value) if value > 0 else float("-inf")
        mark = "  kept" if code == result.code else ""
        print(f"{code:4d}  {value:.4e}  {level:7.2f}{mark}")
    print(f"kept code {result.code}, open_end = {result.open_end} ({seconds:.1f} s, {workdir})")
    if result.open_end:
        print(f"The readings still fall toward code {result.code}, so the null lies outside "
              "the trim range.")
    return 0


if __name__ == "__main__":
    sys.exit(main())
