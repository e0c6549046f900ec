import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from itaki import filter_bench, synth_decoder

ROOT = Path(__file__).resolve().parent.parent
STANDIN = Path(__file__).parent / "cases" / "filter" / "itaki_filter_standin.spice"


def test_rejection_known_answers():
    assert filter_bench.rejection_db(1.0, 1e-3) == pytest.approx(60.0, abs=1e-9)
    assert filter_bench.rejection_db(0.5, 1e-3) == pytest.approx(53.979, abs=1e-3)
    assert filter_bench.rejection_db(1e-3, 1.0) == pytest.approx(-60.0, abs=1e-9)


@pytest.mark.parametrize("dm, cm", [(1.0, 0.0), (0.0, 1e-3), (math.nan, 1e-3), (1.0, math.inf),
                                    (-1.0, 1e-3), (None, 1e-3)])
def test_rejection_bad_gains_fail(dm, cm):
    with pytest.raises(filter_bench.BenchError):
        filter_bench.rejection_db(dm, cm)


@pytest.mark.parametrize("text", [
    "",
    "rejection_dm_gain = 1.0\nrejection_dm_gain = 1.0\n",
    "rejection_dm_gain = 1.0,0.5\n",
    "rejection_dm_gain = nan\n",
    "rejection_dm_gain = 0\n",
])
def test_parse_gain_fails_on_garbled_output(text):
    with pytest.raises(filter_bench.BenchError):
        filter_bench.parse_gain(text, "rejection_dm_gain")


def test_parse_gain_reads_one_value():
    assert filter_bench.parse_gain("x\nrejection_cm_gain = 2.5e-04\n", "rejection_cm_gain") == 2.5e-4


def test_testbench_wiring():
    deck = filter_bench.testbench("* header", ["/a/cells.spice"], vdd=1.62, vcm=0.55, rsrc=50, temp=-40)
    lines = deck.splitlines()
    assert ("xf vdd vss inp inn outp outn vcm trim0 trim1 trim2 trim3 rst_n "
            "inphase0 inphase1 inphase2 inphase3 itaki_filter") in lines
    assert {"rsrcp dmp inp 50", "rsrcn dmn inn 50", "cloadp outp vss 5e-13",
            "cloadn outn vss 5e-13", "vrst rst_n 0 1.62", ".temp -40", ".include /a/cells.spice",
            "vcmin cmin 0 dc 0.55 ac 1", "vtrim3 trim3 0 0"} <= set(lines)
    pins = [f"vtrim{bit} trim{bit} 0 0" for bit in range(4)] + [f"vinphase{bit} inphase{bit} 0 0" for bit in range(4)]
    assert all(lines.count(pin) == 1 for pin in pins)
    assert lines[-1] == ".end"


@pytest.mark.parametrize("settings", [dict(vdd=0), dict(rsrc=-50), dict(vcm=math.nan), dict(temp="hot")])
def test_testbench_rejects_bad_settings(settings):
    values = dict(vdd=1.8, vcm=0.55, rsrc=50, temp=27)
    values.update(settings)
    with pytest.raises(filter_bench.BenchError):
        filter_bench.testbench("* header", [], **values)


# the command bench on a stand-in filter

@pytest.fixture(scope="module")
def project(tmp_path_factory):
    root = tmp_path_factory.mktemp("project")
    (root / "spice").mkdir()
    (root / "spice" / "itaki_filter.spice").write_text(STANDIN.read_text())
    (root / "spice" / "itaki_core.spice").write_text("* empty core for the stand-in\n")
    decoder = root / "trim_decoder.spice"
    assert synth_decoder.main(["--output", str(decoder)]) == 0
    header = root / "header.spice"
    header.write_text(f".lib {os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice tt\n")
    return root


def run_bench(project, workdir, **changes):
    env = dict(os.environ, SIGNOFF_HEADER=str(project / "header.spice"),
               SIGNOFF_NETLIST=str(project / "trim_decoder.spice"), SIGNOFF_DIR=str(workdir),
               SIGNOFF_VDD="1.8", SIGNOFF_TEMP="27", SIGNOFF_VCM="0.55", SIGNOFF_RSRC="50",
               SIGNOFF_FTONE="30e6", SIGNOFF_REJ_MIN_DB="50", SIGNOFF_CORNER="tt_1v80_27",
               SIGNOFF_SEED="1")
    env.update({f"SIGNOFF_{name}": value for name, value in changes.items()})
    workdir.mkdir(parents=True, exist_ok=True)
    return subprocess.run([sys.executable, str(ROOT / "benches" / "filter_trim.py")], cwd=project,
                          env=env, capture_output=True, text=True)


