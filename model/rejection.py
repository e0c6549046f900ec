"""Common-mode rejection of one OTA's input pair, solved exactly on its small-signal network.

We follow Blakiewicz, "Technique to improve CMRR at high frequencies in CMOS OTA-C filters",
Section 2.1 (eqs. 1 and 2), with the bodies at AC ground and the gates driven through the source
resistance. Side k (p on inp, n on inn) is the sum of its fingers, with channel current

    I_k = gm (v_g - v_s) - gmb v_s + gds (v_d - v_s)

into the drain, and charge currents s C_xy v_y into terminal x, where C_xy = dQ_x/dV_y are the
device's charge derivatives as the simulator gives them (C_gs, C_sg and C_dg are negative) and
junctions C_js and C_jd go to the body. Eq. 1's gate-drain term becomes the C_dg column: in
saturation the drain charge follows the gate, and for a width imbalance that term, not C_gd,
sets the quadrature floor. Each gate carries its Cc branch (R_c in series with Cc to the common
source, or Cc alone on the gate where R_c is 0), the common source sees the tail admittance
g_ss + s C_tail and the in-phase knob's g_knob + s C_knob, and each drain sees the folding node's
own load g_f + s C_f. Extracted wiring capacitors join any two of these nodes.
The unknowns are the two gates, the two inner Cc plates, the common source and the two drains,
so the solution is a 7 x 7 linear system, exact for these elements. The output of a side is the
current into its folding load.
"""

import argparse
import json
import math
import sys
from dataclasses import dataclass, fields, replace
from pathlib import Path

import numpy

CODES = 16
NOMINAL_CODE = 8
SIDES = ("p", "n")
# a DC offset in series with the inp gates, raising them (plus) or lowering them (minus)
SIGNS = ("plus", "minus")


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Side:
    """One half of the pair, summed over its fingers, with its Cc branch and drain load."""

    gm: float
    gmb: float
    gds: float
    c_gg: float
    c_gs: float
    c_gd: float
    c_sg: float
    c_ss: float
    c_sd: float
    c_dg: float
    c_ds: float
    c_dd: float
    c_js: float
    c_jd: float
    r_c: float
    c_c: float
    g_f: float
    c_f: float


@dataclass(frozen=True)
class Knob:
    """The in-phase trim: a conductance and its capacitance from the common source to AC ground.

    Both come from the knob cell's admittance at each pair of codes and frequency, simulated in
    place on the extracted core, so the sense finger's own lag is in c_source and in g_source.
    """

    g_source: float = 0.0
    c_source: float = 0.0


NO_KNOB = Knob()


@dataclass(frozen=True)
class Pair:
    """Both sides, the tail, the source resistance and the wiring at one trim code.

    wiring holds (node, node, farads) for every extracted capacitor between the model's nodes.
    """

    p: Side
    n: Side
    g_ss: float
    c_tail: float
    r_source: float
    wiring: tuple = ()
    knob: Knob = NO_KNOB

    @property
    def eta(self):
        """Body-effect ratio gmb / gm of the pair."""
        return (self.p.gmb + self.n.gmb) / (self.p.gm + self.n.gm)


UNKNOWN = ("gate_p", "gate_n", "plate_p", "plate_n", "source", "drain_p", "drain_n")
NODES = UNKNOWN + ("ground",)


