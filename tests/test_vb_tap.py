import math
import shutil
from pathlib import Path

import pytest

from itaki import vb_tap

CASES = Path(__file__).parent / "cases" / "vb_tap"

# steps of 40 mV below tap 6 and 20 mV above it, as on the string at a cold corner
TAPS = [0.9 + 0.04 * code if code <= 6 else 1.14 + 0.02 * (code - 6) for code in range(16)]


def test_known_answer():
    reading = vb_tap.step_fraction(1.14 + 0.005, TAPS, 6)
    assert reading.fraction == pytest.approx(0.25, abs=1e-9)
    assert reading.step == pytest.approx(0.020, abs=1e-9)
    assert reading.tap == pytest.approx(1.14)


def test_step_on_the_side_of_vb():
    assert vb_tap.step_fraction(1.14 - 0.010, TAPS, 6).fraction == pytest.approx(0.25, abs=1e-9)
    assert vb_tap.step_fraction(1.14 + 0.010, TAPS, 6).fraction == pytest.approx(0.5, abs=1e-9)
    assert vb_tap.step_fraction(1.14 - 0.010, TAPS, 6).step == pytest.approx(0.040, abs=1e-9)


def test_vb_on_its_tap_reads_zero():
    assert vb_tap.step_fraction(TAPS[9], TAPS, 9).fraction == 0


def test_end_codes_take_their_one_neighbour():
    # 13.6 mV under tap 15 against a step of 20 mV to tap 14
    assert vb_tap.step_fraction(TAPS[15] - 0.0136, TAPS, 15).fraction == pytest.approx(0.68, abs=1e-9)
    assert vb_tap.step_fraction(TAPS[15] + 0.0050, TAPS, 15).fraction == pytest.approx(0.25, abs=1e-9)
    assert vb_tap.step_fraction(TAPS[0] - 0.0100, TAPS, 0).fraction == pytest.approx(0.25, abs=1e-9)
    assert vb_tap.step_fraction(TAPS[0] + 0.0300, TAPS, 0).fraction == pytest.approx(0.75, abs=1e-9)


def test_vb_on_a_neighbour_reads_one_step():
    assert vb_tap.step_fraction(TAPS[14], TAPS, 15).fraction == pytest.approx(1.0, abs=1e-9)
    assert vb_tap.step_fraction(TAPS[5], TAPS, 6).fraction == pytest.approx(1.0, abs=1e-9)


def test_neighbours_alone_are_enough():
    taps = {11: TAPS[11], 12: TAPS[12], 13: TAPS[13]}
    assert vb_tap.step_fraction(TAPS[12] + 0.004, taps, 12).fraction == pytest.approx(0.2, abs=1e-9)
    assert vb_tap.step_fraction(TAPS[0], {0: TAPS[0], 1: TAPS[1]}, 0).fraction == 0


@pytest.mark.parametrize("taps, code", [
    ({11: TAPS[11], 12: TAPS[12]}, 12),
    ({12: TAPS[12], 13: TAPS[13]}, 12),
    ({15: TAPS[15]}, 15),
    ({1: TAPS[1]}, 0),
    (TAPS[:15], 15),
    ({11: TAPS[13], 12: TAPS[12], 13: TAPS[11]}, 12),
    ({11: TAPS[11], 12: TAPS[12], 13: TAPS[12]}, 12),
    (TAPS[:3] + [TAPS[3], TAPS[2]] + TAPS[5:], 9),
    ({11: TAPS[11], 12: math.nan, 13: TAPS[13]}, 12),
    ({11: TAPS[11], 12: "1.2", 13: TAPS[13]}, 12),
    ({-1: 0.5, 0: TAPS[0], 1: TAPS[1]}, 0),
    (TAPS, 16),
    (TAPS, 3.0),
    (TAPS, True),
])
def test_taps_missing_or_out_of_order_fail(taps, code):
    with pytest.raises(vb_tap.TapError):
        vb_tap.step_fraction(1.0, taps, code)


@pytest.mark.parametrize("vb", [math.nan, math.inf, None, "1.0"])
def test_bad_vb_fails(vb):
    with pytest.raises(vb_tap.TapError):
        vb_tap.step_fraction(vb, TAPS, 6)


# taps files

