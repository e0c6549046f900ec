from pathlib import Path

import pytest

from itaki import netlist

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

EXTRACTED = (CASES / "mismatch" / "ota_extracted.spice").read_text()
SCHEMATIC = (ROOT / "spice" / "ota.spice").read_text() + (ROOT / "spice" / "cmfb.spice").read_text()
CORE = (ROOT / "spice" / "itaki_core.spice").read_text()
NFET = "sky130_fd_pr__nfet_01v8"
NFET_LVT = "sky130_fd_pr__nfet_01v8_lvt"


def statements(text, cell="ota"):
    return {s.name: s for s in netlist.cell_body(netlist.split_statements(text.splitlines(keepends=True)), cell, ())[1]}


def changed(before, after):
    """Names of the statements whose tokens differ, and those added."""
    old, new = statements(before), statements(after)
    return {name for name in new if name not in old or new[name].tokens != old[name].tokens}


# gate offset on a group chosen by drain or source

@pytest.mark.parametrize("side, other, moved, kept", [
    ("fp", "fn", {"X48", "X66", "X71"}, {"X36", "X45", "X50"}),
    ("fn", "fp", {"X36", "X45", "X50"}, {"X48", "X66", "X71"}),
])
@pytest.mark.parametrize("volts", [5.65e-4, -5.65e-4])
def test_gate_offset_moves_one_side_s_sinks(side, other, moved, kept, volts):
    result, names = netlist.gate_offset(EXTRACTED, volts, NFET, "ib", side)
    assert set(names) == moved
    after = statements(result)
    assert {name for name in moved if after[name].nodes[1] == f"ib_offset_{side}"} == moved
    assert all(after[name].nodes[1] == "ib" for name in kept | {"X38"})
    assert changed(EXTRACTED, result) == moved | {f"voffset_ib_{side}"}
    assert f"voffset_ib_{side} ib_offset_{side} ib dc {volts:.12g}\n" in result


def test_gate_offset_steered_sinks_and_cmfb_sense():
    result, names = netlist.gate_offset(EXTRACTED, 2.2e-3, NFET_LVT, "ctl", "fp")
    assert sorted(names) == ["X43", "X57"]
    assert changed(EXTRACTED, result) == {"X43", "X57", "voffset_ctl_fp"}
    result, names = netlist.gate_offset(EXTRACTED, -9.9e-3, netlist.PAIR_MODEL, "senp")
    assert names == ["X39"]
    assert changed(EXTRACTED, result) == {"X39", "voffset_senp"}
    assert "voffset_senp senp_offset senp dc -0.0099\n" in result


@pytest.mark.parametrize("arguments, message", [
    ((1e-3, NFET, "ib", "outp"), "no sky130_fd_pr__nfet_01v8 with its gate on ib and outp"),
    ((1e-3, NFET_LVT, "inp"), "no sky130_fd_pr__nfet_01v8_lvt with its gate on inp"),
    ((float("nan"), NFET, "ib", "fp"), "not a finite number"),
    (("1m", NFET, "ib", "fp"), "not a finite number"),
])
def test_gate_offset_bad_input_fails(arguments, message):
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.gate_offset(EXTRACTED, *arguments)


def test_gate_offset_name_clash_fails():
    text = EXTRACTED.replace("Cw2 bp ctl", "Cw2 ib_offset_fp ctl")
    with pytest.raises(netlist.NetlistError, match="ib_offset_fp already exists"):
        netlist.gate_offset(text, 1e-3, NFET, "ib", "fp")


# capacitor widths

@pytest.mark.parametrize("net, other", [("n1bp", "n1bn"), ("outp", "outn")])
@pytest.mark.parametrize("fraction", [1.4e-4, -1.4e-4])
def test_scale_capacitors_one_side_of_the_core(net, other, fraction):
    result, names = netlist.scale_capacitors(CORE, net, fraction, "itaki_core")
    before, after = statements(CORE, "itaki_core"), statements(result, "itaki_core")
    expected = {name for name, s in before.items() if s.model == netlist.CAP_MODEL and net in s.nodes}
    assert set(names) == expected and len(expected) in (3, 7)
    for name in expected:
        width = netlist.micrometres(before[name].parameters["w"])
        assert netlist.micrometres(after[name].parameters["w"]) == pytest.approx(width * (1 + fraction), rel=1e-12)
        assert after[name].parameters["l"] == before[name].parameters["l"]
    unchanged = {name for name, s in before.items() if s.tokens == after[name].tokens}
    assert unchanged == set(before) - expected
    assert any(other in s.nodes for s in after.values() if s.model == netlist.CAP_MODEL)


@pytest.mark.parametrize("arguments, message", [
    (("n1b", 1e-4, "itaki_core"), "no sky130_fd_pr__cap_mim_m3_1 on n1b"),
    (("n1bp", -1.0, "itaki_core"), "positive width"),
    (("n1bp", float("inf"), "itaki_core"), "positive width"),
    (("n1bp", "1e-4", "itaki_core"), "not a number"),
    (("n1bp", 1e-4, "itaki_filter"), "no subckt itaki_filter"),
])
def test_scale_capacitors_bad_input_fails(arguments, message):
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.scale_capacitors(CORE, *arguments)


