"""Testbench around one OTA with the real bias, V_B generator and decoder, for the OTA trim."""

import math
import sys

from itaki import filter_bench
from itaki.filter_bench import BenchError, parse_gain, rejection_db, supply_and_drive
from itaki.trim import CODES, TrimError, check_reapplied, run_search, select_code

READING = "mag(i(vop)-i(von))"

# threshold-like imbalance of ota_offset and the model: a threshold mismatch moves gm and gds but no capacitance
OFFSET_VOLTS = 2e-3
OFFSET_SIGNS = {"plus": 1, "minus": -1}
PARTS = {"inphase": "real(i(vop)-i(von))", "quadrature": "imag(i(vop)-i(von))"}
SELECTS = " ".join(f"sel{code}" for code in range(16)) + " " + " ".join(
    f"seln{code}" for code in range(16))
INPHASE_PINS = " ".join(f"inphase{bit}" for bit in range(4))
INPHASE_OUTPUTS = " ".join(f"ip{bit}" for bit in range(4)) + " " + " ".join(
    f"ipn{bit}" for bit in range(4))


def _value(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BenchError(f"{name} {value!r} is not a finite number")
    return f"{value:.9g}"


def testbench(header, includes, vdd, vcm, rsrc, temp):
    """Deck with the OTA driven in common mode and its outputs held at vcm through ammeters.

    The drive is the filter testbench's. Bias outputs ib2 to ib4 are left
    open, because the three other OTAs are not in this bench.
    """
    if float(_value(vdd, "vdd")) <= 0 or float(_value(rsrc, "rsrc")) <= 0:
        raise BenchError("vdd and rsrc must be above zero")
    lines = ["* ota trim testbench", header.rstrip()]
    lines += [f".include {path}" for path in includes]
    lines += [f".temp {_value(temp, 'temperature')}"]
    lines += supply_and_drive(vdd, vcm, rsrc)
    lines += [
        "",
        "* the OTA with its real neighbours",
        f"xdec trim0 trim1 trim2 trim3 rst_n {INPHASE_PINS} {SELECTS} {INPHASE_OUTPUTS} vdd vss trim_decoder",
        "xbias vdd vss sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 seln9 seln10 seln11 seln12 seln13 seln14 seln15 ib1 ib2 ib3 ib4 ibs ibr rdy bias",
        f"xvbgen vdd vss vcm {SELECTS} ibs ibr rdy vb vb vbgen",
        "xdut vdd vss inp inn outp outn vb vcm ib1 outp outn ota",
        "",
        "* outputs held at vcm",
        f"vop outp 0 {_value(vcm, 'vcm')}",
        f"von outn 0 {_value(vcm, 'vcm')}",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def rejection_lines(ftone, fhigh):
    """Control lines run at the kept code: CM-to-DM and DM transconductance at ftone and fhigh."""
    lines = ["op", "let body_bias = v(vb) - v(xdut.cs)", "print body_bias"]
    for label, freq in (("ftone", ftone), ("fhigh", fhigh)):
        lines += [f"ac lin 1 {_value(freq, label)} {_value(freq, label)}",
                  f"let ota_cm_{label} = {READING}", f"print ota_cm_{label}"]
    lines += ["alter vcmin acmag=0", "alter vdmp acmag=0.5", "alter vdmn acmag=0.5"]
    for label, freq in (("ftone", ftone), ("fhigh", fhigh)):
        lines += [f"ac lin 1 {_value(freq, label)} {_value(freq, label)}",
                  f"let ota_dm_{label} = {READING}", f"print ota_dm_{label}"]
    return lines


def rejections(output):
    """OTA rejection in dB at ftone and fhigh from the lines that rejection_lines printed."""
    return {label: rejection_db(parse_gain(output, f"ota_dm_{label}"),
                                parse_gain(output, f"ota_cm_{label}"))
            for label in ("ftone", "fhigh")}


def worst_code(codes):
    """The code furthest from the middle of the range, the higher one on an equal distance.

    The best-code row holds at both ends of the range, so the side whose code
    lies nearer an end is the one that decides it.
    """
    codes = list(codes)
    if not codes:
        raise BenchError("no codes")
    for code in codes:
        if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= 15:
            raise BenchError(f"{code!r} is not a trim code")
    return max(codes, key=lambda code: (abs(code - 7.5), code))


def _series(values, name):
    values = list(values)
    if len(values) != CODES:
        raise BenchError(f"{len(values)} values of the {name}, {CODES} expected")
    for code, value in enumerate(values):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BenchError(f"code {code}: {name} {value!r} is not a finite number")
    return values


def check_parts(readings, inphase, quadrature):
    """The two parts at each code must give that code's reading as their magnitude."""
    readings = _series(readings, "reading")
    inphase, quadrature = _series(inphase, "in-phase part"), _series(quadrature, "quadrature part")
    for code, (value, real, imaginary) in enumerate(zip(readings, inphase, quadrature)):
        if not math.isclose(math.hypot(real, imaginary), value, rel_tol=1e-6, abs_tol=1e-30):
            raise BenchError(f"code {code}: parts {real:.6g}, {imaginary:.6g} do not make "
                             f"the reading {value:.6g}")


def sign_changes(quadrature):
    """Every fractional code where the quadrature part crosses or touches zero, in rising order.

    Between two codes of opposite sign the crossing is interpolated linearly.
    A part of exactly zero counts at its own code.
    """
    values = _series(quadrature, "quadrature part")
    crossings = []
    for code in range(CODES - 1):
        low, high = values[code], values[code + 1]
        if low == 0:
            crossings.append(float(code))
        elif low * high < 0:
            crossings.append(code + low / (low - high))
    if values[-1] == 0:
        crossings.append(float(CODES - 1))
    return crossings


def crossing_near(crossings, code):
    """The crossing nearest the kept code, the higher one on an equal distance; None when there is none."""
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < CODES:
        raise BenchError(f"{code!r} is not a trim code")
    crossings = list(crossings)
    for value in crossings:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 <= value <= CODES - 1:
            raise BenchError(f"crossing {value!r} is not a code in the range")
    if not crossings:
        return None
    return min(crossings, key=lambda value: (abs(value - code), -value))


def depth_db(readings):
    """Largest of the 16 readings over the kept one, in dB."""
    try:
        code = select_code(readings)
    except TrimError as error:
        raise BenchError(str(error)) from None
    if readings[code] == 0:
        raise BenchError(f"the reading at kept code {code} is zero, so the depth has no value")
    return 20 * math.log10(max(readings) / readings[code])


def least_depth(depths):
    """The shallower of the sides' depths, which decides the bench."""
    depths = list(depths)
    if not depths:
        raise BenchError("no depths")
    for value in depths:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BenchError(f"depth {value!r} is not a finite number")
        if value < 0:
            raise BenchError(f"depth {value} is below zero")
    return min(depths)


def read_settings(environ=None):
    """Testbench settings of a command bench from its SIGNOFF_ variables."""
    header = filter_bench.existing(filter_bench.setting("HEADER", environ))
    settings = {"header": f".include {header}\n.include {filter_bench.pdk_path(filter_bench.CELL_LIBRARY)}\n"}
    for name in ("vdd", "vcm", "rsrc", "temp", "ftone", "fhigh"):
        settings[name] = filter_bench.number(name.upper(), environ)
    return settings


def trimmed(netlist_text, name, workdir, settings):
    """Trim search on one netlist copy, then the rejections at the kept code."""
    cells = workdir / f"cells_{name}.spice"
    cells.write_text(netlist_text)
    deck = testbench(settings["header"], [cells], vdd=settings["vdd"],
                     vcm=settings["vcm"], rsrc=settings["rsrc"], temp=settings["temp"])
    result = run_search(deck, workdir / name, filter_bench.TRIM_SOURCES, settings["vdd"],
                        settings["ftone"], READING,
                        after=rejection_lines(settings["ftone"], settings["fhigh"]),
                        extras=PARTS)
    cm_gain = parse_gain(result.output, "ota_cm_ftone")
    check_reapplied(result.readings, result.code, cm_gain)
    check_parts(result.readings, result.parts["inphase"], result.parts["quadrature"])
    return result, rejections(result.output)


def null_figures(label, result, log=None):
    """Open end, quadrature crossing and depth of one search, with the parts at every code in the log."""
    log = sys.stderr if log is None else log
    inphase, quadrature = result.parts["inphase"], result.parts["quadrature"]
    for code in range(len(result.readings)):
        print(f"{label} code {code:2d}: in-phase {inphase[code]:+.4e} A/V, "
              f"quadrature {quadrature[code]:+.4e} A/V, CM-to-DM {result.readings[code]:.4e} A/V",
              file=log)

    figures = {"open_end": result.open_end}
    crossings = sign_changes(quadrature)
    crossing = crossing_near(crossings, result.code)
    if crossing is None:
        sign = "positive" if quadrature[0] > 0 else "negative"
        print(f"{label}: the quadrature part stays {sign} from code 0 to 15 "
              "and never changes sign, so no crossing code is given", file=log)
    else:
        if len(crossings) > 1:
            listed = ", ".join(f"{value:.2f}" for value in crossings)
            print(f"{label}: the quadrature part changes sign at codes {listed}; "
                  f"the one nearest code {result.code} is given", file=log)
        figures["quad_cross"] = crossing
    figures["depth_db"] = depth_db(result.readings)
    return figures


def figure_lines(figures):
    """One "name_label = value" line for each figure of each labelled search, codes as integers."""
    lines = []
    for label, values in figures.items():
        for name, value in values.items():
            text = f"{value}" if isinstance(value, int) else f"{value:.3f}"
            lines.append(f"{name}_{label} = {text}")
    return lines
