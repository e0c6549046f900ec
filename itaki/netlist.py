"""Imbalances and Cc removal on copies of a netlist that holds subckt ota, and copies of a cell for one instance."""

import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

CELL = "ota"
PAIR_MODEL = "sky130_fd_pr__pfet_01v8_lvt"
CAP_MODEL = "sky130_fd_pr__cap_mim_m3_1"
GATES = {"p": "inp", "n": "inn"}

# pfet_01v8_lvt W bins in the kit's continuous models
BIN_EDGES_UM = (0.42, 0.55, 1.0, 3.0, 5.0, 7.0)
BIN_MARGIN = 0.02

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
            "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?([a-z]*)$", re.I)
PARAMETER = re.compile(r"(?<![\w.])(w|as|ad|ps|pd)(\s*=\s*)([^\s=]+)", re.I)
COMMENT = re.compile(r"\s\$|;")
TOKEN = re.compile(r"[^\s=]+")


class NetlistError(ValueError):
    pass


@dataclass
class Statement:
    lines: list
    tokens: list
    name: str = ""
    nodes: list = field(default_factory=list)
    model: str = ""
    parameters: dict = field(default_factory=dict)


def code_part(line):
    match = COMMENT.search(line)
    return line if match is None else line[: match.start()]


def parse_number(text):
    """Value of a SPICE number, and the written number and suffix to rebuild it."""
    match = NUMBER.match(text)
    if match is None:
        raise NetlistError(f"cannot read {text!r} as a number")
    written, suffix = match.group(1), match.group(2) or ""
    return float(written) * SUFFIXES.get(suffix.lower(), 1.0), written, suffix


def micrometres(text):
    # The kit runs with scale=1u, so a bare 4 is 4 um. Values of 1e-3 and below are
    # taken as metres (4e-6, 4u), anything larger as micrometres (4, 4e+06u).
    value = parse_number(text)[0]
    return value * 1e6 if abs(value) <= 1e-3 else value


def rescale(text, ratio):
    """The written number times ratio, in the form it was written."""
    _, written, suffix = parse_number(text)
    return f"{float(written) * ratio:.10g}{suffix}"


def split_statements(lines):
    statements = []
    for index, line in enumerate(lines):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not statements:
                raise NetlistError(f"line {index + 1}: continuation with no line before it")
            statements[-1].lines.append(index)
            continue
        statements.append(Statement([index], []))

    for statement in statements:
        text = " ".join(code_part(lines[i]).strip().lstrip("+") for i in statement.lines)
        statement.tokens = re.sub(r"\s*=\s*", "=", text).split()
        describe(statement)
    return statements


def describe(statement):
    tokens = statement.tokens
    if not tokens:
        return
    statement.name = tokens[0]
    positional = []
    for token in tokens:
        if "=" in token:
            key, _, value = token.partition("=")
            statement.parameters[key.lower()] = value
        elif not statement.parameters:
            positional.append(token.lower())
    kind = statement.name[0].lower()
    if kind == "x" and len(positional) > 2:
        statement.nodes, statement.model = positional[1:-1], positional[-1]
    elif kind == "m" and len(positional) > 5:
        statement.nodes, statement.model = positional[1:5], positional[5]
    elif kind == "c" and len(positional) > 3:
        statement.nodes, statement.model = positional[1:3], positional[3]


def cell_body(statements, cell=CELL, needed=tuple(GATES.values())):
    """Ports of one subckt (ota unless named) and the statements directly inside it."""
    stack = []
    ports = None
    body = []
    for statement in statements:
        directive = statement.name.lower()
        if directive == ".subckt" and len(statement.tokens) > 1:
            stack.append(statement.tokens[1].lower())
            if stack[-1] == cell:
                if ports is not None:
                    raise NetlistError(f"subckt {cell} is defined twice")
                ports = [t.lower() for t in statement.tokens[2:] if "=" not in t and t.lower() != "params:"]
            continue
        if directive == ".ends":
            if stack:
                stack.pop()
            continue
        if stack and stack[-1] == cell:
            body.append(statement)
    if ports is None:
        raise NetlistError(f"no subckt {cell} in the netlist")
    if cell in stack:
        raise NetlistError(f"subckt {cell} has no .ends")
    missing = [port for port in needed if port not in ports]
    if missing:
        raise NetlistError(f"subckt {cell} has no port {', '.join(missing)}")
    return ports, body


