"""Trim search: step every code in one ngspice run and keep the code with the least reading."""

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

# Readings under the floor are solver noise, not a null. The balanced schematic
# filter reads -320 to -343 dB at every code, and a search on that picks a code
# from the noise, so main() refuses anything 200 dB under the passband gain.
PASSBAND_GAIN = 1.0
FLOOR_DB = 200.0
FLOOR = PASSBAND_GAIN * 10 ** (-FLOOR_DB / 20)

STEPS = ("inphase", "vb")
STEP_NAMES = {"trim": "V_B", "inphase": "in-phase", "vb": "V_B"}

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\nset num_threads=1\n"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?(?i:nan|inf)"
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


class StepResult(NamedTuple):
    readings: list
    code: int
    open_end: int
    parts: dict


class TwoStepResult(NamedTuple):
    inphase: StepResult
    vb: StepResult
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


def check_floor(readings, floor):
    """Refuse readings under the simulator's numerical floor, because the least of them is noise."""
    _check_positive(floor, "floor")
    select_code(readings)
    under = [code for code, value in enumerate(readings) if value < floor]
    if len(under) == CODES:
        raise TrimError(f"every code read under the numerical floor of {floor:.3g} "
                        f"(largest {max(readings):.3g}), so the netlist has no imbalance to trim "
                        "and the readings are solver noise")
    if under:
        raise TrimError(f"code {', '.join(map(str, under))} read under the numerical floor of "
                        f"{floor:.3g} (least {min(readings):.3g}), so the readings are solver "
                        "noise and no code is kept")


def unmoved(readings, tolerance=1e-9):
    """True when no code moves the reading by more than tolerance of it, as when the knob is not in the netlist.

    The least of such readings is round-off, so the kept code is then no result.
    """
    select_code(readings)
    return max(readings) - min(readings) <= tolerance * max(readings)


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


def _check_step(step):
    if step not in STEP_NAMES:
        raise TrimError(f"step {step!r} is not one of {', '.join(STEP_NAMES)}")


def parse_series(text, labels=(), step="trim"):
    """Per-code values from the block that the search deck writes for one step.

    Returns the readings under "reading" and one list for each extra label.
    The one-step search writes its block as step "trim", the two-step search
    one block as "inphase" and one as "vb". A reading may parse as nan or
    below zero and is refused by select_code later, but an extra value must
    be finite here.
    """
    _check_step(step)
    names = ("reading", *labels)
    begin, end = f"{step}_search_begin", f"{step}_search_end"
    pattern = re.compile(rf"{step}_([a-z]+)_(\d+) = ({NUMBER})")
    lines = [line.strip() for line in text.splitlines()]
    if lines.count(begin) != 1 or lines.count(end) != 1:
        raise TrimError("reading block markers missing or repeated")
    start, stop = lines.index(begin), lines.index(end)
    if stop < start:
        raise TrimError("reading block ends before it begins")

    values = {name: {} for name in names}
    for line in lines[start + 1:stop]:
        match = pattern.fullmatch(line)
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


def parse_kept_code(text, step="trim"):
    """Code that the simulator applied again after the search (or after one step of it)."""
    _check_step(step)
    pattern = re.compile(rf"{step}_kept = ({NUMBER})")
    values = [pattern.fullmatch(line.strip()) for line in text.splitlines()]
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


def _check_sources(sources, what):
    sources = list(sources)
    if len(sources) != 4:
        raise TrimError(f"{len(sources)} {what} sources, 4 expected")
    for source in sources:
        _check_name(source, f"{what} source")
    return sources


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


def _check_options(reading_expr, after, readings_file, extras, leads, exchange):
    """Checked copies of the settings that both search decks share, and the signal for the exchange."""
    if not isinstance(reading_expr, str) or not reading_expr.strip() or "\n" in reading_expr:
        raise TrimError("the reading expression must be one non-empty line")
    after = [after] if isinstance(after, str) else list(after)
    if any(not isinstance(line, str) or "\n" in line for line in after):
        raise TrimError("every extra control line must be one line of text")
    _check_name(readings_file, "readings file")
    extras = _check_extras(extras)
    if leads is not None:
        leads = _check_leads(leads)
    signal = None
    if exchange:
        if leads is None:
            raise TrimError("the lead exchange needs the two drive leads")
        if extras:
            raise TrimError("extra expressions are not read with the lead exchange")
        signal = _signal(reading_expr)
    return after, extras, leads, signal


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


