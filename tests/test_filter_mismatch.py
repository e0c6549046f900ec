import math
import os
from pathlib import Path

import pytest

from itaki import filter_mismatch, netlist
from itaki.filter_bench import BenchError
from itaki.trim import SearchResult

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
EXTRACTED = (CASES / "mismatch" / "ota_extracted.spice").read_text()
SCHEMATIC = (ROOT / "spice" / "ota.spice").read_text() + (ROOT / "spice" / "cmfb.spice").read_text()
CORE = (ROOT / "spice" / "itaki_core.spice").read_text()
KIT = Path(os.environ["PDK_ROOT"]) / "sky130A"


def kit_header(switch=0):
    folder = KIT / "libs.tech" / "combined" / "continuous"
    lines = [f".param MC_MM_SWITCH={switch}", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {folder / name}" for name in ("parameters_fet_ss.spice", "parameters_cap_high.spice",
                                                        "models_global.spice", "models_fet.spice",
                                                        "models_capacitors.spice")]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def extracted_runs():
    return {run.label: run for run in filter_mismatch.plan(EXTRACTED, CORE, kit_header(), KIT, "ss")}


def body(text, cell):
    return {s.name: s for s in netlist.cell_body(netlist.split_statements(text.splitlines(keepends=True)), cell, ())[1]}


def tokens(text, cell):
    return {name: s.tokens for name, s in body(text, cell).items()}


# the plan

def test_plan_labels_and_order(extracted_runs):
    labels = list(extracted_runs)
    assert labels[0] == "reference"
    assert len(labels) == len(set(labels)) == 1 + 2 * sum(len(kind.units) for kind in filter_mismatch.KINDS)
    assert labels[1:3] == ["g1_pair_vth_plus", "g1_pair_vth_minus"]
    assert {"g4_pair_vth_minus", "g3_cc_plus", "c1_plus", "c2_minus"} <= set(labels)
    reference = extracted_runs["reference"]
    assert (reference.cells, reference.core, reference.size) == (EXTRACTED, CORE, None)


@pytest.mark.parametrize("unit", ["G1", "G2", "G3", "G4"])
@pytest.mark.parametrize("sign", ["plus", "minus"])
def test_plan_pair_threshold_in_one_ota(extracted_runs, unit, sign):
    run = extracted_runs[f"{unit.lower()}_pair_vth_{sign}"]
    core = body(run.core, "itaki_core")
    assert [name for name, s in core.items() if s.model == "ota_mis"] == [filter_mismatch.OTAS[unit]]
    assert sum(s.model == "ota" for s in core.values()) == 3
    assert tokens(run.cells, "ota") == tokens(EXTRACTED, "ota")

    # two fingers a side in the stand-in, so the size is one finger's sigma
    size = run.size
    assert (size.count, size.width, size.length) == (2, 4, 1)
    assert size.value == pytest.approx(1.089e-2 / 2, rel=1e-9)
    source = body(run.cells, "ota_mis")["voffset_inp"]
    assert float(source.tokens[-1]) == pytest.approx(run.sign * size.value, rel=1e-9)
    assert run.sign == (1 if sign == "plus" else -1)
    assert set(run.moved) == {"X15", "X21"}


@pytest.mark.parametrize("label, moved, changed", [
    ("g1_sink_vth_plus", {"X48", "X66", "X71"}, {"voffset_ib_fp"}),
    ("g3_steered_vth_minus", {"X43", "X57"}, {"voffset_ctl_fp"}),
    ("g1_cmfb_vth_plus", {"X39"}, {"voffset_senp"}),
    ("g3_pair_beta_plus", {"X15", "X21"}, set()),
    ("g1_cc_minus", {"X24"}, set()),
])
def test_plan_changes_only_the_named_devices(extracted_runs, label, moved, changed):
    run = extracted_runs[label]
    assert set(run.moved) == moved
    old, new = body(EXTRACTED, "ota"), body(run.cells, "ota_mis")
    differ = {name for name in new if name not in old or new[name].tokens != old[name].tokens}
    assert differ == moved | changed