def _finite(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{name} = {value!r} is not a finite number")
    return float(value)


def _table(entries, needed, where):
    if not isinstance(entries, dict):
        raise ModelError(f"{where} is not a table of parameters")
    missing = [name for name in needed if name not in entries]
    if missing:
        raise ModelError(f"{where}: missing {', '.join(missing)}")
    unknown = sorted(set(entries) - set(needed))
    if unknown:
        raise ModelError(f"{where}: unknown {', '.join(unknown)}")


def side_from(entries, where):
    """A Side from a mapping that holds every field as a finite number."""
    names = [item.name for item in fields(Side)]
    _table(entries, names, where)
    side = Side(**{name: _finite(entries[name], f"{where}.{name}") for name in names})
    if side.gm <= 0 or side.g_f <= 0:
        raise ModelError(f"{where}: gm and g_f must be above zero")
    if side.r_c < 0:
        raise ModelError(f"{where}: r_c must not be below zero")
    return side


def wiring_from(entries, where):
    if not isinstance(entries, list):
        raise ModelError(f"{where} is not a list of capacitors")
    wiring = []
    for index, entry in enumerate(entries):
        if not isinstance(entry, list) or len(entry) != 3:
            raise ModelError(f"{where}[{index}] is not [node, node, farads]")
        first, second, value = entry
        if first not in NODES or second not in NODES or first == second:
            raise ModelError(f"{where}[{index}]: {first!r} and {second!r} are not two nodes of the model")
        wiring.append((first, second, _finite(value, f"{where}[{index}]")))
    return tuple(wiring)


def pair_from(entries, where):
    needed = ("p", "n", "g_ss", "c_tail", "r_source", "wiring")
    _table(entries, needed, where)
    pair = Pair(side_from(entries["p"], f"{where}.p"), side_from(entries["n"], f"{where}.n"),
                *(_finite(entries[name], f"{where}.{name}") for name in needed[2:5]),
                wiring_from(entries["wiring"], f"{where}.wiring"))
    if pair.r_source <= 0:
        raise ModelError(f"{where}: r_source must be above zero")
    return pair


def load_currents(pair, frequency, drive_p, drive_n):
    """Currents into the p and n folding loads, and v_s, for source voltages drive_p and drive_n.

    A side with r_c = 0 has its Cc plate on the gate, and the plate's wiring goes with it.
    """
    s = 2j * math.pi * _finite(frequency, "frequency")
    index = {name: k for k, name in enumerate(UNKNOWN)}
    for name, side in (("p", pair.p), ("n", pair.n)):
        if side.r_c == 0:
            index[f"plate_{name}"] = index[f"gate_{name}"]
    y = numpy.zeros((len(UNKNOWN), len(UNKNOWN)), dtype=complex)
    rhs = numpy.zeros(len(UNKNOWN), dtype=complex)

    def branch(first, second, admittance):
        if first in index and second in index and index[first] == index[second]:
            return
        for node, other in ((first, second), (second, first)):
            if node in index:
                y[index[node], index[node]] += admittance
                if other in index:
                    y[index[node], index[other]] -= admittance

    source = index["source"]
    knob = pair.knob
    for name, side, drive in (("p", pair.p, drive_p), ("n", pair.n, drive_n)):
        gate, drain = index[f"gate_{name}"], index[f"drain_{name}"]

        # drive through the source resistance, Cc through R_c, the folding load
        branch(f"gate_{name}", "ground", 1 / pair.r_source)
        rhs[gate] += drive / pair.r_source
        if side.r_c > 0:
            branch(f"gate_{name}", f"plate_{name}", 1 / side.r_c)
        branch(f"plate_{name}", "source", s * side.c_c)
        branch(f"drain_{name}", "ground", side.g_f + s * side.c_f)

        # channel current I into the drain, out of the source
        for row, sign in ((drain, 1), (source, -1)):
            y[row, gate] += sign * side.gm
            y[row, source] -= sign * (side.gm + side.gmb + side.gds)
            y[row, drain] += sign * side.gds

        # charge currents and junctions
        for row, (c_g, c_s, c_d) in ((gate, (side.c_gg, side.c_gs, side.c_gd)),
                                     (source, (side.c_sg, side.c_ss + side.c_js, side.c_sd)),
                                     (drain, (side.c_dg, side.c_ds, side.c_dd + side.c_jd))):
            y[row, gate] += s * c_g
            y[row, source] += s * c_s
            y[row, drain] += s * c_d

    branch("source", "ground", pair.g_ss + s * pair.c_tail + knob.g_source + s * knob.c_source)
    for first, second, value in pair.wiring:
        branch(first, second, s * value)

    for unused in set(range(len(UNKNOWN))) - set(index.values()):
        y[unused, unused] = 1.0
    try:
        v = numpy.linalg.solve(y, rhs)
    except numpy.linalg.LinAlgError as error:
        raise ModelError(f"the pair's network is singular at {frequency:g} Hz: {error}") from None
    loads = [(side.g_f + s * side.c_f) * v[index[f"drain_{name}"]] for name, side in (("p", pair.p), ("n", pair.n))]
    return loads[0], loads[1], v[source]


def cm_to_dm(pair, frequency):
    """Differential load current i_p - i_n for 1 V of common mode at the sources, in A/V."""
    i_p, i_n, _ = load_currents(pair, frequency, 1.0, 1.0)
    return complex(i_p - i_n)


def dm_transconductance(pair, frequency):
    """Differential load current for 1 V of differential drive, split +-0.5 V, in A/V."""
    i_p, i_n, _ = load_currents(pair, frequency, 0.5, -0.5)
    return complex(i_p - i_n)


def rejection_db(pair, frequency):
    """OTA rejection: DM transconductance over CM-to-DM transconductance, in dB."""
    cm = abs(cm_to_dm(pair, frequency))
    if cm == 0:
        raise ModelError("no CM-to-DM current, so the rejection has no finite value")
    return 20 * math.log10(abs(dm_transconductance(pair, frequency)) / cm)


def null_code(values):
    """Code of the least CM-to-DM magnitude; ties go to the code nearest 8, then the higher one."""
    values = [_finite(value, f"code {code}") for code, value in enumerate(values)]
    if len(values) != CODES:
        raise ModelError(f"{len(values)} values, {CODES} expected")
    return min(range(CODES), key=lambda code: (values[code], abs(code - NOMINAL_CODE), -code))


def read_parameters(path):
    """Corner, ftone, fhigh and one Pair a code for each side's width imbalance and, where the file
    holds them, for each sign of the gate offset, from a JSON file."""
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise ModelError(f"cannot read {path}: {error}") from None
    if not isinstance(data, dict):
        raise ModelError(f"{path} holds no table")
    for key in ("corner", "ftone", "fhigh", "imbalance"):
        if key not in data:
            raise ModelError(f"{path}: missing {key}")
    result = {"corner": str(data["corner"]),
              "ftone": _finite(data["ftone"], "ftone"), "fhigh": _finite(data["fhigh"], "fhigh")}
    if result["ftone"] <= 0 or result["fhigh"] <= 0:
        raise ModelError(f"{path}: frequencies must be above zero")
    result["imbalance"] = _cases(data["imbalance"], SIDES, "imbalance", path)
    if "offset" in data:
        result["offset"] = _cases(data["offset"], SIGNS, "offset", path)
    return result


def _cases(cases, names, kind, path):
    """One Pair a code for each named case of an imbalance kind."""
    if not isinstance(cases, dict) or set(cases) != set(names):
        raise ModelError(f"{path}: {kind} must hold {' and '.join(names)}")
    result = {}
    for name in names:
        codes = cases[name]
        if not isinstance(codes, list) or len(codes) != CODES:
            raise ModelError(f"{path}: {kind} {name} must hold {CODES} codes")
        result[name] = [pair_from(entries, f"{kind}.{name}[{code}]") for code, entries in enumerate(codes)]
    return result


def table(pairs, ftone, fhigh):
    """Rows of code, CM-to-DM at ftone (complex), rejection at ftone and fhigh."""
    rows = []
    for code, pair in enumerate(pairs):
        rows.append({"code": code, "cm_to_dm": cm_to_dm(pair, ftone),
                     "rej_ftone_db": rejection_db(pair, ftone),
                     "rej_fhigh_db": rejection_db(pair, fhigh), "eta": pair.eta})
    return rows


KNOB_FIELDS = ("g", "c")
F_INPHASE = 1e6
F_VB = 30e6


def read_knob(path):
    """The knob's conductance and capacitance at every in-phase code, V_B code and frequency.

    The file holds frequencies and, for g and c, lists indexed [in-phase code][V_B code][frequency].
    """
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise ModelError(f"cannot read {path}: {error}") from None
    if not isinstance(data, dict) or "frequencies" not in data:
        raise ModelError(f"{path}: no frequencies")
    frequencies = data["frequencies"]
    if not isinstance(frequencies, list) or not frequencies:
        raise ModelError(f"{path}: frequencies is not a list")
    frequencies = [_finite(value, f"{path}: frequency") for value in frequencies]
    if any(value <= 0 for value in frequencies) or len(set(frequencies)) != len(frequencies):
        raise ModelError(f"{path}: frequencies must be distinct and above zero")
    knob = {"frequencies": frequencies}
    for name in KNOB_FIELDS:
        grid = data.get(name)
        if not isinstance(grid, list) or len(grid) != CODES:
            raise ModelError(f"{path}: {name} must hold {CODES} in-phase codes")
        rows = []
        for inphase, codes in enumerate(grid):
            if not isinstance(codes, list) or len(codes) != CODES:
                raise ModelError(f"{path}: {name}[{inphase}] must hold {CODES} V_B codes")
            row = []
            for vb, values in enumerate(codes):
                if not isinstance(values, list) or len(values) != len(frequencies):
                    raise ModelError(f"{path}: {name}[{inphase}][{vb}] must hold one value a frequency")
                row.append([_finite(value, f"{path}: {name}[{inphase}][{vb}]") for value in values])
            rows.append(row)
        knob[name] = rows
    return knob


def knob_at(knob, inphase, vb, frequency, between=None):
    """Knob at one pair of codes and a tabled frequency. With between, the mean of the two
    in-phase codes inphase and between, which stands for a part whose null falls between them."""
    matches = [index for index, value in enumerate(knob["frequencies"])
               if math.isclose(value, frequency, rel_tol=1e-9)]
    if not matches:
        raise ModelError(f"the knob table has no {frequency:g} Hz")
    index = matches[0]
    codes = [inphase] if between is None else [inphase, between]
    g = sum(knob["g"][code][vb][index] for code in codes) / len(codes)
    c = sum(knob["c"][code][vb][index] for code in codes) / len(codes)
    return Knob(g, c)


def with_rc(pairs, r_c):
    """The same pairs with each side's R_c set to r_c (0 puts each Cc plate on its gate)."""
    value = _finite(r_c, "r_c")
    if value < 0:
        raise ModelError("r_c must not be below zero")
    return [replace(pair, p=replace(pair.p, r_c=value), n=replace(pair.n, r_c=value)) for pair in pairs]


def with_cc_scale(pairs, scale):
    """The same pairs with each side's Cc multiplied by scale."""
    value = _finite(scale, "Cc scale")
    if value <= 0:
        raise ModelError("the Cc scale must be above zero")
    return [replace(pair, p=replace(pair.p, c_c=pair.p.c_c * value), n=replace(pair.n, c_c=pair.n.c_c * value))
            for pair in pairs]


def cm_with_knob(pairs, knob, inphase, vb, frequency, between=None):
    return cm_to_dm(replace(pairs[vb], knob=knob_at(knob, inphase, vb, frequency, between)), frequency)


def sign_change(values):
    """Fractional code where a list of 16 real values first changes sign, or None."""
    values = [_finite(value, f"code {code}") for code, value in enumerate(values)]
    for code in range(1, len(values)):
        before, after = values[code - 1], values[code]
        if before == 0:
            return float(code - 1)
        if (before < 0) != (after < 0):
            return code - 1 + before / (before - after)
    return None


def two_step(pairs, knob, f_inphase=F_INPHASE, f_vb=F_VB):
    """The model's own two-step search: the in-phase code at f_inphase with V_B at code 8, then the
    V_B code at f_vb beside it, each the least magnitude with the search's tie rule."""
    inphase = null_code([abs(cm_with_knob(pairs, knob, code, NOMINAL_CODE, f_inphase)) for code in range(CODES)])
    vb = null_code([abs(cm_with_knob(pairs, knob, inphase, code, f_vb)) for code in range(CODES)])
    return inphase, vb


def rejection_with_knob(pairs, knob, inphase, vb, frequency, between=None):
    cm = abs(cm_with_knob(pairs, knob, inphase, vb, frequency, between))
    if cm == 0:
        raise ModelError("no CM-to-DM current, so the rejection has no finite value")
    return 20 * math.log10(abs(dm_transconductance(pairs[vb], frequency)) / cm)


def knob_table(pairs, knob, f_vb=F_VB):
    """Rows a in-phase code: the V_B code's quadrature sign change and least reading at f_vb."""
    rows = []
    for inphase in range(CODES):
        values = [cm_with_knob(pairs, knob, inphase, vb, f_vb) for vb in range(CODES)]
        rows.append({"inphase": inphase, "crossing": sign_change([value.imag for value in values]),
                     "least_vb": null_code([abs(value) for value in values]),
                     "g_knob": knob_at(knob, inphase, NOMINAL_CODE, F_INPHASE).g_source,
                     "c_knob": knob_at(knob, inphase, NOMINAL_CODE, f_vb).c_source})
    return rows


def half_step_depth(pairs, knob, inphase, vb, frequency=F_INPHASE):
    """Depth in dB of the in-phase null for a part whose own null falls half a step from the kept
    code: the untrimmed reading (no knob) over the kept reading with half the larger of the two
    neighbouring steps added in quadrature."""
    kept = cm_with_knob(pairs, knob, inphase, vb, frequency)
    steps = [abs(cm_with_knob(pairs, knob, neighbour, vb, frequency) - kept)
             for neighbour in (inphase - 1, inphase + 1) if 0 <= neighbour < CODES]
    residual = math.hypot(abs(kept), max(steps) / 2)
    return 20 * math.log10(abs(cm_to_dm(pairs[vb], frequency)) / residual)


def print_knob_case(title, pairs, knob):
    """The V_B crossing against the in-phase code, then the two-step codes and the band."""
    rows = knob_table(pairs, knob)
    print(f"\n{title}; V_B code at {F_VB / 1e6:g} MHz against the in-phase code")
    print("in-phase  g_knob uS  C_knob fF  quadrature crossing  least V_B code")
    for row in rows:
        crossing = "none" if row["crossing"] is None else f"{row['crossing']:.2f}"
        print(f"{row['inphase']:8d}  {row['g_knob'] * 1e6:9.2f}  {row['c_knob'] * 1e15:9.1f}  "
              f"{crossing:>19s}  {row['least_vb']:14d}")
    inphase, vb = two_step(pairs, knob)
    bands = {frequency: rejection_with_knob(pairs, knob, inphase, vb, frequency)
             for frequency in knob["frequencies"]}
    untrimmed = {frequency: rejection_db(pairs[vb], frequency) for frequency in knob["frequencies"]}
    print(f"two-step codes: in-phase {inphase}, V_B {vb}; half-step depth at "
          f"{F_INPHASE / 1e6:g} MHz {half_step_depth(pairs, knob, inphase, vb):.1f} dB")
    print("frequency MHz  rejection dB  without knob dB")
    for frequency in knob["frequencies"]:
        print(f"{frequency / 1e6:13g}  {bands[frequency]:12.2f}  {untrimmed[frequency]:15.2f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.rejection", description=__doc__.splitlines()[0])
    parser.add_argument("parameters", type=Path, help="parameters.json written by the model bench")
    parser.add_argument("--knob", type=Path, help="knob.json written by itaki.knob, for the two-step trim")
    parser.add_argument("--rc", type=float, help="R_c in ohms in place of the simulated one (0 removes it)")
    parser.add_argument("--cc-scale", type=float, help="Cc multiplied by this factor")
    arguments = parser.parse_args(argv)
    try:
        data = read_parameters(arguments.parameters)
        knob = read_knob(arguments.knob) if arguments.knob else None
        print(f"model at {data['corner']}, from {arguments.parameters}")
        cases = [(f"side {wide} wide", pairs) for wide, pairs in data["imbalance"].items()]
        cases += [(f"inp gates offset {sign}", pairs) for sign, pairs in data.get("offset", {}).items()]
        if arguments.rc is not None:
            cases = [(f"{title}, R_c {arguments.rc:g} ohm", with_rc(pairs, arguments.rc)) for title, pairs in cases]
        if arguments.cc_scale is not None:
            cases = [(f"{title}, Cc x{arguments.cc_scale:g}", with_cc_scale(pairs, arguments.cc_scale))
                     for title, pairs in cases]
        for title, pairs in cases:
            if knob is not None:
                print_knob_case(title, pairs, knob)
                continue
            rows = table(pairs, data["ftone"], data["fhigh"])
            least = null_code([abs(row["cm_to_dm"]) for row in rows])
            print(f"\n{title}; ftone {data['ftone'] / 1e6:g} MHz, fhigh {data['fhigh'] / 1e6:g} MHz")
            print("code   eta     in-phase A/V  quadrature A/V  rej ftone dB  rej fhigh dB")
            for row in rows:
                value = row["cm_to_dm"]
                print(f"{row['code']:4d}  {row['eta']:.4f}  {value.real:+.4e}   {value.imag:+.4e}     "
                      f"{row['rej_ftone_db']:8.2f}      {row['rej_fhigh_db']:8.2f}")
            print(f"null code {least}")
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
