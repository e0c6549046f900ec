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
source), the common source sees the tail admittance g_ss + s C_tail, and each drain sees the
folding node's own load g_f + s C_f. Extracted wiring capacitors join any two of these nodes.
The unknowns are the two gates, the two inner Cc plates, the common source and the two drains,
so the solution is a 7 x 7 linear system, exact for these elements. The output of a side is the
current into its folding load.
"""

import argparse
import json
import math
import sys
from dataclasses import dataclass, fields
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
    if side.gm <= 0 or side.r_c <= 0 or side.g_f <= 0:
        raise ModelError(f"{where}: gm, r_c and g_f must be above zero")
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
    """Currents into the p and n folding loads, and v_s, for source voltages drive_p and drive_n."""
    s = 2j * math.pi * _finite(frequency, "frequency")
    index = {name: k for k, name in enumerate(UNKNOWN)}
    y = numpy.zeros((len(UNKNOWN), len(UNKNOWN)), dtype=complex)
    rhs = numpy.zeros(len(UNKNOWN), dtype=complex)

    def branch(first, second, admittance):
        for node, other in ((first, second), (second, first)):
            if node in index:
                y[index[node], index[node]] += admittance
                if other in index:
                    y[index[node], index[other]] -= admittance

    source = index["source"]
    for name, side, drive in (("p", pair.p, drive_p), ("n", pair.n, drive_n)):
        gate, drain = index[f"gate_{name}"], index[f"drain_{name}"]

        # drive through the source resistance, Cc through R_c, the folding load
        branch(f"gate_{name}", "ground", 1 / pair.r_source)
        rhs[gate] += drive / pair.r_source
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

    branch("source", "ground", pair.g_ss + s * pair.c_tail)
    for first, second, value in pair.wiring:
        branch(first, second, s * value)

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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.rejection", description=__doc__.splitlines()[0])
    parser.add_argument("parameters", type=Path, help="parameters.json written by the model bench")
    arguments = parser.parse_args(argv)
    try:
        data = read_parameters(arguments.parameters)
        print(f"model at {data['corner']}, from {arguments.parameters}")
        cases = [(f"side {wide} wide", pairs) for wide, pairs in data["imbalance"].items()]
        cases += [(f"inp gates offset {sign}", pairs) for sign, pairs in data.get("offset", {}).items()]
        for title, pairs in cases:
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