def test_plan_sizes_from_the_kit(extracted_runs):
    sizes = {run.kind: run.size for run in extracted_runs.values() if run.size}
    geometry = (0.008 * 8 / 3 + 0.992) * (0.035 * 7 / 8 + 0.965) * (0.001 * 56 / 24 + 0.999)
    assert sizes["sink_vth"].value == pytest.approx(3.356e-3 / math.sqrt(24) * geometry * math.sqrt(2 / 3), rel=1e-9)
    assert sizes["cmfb_vth"].value == pytest.approx(1.089e-2 / math.sqrt(2.4) * math.sqrt(2), rel=1e-9)
    assert sizes["pair_beta"].value == pytest.approx(1.689e-2 / 2, rel=1e-9)
    # W grows by (W + dw) / W so that the capacitance moves by the sigma
    assert sizes["cc"].value == pytest.approx(4.7e-3 / 17.945 * math.sqrt(2) * 17.945 / 17.7, rel=1e-9)
    assert sizes["c1"].value == pytest.approx(4.7e-3 / 28.295 * math.sqrt(2 / 3) * 28.295 / 28.05, rel=1e-9)
    assert sizes["c2"].count == 7


def test_plan_capacitor_on_the_core_only(extracted_runs):
    run = extracted_runs["c1_minus"]
    assert run.cells == EXTRACTED
    old, new = body(CORE, "itaki_core"), body(run.core, "itaki_core")
    assert {name for name in new if new[name].tokens != old[name].tokens} == {"xc1p0", "xc1p1", "xc1p2"}
    assert netlist.micrometres(new["xc1p1"].parameters["w"]) == pytest.approx(28.05 * (1 - run.size.value), rel=1e-9)


def test_plan_schematic_cmfb_gets_its_own_copy():
    runs = {run.label: run for run in filter_mismatch.plan(SCHEMATIC, CORE, kit_header(), KIT, "ss",
                                                           kinds=filter_mismatch.KINDS[4:5])}
    run = runs["g3_cmfb_vth_minus"]
    assert run.moved == ("xa1",)
    assert body(run.cells, "ota_mis")["xcm"].model == "cmfb_mis"
    assert body(run.cells, "ota")["xcm"].model == "cmfb"
    assert tokens(run.cells, "cmfb") == tokens(SCHEMATIC, "cmfb")
    assert float(body(run.cells, "cmfb_mis")["voffset_outp"].tokens[-1]) == pytest.approx(-run.size.value)


def test_plan_refuses_mismatch_switched_on():
    with pytest.raises(BenchError, match="random mismatch on"):
        filter_mismatch.check_nominal(kit_header(switch=1))
    with pytest.raises(BenchError, match="0 times"):
        filter_mismatch.check_nominal("* no switch\n")
    with pytest.raises(BenchError, match="2 times"):
        filter_mismatch.check_nominal(kit_header() + ".param mc_mm_switch=0\n")
    filter_mismatch.check_nominal(kit_header())


@pytest.mark.parametrize("edit, message", [
    (lambda t: t.replace("X21 fn inp cs vb sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4",
                         "X21 fn inp cs vb sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=5"), "differ in size"),
    (lambda t: t.replace("X39 xcm_dm senp", "X39 xcm_dm senn"), "no sky130_fd_pr__pfet_01v8_lvt on senp"),
    (lambda t: t.replace("X48 fp ib", "X48 fp ibx").replace("X66 vss ib fp", "X66 vss ibx fp")
     .replace("X71 fp ib", "X71 fp ibx"), "no devices to size"),
])
def test_plan_bad_cells_fail(edit, message):
    with pytest.raises((BenchError, netlist.NetlistError), match=message):
        filter_mismatch.plan(edit(EXTRACTED), CORE, kit_header(), KIT, "ss")


def test_geometry_needs_single_fingers():
    devices = list(body(SCHEMATIC.replace("xpa0 fn inp cs vb sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1",
                                          "xpa0 fn inp cs vb sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=2"), "ota").values())
    with pytest.raises(BenchError, match="nf=2"):
        filter_mismatch.geometry([d for d in devices if d.name == "xpa0"])


def test_difference_of_sides():
    assert filter_mismatch.difference(1.0, 2) == pytest.approx(1.0)
    assert filter_mismatch.difference(1.0, 8) == pytest.approx(0.5)
    assert filter_mismatch.difference(3e-3, 1) == pytest.approx(3e-3 * math.sqrt(2))


# the search's figures

def after_output(cm_kept, dm_kept, cm_code8, dm_code8):
    return (f"mis_cm_kept = {cm_kept}\nmis_dm_kept = {dm_kept}\n"
            f"mis_cm_code8 = {cm_code8}\nmis_dm_code8 = {dm_code8}\n")


def result(readings, output, code=None, parts=None):
    code = min(range(16), key=lambda c: readings[c]) if code is None else code
    parts = parts or {"inphase": list(readings), "quadrature": [0.0] * 16}
    return SearchResult(list(readings), code, output, 0, parts)


READINGS = [1e-5 * (1 + 0.1 * abs(code - 4)) for code in range(16)]