def pair_devices(body, gate):
    devices = []
    for statement in body:
        if statement.model != PAIR_MODEL:
            continue
        if len(statement.nodes) != 4:
            raise NetlistError(f"{statement.name}: {PAIR_MODEL} needs 4 nodes, found {len(statement.nodes)}")
        if statement.nodes[1] == gate:
            devices.append(statement)
    return devices


def multiplicity(statement):
    count = 1.0
    for key in ("m", "mult"):
        if key in statement.parameters:
            count *= parse_number(statement.parameters[key])[0]
    return count


def finger_width(statement):
    if "w" not in statement.parameters:
        raise NetlistError(f"{statement.name}: no W")
    fingers = parse_number(statement.parameters.get("nf", "1"))[0]
    if fingers < 1 or fingers != int(fingers):
        raise NetlistError(f"{statement.name}: nf={statement.parameters['nf']} is not a finger count")
    return micrometres(statement.parameters["w"]) / fingers


def check_bins(width, name):
    for edge in BIN_EDGES_UM:
        if abs(width - edge) < BIN_MARGIN * edge:
            raise NetlistError(
                f"{name}: finger width {width:.4g} um lies within {100 * BIN_MARGIN:g} %"
                f" of the {edge:g} um bin edge of {PAIR_MODEL}"
            )


def imbalance(text, side, fraction, cell=CELL):
    """Copy with the W of every pair device on one side scaled by 1 + fraction.

    Returns the new text and the new finger width in um.
    """
    if side not in GATES:
        raise NetlistError(f"side must be one of {', '.join(GATES)}, got {side!r}")
    check_fraction(fraction)
    lines = text.splitlines(keepends=True)
    _, body = cell_body(split_statements(lines), cell)

    # both sides must match before one is scaled
    sides = {key: pair_devices(body, gate) for key, gate in GATES.items()}
    if not sides[side]:
        raise NetlistError(f"no {PAIR_MODEL} with its gate on {GATES[side]} in subckt {cell}")
    counts = {key: sum(multiplicity(d) for d in devices) for key, devices in sides.items()}
    if counts["p"] != counts["n"]:
        raise NetlistError(f"pair sides hold {counts['p']:g} (inp) and {counts['n']:g} (inn) devices")
    for device in sides["p"] + sides["n"]:
        check_bins(finger_width(device), device.name)

    widths = set()
    for device in sides[side]:
        old = micrometres(device.parameters["w"])
        added = old * fraction
        width = finger_width(device) * (1 + fraction)
        check_bins(width, device.name)
        widths.add(round(width, 9))
        rewrite_width(lines, device, fraction, added)
    if len(widths) != 1:
        raise NetlistError(f"pair fingers on {GATES[side]} differ in width: {sorted(widths)} um")
    return "".join(lines), widths.pop()


def check_fraction(fraction):
    if isinstance(fraction, bool) or not isinstance(fraction, (int, float)):
        raise NetlistError(f"fraction {fraction!r} is not a number")
    if not (math.isfinite(fraction) and fraction > -1):
        raise NetlistError(f"fraction {fraction} would not leave a positive width")


def rewrite_width(lines, device, fraction, added):
    """W of one device times 1 + fraction in place, with its diffusion areas and perimeters."""
    keys = []
    for i in device.lines:
        code = code_part(lines[i])
        lines[i] = PARAMETER.sub(lambda match: scaled(match, fraction, added, keys), code) + lines[i][len(code):]
    if keys.count("w") != 1:
        raise NetlistError(f"{device.name}: found W {keys.count('w')} times where it can be rewritten")