def _exchanged_reading(step, code, freq, signal, leads, readings_file):
    """Control lines for one code's reading taken twice, the second time with the leads exchanged."""
    first, second = f"{step}_first_{code}", f"{step}_second_{code}"
    first_plot = f"{{${step}_first_plot_{code}}}.{first}"
    lines = _lead_lines(leads) + [
        f"ac lin 1 {freq:.9g} {freq:.9g}",
        f"let {first} = {signal}",
        f'set {step}_first_plot_{code} = "$curplot"',
    ]
    lines += _lead_lines(leads, exchanged=True) + [
        f"ac lin 1 {freq:.9g} {freq:.9g}",
        f"let {second} = {signal}",
        f"let {step}_reading_{code} = mag(({first_plot} + {second}) / 2)",
        f"print {step}_reading_{code} >> {readings_file}",
    ]
    parts = {"firstreal": f"real({first_plot})", "firstimag": f"imag({first_plot})",
             "secondreal": f"real({second})", "secondimag": f"imag({second})"}
    for label in EXCHANGE_PARTS:
        lines += [f"let {step}_{label}_{code} = {parts[label]}",
                  f"print {step}_{label}_{code} >> {readings_file}"]
    return lines


def _code_levels(sources, vdd, code):
    return [f"alter {source} dc={vdd if (code >> bit) & 1 else 0}"
            for bit, source in enumerate(sources)]


def _sweep(step, sources, vdd, freq, reading_expr, extras, leads, signal, readings_file):
    """Control lines that read every code of one step and close its block of the readings file."""
    lines = []
    for code in range(CODES):
        lines += _code_levels(sources, vdd, code)
        if signal is not None:
            lines += _exchanged_reading(step, code, freq, signal, leads, readings_file)
        else:
            lines += [
                f"ac lin 1 {freq:.9g} {freq:.9g}",
                f"let {step}_reading_{code} = {reading_expr}",
                f"print {step}_reading_{code} >> {readings_file}",
            ]
            for label, expression in extras.items():
                lines += [f"let {step}_{label}_{code} = {expression}",
                          f"print {step}_{label}_{code} >> {readings_file}"]
        lines.append(f'set {step}_plot_{code} = "$curplot"')
    lines.append(f"echo {step}_search_end >> {readings_file}")
    return lines


def _keep_least(step, sources, vdd, readings_file):
    """Control lines that pick one step's least reading, print its code and apply that code."""
    # same order as select_code
    lines = ["setplot new"]
    lines += [f"let {step}_reading_{code} = {{${step}_plot_{code}}}.{step}_reading_{code}"
              for code in range(CODES)]
    order = search_order()
    lines += [f"let {step}_least = {step}_reading_{order[0]}", f"let {step}_kept = {order[0]}"]
    for code in order[1:]:
        lines += [
            f"if {step}_reading_{code} < {step}_least",
            f"  let {step}_least = {step}_reading_{code}",
            f"  let {step}_kept = {code}",
            "end",
        ]
    lines.append(f"print {step}_kept >> {readings_file}")

    # apply the kept code
    for code in range(CODES):
        lines.append(f"if {step}_kept = {code}")
        lines += ["  " + line for line in _code_levels(sources, vdd, code)]
        lines.append("end")
    return lines


def _dut_body(dut_deck):
    body = dut_deck.rstrip().splitlines()
    if any(line.strip().lower().startswith(".control") for line in body):
        raise TrimError("the DUT deck already has a control block")
    while body and body[-1].strip().lower() in (".end", ""):
        body.pop()
    return body


