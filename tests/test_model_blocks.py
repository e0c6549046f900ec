import re
from pathlib import Path

import pytest

from itaki import model_blocks
from itaki.model_blocks import BlockError

CASES = Path(__file__).parent / "cases" / "model"
SCHEMATIC = Path(__file__).parent.parent / "spice" / "ota.spice"


def read(name):
    return (CASES / name).read_text()


def test_parts_of_the_extracted_core():
    parts = model_blocks.find_parts(read("ota_extracted.spice"))
    assert parts["drains"] == {"p": "fn", "n": "fp"}
    assert [name for name, _, _ in parts["fingers"]["p"]] == ["x18", "x30"]
    # x18 has cs on its drain terminal, x30 on its source terminal
    assert [terminal for _, _, terminal in parts["fingers"]["p"]] == ["d", "s"]
    assert sorted(statement.name for statement in parts["tail"]) == ["X13", "X3"]
    assert parts["resistors"]["p"].name == "X23"
    assert parts["mim"]["n"][1:] == ("ccb", "cs")
    wiring = {(first, second): value for first, second, value in parts["wiring"]}
    assert wiring[("ground", "source")] == pytest.approx(26.3623e-15)
    assert wiring[("plate_p", "source")] == pytest.approx(3.18926e-15)
    assert wiring[("drain_p", "gate_p")] == pytest.approx(1.60465e-15)
    assert wiring[("drain_p", "drain_n")] == pytest.approx(0.41269e-15)
    # a drain's capacitance to an AC ground belongs to its folding load
    assert all(pair != ("drain_p", "ground") for pair in wiring)
    assert sorted(statement.name for statement in parts["moved"]) == ["Cw66", "Cw92", "Cw95"]


def test_parts_of_the_schematic():
    parts = model_blocks.find_parts(SCHEMATIC.read_text())
    assert len(parts["fingers"]["p"]) == len(parts["fingers"]["n"]) == 6
    assert parts["drains"] == {"p": "fn", "n": "fp"}
    assert len(parts["tail"]) == 6
    assert parts["mim"]["p"][1:] == ("cca", "cs")


def test_probes_move_the_tail_and_the_drains():
    text = read("ota_extracted.spice")
    probed = model_blocks.probed(text, model_blocks.find_parts(text))
    lines = probed.splitlines()
    assert lines[2:5] == ["vtailprobe cs cs_tail 0", "vdrainprobep fn fn_pair 0", "vdrainproben fp fp_pair 0"]
    assert "X3 vdd bt cs_tail vdd sky130_fd_pr__pfet_01v8" in probed
    assert "X18 cs inp fn_pair vb" in probed
    assert "X2 fp_pair inn cs vb" in probed
    assert "Cw92 fn_pair fp_pair 4.1269e-16" in probed
    # the cascode and the drain's load stay on the folding node
    assert "X50 fn vcn outn vss" in probed
    assert "Cw99 fn vss 2.67316e-15" in probed


def test_extras_sum_the_fingers_with_junctions_by_terminal():
    parts = model_blocks.find_parts(read("ota_extracted.spice"))
    extras = model_blocks.extras(parts, 30e6)
    assert all(re.fullmatch(r"[a-z]+", label) for label in extras)
    assert extras["pgm"] == ("@m.xdut.x18.msky130_fd_pr__pfet_01v8_lvt[gm] + "
                             "@m.xdut.x30.msky130_fd_pr__pfet_01v8_lvt[gm]")
    assert extras["pcjs"] == ("@m.xdut.x18.msky130_fd_pr__pfet_01v8_lvt[capbd] + "
                              "@m.xdut.x30.msky130_fd_pr__pfet_01v8_lvt[capbs]")
    assert extras["ncjd"] == ("@m.xdut.x2.msky130_fd_pr__pfet_01v8_lvt[capbd] + "
                              "@m.xdut.x44.msky130_fd_pr__pfet_01v8_lvt[capbs]")
    assert "v.xdut.vdrainprobep" in extras["pgf"] and "v(xdut.fn)" in extras["pgf"]


def series(parts, change=None):
    values = {label: [1e-15] * 16 for label in model_blocks.extras(parts, 30e6)}
    for side in "pn":
        values[f"{side}gm"] = [150e-6] * 16
        values[f"{side}rc"] = [2e3] * 16
        values[f"{side}gf"] = [4e-4] * 16
        values[f"{side}cc"] = [0.64e-12] * 16
    if change:
        change(values)
    return values