def scaled(match, fraction, added, keys):
    key, equals, value = match.groups()
    kind = key.lower()
    keys.append(kind)
    if kind in ("w", "as", "ad"):
        value = rescale(value, 1 + fraction)
    elif kind in ("ps", "pd"):
        # Extraction gives a shared diffusion's area and perimeter to one device and
        # zero to the others, so a zero perimeter stays zero.
        old = micrometres(value)
        if old != 0:
            value = rescale(value, (old + 2 * added) / old)
    return key + equals + value


def offset_names(gate, touching=None):
    """The internal node and the source that offset() and gate_offset() add for one gate net."""
    suffix = "" if touching is None else f"_{touching}"
    return f"{gate}_offset{suffix}", f"voffset_{gate}{suffix}"


def cell_header(statements, cell=CELL):
    for statement in statements:
        if statement.name.lower() == ".subckt" and len(statement.tokens) > 1 and statement.tokens[1].lower() == cell:
            return statement
    raise NetlistError(f"no subckt {cell} in the netlist")


def gate_span(lines, statement):
    """Line index and character span of a device's gate, the third token of its statement."""
    try:
        index, span = token_span([lines[i] for i in statement.lines], 2)
    except NetlistError:
        raise NetlistError(f"{statement.name}: no gate found") from None
    return statement.lines[index], span


def offset(text, side, volts, cell=CELL):
    """Copy with a DC source in series with the gates of one side of the pair.

    Those gates move to a new node inside subckt ota, which sits volts above
    the pin. The Cc branch and every other device stay on the pin.
    """
    if side not in GATES:
        raise NetlistError(f"side must be one of {', '.join(GATES)}, got {side!r}")
    return gate_offset(text, volts, PAIR_MODEL, GATES[side], cell=cell, needed=tuple(GATES.values()))[0]


def mos_devices(body, model, gate, touching=None):
    """Devices of one model with their gate on a net and, if given, a drain or source on another.

    Extraction writes drain and source in either order, so touching matches both.
    """
    devices = []
    for statement in body:
        if statement.model != model:
            continue
        if len(statement.nodes) != 4:
            raise NetlistError(f"{statement.name}: {model} needs 4 nodes, found {len(statement.nodes)}")
        drain, gate_net, source, _ = statement.nodes
        if gate_net == gate and (touching is None or touching in (drain, source)):
            devices.append(statement)
    return devices


def gate_offset(text, volts, model, gate, touching=None, cell=CELL, needed=()):
    """Copy with a DC source in series with the gates of some devices of one cell.

    The devices are those of the model with their gate on gate and, if
    touching is given, a drain or source on touching. Their gates move to a
    new node that sits volts above gate. Returns the text and the names of
    the moved devices.
    """
    if isinstance(volts, bool) or not isinstance(volts, (int, float)) or not math.isfinite(volts):
        raise NetlistError(f"offset {volts!r} is not a finite number of volts")
    node, source = offset_names(gate, touching)
    lines = text.splitlines(keepends=True)
    statements = split_statements(lines)
    ports, body = cell_body(statements, cell, needed)

    devices = mos_devices(body, model, gate, touching)
    if not devices:
        where = "" if touching is None else f" and {touching} at a drain or source"
        raise NetlistError(f"no {model} with its gate on {gate}{where} in subckt {cell}")
    used = set(ports)
    for statement in body:
        used.update(token.lower() for token in statement.tokens if "=" not in token)
    for name in (node, source):
        if name in used:
            raise NetlistError(f"{name} already exists in subckt {cell}")

    for device in devices:
        index, (start, end) = gate_span(lines, device)
        if lines[index][start:end].lower() != gate:
            raise NetlistError(f"{device.name}: gate {lines[index][start:end]!r} is not where it was read")
        lines[index] = lines[index][:start] + node + lines[index][end:]

    # source right after the subckt line, positive end on the new node
    header = cell_header(statements, cell)
    last = lines[header.lines[-1]]
    ending = last[len(last.rstrip("\r\n")):]
    lines.insert(header.lines[-1] + 1, f"{source} {node} {gate} dc {volts:.12g}{ending}")
    return "".join(lines), [device.name for device in devices]


