"""The in-phase knob at one OTA's common source, in place on the extracted core, over both codes."""

import argparse
import json
import math
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from itaki import filter_bench, ota_bench  # noqa: E402
from itaki.filter_bench import BenchError  # noqa: E402
from itaki.model_blocks import DUT, SOURCE, BlockError, find_parts, gate_offset  # noqa: E402
from itaki.trim import DEFAULT_CODE, select_code  # noqa: E402
from model.rejection import ModelError, dm_transconductance, read_parameters, sign_change, with_rc  # noqa: E402
from itaki.netlist import CELL, NetlistError, imbalance, rescale, split_statements  # noqa: E402

CODES = 16
FREQUENCIES = (1e6, 3e6, 10e6, 30e6, 100e6)
KNOB_CELL = "inphase"
KNOB_PROBE = "vknobprobe"
KNOB_NODE = "cs_knob"
TAIL_GATE = "bt_tail"
CODE_PINS = tuple(f"kip{bit}" for bit in range(4)) + tuple(f"kipn{bit}" for bit in range(4))
CODE_SOURCES = tuple(f"v{pin}" for pin in CODE_PINS)
POINT = re.compile(r"^point\s+(\d+)\s+(\d+)\s+(\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
RESULT_FILE = "knob_points.txt"
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\nset num_threads=1\n"


class KnobError(Exception):
    pass


def with_knob(text, short_rc=False, cc_scale=1.0, bt_cap=0.0, bt_res=0.0):
    """Copy of the netlist with the knob on the common source of subckt ota, behind a 0 V probe.

    The knob's code pins become new ports of ota, so the testbench sets the code. With short_rc,
    each Cc's series resistor is replaced by a short, which puts Cc's plate on its gate. cc_scale
    scales each Cc's area, and bt_cap adds an ideal capacitor from the tail's gate bt to vdd,
    which holds that node still across the band (a check of R5.5, not a design). bt_res puts a
    resistor between the tail's diode and the tail fingers' gates, whose own capacitance then
    sets a pole far below the band.
    """
    try:
        parts = find_parts(text)
    except BlockError as error:
        raise KnobError(str(error)) from None
    lines = text.splitlines(keepends=True)
    statements = split_statements(lines)
    header = None
    inside = False
    for statement in statements:
        directive = statement.name.lower()
        if directive == ".subckt" and len(statement.tokens) > 1:
            inside = statement.tokens[1].lower() == CELL
            if inside:
                if header is not None:
                    raise KnobError(f"subckt {CELL} is defined twice")
                header = statement
        elif directive == ".ends":
            inside = False
    if header is None:
        raise KnobError(f"no subckt {CELL}")
    ports = [token.lower() for token in header.tokens[2:]]
    if any(pin in ports for pin in CODE_PINS + (KNOB_NODE,)):
        raise KnobError(f"subckt {CELL} already has the knob's pins")

    first = header.lines[0]
    tokens = " ".join(lines[index].strip().lstrip("+").strip() for index in header.lines)
    for index in header.lines:
        lines[index] = ""
    knob = [
        f"{tokens} {' '.join(CODE_PINS)}",
        f"{KNOB_PROBE} {SOURCE} {KNOB_NODE} 0",
        f"xknob vdd vss {KNOB_NODE} vb vcm ib {' '.join(CODE_PINS)} {KNOB_CELL}",
    ]
    if bt_cap:
        knob.append(f"cbthold bt vdd {bt_cap:.6g}")
    if bt_res:
        knob.append(f"rbthold bt {TAIL_GATE} {bt_res:.6g}")
        for statement in parts["tail"]:
            if statement.nodes[1] != "bt":
                raise KnobError(f"{statement.name}: a tail finger whose gate is not on bt")
            index = statement.lines[0]
            tokens = lines[index].split()
            tokens[2] = TAIL_GATE
            lines[index] = " ".join(tokens) + "\n"
            for extra in statement.lines[1:]:
                lines[extra] = ""
    lines[first] = "\n".join(knob) + "\n"

    if short_rc:
        for side, resistor in parts["resistors"].items():
            index = resistor.lines[0]
            lines[index] = f"vrcshort{side} {resistor.nodes[0]} {resistor.nodes[1]} 0\n"
            for extra in resistor.lines[1:]:
                lines[extra] = ""
    if cc_scale != 1.0:
        if cc_scale <= 0:
            raise KnobError("the Cc scale must be above zero")
        for side, (mim, _, _) in parts["mim"].items():
            index = mim.lines[0]
            tokens = []
            for token in lines[index].split():
                key, _, value = token.partition("=")
                if key.lower() in ("w", "l") and value:
                    token = f"{key}={rescale(value, math.sqrt(cc_scale))}"
                tokens.append(token)
            lines[index] = " ".join(tokens) + "\n"
    return "".join(lines)


def testbench(header, includes, vdd, vcm, rsrc, temp, offset=0.0):
    """The OTA trim testbench with the knob's code pins on sources of their own."""
    deck = ota_bench.testbench(header, includes, vdd, vcm, rsrc, temp)
    instance = re.compile(rf"^({DUT} .* ota)$", re.M)
    deck, count = instance.subn(lambda match: match.group(1)[:-len(" ota")] + " " + " ".join(CODE_PINS) + " ota", deck)
    if count != 1:
        raise KnobError(f"the testbench has {count} OTA instances, 1 expected")
    sources = ["", "* in-phase code of the knob"] + [f"{source} {pin} 0 0" for source, pin in zip(CODE_SOURCES, CODE_PINS)]
    body = deck.rstrip().splitlines()
    if body[-1].strip().lower() != ".end":
        raise KnobError("the testbench does not end with .end")
    deck = "\n".join(body[:-1] + sources + [".end"]) + "\n"
    if offset:
        deck = gate_offset(deck, offset)
    return deck


def code_lines(code, vdd):
    """alter lines for the knob's code and its complement."""
    lines = []
    for bit in range(4):
        high = (code >> bit) & 1
        lines.append(f"alter {CODE_SOURCES[bit]} dc={vdd if high else 0}")
        lines.append(f"alter {CODE_SOURCES[4 + bit]} dc={0 if high else vdd}")
    return lines


def control(vdd, frequencies=FREQUENCIES, inphase_codes=range(CODES), vb_codes=range(CODES)):
    """Every pair of codes at every frequency: the CM-to-DM current and the knob's admittance."""
    lines = [".control", "set num_threads=1", "set numdgt=12", f"echo knob_begin > {RESULT_FILE}"]
    cm = "i(vop)-i(von)"
    knob = f"i(v.{DUT}.{KNOB_PROBE}) / v({DUT}.{SOURCE})"
    for inphase in inphase_codes:
        lines += code_lines(inphase, vdd)
        for vb in vb_codes:
            lines += filter_bench.code_lines(vb, vdd)
            for index, frequency in enumerate(frequencies):
                lines += [
                    f"ac lin 1 {frequency:.9g} {frequency:.9g}",
                    f"let cmre = real({cm})", f"let cmim = imag({cm})",
                    f"let kre = real({knob})", f"let kim = imag({knob})",
                    f'echo "point {inphase} {vb} {index} $&cmre $&cmim $&kre $&kim" >> {RESULT_FILE}',
                    "destroy all",
                ]
    lines += [f"echo knob_end >> {RESULT_FILE}", ".endc"]
    return lines


DC_CODES = (0, 8, 15)
DC_POINT = re.compile(r"^dc\s+(\d+)\s+(\d+)\s+(\S+)\s+(\S+)\s*$")
DC_FILE = "knob_dc.txt"


def dc_control(vdd, codes=DC_CODES):
    """The knob's net DC current out of the common source and the bench's supply current, at the
    end codes and code 8 of both trims."""
    lines = [".control", "set num_threads=1", "set numdgt=12", f"echo knob_begin > {DC_FILE}"]
    for inphase in codes:
        lines += code_lines(inphase, vdd)
        for vb in codes:
            lines += filter_bench.code_lines(vb, vdd)
            lines += ["op", f"let knobdc = i(v.{DUT}.{KNOB_PROBE})", "let supply = 0 - i(vvdd)",
                      f'echo "dc {inphase} {vb} $&knobdc $&supply" >> {DC_FILE}', "destroy all"]
    lines += [f"echo knob_end >> {DC_FILE}", ".endc"]
    return lines


def parse_dc(text, codes=DC_CODES):
    """The DC file as {(inphase, vb): (knob current, supply current)}; every pair of codes once."""
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines or lines[0].strip() != "knob_begin" or lines[-1].strip() != "knob_end":
        raise KnobError("the DC file is not whole")
    currents = {}
    for line in lines[1:-1]:
        match = DC_POINT.match(line)
        if not match:
            raise KnobError(f"unparsed line {line!r}")
        key = (int(match.group(1)), int(match.group(2)))
        try:
            values = (float(match.group(3)), float(match.group(4)))
        except ValueError:
            raise KnobError(f"unparsed line {line!r}") from None
        if not all(math.isfinite(value) for value in values) or key in currents:
            raise KnobError(f"bad or repeated line {line!r}")
        currents[key] = values
    if set(currents) != {(i, v) for i in codes for v in codes}:
        raise KnobError("the DC file does not hold every pair of codes")
    return currents


def parse_points(text, frequencies=FREQUENCIES, inphase_codes=range(CODES), vb_codes=range(CODES)):
    """The points file as {(inphase, vb, frequency index): (cm, knob admittance)}; every point once."""
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines or lines[0].strip() != "knob_begin" or lines[-1].strip() != "knob_end":
        raise KnobError("the points file is not whole")
    points = {}
    for line in lines[1:-1]:
        match = POINT.match(line)
        if not match:
            raise KnobError(f"unparsed line {line!r}")
        key = tuple(int(value) for value in match.group(1, 2, 3))
        try:
            values = [float(value) for value in match.group(4, 5, 6, 7)]
        except ValueError:
            raise KnobError(f"unparsed line {line!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise KnobError(f"a value is not finite in {line!r}")
        if key in points:
            raise KnobError(f"point {key} appears twice")
        points[key] = (complex(values[0], values[1]), complex(values[2], values[3]))
    wanted = {(i, v, f) for i in inphase_codes for v in vb_codes for f in range(len(frequencies))}
    if set(points) != wanted:
        missing = sorted(wanted - set(points))
        extra = sorted(set(points) - wanted)
        raise KnobError(f"{len(missing)} points missing, {len(extra)} not asked for")
    return points


def run(deck, workdir, ngspice="ngspice", result_file=RESULT_FILE):
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(SPICEINIT)
    (workdir / "knob.sp").write_text(deck)
    result = workdir / result_file
    if result.exists():
        result.unlink()
    try:
        done = subprocess.run([ngspice, "-b", "knob.sp"], cwd=workdir, capture_output=True, text=True)
    except OSError as error:
        raise KnobError(f"cannot run {ngspice}: {error}") from None
    (workdir / "knob.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise KnobError(f"ngspice exited with {done.returncode} (see {workdir / 'knob.log'})")
    if not result.exists():
        raise KnobError(f"ngspice wrote no {result_file} (see {workdir / 'knob.log'})")
    return result.read_text()


def table(points, frequencies=FREQUENCIES):
    """JSON-ready lists indexed [inphase][vb][frequency]: CM-to-DM parts and the knob's g and c."""
    data = {"frequencies": list(frequencies)}
    for name in ("cm_re", "cm_im", "g", "c"):
        data[name] = [[[None] * len(frequencies) for _ in range(CODES)] for _ in range(CODES)]
    for (inphase, vb, index), (cm, knob) in points.items():
        omega = 2 * math.pi * frequencies[index]
        data["cm_re"][inphase][vb][index] = cm.real
        data["cm_im"][inphase][vb][index] = cm.imag
        data["g"][inphase][vb][index] = knob.real
        data["c"][inphase][vb][index] = knob.imag / omega
    return data


def _reading(grid, inphase, vb, index):
    return complex(grid["cm_re"][inphase][vb][index], grid["cm_im"][inphase][vb][index])


def _index(grid, frequency):
    matches = [index for index, value in enumerate(grid["frequencies"]) if math.isclose(value, frequency, rel_tol=1e-9)]
    if not matches:
        raise KnobError(f"the grid has no {frequency:g} Hz")
    return matches[0]


def two_step(grid, f_inphase=1e6, f_vb=30e6):
    """The trim search's two steps on the grid: the in-phase code at f_inphase with V_B at code 8,
    then the V_B code at f_vb beside it, each the least magnitude with the search's tie rule."""
    first, second = _index(grid, f_inphase), _index(grid, f_vb)
    inphase = select_code([abs(_reading(grid, code, DEFAULT_CODE, first)) for code in range(CODES)])
    vb = select_code([abs(_reading(grid, inphase, code, second)) for code in range(CODES)])
    return inphase, vb


def report(grid, pairs, codes=None):
    """Figures of one grid: the two-step codes, the rejection at every frequency there, the
    quadrature sign change of the V_B code against the in-phase code, and, for a part whose own null
    falls half a step off the kept in-phase code, the rejection at 1 MHz and the depth under
    in-phase code 0. The DM transconductance comes from the model's pairs.
    With codes (in-phase, V_B), the figures are read at those codes instead, as for a part trimmed
    at another temperature or supply; the grid's own two-step codes are still given."""
    searched = two_step(grid)
    if codes is None:
        codes = searched
    inphase, vb = codes
    if not (0 <= inphase < CODES and 0 <= vb < CODES):
        raise KnobError(f"codes {inphase}, {vb} are outside 0 to {CODES - 1}")
    first, second = _index(grid, 1e6), _index(grid, 30e6)
    rejection = {}
    for index, frequency in enumerate(grid["frequencies"]):
        dm = abs(dm_transconductance(pairs[vb], frequency))
        rejection[frequency] = 20 * math.log10(dm / abs(_reading(grid, inphase, vb, index)))
    crossings = [sign_change([_reading(grid, code, v, second).imag for v in range(CODES)]) for code in range(CODES)]
    kept = _reading(grid, inphase, vb, first)
    steps = [abs(_reading(grid, neighbour, vb, first) - kept) for neighbour in (inphase - 1, inphase + 1)
             if 0 <= neighbour < CODES]
    residual = math.hypot(abs(kept), max(steps) / 2)
    depth = 20 * math.log10(abs(_reading(grid, 0, vb, first)) / residual)
    half_step = 20 * math.log10(abs(dm_transconductance(pairs[vb], grid["frequencies"][first])) / residual)
    return {"inphase": inphase, "vb": vb, "searched": searched, "rejection": rejection, "crossings": crossings,
            "half_step_depth": depth, "half_step_rejection": half_step}


def corner_settings(arguments):
    """vdd and temp from the corner, unless both are given; a value given beside a corner is an error."""
    if arguments.corner is None:
        if arguments.vdd is None or arguments.temp is None:
            raise KnobError("give --corner, or --vdd and --temp")
        return
    if arguments.vdd is not None or arguments.temp is not None:
        raise KnobError("--corner gives vdd and temp, so they cannot be given as well")
    try:
        limits = tomllib.loads(Path(arguments.limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise KnobError(f"cannot read {arguments.limits}: {error}") from None
    for corner in limits.get("corner", []):
        if corner.get("name") == arguments.corner:
            arguments.vdd, arguments.temp = float(corner["vdd"]), float(corner["temp"])
            return
    raise KnobError(f"no corner {arguments.corner} in {arguments.limits}")


def print_report(knob_path, parameters_path, case, codes=None):
    try:
        grid = json.loads(Path(knob_path).read_text())
        data = read_parameters(parameters_path)
        pairs = data["imbalance"][case] if case in ("p", "n") else data["offset"][case]
        if grid.get("short_rc"):
            pairs = with_rc(pairs, 0.0)
        figures = report(grid, pairs, codes)
    except (OSError, ValueError, KeyError, KnobError, ModelError) as error:
        print(f"knob: {error}", file=sys.stderr)
        return 1
    print(f"{knob_path}: case {case}, R_c {'removed' if grid.get('short_rc') else 'kept'}, "
          f"Cc x{grid.get('cc_scale', 1.0):g}, tail gate resistor {grid.get('bt_res', 0.0):g} ohm")
    searched = figures["searched"]
    kept = "two-step codes" if codes is None else "given codes"
    print(f"{kept}: in-phase {figures['inphase']}, V_B {figures['vb']}; half a step off the kept in-phase "
          f"code at 1 MHz: {figures['half_step_rejection']:.1f} dB of rejection, "
          f"{figures['half_step_depth']:.1f} dB under in-phase code 0")
    if codes is not None:
        print(f"two-step codes of this grid: in-phase {searched[0]}, V_B {searched[1]}")
    print("rejection dB: " + ", ".join(f"{frequency / 1e6:g} MHz {value:.1f}"
                                       for frequency, value in figures["rejection"].items()))
    print("V_B sign change against the in-phase code: " + " ".join(
        "--" if value is None else f"{value:.1f}" for value in figures["crossings"]))
    return 0


def main(argv=None):
    root = Path(__file__).resolve().parent.parent
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="a model bench folder (header.spice, cells.spice)")
    parser.add_argument("--case", choices=("p", "n", "plus", "minus"), default="p")
    parser.add_argument("--corner", help="a corner of the limits file, which gives vdd and temp")
    parser.add_argument("--limits", type=Path, default=root / "signoff" / "itaki.limits.toml")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vcm", type=float, default=0.55)
    parser.add_argument("--rsrc", type=float, default=50.0)
    parser.add_argument("--imbalance", type=float, default=0.01)
    parser.add_argument("--short-rc", action="store_true")
    parser.add_argument("--cc-scale", type=float, default=1.0)
    parser.add_argument("--bt-cap", type=float, default=0.0)
    parser.add_argument("--bt-res", type=float, default=0.0)
    parser.add_argument("--dc", action="store_true", help="DC currents at the end codes only")
    parser.add_argument("--report", action="store_true",
                        help="print the figures of the knob.json already in --out, with the run's parameters.json")
    parser.add_argument("--codes", help="with --report: the figures at these codes, given as INPHASE,VB")
    parser.add_argument("--out", type=Path, required=True)
    arguments = parser.parse_args(argv)
    try:
        corner_settings(arguments)
    except KnobError as error:
        print(f"knob: {error}", file=sys.stderr)
        return 1
    codes = None
    if arguments.codes is not None:
        try:
            codes = tuple(int(value) for value in arguments.codes.split(","))
        except ValueError:
            codes = ()
        if len(codes) != 2 or not arguments.report:
            print("knob: --codes takes INPHASE,VB and goes with --report", file=sys.stderr)
            return 1
    if arguments.report:
        return print_report(arguments.out / "knob.json", arguments.run / "parameters.json", arguments.case, codes)
    try:
        cells = filter_bench.existing(arguments.run / "cells.spice").read_text()
        if arguments.case in ("p", "n"):
            cells = imbalance(cells, arguments.case, arguments.imbalance)[0]
        header = filter_bench.existing(arguments.run / "header.spice")
        arguments.out.mkdir(parents=True, exist_ok=True)
        copy = arguments.out / "cells_knob.spice"
        copy.write_text(with_knob(cells, arguments.short_rc, arguments.cc_scale, arguments.bt_cap,
                                 arguments.bt_res))
        offset = {"plus": ota_bench.OFFSET_VOLTS, "minus": -ota_bench.OFFSET_VOLTS}.get(arguments.case, 0.0)
        deck = testbench(f".include {header}\n.include {filter_bench.pdk_path(filter_bench.CELL_LIBRARY)}",
                         [copy, root / "spice" / "inphase.spice"], arguments.vdd, arguments.vcm,
                         arguments.rsrc, arguments.temp, offset)
        body = deck.rstrip().splitlines()[:-1]
        start = time.monotonic()
        if arguments.dc:
            deck = "\n".join(body + dc_control(arguments.vdd) + [".end"]) + "\n"
            currents = parse_dc(run(deck, arguments.out, result_file=DC_FILE))
            print("in-phase  V_B  knob net DC out of cs uA  supply uA")
            for (inphase, vb), (knob_dc, supply) in sorted(currents.items()):
                print(f"{inphase:8d}  {vb:3d}  {knob_dc * 1e6:24.3f}  {supply * 1e6:9.2f}")
            return 0
        deck = "\n".join(body + control(arguments.vdd) + [".end"]) + "\n"
        points = parse_points(run(deck, arguments.out))
        data = {"case": arguments.case, "short_rc": arguments.short_rc, "cc_scale": arguments.cc_scale,
                "bt_cap": arguments.bt_cap, "bt_res": arguments.bt_res, "vdd": arguments.vdd,
                "temp": arguments.temp, **table(points)}
        (arguments.out / "knob.json").write_text(json.dumps(data, indent=0))
    except (KnobError, BenchError, BlockError, NetlistError, OSError) as error:
        print(f"knob: {error}", file=sys.stderr)
        return 1
    print(f"wrote {arguments.out / 'knob.json'} ({time.monotonic() - start:.0f} s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