@pytest.mark.parametrize("text, names", [(EXTRACTED, {"p": "X24", "n": "X27"}),
                                         (SCHEMATIC, {"p": "xcca", "n": "xccb"})])
@pytest.mark.parametrize("side, other", [("p", "n"), ("n", "p")])
@pytest.mark.parametrize("fraction", [3.8e-4, -3.8e-4])
def test_scale_cc_one_side(text, names, side, other, fraction):
    result, name = netlist.scale_cc(text, side, fraction)
    assert name == names[side]
    after = statements(result)
    assert netlist.micrometres(after[name].parameters["w"]) == pytest.approx(17.7 * (1 + fraction), rel=1e-12)
    assert after[name].parameters["l"] == "17.7"
    assert changed(text, result) == {name}


@pytest.mark.parametrize("side, fraction, message", [("inp", 1e-4, "side must be"), ("p", -2.0, "positive width")])
def test_scale_cc_bad_input_fails(side, fraction, message):
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.scale_cc(EXTRACTED, side, fraction)


# a cell of one instance's own

def test_copy_cell_and_retarget_leave_the_others_alone():
    cells = netlist.copy_cell(EXTRACTED, "ota", "ota_mis")
    original, copy = statements(cells, "ota"), statements(cells, "ota_mis")
    assert {n: s.tokens for n, s in original.items()} == {n: s.tokens for n, s in copy.items()}
    assert cells.startswith(EXTRACTED)
    assert cells.count(".subckt ota_mis vdd vss inp inn outp outn vb vcm ib senp senn\n") == 1

    core = netlist.retarget(CORE, "itaki_core", "xg3", "ota", "ota_mis")
    before, after = statements(CORE, "itaki_core"), statements(core, "itaki_core")
    assert after["xg3"].model == "ota_mis" and after["xg3"].nodes == before["xg3"].nodes
    assert {n for n in before if before[n].tokens != after[n].tokens} == {"xg3"}
    assert [after[n].model for n in ("xg1", "xg2", "xg4")] == ["ota"] * 3


def test_transform_on_the_copy_only():
    cells = netlist.copy_cell(SCHEMATIC, "ota", "ota_mis")
    result, _ = netlist.imbalance(cells, "p", 0.0049, cell="ota_mis")
    assert statements(result, "ota") == statements(cells, "ota")
    assert netlist.micrometres(statements(result, "ota_mis")["xpa0"].parameters["w"]) == pytest.approx(4 * 1.0049)
    result = netlist.offset(cells, "n", -3e-3, cell="ota_mis")
    assert "voffset_inn" not in statements(result, "ota")
    assert statements(result, "ota_mis")["voffset_inn"].tokens[-1] == "-0.003"


def test_copy_cell_of_the_cmfb_inside_the_copy():
    cells = netlist.copy_cell(netlist.copy_cell(SCHEMATIC, "ota", "ota_mis"), "cmfb", "cmfb_mis")
    cells = netlist.retarget(cells, "ota_mis", "xcm", "cmfb", "cmfb_mis")
    assert statements(cells, "ota")["xcm"].model == "cmfb"
    assert statements(cells, "ota_mis")["xcm"].model == "cmfb_mis"
    result, names = netlist.gate_offset(cells, 1e-2, netlist.PAIR_MODEL, "outp", cell="cmfb_mis")
    assert names == ["xa1"]
    assert statements(result, "cmfb")["xa1"].nodes[1] == "outp"


@pytest.mark.parametrize("name, message", [("ota", "already exists"), ("cmfb", "already exists"),
                                           ("Ota-2", "not a plain"), ("", "not a plain")])
def test_copy_cell_bad_name_fails(name, message):
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.copy_cell(SCHEMATIC, "ota", name)


def test_copy_cell_missing_cell_fails():
    with pytest.raises(netlist.NetlistError, match="no subckt vbgen"):
        netlist.copy_cell(SCHEMATIC, "vbgen", "vbgen_mis")
    with pytest.raises(netlist.NetlistError, match="no .ends"):
        netlist.copy_cell(SCHEMATIC.replace(".ends ota", ""), "ota", "ota_mis")


@pytest.mark.parametrize("instance, old, message", [("xg5", "ota", "0 instances named xg5"),
                                                    ("xg1", "cmfb", "is ota, not cmfb"),
                                                    ("xc1p0", "ota", "not ota")])
def test_retarget_bad_input_fails(instance, old, message):
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.retarget(CORE, "itaki_core", instance, old, "ota_mis")


def test_retarget_continuation_line():
    text = CORE.replace("xg2 vdd vss n1bp n1bn n1an n1ap vb vcm ib2 n1bn n1bp ota",
                        "xg2 vdd vss n1bp n1bn n1an n1ap vb vcm\n+ ib2 n1bn n1bp ota")
    result = netlist.retarget(text, "itaki_core", "xg2", "ota", "ota_mis")
    assert "+ ib2 n1bn n1bp ota_mis\n" in result
