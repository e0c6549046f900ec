"""Testbench around itaki_filter for the trim search and the rejection measurement."""

import math
import os
import re
from pathlib import Path

from itaki import vb_tap

TRIM_SOURCES = ("vtrim0", "vtrim1", "vtrim2", "vtrim3")
INPHASE_SOURCES = ("vinphase0", "vinphase1", "vinphase2", "vinphase3")
LEAD_SOURCES = ("vdmp", "vdmn")
READING = "mag(v(outp)-v(outn))"
VB_NODE = "xf.vb"
TAP_NODE = "xf.xcore.xvbgen.tap{code}"
CODES = 16
LOAD = 0.5e-12
DEFAULT_CODE = 8
TRIM_GAIN_DB = 6.0
PARENTS = ("spice/itaki_core.spice", "spice/itaki_filter.spice")

MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"
CELL_LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


class BenchError(Exception):
    pass


def pdk_path(relative):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set")
    path = Path(root) / relative
    if not path.is_file():
        raise BenchError(f"missing {path}")
    return path


def kit_header(corner):
    """Model and standard-cell lines for a scratch run at a process corner."""
    if not re.fullmatch(r"[a-z]{2}(_mm)?", corner):
        raise BenchError(f"corner {corner!r} is not a section of the kit's model library")
    return f".lib {pdk_path(MODELS)} {corner}\n.include {pdk_path(CELL_LIBRARY)}\n"


def defines_subcircuit(paths, name):
    pattern = re.compile(rf"^\s*\.subckt\s+{re.escape(name)}\s", re.IGNORECASE | re.MULTILINE)
    return any(pattern.search(Path(path).read_text(errors="replace")) for path in paths)


def parents_missing_from(paths, root):
    """The parent levels to include when the given netlists hold only leaf cells."""
    if defines_subcircuit(paths, "itaki_filter"):
        return []
    parents = [Path(root) / parent for parent in PARENTS]
    missing = [str(path) for path in parents if not path.is_file()]
    if missing:
        raise BenchError(f"itaki_filter is in no netlist and {', '.join(missing)} is missing")
    return parents


