"""Testbench around one OTA with the real bias, V_B generator and decoder, for the OTA trim."""

import math

from itaki.filter_bench import BenchError, parse_gain, rejection_db, supply_and_drive

READING = "mag(i(vop)-i(von))"
SELECTS = " ".join(f"sel{code}" for code in range(16)) + " " + " ".join(
    f"seln{code}" for code in range(16))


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
        f"xdec trim0 trim1 trim2 trim3 rst_n {SELECTS} vdd vss trim_decoder",
        "xbias vdd vss ib1 ib2 ib3 ib4 ibs ibr rdy bias",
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