def figures(stdout):
    return dict(re.findall(r"^(\w+) = (\S+)$", stdout, re.MULTILINE))


def test_bench_on_standin(project, tmp_path):
    run = run_bench(project, tmp_path)
    assert run.returncode == 0, run.stderr
    values = figures(run.stdout)
    assert set(values) == {"rej_db", "rej_ok", "rej8_db", "trim_gain_db", "trim_gain_ok", "code",
                           "open_end", "vb_tap_step", "vb_tap_mv", "tap_step_mv", "seed"}
    assert len(run.stdout.splitlines()) == 11
    assert values["code"] == "10" and values["open_end"] == "0" and values["seed"] == "1"

    # vb sits a quarter step of 1.8 V / 17 above tap 10, and 3/4 below tap 11
    assert float(values["vb_tap_mv"]) == pytest.approx(1e3 * 1.8 / 17 / 4, abs=0.01)
    assert float(values["tap_step_mv"]) == pytest.approx(1e3 * 1.8 / 17, abs=0.01)
    assert float(values["vb_tap_step"]) == pytest.approx(0.25, abs=1e-3)

    log = (tmp_path / "trim_search.log").read_text()
    dm = filter_bench.parse_gain(log, "rejection_dm_gain")
    cm = filter_bench.parse_gain(log, "rejection_cm_gain")
    assert dm == pytest.approx(1.0, abs=0.01)
    assert float(values["rej_db"]) == pytest.approx(20 * math.log10(dm / cm), abs=1e-3)
    assert values["rej_ok"] == ("1" if float(values["rej_db"]) >= 50 else "0")

    # code 8 leaves 2.2 units of the outp capacitor unmatched against 0.2 at code 10
    dm8 = filter_bench.parse_gain(log, "rej8_dm_gain")
    cm8 = filter_bench.parse_gain(log, "rej8_cm_gain")
    readings = dict(re.findall(r"code +(\d+): CM-to-DM gain (\S+)", run.stderr))
    assert cm8 == pytest.approx(float(readings["8"]), rel=1e-3)
    assert dm8 == pytest.approx(dm, rel=1e-3)
    assert float(values["rej8_db"]) == pytest.approx(20 * math.log10(dm8 / cm8), abs=1e-3)
    gain = float(values["rej_db"]) - float(values["rej8_db"])
    assert float(values["trim_gain_db"]) == pytest.approx(gain, abs=2e-3)
    assert gain == pytest.approx(20 * math.log10(float(readings["8"]) / float(readings["10"])), abs=0.01)
    assert gain > 6 and values["trim_gain_ok"] == "1"


def test_bench_limit_turns_rej_ok_off(project, tmp_path):
    values = figures(run_bench(project, tmp_path, REJ_MIN_DB="200").stdout)
    assert values["rej_ok"] == "0" and values["code"] == "10"


def test_bench_fails_on_bad_setting(project, tmp_path):
    run = run_bench(project, tmp_path, FTONE="thirty")
    assert run.returncode != 0 and figures(run.stdout) == {}


def test_bench_fails_when_the_simulation_fails(project, tmp_path):
    empty = project / "empty.spice"
    empty.write_text("* no decoder\n")
    run = run_bench(project, tmp_path, NETLIST=str(empty))
    assert run.returncode != 0 and figures(run.stdout) == {}


def test_corner_settings_read_and_checked():
    environ = {"SIGNOFF_VDD": "1.62", "SIGNOFF_FTONE": "3e7", "SIGNOFF_BAD": "fast",
               "SIGNOFF_NAN": "nan"}
    assert filter_bench.number("VDD", environ) == 1.62
    assert filter_bench.number("FTONE", environ) == 3e7
    for name in ("BAD", "NAN", "MISSING"):
        with pytest.raises(filter_bench.BenchError):
            filter_bench.number(name, environ)


