import io
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from itaki import ota_bench
from itaki.filter_bench import BenchError
from itaki.trim import SearchResult, select_code

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


@pytest.mark.parametrize("codes, worst", [
    ((7, 13), 13), ((13, 7), 13),
    ((1, 9), 1), ((9, 1), 1),
    ((2, 12), 2), ((12, 2), 2), ((2, 13), 13), ((13, 2), 13),
    ((7, 8), 8), ((8, 7), 8),
    ((0, 15), 15), ((15, 0), 15),
])
def test_worst_code_is_nearest_an_end(codes, worst):
    assert ota_bench.worst_code(codes) == worst


@pytest.mark.parametrize("codes", [(), (16,), (-1,), (3.0,), ("7",), (True,)])
def test_bad_codes_fail(codes):
    with pytest.raises(BenchError):
        ota_bench.worst_code(codes)


OUTPUT = """ota_cm_ftone = 1.000000e-08
ota_cm_fhigh = 4.000000e-08
ota_dm_ftone = 2.560000e-04
ota_dm_fhigh = 2.000000e-04
"""


def test_rejections_from_the_printed_gains():
    values = ota_bench.rejections(OUTPUT)
    assert values["ftone"] == pytest.approx(20 * math.log10(2.56e-4 / 1e-8), abs=1e-9)
    assert values["fhigh"] == pytest.approx(20 * math.log10(2e-4 / 4e-8), abs=1e-9)
    # DM over CM, never the inverse
    assert values["ftone"] > 80


@pytest.mark.parametrize("output", [
    OUTPUT.replace("ota_cm_fhigh = 4.000000e-08\n", ""),
    OUTPUT.replace("1.000000e-08", "nan"),
    OUTPUT.replace("2.560000e-04", "-2.56e-04"),
    OUTPUT + "ota_dm_ftone = 2.0e-04\n",
    "",
])
def test_missing_or_garbled_gains_fail(output):
    with pytest.raises(BenchError):
        ota_bench.rejections(output)


def test_testbench_holds_outputs_and_feeds_the_real_blocks():
    deck = ota_bench.testbench(".include models.spice", ["cells.spice"], vdd=1.8, vcm=0.55,
                               rsrc=50, temp=27)
    assert "vop outp 0 0.55" in deck and "von outn 0 0.55" in deck
    assert "xdut vdd vss inp inn outp outn vb vcm ib1 outp outn ota" in deck
    for block in ("trim_decoder", "bias", "vbgen"):
        assert f" {block}\n" in deck
    assert deck.rstrip().endswith(".end")


@pytest.mark.parametrize("args", [dict(vdd=0), dict(rsrc=-50), dict(temp=math.nan)])
def test_bad_testbench_values_fail(args):
    values = dict(vdd=1.8, vcm=0.55, rsrc=50, temp=27)
    values.update(args)
    with pytest.raises(BenchError):
        ota_bench.testbench("", [], **values)


# the null: quadrature crossing, depth and the worse side

def line_through(crossing, slope=1e-8):
    return [slope * (code - crossing) for code in range(16)]


@pytest.mark.parametrize("crossing", [7.42, 0.25, 14.6])
@pytest.mark.parametrize("slope", [1e-8, -3e-9])
def test_crossing_of_a_straight_line_either_sign(crossing, slope):
    crossings = ota_bench.sign_changes(line_through(crossing, slope))
    assert crossings == [pytest.approx(crossing, abs=1e-9)]


def test_crossing_is_interpolated_between_unequal_steps():
    values = [-4e-8] * 16
    values[5], values[6] = -1e-8, 3e-8
    values[7:] = [5e-8] * 9
    assert ota_bench.sign_changes(values) == [pytest.approx(5.25, abs=1e-12)]
    assert ota_bench.sign_changes([-value for value in values]) == [pytest.approx(5.25, abs=1e-12)]


def test_exact_zero_counts_once_at_its_code():
    values = line_through(9)
    assert values[9] == 0
    assert ota_bench.sign_changes(values) == [9.0]
    assert ota_bench.sign_changes(line_through(15)) == [15.0]
    assert ota_bench.sign_changes(line_through(0)) == [0.0]


@pytest.mark.parametrize("values", [line_through(-0.5), line_through(15.5), line_through(-3, -1e-8)])
def test_one_sign_throughout_has_no_crossing(values):
    assert ota_bench.sign_changes(values) == []
    assert ota_bench.crossing_near([], 15) is None