def _value(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BenchError(f"{name} {value!r} is not a finite number")
    return f"{value:.9g}"


def supply_and_drive(vdd, vcm, rsrc, leads=False):
    """Supplies, vcm, the input drive through rsrc, the trim pins and reset.

    Shared by the filter and OTA testbenches. The V_B trim pins come from
    vtrim0 to vtrim3 and the in-phase pins from vinphase0 to vinphase3, all at
    0 V, and rst_n is held at vdd.

    Each input is fed through rsrc from one source at vcm that carries the AC
    tone. The two half sources vdmp and vdmn sit in series with it at zero AC,
    so a later alter of their acmag turns the drive differential without a new
    deck. With leads, the tone moves from vcmin to vdmp and vdmn at unit AC
    each, so that every lead is its own source (LEAD_SOURCES) whose magnitude
    and phase a tester's imbalance or a lead exchange can alter.
    """
    common = _value(vcm, "vcm")
    tone = ("ac 0", "ac 1 0", "ac 1 0") if leads else ("ac 1", "ac 0 0", "ac 0 180")
    return [
        "",
        "* supplies and references",
        f"vvdd vdd 0 {_value(vdd, 'vdd')}",
        "vvss vss 0 0",
        f"vvcm vcm 0 {common}",
        "",
        "* drive through the source resistance",
        f"vcmin cmin 0 dc {common} {tone[0]}",
        f"vdmp dmp cmin dc 0 {tone[1]}",
        f"vdmn dmn cmin dc 0 {tone[2]}",
        f"rsrcp dmp inp {_value(rsrc, 'rsrc')}",
        f"rsrcn dmn inn {_value(rsrc, 'rsrc')}",
        "",
        "* trim codes and reset",
        *[f"{source} trim{bit} 0 0" for bit, source in enumerate(TRIM_SOURCES)],
        *[f"{source} inphase{bit} 0 0" for bit, source in enumerate(INPHASE_SOURCES)],
        f"vrst rst_n 0 {_value(vdd, 'vdd')}",
    ]


def setting(name, environ=None):
    """A SIGNOFF_<name> variable of a command bench."""
    environ = os.environ if environ is None else environ
    text = environ.get(f"SIGNOFF_{name}")
    if text is None:
        raise BenchError(f"SIGNOFF_{name} is not set")
    return text


def number(name, environ=None):
    text = setting(name, environ)
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"SIGNOFF_{name}={text!r} is not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"SIGNOFF_{name}={text!r} is not finite")
    return value


def existing(path):
    path = Path(path).resolve()
    if not path.is_file():
        raise BenchError(f"missing {path}")
    return path


def testbench(header, includes, vdd, vcm, rsrc, temp=None, leads=False):
    """Deck with the macro driven in common mode, ready for the trim search (leads: see supply_and_drive)."""
    if float(_value(rsrc, "rsrc")) <= 0 or float(_value(vdd, "vdd")) <= 0:
        raise BenchError("vdd and rsrc must be above zero")
    lines = ["* itaki_filter trim and rejection testbench", header.rstrip()]
    lines += [f".include {path}" for path in includes]
    if temp is not None:
        lines.append(f".temp {_value(temp, 'temperature')}")

    lines += supply_and_drive(vdd, vcm, rsrc, leads)
    lines += [
        "",
        "xf vdd vss inp inn outp outn vcm trim0 trim1 trim2 trim3 rst_n "
        "inphase0 inphase1 inphase2 inphase3 itaki_filter",
        f"cloadp outp vss {LOAD:g}",
        f"cloadn outn vss {LOAD:g}",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def rejection_lines(ftone, passband=100e3, name="rejection"):
    """Control lines that read the CM-to-DM gain at ftone and the DM gain in the passband.

    They print NAME_cm_gain and NAME_dm_gain. The drive is set back to common
    mode first, so the lines can follow an earlier reading in the same run.
    """
    _check_label(name)
    return [
        "alter vcmin acmag=1",
        "alter vdmp acmag=0",
        "alter vdmn acmag=0",
        f"ac lin 1 {_value(ftone, 'ftone')} {_value(ftone, 'ftone')}",
        f"let {name}_cm_gain = {READING}",
        f"print {name}_cm_gain",
        "alter vcmin acmag=0",
        "alter vdmp acmag=0.5",
        "alter vdmn acmag=0.5",
        f"ac lin 1 {_value(passband, 'passband')} {_value(passband, 'passband')}",
        f"let {name}_dm_gain = {READING}",
        f"print {name}_dm_gain",
    ]


def code_lines(code, vdd, sources=TRIM_SOURCES):
    """Control lines that set the trim pins to code, a bit high at vdd."""
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < CODES:
        raise BenchError(f"{code!r} is not a trim code")
    high = _value(vdd, "vdd")
    return [f"alter {source} dc={high if (code >> bit) & 1 else 0}"
            for bit, source in enumerate(sources)]


def inphase_lines(code, vdd):
    """Control lines that set the in-phase pins to code."""
    return code_lines(code, vdd, INPHASE_SOURCES)


def _check_label(name):
    if not isinstance(name, str) or not re.fullmatch(r"[a-z][a-z0-9]*", name):
        raise BenchError(f"label {name!r} must be lower-case letters and digits")


def parse_gain(output, name):
    """One gain that rejection_lines printed, finite and above zero."""
    value = parse_value(output, name)
    if value <= 0:
        raise BenchError(f"{name} {value} must be finite and above zero")
    return value


def rejection_reading(output, name="rejection"):
    """CM-to-DM gain, DM gain and rejection in dB that rejection_lines printed under name."""
    _check_label(name)
    cm_gain = parse_gain(output, f"{name}_cm_gain")
    dm_gain = parse_gain(output, f"{name}_dm_gain")
    return cm_gain, dm_gain, rejection_db(dm_gain, cm_gain)


def trim_gain_ok(gain_db):
    """1 when the trim buys at least TRIM_GAIN_DB over code 8, else 0."""
    if isinstance(gain_db, bool) or not isinstance(gain_db, (int, float)) or not math.isfinite(gain_db):
        raise BenchError(f"trim gain {gain_db!r} is not a finite number")
    return int(gain_db >= TRIM_GAIN_DB)


def rejection_db(dm_gain, cm_gain):
    """Passband DM gain over CM-to-DM gain, in dB."""
    for name, value in (("DM gain", dm_gain), ("CM-to-DM gain", cm_gain)):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise BenchError(f"{name} {value!r} is not a number")
        if not (math.isfinite(value) and value > 0):
            raise BenchError(f"{name} {value} must be finite and above zero")
    return 20 * math.log10(dm_gain / cm_gain)


def tap_lines():
    """Control lines that print v(vb) and every tap of the string at the operating point."""
    lines = ["op", f"let vb_op = v({VB_NODE})", "print vb_op"]
    for code in range(CODES):
        lines += [f"let tap_op_{code} = v({TAP_NODE.format(code=code)})", f"print tap_op_{code}"]
    return lines


def parse_value(output, name):
    """One finite value printed as "name = number", of either sign."""
    matches = re.findall(rf"^{name} = (\S+)\s*$", output, re.MULTILINE)
    if len(matches) != 1:
        raise BenchError(f"{len(matches)} values of {name}, 1 expected")
    try:
        value = float(matches[0])
    except ValueError:
        raise BenchError(f"{name} {matches[0]!r} is not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{name} {value} is not finite")
    return value


def vb_tap_reading(output, code):
    """vb against the tap of code, from the lines that tap_lines printed."""
    taps = [parse_value(output, f"tap_op_{index}") for index in range(CODES)]
    try:
        return vb_tap.step_fraction(parse_value(output, "vb_op"), taps, code)
    except vb_tap.TapError as error:
        raise BenchError(str(error)) from None


def sample_netlist(title, header, library, netlists):
    """One file that holds the corner header and the netlists in full, in the order a bench includes them.

    The kit's standard-cell library stays an include line. Everything else is
    copied, so the file still reproduces the mismatch draw after the run
    folder is emptied.
    """
    if "\n" in title:
        raise BenchError("the title must be one line")
    lines = [f"* {title}", Path(header).read_text().rstrip(), f".include {library}"]
    for path in netlists:
        lines += ["", Path(path).read_text().rstrip()]
    return "\n".join(lines) + "\n"


def carried_settings(paths):
    """Temperature, supply and drive that netlists set for themselves, or {} when none has a .temp line.

    A recorded mismatch sample holds its corner header, so its .temp and
    .param lines decide the run. Only the top level of each file is read.
    """
    temps, params = set(), {}
    for path in paths:
        for line in Path(path).read_text(errors="replace").splitlines():
            match = re.fullmatch(r"\s*\.temp\s+(\S+)\s*", line, re.IGNORECASE)
            if match:
                temps.add(match.group(1))
            match = re.fullmatch(r"\s*\.param\s+(\w+)\s*=\s*(\S+)\s*", line, re.IGNORECASE)
            if match:
                params.setdefault(match.group(1).lower(), set()).add(match.group(2))
    if not temps:
        return {}
    if len(temps) > 1:
        raise BenchError(f"the netlists set {len(temps)} temperatures")
    if "vdd" not in params:
        raise BenchError("the netlists set a temperature but no .param vdd")

    settings = {"temp": temps.pop()}
    for name, default in (("vdd", None), ("vcm", 0.55), ("rsrc", 50.0)):
        values = params.get(name, {default})
        if len(values) > 1:
            raise BenchError(f"the netlists set {len(values)} values of {name}")
        settings[name] = values.pop()
    for name, text in settings.items():
        try:
            value = float(text)
        except (TypeError, ValueError):
            raise BenchError(f"{name} {text!r} in the netlist is not a number") from None
        if not math.isfinite(value):
            raise BenchError(f"{name} {text!r} in the netlist is not finite")
        settings[name] = value
    return settings