def test_supply_and_drive_is_common_mode_until_altered():
    lines = filter_bench.supply_and_drive(1.8, 0.55, 50)
    assert "vcmin cmin 0 dc 0.55 ac 1" in lines
    assert "vdmp dmp cmin dc 0 ac 0 0" in lines and "vdmn dmn cmin dc 0 ac 0 180" in lines
    assert "rsrcp dmp inp 50" in lines and "rsrcn dmn inn 50" in lines


# v(vb) against the kept tap

TAPS = "".join(f"tap_op_{code} = {0.1 * (code + 1):.6e}\n" for code in range(16))


def test_vb_tap_known_answer_and_sign():
    output = "vb_op = 1.020000e+00\n" + TAPS
    above = filter_bench.vb_tap_reading(output, 9)
    assert 1e3 * (above.vb - above.tap) == pytest.approx(20.0, abs=1e-6)
    assert above.fraction == pytest.approx(0.2, abs=1e-6)
    below = filter_bench.vb_tap_reading(output, 10)
    assert 1e3 * (below.tap - below.vb) == pytest.approx(80.0, abs=1e-6)
    assert below.fraction == pytest.approx(0.8, abs=1e-6)
    assert filter_bench.vb_tap_reading(output, 0).fraction == pytest.approx(9.2, abs=1e-6)


@pytest.mark.parametrize("output, code", [
    (TAPS, 3),
    ("vb_op = 1.0\n" + TAPS.replace("tap_op_7 = ", "tap_op_x = "), 3),
    ("vb_op = 1.0\n" + TAPS + "tap_op_3 = 0.4\n", 3),
    ("vb_op = nan\n" + TAPS, 3),
    ("vb_op = 1.0\n" + TAPS, 16),
    ("vb_op = 1.0\n" + TAPS, 3.0),
    ("vb_op = 1.0\nvb_op = 1.1\n" + TAPS, 3),
    ("vb_op = 1.0\n" + TAPS.replace("tap_op_4 = 5.0", "tap_op_4 = 3.0"), 3),
])
def test_vb_tap_garbled_fails(output, code):
    with pytest.raises(filter_bench.BenchError):
        filter_bench.vb_tap_reading(output, code)


# the reading at code 8

def test_code_lines_set_the_bits_in_order():
    assert filter_bench.code_lines(8, 1.62) == ["alter vtrim0 dc=0", "alter vtrim1 dc=0",
                                                "alter vtrim2 dc=0", "alter vtrim3 dc=1.62"]
    assert filter_bench.code_lines(5, 1.8) == ["alter vtrim0 dc=1.8", "alter vtrim1 dc=0",
                                               "alter vtrim2 dc=1.8", "alter vtrim3 dc=0"]
    for code in (16, -1, 8.0, True):
        with pytest.raises(filter_bench.BenchError):
            filter_bench.code_lines(code, 1.8)


def test_inphase_lines_set_the_inphase_bits_only():
    assert filter_bench.inphase_lines(1, 1.8) == ["alter vinphase0 dc=1.8", "alter vinphase1 dc=0",
                                                  "alter vinphase2 dc=0", "alter vinphase3 dc=0"]
    assert filter_bench.inphase_lines(8, 1.62) == ["alter vinphase0 dc=0", "alter vinphase1 dc=0",
                                                   "alter vinphase2 dc=0", "alter vinphase3 dc=1.62"]
    for code in (16, -1, None):
        with pytest.raises(filter_bench.BenchError):
            filter_bench.inphase_lines(code, 1.8)


def test_rejection_lines_start_from_common_mode_under_their_name():
    lines = filter_bench.rejection_lines(30e6, name="rej8")
    assert lines[:3] == ["alter vcmin acmag=1", "alter vdmp acmag=0", "alter vdmn acmag=0"]
    assert lines.index("print rej8_cm_gain") < lines.index("alter vcmin acmag=0") < lines.index("print rej8_dm_gain")
    assert "ac lin 1 30000000 30000000" in lines and "ac lin 1 100000 100000" in lines
    for name in ("Rej8", "rej_8", "", None):
        with pytest.raises(filter_bench.BenchError):
            filter_bench.rejection_lines(30e6, name=name)


GAINS = "rejection_cm_gain = 1.0e-05\nrejection_dm_gain = 1.0\nrej8_cm_gain = 4.0e-05\nrej8_dm_gain = 0.5\n"