def find_cc(body, cell=CELL):
    """The two Cc of a cell, by the gate that each one reaches.

    A Cc is a cap_mim_m3_1 on inp or inn, or one with a plate that reaches
    inp or inn through a single resistor.
    """
    gates = set(GATES.values())
    series = {}
    for statement in body:
        if "res_" in statement.model and len(statement.nodes) >= 2:
            ends = set(statement.nodes[:2])
            for gate in ends & gates:
                for node in ends - gates:
                    series.setdefault(node, set()).add(gate)

    found, touched = [], []
    for statement in body:
        if statement.model != CAP_MODEL:
            continue
        direct = set(statement.nodes) & gates
        through = set()
        for node in statement.nodes:
            through |= series.get(node, set())
        if direct or through:
            found.append(statement)
            touched.append(direct | through)
    if len(found) != 2:
        names = ", ".join(s.name for s in found) or "none"
        raise NetlistError(f"expected 2 {CAP_MODEL} on inp or inn in subckt {cell}, found {names}")
    if touched[0] | touched[1] != gates or any(len(t) != 1 for t in touched):
        raise NetlistError(f"{found[0].name} and {found[1].name} are not one Cc on each of inp and inn")
    return {next(iter(gates_reached)): statement for statement, gates_reached in zip(found, touched)}


def remove_cc(text):
    """Copy without the two Cc of subckt ota.

    The resistor in series with a Cc stays behind, open at its far end.
    """
    lines = text.splitlines(keepends=True)
    _, body = cell_body(split_statements(lines))
    found = sorted(find_cc(body).values(), key=lambda statement: statement.lines[0])
    dropped = {i for statement in found for i in statement.lines}
    return "".join(line for i, line in enumerate(lines) if i not in dropped), [s.name for s in found]


def scale_cc(text, side, fraction, cell=CELL):
    """Copy with the W of one side's Cc scaled by 1 + fraction. Returns the text and its name."""
    if side not in GATES:
        raise NetlistError(f"side must be one of {', '.join(GATES)}, got {side!r}")
    check_fraction(fraction)
    lines = text.splitlines(keepends=True)
    _, body = cell_body(split_statements(lines), cell)
    capacitor = find_cc(body, cell)[GATES[side]]
    rewrite_width(lines, capacitor, fraction, 0.0)
    return "".join(lines), capacitor.name


def capacitors_on(body, net):
    return [statement for statement in body if statement.model == CAP_MODEL and net in statement.nodes]


def scale_capacitors(text, net, fraction, cell):
    """Copy with the W of every cap_mim_m3_1 of one cell that has a plate on net scaled by 1 + fraction.

    Returns the text and the names of the scaled capacitors.
    """
    check_fraction(fraction)
    lines = text.splitlines(keepends=True)
    _, body = cell_body(split_statements(lines), cell, needed=())
    found = capacitors_on(body, net)
    if not found:
        raise NetlistError(f"no {CAP_MODEL} on {net} in subckt {cell}")
    for capacitor in found:
        rewrite_width(lines, capacitor, fraction, 0.0)
    return "".join(lines), [capacitor.name for capacitor in found]


