"""One kind of one-sigma imbalance at a time in the whole filter, sized from the kit, for the trim search."""

import math
import re
from pathlib import Path
from typing import NamedTuple

from itaki import filter_bench, kit_mismatch, netlist
from itaki.filter_bench import BenchError
from itaki.trim import DEFAULT_CODE

CORE = "itaki_core"
OTA_COPY = "ota_mis"
CMFB_COPY = "cmfb_mis"
OTAS = {"G1": "xg1", "G2": "xg2", "G3": "xg3", "G4": "xg4"}
SIGNS = {"plus": 1, "minus": -1}
PASSBAND = 100e3
PARTS = {"inphase": "real(v(outp)-v(outn))", "quadrature": "imag(v(outp)-v(outn))"}
MISMATCH_SWITCH = re.compile(r"^\s*\.param\s+mc_mm_switch\s*=\s*(\S+)\s*$", re.IGNORECASE | re.MULTILINE)

NFET = "sky130_fd_pr__nfet_01v8"
NFET_LVT = "sky130_fd_pr__nfet_01v8_lvt"


class Kind(NamedTuple):
    name: str
    title: str
    units: tuple


# pair, sinks, CMFB and Cc live in one OTA; C1 and C2 are the core's own plates
KINDS = (
    Kind("pair_vth", "pair threshold", ("G1", "G2", "G3", "G4")),
    Kind("pair_beta", "pair current factor", ("G1", "G3")),
    Kind("sink_vth", "fixed folding sinks, threshold", ("G1", "G3")),
    Kind("steered_vth", "steered folding sinks, threshold", ("G1", "G3")),
    Kind("cmfb_vth", "CMFB sense pair, threshold", ("G1", "G3")),
    Kind("cc", "Cc, side p against side n", ("G1", "G3")),
    Kind("c1", "C1, side p against side n", ("C1",)),
    Kind("c2", "C2, side p against side n", ("C2",)),
)
CAPACITOR_NETS = {"c1": "n1bp", "c2": "outp"}


class Size(NamedTuple):
    value: float
    unit: str
    device: str
    count: int
    width: float
    length: float
    per_device: float
    source: str


class Run(NamedTuple):
    label: str
    kind: str
    unit: str
    sign: int
    size: Size
    moved: tuple
    cells: str
    core: str


def check_nominal(header_text):
    """The corner header must leave the kit's random mismatch off, so that one imbalance acts alone."""
    switches = MISMATCH_SWITCH.findall(header_text)
    if len(switches) != 1:
        raise BenchError(f"the corner header sets MC_MM_SWITCH {len(switches)} times, 1 expected")
    if float(switches[0]) != 0:
        raise BenchError("the corner header switches the kit's random mismatch on; run without samples")


def statements_of(text, cell, needed=()):
    return netlist.cell_body(netlist.split_statements(text.splitlines(keepends=True)), cell, needed)[1]


def geometry(devices):
    """W, L and device count of a group that must be alike, in um."""
    if not devices:
        raise BenchError("no devices to size")
    shapes = set()
    count = 0.0
    for device in devices:
        for key in ("w", "l"):
            if key not in device.parameters:
                raise BenchError(f"{device.name}: no {key.upper()}")
        fingers = netlist.parse_number(device.parameters.get("nf", "1"))[0]
        if fingers != 1:
            raise BenchError(f"{device.name}: nf={fingers:g}, sized here for single fingers only")
        shapes.add((round(netlist.micrometres(device.parameters["w"]), 6),
                    round(netlist.micrometres(device.parameters["l"]), 6)))
        count += netlist.multiplicity(device)
    if len(shapes) != 1:
        raise BenchError(f"{', '.join(d.name for d in devices)} differ in size: {sorted(shapes)} um")
    if count != int(count):
        raise BenchError(f"device count {count:g} is not whole")
    width, length = shapes.pop()
    return width, length, int(count)


def difference(per_device, count):
    """Sigma of side p less side n when each side holds count independent devices."""
    return per_device * math.sqrt(2 / count)


def threshold_size(header_text, model, devices):
    width, length, count = geometry(devices)
    per_device, path = kit_mismatch.threshold_sigma(header_text, model, width, length)
    return Size(difference(per_device, count), "V", model, count, width, length, per_device,
                f"{path}: delvto of {model} through sw_mm_vth0_{model}")


