import json
import os
from pathlib import Path

import pytest

from itaki.synth_decoder import KIT_SPICE, NetlistError, read_kit_pins, write_subcircuit

CASES = Path(__file__).parent / "cases" / "decoder"

PORTS = (
    ["trim0", "trim1", "trim2", "trim3", "rst_n", "inphase0", "inphase1", "inphase2", "inphase3"]
    + [f"sel{k}" for k in range(16)]
    + [f"seln{k}" for k in range(16)]
    + ["ip0", "ip1", "ip2", "ip3", "ipn0", "ipn1", "ipn2", "ipn3", "vdd", "vss"]
)


@pytest.fixture(scope="module")
def kit_pins():
    return read_kit_pins(Path(os.environ["PDK_ROOT"]) / KIT_SPICE)


def netlist(name, kit_pins):
    return write_subcircuit(json.loads((CASES / name).read_text()), kit_pins)


def instances(text):
    return [line.split() for line in text.splitlines() if line.startswith("x")]


def test_pins_follow_the_kit_order(kit_pins):
    assert kit_pins["sky130_fd_sc_hd__nand2_1"] == ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]
    text = netlist("plain.json", kit_pins)
    assert text.splitlines()[0].split() == [".subckt", "trim_decoder"] + PORTS
    rows = instances(text)
    assert ["x1", "trim0", "vss", "vss", "vdd", "vdd", "sel0", "sky130_fd_sc_hd__buf_1"] in rows
    assert ["x2", "sel0", "vss", "vss", "vdd", "vdd", "seln0", "sky130_fd_sc_hd__inv_1"] in rows
    assert ["x33", "inphase0", "vss", "vss", "vdd", "vdd", "ip0", "sky130_fd_sc_hd__buf_1"] in rows
    assert ["x40", "ip3", "vss", "vss", "vdd", "vdd", "ipn3", "sky130_fd_sc_hd__inv_1"] in rows
    assert len(rows) == 40


def test_copies_and_constants_get_cells(kit_pins):
    rows = instances(netlist("copies_and_constants.json", kit_pins))
    by_output = {row[-2]: row for row in rows if row[-1] != "sky130_fd_sc_hd__conb_1"}

    # an output repeating an input or another output is buffered
    assert by_output["seln0"][1:] == ["trim0", "vss", "vss", "vdd", "vdd", "seln0", "sky130_fd_sc_hd__buf_2"]
    assert by_output["seln1"][1] == "sel1" and by_output["seln1"][-1] == "sky130_fd_sc_hd__buf_2"

    # constant outputs and inputs come from tie cells (VGND VNB VPB VPWR HI LO)
    ties = [row[1:7] for row in rows if row[-1] == "sky130_fd_sc_hd__conb_1"]
    assert any(tie[:4] == ["vss", "vss", "vdd", "vdd"] and tie[5] == "sel2" for tie in ties)
    assert any(tie[4] == "seln2" for tie in ties)
    nand = next(row for row in rows if row[-1] == "sky130_fd_sc_hd__nand2_1")
    assert any(tie[4] == nand[2] for tie in ties)
    assert len({row[0] for row in rows}) == len(rows)


@pytest.mark.parametrize("name, message", [
    ("undefined_output.json", "output sel3 is undefined"),
    ("undriven_output.json", "output sel4 has no driver"),
    ("unknown_cell.json", "sky130_fd_sc_hd__nokit_1 is not in the kit"),
    ("open_input.json", "input A of inv6"),
    ("wrong_port.json", "unexpected port trim_code"),
    ("no_inphase.json", "differ from"),
])
def test_broken_netlists_are_errors(name, message, kit_pins):
    with pytest.raises(NetlistError, match=message):
        netlist(name, kit_pins)


def test_missing_module_is_an_error(kit_pins):
    with pytest.raises(NetlistError):
        write_subcircuit({"modules": {}}, kit_pins)