@pytest.mark.parametrize("crossings, code, nearest", [
    ([2.5, 11.2], 3, 2.5), ([11.2, 2.5], 3, 2.5),
    ([2.5, 11.2], 10, 11.2), ([11.2, 2.5], 10, 11.2),
    ([6.0, 10.0], 8, 10.0), ([10.0, 6.0], 8, 10.0),
    ([7.42], 0, 7.42),
])
def test_crossing_nearest_the_kept_code(crossings, code, nearest):
    assert ota_bench.crossing_near(crossings, code) == nearest


@pytest.mark.parametrize("crossings, code", [([3.0], 16), ([3.0], 2.0), ([15.5], 8), ([-0.1], 8),
                                             ([math.nan], 8), (["3"], 8)])
def test_bad_crossings_fail(crossings, code):
    with pytest.raises(BenchError):
        ota_bench.crossing_near(crossings, code)


@pytest.mark.parametrize("values", [
    line_through(7)[:15],
    line_through(7) + [1e-8],
    line_through(7)[:4] + [math.nan] + line_through(7)[5:],
    line_through(7)[:4] + [None] + line_through(7)[5:],
    line_through(7)[:4] + ["1e-8"] + line_through(7)[5:],
])
def test_garbled_quadrature_fails(values):
    with pytest.raises(BenchError):
        ota_bench.sign_changes(values)


def test_depth_known_answers():
    readings = [1e-7] * 16
    readings[6], readings[0] = 1e-8, 1e-6
    assert ota_bench.depth_db(readings) == pytest.approx(40.0, abs=1e-9)
    assert ota_bench.depth_db([2e-8] * 16) == pytest.approx(0.0, abs=1e-12)
    # the greatest over the least, never the inverse
    readings[0] = 2e-8
    assert ota_bench.depth_db(readings) == pytest.approx(20 * math.log10(10), abs=1e-9)


@pytest.mark.parametrize("readings", [
    [1e-7] * 15,
    [1e-7] * 15 + [0.0],
    [1e-7] * 15 + [math.nan],
    [1e-7] * 15 + [-1e-8],
])
def test_bad_depth_readings_fail(readings):
    with pytest.raises(BenchError):
        ota_bench.depth_db(readings)


@pytest.mark.parametrize("depths, least", [((18.3, 6.1), 6.1), ((6.1, 18.3), 6.1), ((4.0,), 4.0)])
def test_least_depth_decides(depths, least):
    assert ota_bench.least_depth(depths) == least


@pytest.mark.parametrize("depths", [(), (math.nan, 3.0), (3.0, -1.0), ("3", 4.0), (True,)])
def test_bad_depths_fail(depths):
    with pytest.raises(BenchError):
        ota_bench.least_depth(depths)


def test_parts_must_make_the_reading():
    inphase, quadrature = [3e-9] * 16, [-4e-9] * 16
    readings = [5e-9] * 16
    ota_bench.check_parts(readings, inphase, quadrature)
    with pytest.raises(BenchError):
        ota_bench.check_parts([1e-8] * 16, inphase, quadrature)
    with pytest.raises(BenchError):
        ota_bench.check_parts(readings, inphase[:15], quadrature)
    with pytest.raises(BenchError):
        ota_bench.check_parts(readings, inphase, quadrature[:3] + [math.inf] + quadrature[4:])


# shared by the trim benches

def search(inphase, quadrature, open_end=0):
    readings = [math.hypot(real, imaginary) for real, imaginary in zip(inphase, quadrature)]
    return SearchResult(readings, select_code(readings), "", open_end,
                        {"inphase": list(inphase), "quadrature": list(quadrature)})


def test_null_figures_known_answer():
    # quadrature crosses between codes 6 and 7, a quarter of the way
    quadrature = [4e-9 * (code - 6.25) for code in range(16)]
    result = search([1e-9] * 16, quadrature)
    assert result.code == 6
    log = io.StringIO()
    figures = ota_bench.null_figures("offset +2 mV on side p", result, log)
    assert figures["open_end"] == 0
    assert figures["quad_cross"] == pytest.approx(6.25, abs=1e-12)
    assert figures["depth_db"] == pytest.approx(20 * math.log10(result.readings[15] / result.readings[6]), abs=1e-9)
    lines = log.getvalue().splitlines()
    assert len(lines) == 16
    assert lines[0] == ("offset +2 mV on side p code  0: in-phase +1.0000e-09 A/V, "
                        "quadrature -2.5000e-08 A/V, CM-to-DM 2.5020e-08 A/V")


