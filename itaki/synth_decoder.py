"""Synthesise the trim decoder to sky130_fd_sc_hd cells and write it as a SPICE subcircuit."""

import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "rtl" / "trim_decoder.sv"
OUTPUT = ROOT / "build" / "rtl" / "trim_decoder.spice"
TOP = "trim_decoder"

LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# Low-power isolation and probe cells carry extra supply semantics that the
# macro does not provide, so abc must not pick them.
DONT_USE = ["sky130_fd_sc_hd__lpflow_*", "sky130_fd_sc_hd__probe_*"]

POWER_PINS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
TIE_CELL = "sky130_fd_sc_hd__conb_1"
TIE_PINS = {"1": "HI", "0": "LO"}
BUFFER_CELL = "sky130_fd_sc_hd__buf_2"

BUS_NAMES = {"trim": "trim", "rst_n": "rst_n", "inphase": "inphase",
             "sel": "sel", "sel_n": "seln", "ip": "ip", "ip_n": "ipn"}
PORT_ORDER = (
    [f"trim{k}" for k in range(4)]
    + ["rst_n"]
    + [f"inphase{k}" for k in range(4)]
    + [f"sel{k}" for k in range(16)]
    + [f"seln{k}" for k in range(16)]
    + [f"ip{k}" for k in range(4)]
    + [f"ipn{k}" for k in range(4)]
    + ["vdd", "vss"]
)


class NetlistError(Exception):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NetlistError("PDK_ROOT is not set")
    return Path(root)