def taps_text(code, vb, taps=TAPS):
    lines = [f"vb_code{code} = {vb:.6e}", f"tap_code{code} = {taps[code]:.6e}"]
    if code > 0:
        lines.append(f"below_code{code} = {taps[code - 1]:.6e}")
    if code < 15:
        lines.append(f"above_code{code} = {taps[code + 1]:.6e}")
    return "\n".join(lines) + "\n"


def test_parse_taps_reads_every_code():
    text = "* vb and the taps\n" + taps_text(0, TAPS[0] + 0.01) + taps_text(15, TAPS[15] - 0.005)
    readings = vb_tap.parse_taps(text)
    assert sorted(readings) == [0, 15]
    assert readings[0].fraction == pytest.approx(0.25, abs=1e-5)
    assert readings[15].fraction == pytest.approx(0.25, abs=1e-5)


@pytest.mark.parametrize("text", [
    taps_text(12, 1.3).replace("below_code12", "below_code2"),
    taps_text(12, 1.3).replace("vb_code12", "vb_code 12"),
    taps_text(12, 1.3).replace("above_code12 = ", "above_code12 = x"),
    taps_text(12, 1.3) + "vb_code12 = 1.3\n",
    taps_text(12, 1.3).replace("vb_code12", "tap_code12"),
    "\n".join(taps_text(12, 1.3).splitlines()[1:]),
    taps_text(12, 1.3) + "note: something else\n",
    taps_text(12, 1.3).replace("vb_code12", "vb_code16"),
    taps_text(12, math.nan),
])
def test_garbled_taps_file_fails(text):
    with pytest.raises(vb_tap.TapError):
        vb_tap.parse_taps(text)


def test_worst_takes_the_largest_share_in_either_order():
    small = vb_tap.step_fraction(TAPS[3] + 0.012, TAPS, 3)
    large = vb_tap.step_fraction(TAPS[12] - 0.012, TAPS, 12)
    assert small.fraction == pytest.approx(0.3) and large.fraction == pytest.approx(0.6)
    assert vb_tap.worst([small, large]) is large
    assert vb_tap.worst([large, small]) is large
    with pytest.raises(vb_tap.TapError):
        vb_tap.worst([])


def test_worst_is_the_share_not_the_millivolts():
    # 16 mV against a 40 mV step is better than 12 mV against a 20 mV step
    wide = vb_tap.step_fraction(TAPS[3] + 0.016, TAPS, 3)
    narrow = vb_tap.step_fraction(TAPS[12] + 0.012, TAPS, 12)
    assert vb_tap.worst([wide, narrow]) is narrow


@pytest.mark.parametrize("text, codes", [("12", [12]), ("0-15", list(range(16))), ("3-3", [3])])
def test_parse_codes(text, codes):
    assert vb_tap.parse_codes(text) == codes


@pytest.mark.parametrize("text", ["", "16", "5-2", "0-16", "all", "1,2", "-1"])
def test_bad_codes_fail(text):
    with pytest.raises(vb_tap.TapError):
        vb_tap.parse_codes(text)


# the post script on a taps file from a run

def run_main(folder, codes, capsys):
    code = vb_tap.main(["--codes", codes], {"SIGNOFF_DIR": str(folder)})
    out = capsys.readouterr().out
    return code, dict(line.split(" = ") for line in out.splitlines())


def test_main_on_a_recorded_fbb_run(tmp_path, capsys):
    shutil.copy(CASES / "fbb_ss_1v62_m40.txt", tmp_path / vb_tap.TAPS_FILE)
    code, figures = run_main(tmp_path, "0-15", capsys)
    assert code == 0
    assert set(figures) == {"vb_tap_step", "vb_tap_mv", "tap_step_mv", "vb_tap_code"}
    # vb 13.29 mV under tap 15, which lies 16.87 mV above tap 14
    assert figures["vb_tap_code"] == "15"
    assert float(figures["vb_tap_mv"]) == pytest.approx(13.288, abs=0.001)
    assert float(figures["tap_step_mv"]) == pytest.approx(16.866, abs=0.001)
    assert float(figures["vb_tap_step"]) == pytest.approx(13.288 / 16.866, abs=1e-4)


def test_main_fails_without_file_or_codes(tmp_path, capsys):
    assert run_main(tmp_path, "0-15", capsys) == (1, {})
    (tmp_path / vb_tap.TAPS_FILE).write_text(taps_text(12, 1.3))
    assert run_main(tmp_path, "0-15", capsys) == (1, {})
    assert run_main(tmp_path, "12", capsys)[0] == 0
    assert vb_tap.main(["--codes", "12"], {}) == 1