def test_rejection_reading_known_answer():
    assert filter_bench.rejection_reading(GAINS) == (1e-5, 1.0, pytest.approx(100.0, abs=1e-9))
    cm8, dm8, rej8_db = filter_bench.rejection_reading(GAINS, "rej8")
    assert (cm8, dm8) == (4e-5, 0.5)
    assert rej8_db == pytest.approx(20 * math.log10(0.5 / 4e-5), abs=1e-9)


@pytest.mark.parametrize("text", [
    GAINS.replace("rej8_cm_gain", "rej9_cm_gain"),
    GAINS.replace("rej8_dm_gain = 0.5", "rej8_dm_gain = 0"),
    GAINS.replace("rej8_cm_gain = 4.0e-05", "rej8_cm_gain = nan"),
    GAINS.replace("rej8_cm_gain = 4.0e-05", "rej8_cm_gain = -4.0e-05"),
    GAINS + "rej8_cm_gain = 4.0e-05\n",
    GAINS.replace("rej8_dm_gain = 0.5", "rej8_dm_gain = 0.5,0.4"),
])
def test_garbled_code8_reading_fails(text):
    with pytest.raises(filter_bench.BenchError):
        filter_bench.rejection_reading(text, "rej8")


def test_trim_gain_ok_at_six_db():
    assert filter_bench.trim_gain_ok(6.0) == 1
    assert filter_bench.trim_gain_ok(5.999) == 0
    assert filter_bench.trim_gain_ok(-12.0) == 0
    assert filter_bench.trim_gain_ok(40) == 1
    for value in (math.nan, None, "6", True):
        with pytest.raises(filter_bench.BenchError):
            filter_bench.trim_gain_ok(value)


def test_tap_lines_probe_vb_and_every_tap():
    lines = filter_bench.tap_lines()
    assert lines[0] == "op" and "let vb_op = v(xf.vb)" in lines
    assert "let tap_op_0 = v(xf.xcore.xvbgen.tap0)" in lines
    assert "let tap_op_15 = v(xf.xcore.xvbgen.tap15)" in lines
    assert sum(line.startswith("print tap_op_") for line in lines) == 16


# recorded samples

def test_carried_settings_read_from_the_header(tmp_path):
    sample = tmp_path / "sample.spice"
    sample.write_text("* sample\n.option seed=7\n.temp -40\n.param vdd=1.62\n.param vcm = 0.6\n"
                      ".param ftone=30000000.0\n.subckt x a\n.ends\n")
    assert filter_bench.carried_settings([sample]) == {"temp": -40.0, "vdd": 1.62, "vcm": 0.6,
                                                       "rsrc": 50.0}


def test_netlist_without_temp_carries_nothing(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text("* cells\n.param vdd=1.62\n.subckt x a\n.ends\n")
    assert filter_bench.carried_settings([cells]) == {}


@pytest.mark.parametrize("text", [
    ".temp -40\n",
    ".temp -40\n.temp 27\n.param vdd=1.62\n",
    ".temp -40\n.param vdd=1.62\n.param vdd=1.8\n",
    ".temp cold\n.param vdd=1.62\n",
    ".temp -40\n.param vdd={supply}\n",
])
def test_unclear_carried_settings_fail(tmp_path, text):
    sample = tmp_path / "sample.spice"
    sample.write_text("* sample\n" + text)
    with pytest.raises(filter_bench.BenchError):
        filter_bench.carried_settings([sample])


def test_sample_netlist_copies_in_include_order(tmp_path):
    header, cells, parent = (tmp_path / name for name in ("header.spice", "cells.spice", "parent.spice"))
    header.write_text("* tt sample 3\n.option seed=3\n.temp 27\n")
    cells.write_text(".subckt cell a\n.ends cell\n")
    parent.write_text(".subckt top a\nx1 a cell\n.ends top\n")
    text = filter_bench.sample_netlist("itaki_filter at tt, seed 3", header, "/kit/cells.spice",
                                       [cells, parent])
    lines = text.splitlines()
    assert lines[0] == "* itaki_filter at tt, seed 3"
    order = [lines.index(line) for line in (".option seed=3", ".include /kit/cells.spice",
                                            ".subckt cell a", ".subckt top a")]
    assert order == sorted(order)
    with pytest.raises(filter_bench.BenchError):
        filter_bench.sample_netlist("two\nlines", header, "/kit/cells.spice", [cells])