def beta_size(kit_root, process, devices):
    width, length, count = geometry(devices)
    per_device, slope, paths = kit_mismatch.discrete_sigma(kit_root, netlist.PAIR_MODEL, process, "toxe",
                                                           width, length)
    return Size(difference(per_device, count), "share of W", netlist.PAIR_MODEL, count, width, length,
                per_device, f"{paths[1]}: {slope} (toxe of the {process} bin in {paths[0].name})")


def capacitor_size(header_text, capacitors):
    """One sigma of a capacitor side as the share of W that moves its capacitance by that much.

    The kit adds dw to W and L, so W must grow by (W + dw) / W times the share.
    """
    width, length, count = geometry(capacitors)
    per_plate, dw, path = kit_mismatch.capacitor_sigma(header_text, width, length)
    share = difference(per_plate, count)
    return Size(share * (width + dw) / width, "share of W", kit_mismatch.CAP_MODEL, count, width, length,
                per_plate, f"{path}: carea of {kit_mismatch.CAP_MODEL} through sw_mm_cmim, dw {dw:.4g} um")


def isolate(cells, core, unit):
    """A copy of ota used by one OTA alone, with the core pointed at it."""
    if unit not in OTAS:
        raise BenchError(f"unit {unit!r} is not one of {', '.join(OTAS)}")
    cells = netlist.copy_cell(cells, netlist.CELL, OTA_COPY)
    core = netlist.retarget(core, CORE, OTAS[unit], netlist.CELL, OTA_COPY)
    return cells, core


def cmfb_target(cells):
    """Cell, gate net and whether the CMFB must be copied, for the sense device on the side p output.

    The extracted core holds the CMFB's devices flat with their gates on senp;
    the schematic keeps them in subckt cmfb, gated by its outp port.
    """
    body = statements_of(cells, OTA_COPY)
    if netlist.mos_devices(body, netlist.PAIR_MODEL, "senp"):
        return OTA_COPY, "senp", False
    instances = [s for s in body if s.name[0].lower() == "x" and s.model == "cmfb"]
    if len(instances) != 1:
        raise BenchError(f"subckt {OTA_COPY} has no {netlist.PAIR_MODEL} on senp and {len(instances)} cmfb instances")
    if instances[0].nodes[2] != "senp":
        raise BenchError(f"{instances[0].name}: the cmfb's outp is on {instances[0].nodes[2]}, not senp")
    return CMFB_COPY, "outp", True


def transform(kind, unit, sign, cells, core, header_text, kit_root, process):
    """Cells and core with one imbalance, its size and the devices it moved."""
    if kind in CAPACITOR_NETS:
        net = CAPACITOR_NETS[kind]
        size = capacitor_size(header_text, netlist.capacitors_on(statements_of(core, CORE), net))
        core, moved = netlist.scale_capacitors(core, net, sign * size.value, CORE)
        return cells, core, size, moved

    cells, core = isolate(cells, core, unit)
    body = statements_of(cells, OTA_COPY)
    if kind == "pair_vth":
        size = threshold_size(header_text, netlist.PAIR_MODEL, netlist.pair_devices(body, "inp"))
        cells, moved = netlist.gate_offset(cells, sign * size.value, netlist.PAIR_MODEL, "inp", cell=OTA_COPY)
    elif kind == "pair_beta":
        size = beta_size(kit_root, process, netlist.pair_devices(body, "inp"))
        moved = [d.name for d in netlist.pair_devices(body, "inp")]
        cells, _ = netlist.imbalance(cells, "p", sign * size.value, cell=OTA_COPY)
    elif kind in ("sink_vth", "steered_vth"):
        model, gate = (NFET, "ib") if kind == "sink_vth" else (NFET_LVT, "ctl")
        size = threshold_size(header_text, model, netlist.mos_devices(body, model, gate, "fp"))
        cells, moved = netlist.gate_offset(cells, sign * size.value, model, gate, "fp", cell=OTA_COPY)
    elif kind == "cmfb_vth":
        cell, gate, copied = cmfb_target(cells)
        if copied:
            cells = netlist.copy_cell(cells, "cmfb", CMFB_COPY)
            cells = netlist.retarget(cells, OTA_COPY, "xcm", "cmfb", CMFB_COPY)
        devices = netlist.mos_devices(statements_of(cells, cell), netlist.PAIR_MODEL, gate)
        size = threshold_size(header_text, netlist.PAIR_MODEL, devices)
        cells, moved = netlist.gate_offset(cells, sign * size.value, netlist.PAIR_MODEL, gate, cell=cell)
    elif kind == "cc":
        capacitor = netlist.find_cc(body, OTA_COPY)["inp"]
        size = capacitor_size(header_text, [capacitor])
        cells, name = netlist.scale_cc(cells, "p", sign * size.value, cell=OTA_COPY)
        moved = [name]
    else:
        raise BenchError(f"unknown kind {kind!r}")
    return cells, core, size, moved