def test_tables_from_the_search_values():
    parts = model_blocks.find_parts(read("ota_extracted.spice"))
    tables = model_blocks.pairs(series(parts), parts, 50.0)
    assert len(tables) == 16
    assert tables[0]["p"]["c_c"] == pytest.approx(0.64e-12)
    assert tables[7]["n"]["r_c"] == 2e3
    assert tables[3]["r_source"] == 50.0
    assert ["drain_p", "gate_p", pytest.approx(1.60465e-15)] in tables[3]["wiring"]


def test_cc_on_vss_becomes_wiring_from_its_plate():
    parts = model_blocks.find_parts(read("ota_cc_to_vss.spice"))
    tables = model_blocks.pairs(series(parts), parts, 50.0)
    assert tables[8]["p"]["c_c"] == 0.0
    assert ["plate_p", "ground", pytest.approx(0.64e-12)] in tables[8]["wiring"]


@pytest.mark.parametrize("change", [
    lambda values: values.pop("tailg"),
    lambda values: values["pcdg"].__setitem__(4, float("nan")),
    lambda values: values["ngm"].pop(),
])
def test_missing_or_non_finite_values_fail(change):
    parts = model_blocks.find_parts(read("ota_extracted.spice"))
    with pytest.raises(BlockError):
        model_blocks.pairs(series(parts, change), parts, 50.0)


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("X23 inp cca vss", "X23 inx cca vss"),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("X3 ") and
                           not line.startswith("X13 ")),
    lambda text: text.replace("X30 fn inp cs", "X30 fp inp cs"),
    lambda text: text.replace(".subckt ota ", ".subckt nota "),
])
def test_netlists_the_model_cannot_read_fail(edit):
    with pytest.raises(BlockError):
        model_blocks.find_parts(edit(read("ota_extracted.spice")))


def test_drive_turns_differential_once():
    deck = ("vcmin cmin 0 dc 0.55 ac 1\nvdmp dmp cmin dc 0 ac 0 0\nvdmn dmn cmin dc 0 ac 0 180\n")
    assert model_blocks.differential(deck) == ("vcmin cmin 0 dc 0.55 ac 0\nvdmp dmp cmin dc 0 ac 0.5 0\n"
                                               "vdmn dmn cmin dc 0 ac 0.5 180\n")
    with pytest.raises(BlockError):
        model_blocks.differential(deck.replace("vdmp", "vdmq"))


def test_gate_offset_goes_on_the_inp_drive_with_its_sign():
    deck = "vcmin cmin 0 dc 0.55 ac 1\nvdmp dmp cmin dc 0 ac 0 0\nvdmn dmn cmin dc 0 ac 0 180\n"
    raised = model_blocks.gate_offset(deck, 2e-3)
    assert "vdmp dmp cmin dc 0.002 ac 0 0\n" in raised
    assert "vdmn dmn cmin dc 0 ac 0 180\n" in raised
    assert "vdmp dmp cmin dc -0.002 ac 0.5 0" in model_blocks.gate_offset(model_blocks.differential(deck), -2e-3)


@pytest.mark.parametrize("volts", [float("nan"), float("inf"), "2m", True])
def test_gate_offset_that_is_not_a_number_fails(volts):
    with pytest.raises(BlockError):
        model_blocks.gate_offset("vdmp dmp cmin dc 0 ac 0 0\n", volts)


def test_gate_offset_needs_exactly_one_drive_line():
    with pytest.raises(BlockError):
        model_blocks.gate_offset("vdmn dmn cmin dc 0 ac 0 180\n", 2e-3)
    with pytest.raises(BlockError):
        model_blocks.gate_offset("vdmp dmp cmin dc 0 ac 0 0\nvdmp dmp cmin dc 0 ac 0 0\n", 2e-3)
    with pytest.raises(BlockError):
        model_blocks.gate_offset(model_blocks.gate_offset("vdmp dmp cmin dc 0 ac 0 0\n", 2e-3), 2e-3)


def test_load_extras_are_the_folding_loads_of_both_sides():
    extras = {"pgf": "a", "pcf": "b", "ngf": "c", "ncf": "d", "pgm": "e", "tailg": "f"}
    assert model_blocks.load_extras(extras) == {"pgf": "a", "pcf": "b", "ngf": "c", "ncf": "d"}
    with pytest.raises(BlockError):
        model_blocks.load_extras({"pgf": "a", "pcf": "b", "ngf": "c"})
