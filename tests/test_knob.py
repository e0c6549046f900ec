import math

import pytest

from itaki import knob
from itaki.knob import CODE_PINS, KnobError, code_lines, parse_points, table, with_knob

CASE = "tests/cases/model/ota_extracted.spice"


def points_text(frequencies=(1e6, 30e6), inphase=(0, 1), vb=(0, 1), change=None):
    lines = ["knob_begin"]
    for i in inphase:
        for v in vb:
            for f in range(len(frequencies)):
                lines.append(f"point {i} {v} {f} {1e-9 * (i + 1):.6E} {-2e-9 * (v + 1):.6E} "
                             f"{-1e-6 * i:.6E} {2 * math.pi * frequencies[f] * 100e-15:.6E}")
    lines.append("knob_end")
    if change:
        change(lines)
    return "\n".join(lines) + "\n"


def parse(text):
    return parse_points(text, (1e6, 30e6), (0, 1), (0, 1))


def test_points_read_with_known_values():
    points = parse(points_text())
    assert len(points) == 8
    cm, admittance = points[(1, 0, 1)]
    assert cm == pytest.approx(complex(2e-9, -2e-9))
    data = table(points, (1e6, 30e6))
    assert data["g"][1][0][1] == pytest.approx(-1e-6)
    assert data["c"][1][0][1] == pytest.approx(100e-15, rel=1e-5)
    assert data["cm_im"][0][1][0] == pytest.approx(-4e-9)


@pytest.mark.parametrize("change", [
    lambda lines: lines.pop(3),
    lambda lines: lines.insert(3, lines[3]),
    lambda lines: lines.pop(),
    lambda lines: lines.pop(0),
    lambda lines: lines.__setitem__(2, lines[2].replace("E-09", "E-09x", 1)),
    lambda lines: lines.__setitem__(2, lines[2].rsplit(" ", 1)[0]),
    lambda lines: lines.__setitem__(2, "point 0 0 1 nan 0 0 0"),
    lambda lines: lines.insert(2, "point 5 0 0 0 0 0 0"),
])
def test_incomplete_or_garbled_points_are_an_error(change):
    with pytest.raises(KnobError):
        parse(points_text(change=change))


def test_knob_sits_on_the_common_source_behind_a_probe():
    text = with_knob(open(CASE).read())
    lines = text.splitlines()
    header = next(line for line in lines if line.startswith(".subckt ota"))
    assert header.split()[-8:] == list(CODE_PINS)
    assert f"{knob.KNOB_PROBE} cs {knob.KNOB_NODE} 0" in lines
    assert any(line.startswith(f"xknob vdd vss {knob.KNOB_NODE} vb vcm ib kip0") and line.endswith(" inphase")
               for line in lines)
    assert "X23 inp cca vss sky130_fd_pr__res_high_po_0p69 l=3" in lines


def test_short_rc_replaces_each_cc_resistor():
    lines = with_knob(open(CASE).read(), short_rc=True).splitlines()
    assert not any("res_high_po" in line for line in lines)
    assert "vrcshortp inp cca 0" in lines
    assert "vrcshortn inn ccb 0" in lines


def test_knob_twice_or_without_ota_is_an_error():
    once = with_knob(open(CASE).read())
    with pytest.raises(KnobError):
        with_knob(once)
    with pytest.raises(KnobError):
        with_knob(".subckt other a b\nr1 a b 1k\n.ends\n")


@pytest.mark.parametrize("code", [0, 5, 10, 15])
def test_code_lines_give_the_code_and_its_complement(code):
    levels = {}
    for line in code_lines(code, 1.8):
        _, source, value = line.split()
        levels[source] = float(value.split("=")[1])
    bits = [levels[f"vkip{bit}"] > 0.9 for bit in range(4)]
    assert sum(bit << index for index, bit in enumerate(bits)) == code
    assert all((levels[f"vkipn{bit}"] > 0.9) != bits[bit] for bit in range(4))


def test_cc_scale_and_tail_gate_hold():
    lines = with_knob(open(CASE).read(), cc_scale=4.0, bt_cap=1e-9).splitlines()
    assert "X31 cs cca sky130_fd_pr__cap_mim_m3_1 l=35.4 w=35.4" in lines
    assert "X33 cs ccb sky130_fd_pr__cap_mim_m3_1 l=35.4 w=35.4" in lines
    assert "cbthold bt vdd 1e-09" in lines
    with pytest.raises(KnobError):
        with_knob(open(CASE).read(), cc_scale=0.0)


def dc_text(change=None):
    lines = ["knob_begin"] + [f"dc {i} {v} {-1e-7 * i:.6E} {3.6e-4 + 1e-7 * v:.6E}"
                              for i in (0, 8, 15) for v in (0, 8, 15)] + ["knob_end"]
    if change:
        change(lines)
    return "\n".join(lines) + "\n"


def test_dc_currents_read():
    currents = knob.parse_dc(dc_text())
    assert currents[(15, 8)] == pytest.approx((-1.5e-6, 3.608e-4))


@pytest.mark.parametrize("change", [
    lambda lines: lines.pop(4),
    lambda lines: lines.insert(2, lines[2]),
    lambda lines: lines.pop(),
    lambda lines: lines.__setitem__(3, "dc 0 8 1e-6"),
    lambda lines: lines.__setitem__(3, "dc 0 8 inf 1e-6"),
])
def test_bad_dc_file_is_an_error(change):
    with pytest.raises(KnobError):
        knob.parse_dc(dc_text(change))