def read_kit_pins(spice_path):
    """Pin order of every subcircuit in the kit's SPICE file."""
    try:
        text = Path(spice_path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read {spice_path}: {error}") from error
    pins = {}
    for line in re.sub(r"\n\+", " ", text).splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            pins[fields[1]] = [field for field in fields[2:] if "=" not in field]
    if not pins:
        raise NetlistError(f"no subcircuits in {spice_path}")
    return pins


def run_yosys(source, liberty, json_path, log_path):
    dont_use = " ".join(f"-dont_use {pattern}" for pattern in DONT_USE)
    script = "\n".join([
        f"read_liberty -lib {liberty}",
        f"read_slang {source}",
        f"hierarchy -check -top {TOP}",
        f"synth -top {TOP} -flatten",
        f"abc -liberty {liberty} {dont_use}",
        "setundef -zero",
        f"hilomap -hicell {TIE_CELL} HI -locell {TIE_CELL} LO",
        "opt_clean -purge",
        f"insbuf -buf {BUFFER_CELL} A X",
        "check -assert",
        f"stat -liberty {liberty}",
        f"write_json {json_path}",
    ])
    script_path = Path(json_path).with_suffix(".ys")
    script_path.write_text(script + "\n")

    # abc writes its scratch files under TMPDIR
    env = dict(os.environ, TMPDIR="/tmp")
    try:
        result = subprocess.run(["yosys", "-q", "-l", str(log_path), "-s", str(script_path)],
                                env=env, capture_output=True, text=True)
    except OSError as error:
        raise NetlistError(f"cannot run yosys: {error}") from error
    if result.returncode != 0:
        raise NetlistError(f"yosys failed (see {log_path}):\n{result.stderr.strip()}")
    return json.loads(Path(json_path).read_text())


def spice_port_name(port, index, width):
    if port not in BUS_NAMES:
        raise NetlistError(f"unexpected port {port}")
    return BUS_NAMES[port] + (str(index) if width > 1 else "")


class SpiceWriter:
    def __init__(self, kit_pins):
        self.kit_pins = kit_pins
        self.instances = []
        self.floating = 0

    def add(self, cell_type, pins):
        """Append one kit cell, pins given by name, in the kit's own order."""
        if cell_type not in self.kit_pins:
            raise NetlistError(f"cell {cell_type} is not in the kit's SPICE file")
        nodes = []
        for pin in self.kit_pins[cell_type]:
            if pin in POWER_PINS:
                nodes.append(POWER_PINS[pin])
            elif pin in pins:
                nodes.append(pins[pin])
            else:
                raise NetlistError(f"pin {pin} of {cell_type} is not connected")
        extra = set(pins) - set(self.kit_pins[cell_type])
        if extra:
            raise NetlistError(f"{cell_type} has no pin {', '.join(sorted(extra))}")
        self.instances.append(f"x{len(self.instances) + 1} {' '.join(nodes)} {cell_type}")

    def floating_node(self):
        self.floating += 1
        return f"nc{self.floating}"

    def tie(self, value, node):
        level = TIE_PINS[value]
        other = TIE_PINS["0" if value == "1" else "1"]
        self.add(TIE_CELL, {level: node, other: self.floating_node()})


def write_subcircuit(netlist, kit_pins, top=TOP, port_order=PORT_ORDER, title=None):
    """SPICE text of the synthesised module, one kit cell an instance."""
    modules = netlist.get("modules", {})
    if top not in modules:
        raise NetlistError(f"module {top} not in the netlist")
    module = modules[top]
    writer = SpiceWriter(kit_pins)

    # ports to SPICE names
    inputs, outputs = [], []
    for port, info in module.get("ports", {}).items():
        if info.get("offset", 0) != 0 or info.get("upto", 0):
            raise NetlistError(f"port {port} must be declared [N:0]")
        width = len(info["bits"])
        for index, bit in enumerate(info["bits"]):
            name = spice_port_name(port, index, width)
            if info["direction"] == "input":
                inputs.append((name, bit))
            elif info["direction"] == "output":
                outputs.append((name, bit))
            else:
                raise NetlistError(f"port {port} is {info['direction']}")
    names = [name for name, _ in inputs + outputs] + ["vdd", "vss"]
    if sorted(names) != sorted(port_order) or len(set(names)) != len(names):
        raise NetlistError(f"ports {sorted(names)} differ from {sorted(port_order)}")

    # net names
    node = {}
    for name, bit in inputs:
        if not isinstance(bit, int) or bit in node:
            raise NetlistError(f"input {name} is not a net of its own")
        node[bit] = name

    # Two ports can never share a SPICE node, so an output that repeats an
    # input or another output gets a buffer, and a constant one a tie cell.
    for name, bit in outputs:
        if bit in ("0", "1"):
            writer.tie(bit, name)
        elif not isinstance(bit, int):
            raise NetlistError(f"output {name} is undefined ({bit})")
        elif bit in node:
            writer.add(BUFFER_CELL, {"A": node[bit], "X": name})
        else:
            node[bit] = name

    tie_nodes = {}

    def net(bit, where):
        if isinstance(bit, int):
            return node.setdefault(bit, f"n{bit}")
        if bit not in ("0", "1"):
            raise NetlistError(f"{where} is undefined ({bit})")
        if bit not in tie_nodes:
            tie_nodes[bit] = f"tie_{TIE_PINS[bit].lower()}"
            writer.tie(bit, tie_nodes[bit])
        return tie_nodes[bit]

    # cells
    driven = set()
    for cell_name, cell in module.get("cells", {}).items():
        cell_type = cell["type"]
        directions = cell.get("port_directions")
        if not directions:
            raise NetlistError(f"{cell_name} ({cell_type}) has no pin directions")
        pins = {}
        for pin, bits in cell["connections"].items():
            if len(bits) != 1:
                raise NetlistError(f"pin {pin} of {cell_name} is {len(bits)} bits wide")
            pins[pin] = net(bits[0], f"pin {pin} of {cell_name}")
            if directions.get(pin) == "output":
                driven.add(bits[0])
        for pin in kit_pins.get(cell_type, []):
            if pin in POWER_PINS or pin in pins:
                continue
            if directions.get(pin) != "output":
                raise NetlistError(f"input {pin} of {cell_name} ({cell_type}) is not connected")
            pins[pin] = writer.floating_node()
        writer.add(cell_type, pins)

    for name, bit in outputs:
        if isinstance(bit, int) and node.get(bit) == name and bit not in driven:
            raise NetlistError(f"output {name} has no driver")

    lines = []
    if title:
        lines.append(f"* {title}")
    lines.append(f".subckt {top} {' '.join(port_order)}")
    lines.extend(writer.instances)
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--source", default=str(SOURCE))
    parser.add_argument("--output", default=str(OUTPUT))
    args = parser.parse_args(argv)

    try:
        root = pdk_root()
        output = Path(args.output)
        output.parent.mkdir(parents=True, exist_ok=True)
        netlist = run_yosys(Path(args.source).resolve(), root / LIBERTY,
                            output.with_suffix(".json"), output.with_suffix(".yosys.log"))
        kit_pins = read_kit_pins(root / KIT_SPICE)
        title = ("Generated by itaki/synth_decoder.py (Yosys, sky130_fd_sc_hd) "
                 f"from {Path(args.source).name}, do not edit")
        text = write_subcircuit(netlist, kit_pins, title=title)
    except NetlistError as error:
        print(f"synth_decoder: {error}", file=sys.stderr)
        return 1

    output.write_text(text)
    count = sum(1 for line in text.splitlines() if re.match(r"x\d+ ", line))
    print(f"wrote {output} ({count} cells)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