@pytest.mark.parametrize("sign, word", [(1, "positive"), (-1, "negative")])
def test_null_figures_without_crossing(sign, word):
    result = search([1e-9] * 16, [sign * (1e-9 + 1e-10 * code) for code in range(16)], open_end=1)
    log = io.StringIO()
    figures = ota_bench.null_figures("side n", result, log)
    assert set(figures) == {"open_end", "depth_db"}
    assert figures["open_end"] == 1
    assert f"side n: the quadrature part stays {word}" in log.getvalue()


def test_null_figures_takes_the_crossing_nearest_the_kept_code():
    quadrature = [5e-10] * 3 + [-5e-10] * 9 + [5e-10] * 4
    inphase = [1e-9 * abs(code - 11) + 1e-10 for code in range(16)]
    result = search(inphase, quadrature)
    assert result.code == 11
    log = io.StringIO()
    figures = ota_bench.null_figures("side p", result, log)
    assert figures["quad_cross"] == pytest.approx(11.5, abs=1e-12)
    assert "changes sign at codes 2.50, 11.50" in log.getvalue()


def test_figure_lines():
    figures = {"plus": {"code": 13, "rej30": 72.87949, "open_end": 0}, "minus": {"code": 2, "depth_db": 5.0}}
    assert ota_bench.figure_lines(figures) == [
        "code_plus = 13", "rej30_plus = 72.879", "open_end_plus = 0", "code_minus = 2", "depth_db_minus = 5.000"]


@pytest.fixture
def bench_environ(tmp_path, monkeypatch):
    library = tmp_path / "pdk" / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    library.parent.mkdir(parents=True)
    library.write_text("* cells\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    return {"SIGNOFF_HEADER": str(header), "SIGNOFF_VDD": "1.62", "SIGNOFF_VCM": "0.55", "SIGNOFF_RSRC": "50",
            "SIGNOFF_TEMP": "-40", "SIGNOFF_FTONE": "30e6", "SIGNOFF_FHIGH": "100e6"}


def test_read_settings(bench_environ, tmp_path):
    settings = ota_bench.read_settings(bench_environ)
    assert settings["header"] == (f".include {tmp_path / 'header.spice'}\n"
                                  f".include {tmp_path / 'pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice'}\n")
    assert {key: settings[key] for key in ("vdd", "vcm", "rsrc", "temp", "ftone", "fhigh")} == {
        "vdd": 1.62, "vcm": 0.55, "rsrc": 50.0, "temp": -40.0, "ftone": 30e6, "fhigh": 100e6}


@pytest.mark.parametrize("name, value", [
    ("SIGNOFF_FHIGH", None), ("SIGNOFF_VDD", None), ("SIGNOFF_TEMP", "cold"), ("SIGNOFF_FTONE", "nan"),
    ("SIGNOFF_HEADER", "/nonexistent/header.spice"),
])
def test_read_settings_missing_or_garbled_fails(bench_environ, name, value):
    if value is None:
        del bench_environ[name]
    else:
        bench_environ[name] = value
    with pytest.raises(BenchError):
        ota_bench.read_settings(bench_environ)


def test_read_settings_without_the_kit_fails(bench_environ, monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(BenchError, match="missing"):
        ota_bench.read_settings(bench_environ)


# the offset bench stops before any simulation on a netlist it cannot shift

@pytest.mark.parametrize("netlist, message", [
    ("ota_no_pair.spice", "no sky130_fd_pr__pfet_01v8_lvt with its gate on inp"),
    ("missing.spice", "missing"),
])
def test_offset_bench_fails_on_a_bad_netlist(bench_environ, tmp_path, netlist, message):
    environ = dict(os.environ, **bench_environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_NETLIST=str(CASES / netlist))
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "ota_offset.py")], cwd=ROOT, env=environ,
                         capture_output=True, text=True)
    assert run.returncode == 1
    assert "ota_offset: " in run.stderr and message in run.stderr
    assert run.stdout == ""
    assert not list(tmp_path.glob("cells_*"))