CONTROL_HEAD = (".control", "set num_threads=1", "set numdgt=17")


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
    trim_sources = _check_sources(trim_sources, "trim")
    _check_positive(vdd, "vdd")
    _check_positive(freq, "frequency")
    after, extras, leads, signal = _check_options(reading_expr, after, readings_file, extras,
                                                  leads, exchange)
    body = _dut_body(dut_deck)

    control = [*CONTROL_HEAD, f"echo trim_search_begin > {readings_file}"]
    if leads is not None and not exchange:
        control += _lead_lines(leads)
    control += _sweep("trim", trim_sources, vdd, freq, reading_expr, extras, leads, signal,
                      readings_file)
    control += _keep_least("trim", trim_sources, vdd, readings_file)
    if exchange:
        control += _lead_lines(leads)

    control += after
    control += [".endc", ".end"]
    return "\n".join(body + [""] + control) + "\n"


def build_two_step_deck(dut_deck, inphase_sources, vb_sources, vdd, f_inphase, f_vb, reading_expr,
                        after=(), readings_file=READINGS_FILE, extras=None, leads=None,
                        exchange=False):
    """The DUT deck with a control block that trims the in-phase code and then the V_B code.

    The 16 in-phase codes are read at f_inphase with the V_B code held at 8,
    and the least one is applied. The 16 V_B codes are then read at f_vb
    beside it, and the least one is applied before the lines in after. Both
    codes are picked and applied by ngspice's own if and let lines, so the
    whole trim is one run. Readings, extras, leads and the exchange work as
    in build_search_deck, on both steps. Each step writes its own block to
    the readings file, with names that begin with inphase_ or vb_.
    """
    inphase_sources = _check_sources(inphase_sources, "in-phase")
    vb_sources = _check_sources(vb_sources, "V_B")
    pins = {source.lower() for source in inphase_sources + vb_sources}
    if len(pins) != 8:
        raise TrimError("the in-phase and V_B bits need eight sources of their own")
    _check_positive(vdd, "vdd")
    _check_positive(f_inphase, "in-phase frequency")
    _check_positive(f_vb, "V_B frequency")
    after, extras, leads, signal = _check_options(reading_expr, after, readings_file, extras,
                                                  leads, exchange)
    if leads is not None and any(lead.source.lower() in pins for lead in leads):
        raise TrimError("a drive lead is also a trim pin source")
    body = _dut_body(dut_deck)

    control = list(CONTROL_HEAD)
    if leads is not None and not exchange:
        control += _lead_lines(leads)

    # in-phase code with V_B at code 8
    control += _code_levels(vb_sources, vdd, DEFAULT_CODE)
    control.append(f"echo inphase_search_begin > {readings_file}")
    control += _sweep("inphase", inphase_sources, vdd, f_inphase, reading_expr, extras, leads,
                      signal, readings_file)
    control += _keep_least("inphase", inphase_sources, vdd, readings_file)

    # V_B code beside the kept in-phase code
    control.append(f"echo vb_search_begin >> {readings_file}")
    control += _sweep("vb", vb_sources, vdd, f_vb, reading_expr, extras, leads, signal,
                      readings_file)
    control += _keep_least("vb", vb_sources, vdd, readings_file)
    if exchange:
        control += _lead_lines(leads)

    control += after
    control += [".endc", ".end"]
    return "\n".join(body + [""] + control) + "\n"


def _simulate(deck, workdir, ngspice):
    """Run ngspice on deck in workdir and return its output and the text of the readings file."""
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
    return output, readings_path.read_text()


def _read_step(text, step, labels, exchange, floor):
    """One step's readings and kept code, which must be the code that ngspice applied."""
    series = parse_series(text, labels, step)
    readings = series.pop("reading")
    if exchange:
        readings = exchanged_readings(readings, series)
    if floor is not None:
        check_floor(readings, floor)
    code = select_code(readings)
    applied = parse_kept_code(text, step)
    if applied != code:
        raise TrimError(f"ngspice applied code {applied}, the search keeps {code}")
    return StepResult(readings, code, open_end(readings), series)