def plan(cells, core, header_text, kit_root, process, kinds=KINDS):
    """The reference run and one run for each kind, unit and sign, in that order."""
    runs = [Run("reference", "reference", "", 0, None, (), cells, core)]
    for kind in kinds:
        for unit in kind.units:
            for label, sign in SIGNS.items():
                new_cells, new_core, size, moved = transform(kind.name, unit, sign, cells, core,
                                                             header_text, kit_root, process)
                name = kind.name if unit.lower() == kind.name else f"{unit.lower()}_{kind.name}"
                runs.append(Run(f"{name}_{label}", kind.name, unit, sign, size,
                                tuple(moved), new_cells, new_core))
    return runs


def code_lines(code, vdd):
    return [f"alter {source} dc={vdd if (code >> bit) & 1 else 0}"
            for bit, source in enumerate(filter_bench.TRIM_SOURCES)]


def drive(mode):
    common, half = ("1", "0") if mode == "cm" else ("0", "0.5")
    return [f"alter vcmin acmag={common}", f"alter vdmp acmag={half}", f"alter vdmn acmag={half}"]


def after_lines(ftone, vdd, passband=PASSBAND):
    """Control lines after the search: CM-to-DM gain at ftone and DM gain in the passband, at the kept code and at code 8.

    The reset pin stays released, so code 8 comes from the pins.
    """
    lines = []
    for label in ("kept", "code8"):
        if label == "code8":
            lines += code_lines(DEFAULT_CODE, vdd)
        lines += drive("cm") + [f"ac lin 1 {ftone:.9g} {ftone:.9g}",
                                f"let mis_cm_{label} = {filter_bench.READING}", f"print mis_cm_{label}"]
        lines += drive("dm") + [f"ac lin 1 {passband:.9g} {passband:.9g}",
                                f"let mis_dm_{label} = {filter_bench.READING}", f"print mis_dm_{label}"]
    return lines


class Figures(NamedTuple):
    readings: list
    code: int
    open_end: int
    cm_kept: float
    cm_code8: float
    rej_kept_db: float
    rej_code8_db: float
    floor: float


def line_floor(inphase, quadrature):
    """Least CM-to-DM gain on the straight line fitted to the 16 complex readings against code.

    The code moves the output along that line, so the part of a reading
    across it is what no code can take away.
    """
    if len(inphase) != len(quadrature) or len(inphase) < 2:
        raise BenchError(f"{len(inphase)} in-phase and {len(quadrature)} quadrature parts, 2 or more of each expected")
    values = [complex(real, imaginary) for real, imaginary in zip(inphase, quadrature)]
    if not all(math.isfinite(abs(value)) for value in values):
        raise BenchError("a part is not finite")
    codes = range(len(values))
    mean_code = sum(codes) / len(values)
    mean_value = sum(values) / len(values)
    spread = sum((code - mean_code) ** 2 for code in codes)
    slope = sum((code - mean_code) * (value - mean_value) for code, value in zip(codes, values)) / spread
    if slope == 0:
        return abs(mean_value)
    offset = mean_value - slope * mean_code
    return abs((offset * slope.conjugate()).imag) / abs(slope)


def reread(readings, code, value, what):
    """A reading taken again at a code must lie within 1 % of that code's reading in the search."""
    if not math.isclose(value, readings[code], rel_tol=1e-2):
        raise BenchError(f"{what} {value:.6g} is not code {code}'s reading {readings[code]:.6g}")


