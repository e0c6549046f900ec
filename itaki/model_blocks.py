"""Block simulations that give the rejection model its parameters, at the corner of the run."""

import math
import re

from itaki.netlist import CAP_MODEL, CELL, GATES, PAIR_MODEL, NetlistError, cell_body, parse_number, split_statements

SOURCE = "cs"
PAIR_SUFFIX = "_pair"
TAIL_NODE = "cs_tail"
PROBE = "vtailprobe"
DRAIN_PROBE = "vdrainprobe"
DUT = "xdut"

# ngspice operating-point names of the pair fingers, summed per side into the model's fields. The
# charge derivatives come in the device's own frame, whose source is cs, whichever end of the
# instance that is; the junctions come by terminal.
DEVICE_FIELDS = {"gm": "gm", "gmb": "gmbs", "gds": "gds", "c_gg": "cgg", "c_gs": "cgs", "c_gd": "cgd",
                 "c_sg": "csg", "c_ss": "css", "c_sd": "csd", "c_dg": "cdg", "c_ds": "cds", "c_dd": "cdd"}
LABELS = {"gm": "gm", "gmb": "gmb", "gds": "gds", "c_gg": "cgg", "c_gs": "cgs", "c_gd": "cgd",
          "c_sg": "csg", "c_ss": "css", "c_sd": "csd", "c_dg": "cdg", "c_ds": "cds", "c_dd": "cdd",
          "c_js": "cjs", "c_jd": "cjd", "r_c": "rc", "g_f": "gf", "c_f": "cf"}


class BlockError(Exception):
    pass


def _mos(statement):
    return statement.name[0].lower() in "xm" and "fet" in statement.model and len(statement.nodes) == 4


def _channel(statement):
    return statement.nodes[0], statement.nodes[2]


def find_parts(text):
    """The pair fingers, tail fingers, Cc branches and wiring capacitors of subckt ota.

    Every net that is not a gate, an inner Cc plate, the common source or a pair drain counts
    as AC ground in the model.
    """
    try:
        _, body = cell_body(split_statements(text.splitlines()))
    except NetlistError as error:
        raise BlockError(str(error)) from None

    parts = {"fingers": {"p": [], "n": []}, "tail": [], "resistors": {}, "mim": {}, "wiring": [], "drains": {}}
    gate_side = {gate: side for side, gate in GATES.items()}

    # pair fingers, their drains and the tail fingers
    for statement in body:
        if not _mos(statement):
            continue
        ends = _channel(statement)
        if SOURCE not in ends:
            continue
        other = ends[1] if ends[0] == SOURCE else ends[0]
        if statement.model == PAIR_MODEL and statement.nodes[1] in gate_side:
            side = gate_side[statement.nodes[1]]
            if parts["drains"].setdefault(side, other) != other:
                raise BlockError(f"{statement.name}: pair drain {other}, other fingers of side {side} "
                                 f"drain into {parts['drains'][side]}")
            terminal = "s" if ends[1] == SOURCE else "d"
            parts["fingers"][side].append((statement.name.lower(), statement.model, terminal))
        elif other != SOURCE:
            parts["tail"].append(statement)
    for side in GATES:
        if not parts["fingers"][side]:
            raise BlockError(f"no {PAIR_MODEL} finger with its gate on {GATES[side]} and a channel end on {SOURCE}")
    if len(parts["fingers"]["p"]) != len(parts["fingers"]["n"]):
        raise BlockError("the two sides of the pair hold different finger counts")
    if parts["drains"]["p"] == parts["drains"]["n"]:
        raise BlockError("both sides of the pair drain into one net")
    if not parts["tail"]:
        raise BlockError(f"no tail device with a channel end on {SOURCE}")

    # Cc branches: a resistor from each gate to an inner plate, a MIM from the plate onward
    plates = {}
    for statement in body:
        if "res_" in statement.model and len(statement.nodes) >= 2:
            ends = statement.nodes[:2]
            for gate, plate in (ends, ends[::-1]):
                if gate in gate_side:
                    side = gate_side[gate]
                    if side in parts["resistors"]:
                        raise BlockError(f"two resistors on {gate}")
                    parts["resistors"][side] = statement
                    plates[plate] = side
    for side in GATES:
        if side not in parts["resistors"]:
            raise BlockError(f"no resistor from {GATES[side]} to a Cc plate")
    for statement in body:
        if statement.model == CAP_MODEL:
            sides = {plates[node] for node in statement.nodes if node in plates}
            if len(sides) != 1:
                raise BlockError(f"{statement.name}: a MIM capacitor that is not on exactly one Cc plate")
            side = sides.pop()
            if side in parts["mim"]:
                raise BlockError(f"two MIM capacitors on the Cc plate of side {side}")
            plate = next(node for node in statement.nodes if node in plates)
            other = next(node for node in statement.nodes if node != plate)
            parts["mim"][side] = (statement, plate, other)
    for side in GATES:
        if side not in parts["mim"]:
            raise BlockError(f"no MIM capacitor on the Cc plate of side {side}")

    # model node of every net
    names = {SOURCE: "source"}
    for side, gate in GATES.items():
        names[gate] = f"gate_{side}"
        names[parts["drains"][side]] = f"drain_{side}"
    for plate, side in plates.items():
        names[plate] = f"plate_{side}"
    parts["nodes"] = names

    # Wiring capacitors between the model's nodes. Those from a drain to another model node move
    # to the pair's side of the drain probe, so the probe sees the folding load alone; those from
    # a drain to an AC ground stay in that load.
    parts["moved"] = []
    for statement in body:
        if statement.name[0].lower() != "c" or len(statement.nodes) != 2:
            continue
        first, second = (names.get(node, "ground") for node in statement.nodes)
        if first == second or "ground" in (first, second) and (first.startswith("drain") or second.startswith("drain")):
            continue
        if first == "ground" == second:
            continue
        value = parse_number(statement.model)[0]
        parts["wiring"].append([first, second, value])
        if first.startswith("drain") or second.startswith("drain"):
            parts["moved"].append(statement)
    return parts