def test_figures_known_answer():
    values = filter_mismatch.figures(result(READINGS, after_output(1.0001e-5, 1.0, 1.4e-5, 0.5)))
    assert values.code == 4
    assert values.rej_kept_db == pytest.approx(100.0, abs=1e-3)
    assert values.rej_code8_db == pytest.approx(20 * math.log10(0.5 / 1.4e-5))
    assert (values.cm_kept, values.cm_code8) == (1.0001e-5, 1.4e-5)


@pytest.mark.parametrize("output, message", [
    (after_output(1.1e-5, 1.0, 1.4e-5, 1.0), "at the kept code"),
    (after_output(1.0e-5, 1.0, 1.5e-5, 1.0), "at code 8"),
    (after_output(1.0e-5, 1.0, 1.4e-5, 1.0).replace("mis_dm_code8 = 1.0\n", ""), "0 values of mis_dm_code8"),
    (after_output(1.0e-5, 1.0, 1.4e-5, 1.0) + "mis_cm_kept = 1e-5\n", "2 values of mis_cm_kept"),
    (after_output(1.0e-5, "nan", 1.4e-5, 1.0), "not finite"),
    (after_output(1.0e-5, 1.0, 1.4e-5, -1.0), "above zero"),
    (after_output(1.0e-5, 1.0, "1.4e-5x", 1.0), "not a number"),
])
def test_figures_bad_output_fails(output, message):
    with pytest.raises(BenchError, match=message):
        filter_mismatch.figures(result(READINGS, output))


def test_line_floor_known_answers():
    # readings on a line 1e-6 above the real axis, so no code can go under 1e-6
    inphase = [1e-6 * (code - 5) for code in range(16)]
    assert filter_mismatch.line_floor(inphase, [1e-6] * 16) == pytest.approx(1e-6, rel=1e-9)
    assert filter_mismatch.line_floor(inphase, [-1e-6] * 16) == pytest.approx(1e-6, rel=1e-9)
    # a line through zero has no floor, and one along the imaginary axis keeps its real part
    assert filter_mismatch.line_floor(inphase, [0.5 * value for value in inphase]) == pytest.approx(0, abs=1e-20)
    assert filter_mismatch.line_floor([3e-6] * 16, [1e-7 * code for code in range(16)]) == pytest.approx(3e-6)
    assert filter_mismatch.line_floor([2e-6] * 16, [0.0] * 16) == pytest.approx(2e-6)


@pytest.mark.parametrize("inphase, quadrature", [([1.0] * 15, [1.0] * 16), ([1.0], [1.0]),
                                                 ([float("nan")] + [1.0] * 15, [1.0] * 16)])
def test_line_floor_bad_input_fails(inphase, quadrature):
    with pytest.raises(BenchError):
        filter_mismatch.line_floor(inphase, quadrature)


def test_after_lines_measure_kept_then_code8():
    lines = filter_mismatch.after_lines(30e6, 1.62)
    cm_kept, code8, cm_code8 = (lines.index("let mis_cm_kept = mag(v(outp)-v(outn))"),
                                lines.index("alter vtrim3 dc=1.62"), lines.index("let mis_cm_code8 = mag(v(outp)-v(outn))"))
    assert cm_kept < code8 < cm_code8
    assert {"alter vtrim0 dc=0", "alter vtrim1 dc=0", "alter vtrim2 dc=0"} <= set(lines[code8 - 3:code8 + 4])
    assert lines.count("ac lin 1 30000000 30000000") == 2
    assert lines.count("ac lin 1 100000 100000") == 2
    assert lines[lines.index("let mis_cm_code8 = mag(v(outp)-v(outn))") - 4] == "alter vcmin acmag=1"


def test_figure_lines_and_tables(extracted_runs):
    run = extracted_runs["g1_pair_vth_minus"]
    values = filter_mismatch.Figures(READINGS, 4, 0, 1e-5, 1.4e-5, 100.0, 97.1, 9e-6)
    lines = filter_mismatch.figure_lines(run, values)
    assert "g1_pair_vth_minus_code = 4" in lines
    assert f"g1_pair_vth_minus_size = {-run.size.value:.6e}" in lines
    assert sum(line.startswith("g1_pair_vth_minus_cm_") for line in lines) == 18
    row = filter_mismatch.table([(run, values)]).splitlines()[-1]
    assert row.startswith("| g1_pair_vth_minus | pair threshold | G1 | -5.445 mV | 4 | -100.0 | -97.1 | 100.0 | 97.1 |")
    sizes = filter_mismatch.sizes_table(list(extracted_runs.values()))
    assert sizes.count("| pair threshold |") == 1 and "sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt" in sizes