def figures(result):
    """Figures of one search and the lines that after_lines added to it."""
    values = {name: filter_bench.parse_gain(result.output, f"mis_{name}")
              for name in ("cm_kept", "dm_kept", "cm_code8", "dm_code8")}
    reread(result.readings, result.code, values["cm_kept"], "CM-to-DM gain at the kept code")
    reread(result.readings, DEFAULT_CODE, values["cm_code8"], "CM-to-DM gain at code 8")
    return Figures(list(result.readings), result.code, result.open_end, values["cm_kept"], values["cm_code8"],
                   filter_bench.rejection_db(values["dm_kept"], values["cm_kept"]),
                   filter_bench.rejection_db(values["dm_code8"], values["cm_code8"]),
                   line_floor(result.parts["inphase"], result.parts["quadrature"]))


def size_text(size):
    if size is None:
        return "none"
    if size.unit == "V":
        return f"{1e3 * size.value:.3f} mV"
    return f"{100 * size.value:.4f} % of W"


def figure_lines(run, values):
    """name = number lines of one run."""
    lines = [f"{run.label}_{name} = {value}" for name, value in (
        ("code", values.code), ("open_end", values.open_end), ("cm_kept", f"{values.cm_kept:.6e}"),
        ("cm_code8", f"{values.cm_code8:.6e}"), ("rej_kept_db", f"{values.rej_kept_db:.3f}"),
        ("rej_code8_db", f"{values.rej_code8_db:.3f}"), ("floor", f"{values.floor:.6e}"))]
    if run.size is not None:
        lines.append(f"{run.label}_size = {run.sign * run.size.value:.6e}")
    lines += [f"{run.label}_cm_{code:02d} = {value:.6e}" for code, value in enumerate(values.readings)]
    return lines


def table(results):
    """Markdown table of every run, from (run, figures) pairs."""
    lines = ["| Run | Kind | In | Size | Kept code | CM-to-DM at kept (dB) | at code 8 (dB) "
             "| Rejection at kept (dB) | at code 8 (dB) | Span of 16 (dB) | Line floor (dB) |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    titles = {kind.name: kind.title for kind in KINDS}
    for run, values in results:
        sign = "" if run.sign == 0 else ("+" if run.sign > 0 else "-")
        span = 20 * math.log10(max(values.readings) / min(values.readings))
        lines.append(
            f"| {run.label} | {titles.get(run.kind, run.kind)} | {run.unit or '-'} | {sign}{size_text(run.size)} "
            f"| {values.code} | {20 * math.log10(values.cm_kept):.1f} | {20 * math.log10(values.cm_code8):.1f} "
            f"| {values.rej_kept_db:.1f} | {values.rej_code8_db:.1f} | {span:.1f} "
            f"| {20 * math.log10(values.floor) if values.floor > 0 else float('-inf'):.1f} |")
    return "\n".join(lines)


def sizes_table(runs):
    """Markdown table of the one-sigma sizes and the kit parameters they came from."""
    lines = ["| Kind | Device | W x L (um) | Devices a side | One sigma a device | Size (side p less side n) | From |",
             "|---|---|---|---|---|---|---|"]
    titles = {kind.name: kind.title for kind in KINDS}
    seen = set()
    for run in runs:
        if run.size is None or (run.kind, run.size) in seen:
            continue
        seen.add((run.kind, run.size))
        size = run.size
        per = f"{1e3 * size.per_device:.4f} mV" if size.unit == "V" else f"{100 * size.per_device:.4f} %"
        lines.append(f"| {titles[run.kind]} | {size.device} | {size.width:g} x {size.length:g} | {size.count} "
                     f"| {per} | {size_text(size)} | {size.source} |")
    return "\n".join(lines)


def sample_text(title, header, cells, core, parent):
    """Corner header, cells, core and macro in one file, as filter_trim writes its samples."""
    parts = [f"* {title}", Path(header).read_text().rstrip(),
             f".include {filter_bench.pdk_path(filter_bench.CELL_LIBRARY)}",
             "", cells.rstrip(), "", core.rstrip(), "", Path(parent).read_text().rstrip()]
    return "\n".join(parts) + "\n"