def probed(text, parts):
    """Copy of the netlist with 0 V probes: the tail fingers behind one from cs, each side's
    fingers and drain wiring behind one from its drain net."""
    lines = text.splitlines(keepends=True)
    statements = split_statements(lines)
    renames = {statement.name.lower(): {SOURCE: TAIL_NODE} for statement in parts["tail"]}
    pair_nodes = {drain: drain + PAIR_SUFFIX for drain in parts["drains"].values()}
    for side, fingers in parts["fingers"].items():
        for name, _, _ in fingers:
            renames[name] = pair_nodes
    for statement in parts["moved"]:
        renames[statement.name.lower()] = pair_nodes

    start = None
    inside = False
    changed = 0
    for statement in statements:
        directive = statement.name.lower()
        if directive == ".subckt" and len(statement.tokens) > 1:
            inside = statement.tokens[1].lower() == CELL
            if inside:
                start = statement.lines[-1]
            continue
        if directive == ".ends":
            inside = False
            continue
        name = statement.name.lower()
        if not (inside and name in renames):
            continue
        tokens = list(statement.tokens)
        for position in range(1, len(statement.nodes) + 1):
            tokens[position] = renames[name].get(tokens[position].lower(), tokens[position])
        lines[statement.lines[0]] = " ".join(tokens) + "\n"
        for index in statement.lines[1:]:
            lines[index] = ""
        changed += 1
    if start is None:
        raise BlockError(f"no subckt {CELL}")
    if changed != len(renames):
        raise BlockError(f"{changed} of {len(renames)} devices moved behind the probes")
    probes = [f"{PROBE} {SOURCE} {TAIL_NODE} 0"]
    probes += [f"{DRAIN_PROBE}{side} {parts['drains'][side]} {parts['drains'][side]}{PAIR_SUFFIX} 0" for side in GATES]
    lines[start] = lines[start].rstrip("\n") + "\n" + "\n".join(probes) + "\n"
    return "".join(lines)


def test_lines(parts):
    """Top-level copies of each side's Cc resistor and MIM, each on its own AC source."""
    lines = ["", "* Cc branch parts alone, for their values at this corner"]
    for side in GATES:
        resistor = parts["resistors"][side]
        extra = resistor.nodes[2:]
        nodes = [f"rtest{side}", "0"] + ["0"] * len(extra)
        parameters = " ".join(f"{key}={value}" for key, value in resistor.parameters.items())
        lines += [f"vrtest{side} rtest{side} 0 dc 0 ac 1",
                  f"xrtest{side} {' '.join(nodes)} {resistor.model} {parameters}".rstrip()]
        mim = parts["mim"][side][0]
        parameters = " ".join(f"{key}={value}" for key, value in mim.parameters.items())
        lines += [f"vctest{side} ctest{side} 0 dc 0 ac 1",
                  f"xctest{side} ctest{side} 0 {mim.model} {parameters}".rstrip()]
    return lines


def with_test_lines(deck, parts):
    body = deck.rstrip().splitlines()
    if not body or body[-1].strip().lower() != ".end":
        raise BlockError("the testbench does not end with .end")
    return "\n".join(body[:-1] + test_lines(parts) + [".end"]) + "\n"