def run_search(deck_text, workdir, trim_sources, vdd, freq, reading_expr, after=(),
               ngspice="ngspice", extras=None, leads=None, exchange=False, floor=None):
    """Run the search in workdir and return the readings, the kept code and ngspice's output.

    The result also holds the open-end figure of the readings and, under
    parts, the 16 values of each extra expression. With exchange (see
    build_search_deck), each reading is the magnitude of average_exchanged
    over the two complex readings, whose parts are under parts, and it must
    agree with the one that ngspice chose the code by. With floor, any
    reading under it is an error (see check_floor).

    Raises TrimError when ngspice fails, reports an error, or leaves readings
    that are missing or garbled. The output holds stdout and stderr, where the
    lines in after print their own results.
    """
    if floor is not None:
        _check_positive(floor, "floor")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    deck = build_search_deck(deck_text, trim_sources, vdd, freq, reading_expr, after,
                             extras=extras, leads=leads, exchange=exchange)
    labels = EXCHANGE_PARTS if exchange else tuple(_check_extras(extras))
    output, text = _simulate(deck, workdir, ngspice)
    step = _read_step(text, "trim", labels, exchange, floor)
    return SearchResult(step.readings, step.code, output, step.open_end, step.parts)


def run_two_step_search(deck_text, workdir, inphase_sources, vb_sources, vdd, f_inphase, f_vb,
                        reading_expr, after=(), ngspice="ngspice", extras=None, leads=None,
                        exchange=False, floor=None):
    """Run the two-step trim (see build_two_step_deck) in workdir, in one ngspice run.

    Returns the in-phase step, the V_B step and ngspice's output. Each step
    holds its readings, kept code, open-end figure and parts, read and
    checked as in run_search, and its kept code must be the one that ngspice
    applied. floor applies to the readings of both steps.
    """
    if floor is not None:
        _check_positive(floor, "floor")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    deck = build_two_step_deck(deck_text, inphase_sources, vb_sources, vdd, f_inphase, f_vb,
                               reading_expr, after, extras=extras, leads=leads, exchange=exchange)
    labels = EXCHANGE_PARTS if exchange else tuple(_check_extras(extras))
    output, text = _simulate(deck, workdir, ngspice)

    steps = {}
    for step in STEPS:
        try:
            steps[step] = _read_step(text, step, labels, exchange, floor)
        except TrimError as error:
            raise TrimError(f"{STEP_NAMES[step]} step: {error}") from None
    return TwoStepResult(steps["inphase"], steps["vb"], output)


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


def _db(value):
    return 20 * math.log10(value) if value > 0 else float("-inf")


def main(argv=None):
    root = Path(__file__).resolve().parent.parent
    parser = argparse.ArgumentParser(description="Two-step trim search on the whole filter.")
    parser.add_argument("--netlist", nargs="+", required=True,
                        help="SPICE files with the cells (and the parents, if they are in them)")
    parser.add_argument("--finphase", type=float, default=1e6, help="tone of the in-phase step")
    parser.add_argument("--ftone", type=float, default=30e6, help="tone of the V_B step")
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
        result = run_two_step_search(deck, workdir, filter_bench.INPHASE_SOURCES,
                                     filter_bench.TRIM_SOURCES, settings["vdd"], args.finphase,
                                     args.ftone, filter_bench.READING, floor=FLOOR)
        seconds = time.monotonic() - start
    except (TrimError, filter_bench.BenchError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    print(f"CM-to-DM gain, {where}, {settings['temp']:g} C, vdd {settings['vdd']:g} V")
    print(f"in-phase codes at {args.finphase:g} Hz with V_B code {DEFAULT_CODE}, "
          f"V_B codes at {args.ftone:g} Hz with in-phase code {result.inphase.code}")
    print("code  in-phase gain     dB    V_B gain          dB")
    for code in range(CODES):
        cells = []
        for step in (result.inphase, result.vb):
            value = step.readings[code]
            mark = "*" if code == step.code else " "
            cells.append(f"{value:.4e}  {_db(value):7.2f}{mark}")
        print(f"{code:4d}  " + "   ".join(cells))
    for name, step in (("in-phase", result.inphase), ("V_B", result.vb)):
        print(f"kept {name} code {step.code}, open_end = {step.open_end}")
        if unmoved(step.readings):
            print(f"The {name} readings agree to a part in 1e9, so this netlist has no {name} "
                  "knob and the kept code means nothing.")
        if step.open_end:
            print(f"The {name} readings still fall toward code {step.code}, so that null lies "
                  "outside the trim range.")
    print(f"({seconds:.1f} s, {workdir})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
