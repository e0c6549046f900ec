"""One-sigma device mismatch evaluated from the kit's own model expressions."""

import ast
import math
import re
from pathlib import Path

CONTINUOUS = "libs.tech/combined/continuous"
DISCRETE = "libs.ref/sky130_fd_pr/spice"
CAP_MODEL = "sky130_fd_pr__cap_mim_m3_1"

ASSIGNMENT = re.compile(r"([A-Za-z_][\w.]*)\s*=\s*")
INCLUDE = re.compile(r"^\s*\.include\s+\"?([^\s\"]+)\"?\s*$", re.IGNORECASE | re.MULTILINE)
NUMBERS = ("lmin", "lmax", "wmin", "wmax")


class KitError(ValueError):
    pass


def statements(text):
    """Statements of a SPICE file with continuations joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        stripped = re.split(r"\s;|^;|\s\$\s", stripped)[0].rstrip()
        if stripped.startswith("+"):
            if joined:
                joined[-1] += " " + stripped[1:].strip()
            continue
        joined.append(stripped)
    return joined


def assignments(statement):
    """name = expression pairs of one statement, in order, names in lower case."""
    matches = list(ASSIGNMENT.finditer(statement))
    pairs = []
    for index, match in enumerate(matches):
        stop = matches[index + 1].start() if index + 1 < len(matches) else len(statement)
        pairs.append((match.group(1).lower(), statement[match.end():stop].strip()))
    return pairs


def top_parameters(text):
    """Every .param outside a subckt, by name."""
    found, depth = {}, 0
    for statement in statements(text):
        word = statement.split()[0].lower()
        if word == ".subckt":
            depth += 1
        elif word == ".ends":
            depth = max(depth - 1, 0)
        elif word == ".param" and depth == 0:
            found.update(assignments(statement[len(".param"):]))
    return found


def subckt_block(text, name):
    """Statements of one subckt, its .subckt line first."""
    body = None
    for statement in statements(text):
        words = statement.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            if body is not None:
                raise KitError(f"subckt {name} is defined twice")
            body = [statement]
        elif body is not None and body[-1] is not None:
            if words[0].lower() == ".ends":
                body.append(None)
            else:
                body.append(statement)
    if body is None:
        raise KitError(f"no subckt {name}")
    if body[-1] is not None:
        raise KitError(f"subckt {name} has no .ends")
    return body[:-1]


class Scope:
    """Parameter expressions by name, evaluated on demand for one draw of the mismatch variable.

    Every AGAUSS(mean, deviation, sigmas) is mean + draw * deviation / sigmas and
    every GAUSS(mean, relative, sigmas) is mean * (1 + draw * relative / sigmas).
    """

    def __init__(self, expressions, values, draw):
        self.expressions = {name.lower(): text for name, text in expressions.items()}
        self.values = {name.lower(): float(value) for name, value in values.items()}
        self.draw = draw
        self.busy = set()

    def value(self, name):
        name = name.lower()
        if name in self.values:
            return self.values[name]
        if name not in self.expressions:
            raise KitError(f"parameter {name} is defined nowhere in the files read")
        if name in self.busy:
            raise KitError(f"parameter {name} depends on itself")
        self.busy.add(name)
        self.values[name] = self.evaluate(self.expressions[name])
        self.busy.discard(name)
        return self.values[name]

    def evaluate(self, text):
        source = text.strip().strip("'").replace("{", "(").replace("}", ")").replace("^", "**")
        try:
            tree = ast.parse(source, mode="eval")
        except SyntaxError:
            raise KitError(f"cannot read the expression {text!r}") from None
        return self.node(tree.body, text)

    def node(self, node, text):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)) and not isinstance(node.value, bool):
            return float(node.value)
        if isinstance(node, ast.Name):
            return self.value(node.id)
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            operand = self.node(node.operand, text)
            return -operand if isinstance(node.op, ast.USub) else operand
        if isinstance(node, ast.BinOp):
            left, right = self.node(node.left, text), self.node(node.right, text)
            operations = {ast.Add: lambda: left + right, ast.Sub: lambda: left - right,
                          ast.Mult: lambda: left * right, ast.Div: lambda: left / right,
                          ast.Pow: lambda: left ** right}
            for kind, operation in operations.items():
                if isinstance(node.op, kind):
                    return operation()
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and not node.keywords:
            arguments = [self.node(argument, text) for argument in node.args]
            name = node.func.id.lower()
            if name == "agauss" and len(arguments) == 3:
                return arguments[0] + self.draw * arguments[1] / arguments[2]
            if name == "gauss" and len(arguments) == 3:
                return arguments[0] * (1 + self.draw * arguments[1] / arguments[2])
            functions = {"sqrt": math.sqrt, "exp": math.exp, "abs": abs, "min": min, "max": max}
            if name in functions:
                return functions[name](*arguments)
        raise KitError(f"cannot evaluate {ast.unparse(node)!r} in {text!r}")


def header_values(header_text):
    """The .param values of a corner header, which must all be plain numbers."""
    values = {}
    for name, text in top_parameters(header_text).items():
        try:
            values[name] = float(text)
        except ValueError:
            continue
    for name in ("mc_mm_switch", "mismatch_factor"):
        if name not in values:
            raise KitError(f"the corner header sets no {name}")
    return values


def header_files(header_text):
    """Files of the continuous models that a corner header includes."""
    files = []
    for path in INCLUDE.findall(header_text):
        if f"/{CONTINUOUS}/" in path.replace("\\", "/"):
            if not Path(path).is_file():
                raise KitError(f"missing {path}")
            files.append(Path(path))
    if not files:
        raise KitError(f"the corner header includes nothing from {CONTINUOUS}")
    return files


def global_expressions(files):
    expressions = {}
    for path in files:
        expressions.update(top_parameters(path.read_text(errors="replace")))
    return expressions


def one_sigma(expressions, values, name):
    """Value of one parameter at a draw of one sigma less its value at no draw, with mismatch switched on."""
    values = {**values, "mc_mm_switch": 1.0}
    high = Scope(expressions, values, 1.0).value(name)
    nominal = Scope(expressions, values, 0.0).value(name)
    return high - nominal, nominal


def device_expressions(block, device_line):
    """Parameters of a kit subckt: its own .param lines, then the parameters of its device line."""
    expressions = dict(assignments(" ".join(block[0].split()[2:])))
    for statement in block[1:]:
        if statement.split()[0].lower() == ".param":
            expressions.update(assignments(statement[len(".param"):]))
    lines = [statement for statement in block[1:] if statement[0].lower() == device_line]
    if len(lines) != 1:
        raise KitError(f"{len(lines)} device lines in subckt {block[0].split()[1]}, 1 expected")
    return expressions, dict(assignments(lines[0]))


def _kit_expressions(header_text, file_name, model, prefix, parameter):
    """The expressions behind one device parameter of a continuous-model subckt, and the file read."""
    files = header_files(header_text)
    models = [path for path in files if path.name == file_name]
    if len(models) != 1:
        raise KitError(f"the corner header does not include {file_name} once")
    block = subckt_block(models[0].read_text(errors="replace"), model)
    own, device = device_expressions(block, prefix)
    if parameter not in device:
        raise KitError(f"subckt {model} gives its device no {parameter}")
    return {**global_expressions(files), **own, parameter: device[parameter]}, models[0]


def threshold_sigma(header_text, model, width, length, count=1.0):
    """One sigma of delvto in V for one device of the continuous models, and the file it came from."""
    expressions, path = _kit_expressions(header_text, "models_fet.spice", model, "m", "delvto")
    values = {**header_values(header_text), "w": width, "l": length, "mult": count, "nf": 1.0}
    sigma, _ = one_sigma(expressions, values, "delvto")
    if not (math.isfinite(sigma) and sigma > 0):
        raise KitError(f"delvto of {model} does not move with the mismatch draw")
    return sigma, path


def capacitor_sigma(header_text, width, length, count=1.0):
    """One sigma of a cap_mim_m3_1 plate as a share of its capacitance, and the file it came from."""
    expressions, path = _kit_expressions(header_text, "models_capacitors.spice", CAP_MODEL, "c", "c")
    values = {**header_values(header_text), "w": width, "l": length, "mult": count}
    step, nominal = one_sigma(expressions, values, "c")
    if not (math.isfinite(step) and nominal > 0 and step > 0):
        raise KitError(f"{CAP_MODEL} does not move with the mismatch draw")
    dw = Scope(expressions, values, 0.0).value("wc") - width
    return step / nominal, dw, path


def discrete_bin(pm3_text, width, length):
    """The model card of a binned file that ngspice takes for a device, by its lmin to wmax.

    ngspice was seen to take the bin whose upper edges hold the size (L = 1 um
    goes to the 0.5 to 1 um bin), so each range is open below and closed above.
    """
    chosen = []
    for card in re.split(r"^\.model\s+", pm3_text, flags=re.MULTILINE | re.IGNORECASE)[1:]:
        edges = {}
        for name, text in re.findall(r"\b(lmin|lmax|wmin|wmax)\s*=\s*(\S+)", card, re.IGNORECASE):
            edges[name.lower()] = float(text)
        if set(edges) != set(NUMBERS):
            continue
        if edges["lmin"] < length * 1e-6 <= edges["lmax"] and edges["wmin"] < width * 1e-6 <= edges["wmax"]:
            chosen.append(card)
    if len(chosen) != 1:
        raise KitError(f"{len(chosen)} bins hold W = {width:g} um, L = {length:g} um, 1 expected")
    return chosen[0]


def discrete_sigma(root, model, process, parameter, width, length, count=1.0):
    """One sigma of a binned-model parameter (toxe as a share, vth0 in V), from the kit's discrete files.

    Returns the sigma, the slope parameter that the bin names and the files read.
    """
    folder = Path(root) / DISCRETE
    paths = [folder / f"{model}__{process}.pm3.spice", folder / f"{model}__mismatch.corner.spice"]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise KitError(f"missing {', '.join(missing)}")
    card = discrete_bin(paths[0].read_text(errors="replace"), width, length)
    found = dict(assignments(statements(".model " + card)[0]))
    if parameter not in found:
        raise KitError(f"the bin of {model} at W = {width:g} um, L = {length:g} um sets no {parameter}")
    slopes = re.findall(rf"{re.escape(model)}__{parameter}_slope\d*", found[parameter])
    if len(set(slopes)) != 1:
        raise KitError(f"{parameter} of {model} names {len(set(slopes))} slope parameters, 1 expected")

    expressions = {**top_parameters(paths[1].read_text(errors="replace")),
                   **top_parameters(paths[0].read_text(errors="replace")), parameter: found[parameter]}
    values = {"mc_mm_switch": 1.0, "w": width, "l": length, "mult": count}
    step, nominal = one_sigma(expressions, values, parameter)
    if not (math.isfinite(step) and step > 0):
        raise KitError(f"{parameter} of {model} does not move with the mismatch draw")
    sigma = step / nominal if parameter == "toxe" else step
    return sigma, slopes[0], paths