def _device(name, model, quantity):
    return f"@m.{DUT}.{name}.m{model}[{quantity}]"


def extras(parts, frequency):
    """ngspice expressions, one a label, that the search evaluates at every code."""
    omega = 2 * math.pi * frequency
    result = {}
    for side, fingers in parts["fingers"].items():
        for field, quantity in DEVICE_FIELDS.items():
            result[f"{side}{LABELS[field]}"] = " + ".join(_device(n, m, quantity) for n, m, _ in fingers)
        result[f"{side}cjs"] = " + ".join(_device(n, m, "capbs" if t == "s" else "capbd") for n, m, t in fingers)
        result[f"{side}cjd"] = " + ".join(_device(n, m, "capbd" if t == "s" else "capbs") for n, m, t in fingers)
        result[f"{side}rc"] = f"real(1 / (0 - i(vrtest{side})))"
        result[f"{side}cc"] = f"imag(0 - i(vctest{side})) / {omega:.12g}"
        load = f"(0 - i(v.{DUT}.{DRAIN_PROBE}{side})) / v({DUT}.{parts['drains'][side]})"
        result[f"{side}gf"] = f"real({load})"
        result[f"{side}cf"] = f"imag({load}) / {omega:.12g}"
    admittance = f"i(v.{DUT}.{PROBE}) / v({DUT}.{SOURCE})"
    result["tailg"] = f"real({admittance})"
    result["tailc"] = f"imag({admittance}) / {omega:.12g}"
    return result


def load_extras(extras):
    """The folding-load expressions of extras, one pair of labels a side."""
    labels = [f"{side}{LABELS[field]}" for side in GATES for field in ("g_f", "c_f")]
    missing = [label for label in labels if label not in extras]
    if missing:
        raise BlockError(f"no expressions for {', '.join(missing)}")
    return {label: extras[label] for label in labels}


def pairs(series, parts, r_source):
    """One model parameter table a code, from the per-code values the search printed."""
    tables = []
    for code in range(16):
        def value(label):
            try:
                number = series[label][code]
            except (KeyError, IndexError):
                raise BlockError(f"no {label} at code {code}") from None
            if isinstance(number, bool) or not isinstance(number, (int, float)) or not math.isfinite(number):
                raise BlockError(f"{label} at code {code} is {number!r}")
            return float(number)

        entry = {"g_ss": value("tailg"), "c_tail": value("tailc"), "r_source": r_source, "wiring": []}
        for side in GATES:
            entry[side] = {field: value(f"{side}{label}") for field, label in LABELS.items()}
            _, plate, other = parts["mim"][side]
            # a MIM that does not end on the common source is wiring from its plate
            if parts["nodes"].get(other) == "source":
                entry[side]["c_c"] = value(f"{side}cc")
            else:
                entry[side]["c_c"] = 0.0
                entry["wiring"].append([f"plate_{side}", parts["nodes"].get(other, "ground"), value(f"{side}cc")])
        entry["wiring"] += [list(item) for item in parts["wiring"]]
        tables.append(entry)
    return tables


DM_DRIVE = (
    (re.compile(r"^(vcmin cmin 0 dc \S+) ac 1$", re.M), r"\1 ac 0"),
    (re.compile(r"^(vdmp dmp cmin dc 0) ac 0 0$", re.M), r"\1 ac 0.5 0"),
    (re.compile(r"^(vdmn dmn cmin dc 0) ac 0 180$", re.M), r"\1 ac 0.5 180"),
)


def differential(deck):
    """The same testbench with the drive turned differential, 0.5 V a side."""
    for pattern, replacement in DM_DRIVE:
        deck, count = pattern.subn(replacement, deck)
        if count != 1:
            raise BlockError(f"the testbench has {count} lines like {pattern.pattern!r}, 1 expected")
    return deck


OFFSET_DRIVE = re.compile(r"^(vdmp dmp cmin) dc 0 (ac .*)$", re.M)


def gate_offset(deck, volts):
    """The same testbench with a DC offset of volts in series with the inp drive."""
    if isinstance(volts, bool) or not isinstance(volts, (int, float)) or not math.isfinite(volts):
        raise BlockError(f"offset {volts!r} is not a finite number")
    deck, count = OFFSET_DRIVE.subn(lambda match: f"{match.group(1)} dc {volts:.9g} {match.group(2)}", deck)
    if count != 1:
        raise BlockError(f"the testbench has {count} lines like {OFFSET_DRIVE.pattern!r}, 1 expected")
    return deck