def test_tail_gate_resistor_moves_only_the_tail_fingers():
    lines = with_knob(open(CASE).read(), bt_res=300e3).splitlines()
    assert f"rbthold bt {knob.TAIL_GATE} 300000" in lines
    assert "X13 cs bt_tail vdd vdd sky130_fd_pr__pfet_01v8 ad=13.92 pd=96.58 as=13.92 ps=96.58 w=48 l=4" in lines
    assert "X3 vdd bt_tail cs vdd sky130_fd_pr__pfet_01v8 ad=13.92 pd=96.58 as=13.92 ps=96.58 w=48 l=4" in lines
    assert "X0 vdd bt bt vdd sky130_fd_pr__pfet_01v8 ad=6.96 pd=48.58 as=6.96 ps=48.58 w=24 l=4" in lines


def synthetic_grid(inphase_null, vb_null, frequencies=(1e6, 30e6)):
    """CM-to-DM readings whose in-phase part vanishes at one in-phase code and whose quadrature
    part at 30 MHz changes sign 0.3 code past one V_B code."""
    grid = {"frequencies": list(frequencies)}
    for name in ("cm_re", "cm_im", "g", "c"):
        grid[name] = [[[0.0] * len(frequencies) for _ in range(16)] for _ in range(16)]
    for i in range(16):
        for v in range(16):
            for f, frequency in enumerate(frequencies):
                grid["cm_re"][i][v][f] = 1e-9 * (i - inphase_null) + 1e-11
                grid["cm_im"][i][v][f] = (1e-10 if frequency < 10e6 else 1e-9) * (v - vb_null - 0.3)
    return grid


@pytest.mark.parametrize("inphase_null, vb_null", [(3, 11), (11, 3)])
def test_two_step_on_a_grid_with_a_known_pair(inphase_null, vb_null):
    assert knob.two_step(synthetic_grid(inphase_null, vb_null)) == (inphase_null, vb_null)


def test_report_gives_the_crossings_and_the_half_step_depth():
    from model.rejection import Pair, dm_transconductance

    from tests.test_knob_model import side
    pairs = [Pair(side(), side(), g_ss=0.0, c_tail=0.0, r_source=1e-3)] * 16
    figures = knob.report(synthetic_grid(4, 9), pairs)
    assert figures["crossings"] == [pytest.approx(9.3)] * 16
    # in-phase code 0 reads 4 steps, the kept code the quadrature and 1e-11, half a step 0.5 steps
    kept = abs(complex(1e-11, 1e-10 * -0.3))
    assert figures["half_step_depth"] == pytest.approx(
        20 * math.log10(abs(complex(-4e-9 + 1e-11, -0.3e-10)) / math.hypot(kept, 0.5e-9)), abs=1e-6)
    assert set(figures["rejection"]) == {1e6, 30e6}
    dm = abs(dm_transconductance(pairs[9], 1e6))
    assert figures["half_step_rejection"] == pytest.approx(20 * math.log10(dm / math.hypot(kept, 0.5e-9)), abs=1e-6)


def test_report_at_given_codes_reads_that_pair():
    from model.rejection import Pair, dm_transconductance

    from tests.test_knob_model import side
    pairs = [Pair(side(), side(), g_ss=0.0, c_tail=0.0, r_source=1e-3)] * 16
    grid = synthetic_grid(4, 9)
    figures = knob.report(grid, pairs, codes=(6, 2))
    assert (figures["inphase"], figures["vb"], figures["searched"]) == (6, 2, (4, 9))
    # at 1 MHz: in-phase 2 steps plus 1e-11, quadrature 1e-10 * (2 - 9.3)
    reading = abs(complex(2e-9 + 1e-11, 1e-10 * -7.3))
    assert figures["rejection"][1e6] == pytest.approx(
        20 * math.log10(abs(dm_transconductance(pairs[2], 1e6)) / reading), abs=1e-6)
    for wrong in ((16, 2), (6, -1)):
        with pytest.raises(KnobError):
            knob.report(grid, pairs, codes=wrong)


def test_grid_without_the_search_tones_is_an_error():
    with pytest.raises(KnobError):
        knob.two_step(synthetic_grid(4, 9, frequencies=(2e6, 30e6)))


def test_corner_gives_vdd_and_temp(tmp_path):
    import argparse
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "ss_1v62_m40"\nprocess = "ss"\nvdd = 1.62\ntemp = -40\n')
    given = argparse.Namespace(corner="ss_1v62_m40", limits=limits, vdd=None, temp=None)
    knob.corner_settings(given)
    assert (given.vdd, given.temp) == (1.62, -40.0)
    for wrong in (argparse.Namespace(corner="nokit", limits=limits, vdd=None, temp=None),
                  argparse.Namespace(corner="ss_1v62_m40", limits=limits, vdd=1.8, temp=None),
                  argparse.Namespace(corner=None, limits=limits, vdd=1.8, temp=None),
                  argparse.Namespace(corner="ss_1v62_m40", limits=tmp_path / "absent.toml", vdd=None, temp=None)):
        with pytest.raises(KnobError):
            knob.corner_settings(wrong)