def copy_cell(text, cell, name):
    """Text with a copy of one subckt under a new name, placed right after the original.

    Instances inside the copy still name the cells they named before.
    """
    if not isinstance(name, str) or not re.fullmatch(r"[a-z_][a-z0-9_]*", name):
        raise NetlistError(f"{name!r} is not a plain lower-case cell name")
    lines = text.splitlines(keepends=True)
    statements = split_statements(lines)
    defined = [s.tokens[1].lower() for s in statements if s.name.lower() == ".subckt" and len(s.tokens) > 1]
    if name in defined:
        raise NetlistError(f"subckt {name} already exists")
    cell_body(statements, cell, needed=())
    header = cell_header(statements, cell)

    # the first .ends that closes the cell's own level
    depth, end = 0, None
    for statement in statements[statements.index(header) + 1:]:
        directive = statement.name.lower()
        if directive == ".subckt":
            depth += 1
        elif directive == ".ends":
            if depth == 0:
                end = statement
                break
            depth -= 1
    first, last = header.lines[0], end.lines[-1]

    copied = lines[first:last + 1]
    _, (start, stop) = token_span(copied[:1], 1)
    copied[0] = copied[0][:start] + name + copied[0][stop:]
    ends = copied[-1]
    if len(ends.strip().split()) > 1:
        copied[-1] = re.sub(r"(?i)(\.ends\s+)\S+", lambda match: match.group(1) + name, ends, count=1)
    if not copied[-1].endswith("\n"):
        copied[-1] += "\n"
    tail = lines[last + 1:]
    if not lines[last].endswith("\n"):
        lines[last] += "\n"
    return "".join(lines[:last + 1] + copied + tail)


def token_span(lines, position):
    """Index into lines and character span of the token at position in the statement they hold."""
    count = 0
    for index, line in enumerate(lines):
        code = code_part(line)
        start = code.index("+") + 1 if code.lstrip().startswith("+") else 0
        for match in TOKEN.finditer(code, start):
            if count == position:
                return index, match.span()
            count += 1
    raise NetlistError(f"no token {position} in {lines[0].strip()!r}")


def retarget(text, parent, instance, old, new):
    """Copy in which one instance of subckt parent names cell new in place of old."""
    lines = text.splitlines(keepends=True)
    _, body = cell_body(split_statements(lines), parent, needed=())
    found = [s for s in body if s.name.lower() == instance.lower()]
    if len(found) != 1:
        raise NetlistError(f"{len(found)} instances named {instance} in subckt {parent}, 1 expected")
    statement = found[0]
    if statement.name[0].lower() != "x" or statement.model != old:
        raise NetlistError(f"{instance} in subckt {parent} is {statement.model or 'no instance'}, not {old}")

    # the model is the last token before the first parameter
    position = len(statement.nodes) + 1
    index, (start, stop) = token_span([lines[i] for i in statement.lines], position)
    line = statement.lines[index]
    if lines[line][start:stop].lower() != old:
        raise NetlistError(f"{instance}: cell {lines[line][start:stop]!r} is not where it was read")
    lines[line] = lines[line][:start] + new + lines[line][stop:]
    return "".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m itaki.netlist", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    scale = commands.add_parser("imbalance", help="scale W of one side of the pair")
    scale.add_argument("source", type=Path)
    scale.add_argument("target", type=Path)
    scale.add_argument("--side", choices=sorted(GATES), required=True)
    scale.add_argument("--fraction", type=float, required=True)
    shift = commands.add_parser("offset", help="DC source in series with the gates of one side of the pair")
    shift.add_argument("source", type=Path)
    shift.add_argument("target", type=Path)
    shift.add_argument("--side", choices=sorted(GATES), required=True)
    shift.add_argument("--volts", type=float, required=True)
    strip = commands.add_parser("remove-cc", help="take out the two Cc")
    strip.add_argument("source", type=Path)
    strip.add_argument("target", type=Path)
    arguments = parser.parse_args(argv)

    try:
        text = arguments.source.read_text()
        if arguments.command == "imbalance":
            result, width = imbalance(text, arguments.side, arguments.fraction)
        elif arguments.command == "offset":
            result = offset(text, arguments.side, arguments.volts)
        else:
            result, names = remove_cc(text)
        arguments.target.write_text(result)
    except (OSError, ValueError) as error:
        print(f"netlist: {error}", file=sys.stderr)
        return 1
    if arguments.command == "imbalance":
        print(f"finger_width_um = {width:.6g}")
    elif arguments.command == "offset":
        node, source = offset_names(GATES[arguments.side])
        print(f"added {source} {node} {GATES[arguments.side]} dc {arguments.volts:.12g}")
    else:
        print("removed " + " ".join(names))
    return 0


if __name__ == "__main__":
    sys.exit(main())
