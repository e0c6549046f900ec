"""The measurements inside the startup, fbb and vb_loop decks, run on stand-ins with known answers."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "analog_benches"



@pytest.fixture(autouse=True)
def needs_ngspice():
    """A missing simulator fails these tests; it is never a skip."""
    assert shutil.which("ngspice") is not None, "ngspice is not installed"

# meas lines may go on with "at= ..." after the value
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)(?=\s|$)", re.M)


def measurement_part(bench):
    """The deck from its first .tran or .control line on, which holds every measurement."""
    lines = (ROOT / "benches" / bench).read_text().splitlines()
    start = next(k for k, line in enumerate(lines) if line.startswith((".tran", ".control")))
    return "\n".join(lines[start:]) + "\n"


def run(tmp_path, stub, bench, params=None, replace=None):
    text = (CASES / stub).read_text()
    for old, new in (replace or {}).items():
        text = text.replace(old, new)
    for name, value in (params or {}).items():
        text, count = re.subn(rf"(\.param .*\b{name}=)\S+", rf"\g<1>{value}", text)
        assert count == 1, f"{stub} has no parameter {name}"
    deck = tmp_path / "deck.sp"
    deck.write_text(text + measurement_part(bench))
    result = subprocess.run(
        ["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=600
    )
    figures = {}
    for name, value in FIGURE.findall(result.stdout):
        figures[name] = float(value)
    return figures


# startup


def test_settle_time_after_the_ramp(tmp_path):
    # the probe leaves the 5 % band above 0.1 V at 1 us + 3 us * 0.095 / 0.1 after the ramp
    figures = run(tmp_path, "startup_stub.sp", "startup.sp", {"ramp_us": 2})
    assert figures["settle_us"] == pytest.approx(3.85, abs=0.03)
    assert figures["core_mv"] == pytest.approx(100, rel=1e-3)


def test_settle_time_zero_when_settled_inside_the_ramp(tmp_path):
    replace = {"{ramp_us*1u + 1u}": "{ramp_us*0.2u}", "{ramp_us*1u + 4u}": "{ramp_us*0.5u}"}
    figures = run(tmp_path, "startup_stub.sp", "startup.sp", {"ramp_us": 10}, replace)
    assert figures["settle_us"] == 0


def test_core_that_never_starts_fails(tmp_path):
    figures = run(tmp_path, "startup_stub.sp", "startup.sp", {"peak": 0, "final": 0})
    assert figures["settle_us"] > 10


def test_probe_with_swapped_sign_fails(tmp_path):
    figures = run(tmp_path, "startup_stub.sp", "startup.sp", {"sign": -1})
    assert figures["settle_us"] > 10


def test_missing_probe_gives_no_figure(tmp_path):
    figures = run(tmp_path, "startup_stub.sp", "startup.sp", replace={"vprobe vdd degen": "vprobe vdd other"})
    assert "settle_us" not in figures


# fbb


def fbb(tmp_path, spike, coded, where):
    holders = {"G1SPIKE": "0", "G4SPIKE": "0", "TAP6SPIKE": "0"}
    holders[where] = "1"
    return run(tmp_path, "fbb_stub.sp", "fbb.sp", {"spike": spike, "coded": coded}, holders)


@pytest.mark.parametrize("where", ["G1SPIKE", "G4SPIKE", "TAP6SPIKE"])
def test_fbb_takes_the_ramp_when_it_is_worst(tmp_path, where):
    figures = fbb(tmp_path, 0.5, 0.3, where)
    assert figures["fbb_ramp1_v"] == pytest.approx(0.5, abs=0.005)
    assert figures["fbb_ramp100_v"] == pytest.approx(0.5, abs=0.005)
    assert figures["fbb_v"] == pytest.approx(0.5, abs=0.005)


def test_fbb_takes_the_codes_when_they_are_worst(tmp_path):
    figures = fbb(tmp_path, 0.2, 0.3, "G1SPIKE")
    assert figures["fbb_ramp1_v"] == pytest.approx(0.2, abs=0.005)
    assert figures["fbb_v"] == pytest.approx(0.3, abs=0.005)
    # codes 0 to 7 hold trim3 low, 8 to 15 high
    assert figures["fbb_code7"] == pytest.approx(0, abs=0.005)
    assert figures["fbb_code8"] == pytest.approx(0.3, abs=0.005)


def stub_tap(code):
    return 0.30 + 0.01 * code + 0.0005 * code * (code - 1)


def test_fbb_prints_each_code_tap_and_vb(tmp_path):
    figures = fbb(tmp_path, 0.2, 0.3, "G1SPIKE")
    for code in range(16):
        expected = 0.6 if code == 6 else stub_tap(code)
        assert figures[f"tap_code{code}"] == pytest.approx(expected, abs=1e-3)
        assert figures[f"vb_code{code}"] == pytest.approx(0.6, abs=1e-3)


def post(folder, codes):
    """vb_tap_post.py on the taps file that a deck left in folder: exit code and figures."""
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "vb_tap_post.py"), "--codes", codes],
                            cwd=ROOT, env=env, capture_output=True, text=True)
    return result.returncode, {name: float(value) for name, value in FIGURE.findall(result.stdout)}


def tracking(tmp_path, **params):
    holders = {"G1SPIKE": "0", "G4SPIKE": "0", "TAP6SPIKE": "0"}
    params = {"spike": 0.2, "track": 1, "source": stub_tap(6), **params}
    figures = run(tmp_path, "fbb_stub.sp", "fbb.sp", params, holders)
    code, steps = post(tmp_path, "0-15")
    assert code == 0
    return figures, steps


def test_fbb_vb_on_its_tap_reads_zero(tmp_path):
    figures, steps = tracking(tmp_path)
    assert steps["vb_tap_step"] == pytest.approx(0, abs=0.01)
    assert steps["vb_tap_mv"] == pytest.approx(0, abs=0.1)
    assert figures["vb_drift_mv"] == pytest.approx(0, abs=0.1)


# The step above tap 3 is 13 mV and the one below it 12 mV; below tap 12 it is 21 mV.
@pytest.mark.parametrize("first_mv, second_mv, code, fraction", [
    (6, -8, 3, 6 / 13),
    (3, -12, 12, 12 / 21),
    (-6, -8, 3, 6 / 12),
])
def test_fbb_vb_tap_step_keeps_the_largest_share(tmp_path, first_mv, second_mv, code, fraction):
    figures, steps = tracking(tmp_path, first_code=3, first_mv=first_mv, second_code=12, second_mv=second_mv)
    assert steps["vb_tap_step"] == pytest.approx(fraction, abs=0.005)
    assert steps["vb_tap_code"] == code
    assert steps["vb_tap_mv"] == pytest.approx(abs(first_mv if code == 3 else second_mv), abs=0.1)
    assert 1000 * (figures["vb_code3"] - figures["tap_code3"]) == pytest.approx(first_mv, abs=0.1)
    assert 1000 * (figures["vb_code12"] - figures["tap_code12"]) == pytest.approx(second_mv, abs=0.1)
    assert figures["below_code3"] == pytest.approx(stub_tap(2), abs=1e-4)
    assert figures["above_code3"] == pytest.approx(stub_tap(4), abs=1e-4)


def test_fbb_reads_one_neighbour_at_the_ends(tmp_path):
    figures, steps = tracking(tmp_path, first_code=0, first_mv=-4, second_code=15, second_mv=5)
    assert "below_code0" not in figures and "above_code15" not in figures
    assert figures["above_code0"] == pytest.approx(stub_tap(1), abs=1e-4)
    assert figures["below_code15"] == pytest.approx(stub_tap(14), abs=1e-4)
    assert steps["vb_tap_code"] == 0
    assert steps["vb_tap_step"] == pytest.approx(4 / 10, abs=0.005)


def test_fbb_stuck_vb_fails_the_tap_check(tmp_path):
    # vb held at 0.6 V, 30 steps of 10 mV over tap 0
    figures, steps = tracking(tmp_path, track=0)
    assert steps["vb_tap_step"] == pytest.approx(30, abs=0.05)
    assert steps["vb_tap_code"] == 0
    assert steps["vb_tap_mv"] == pytest.approx(300, abs=0.5)


def test_fbb_slow_vb_is_caught_late_in_the_window(tmp_path):
    # each code's step and what is left of the one before decay through a 10 us lag
    lag = 10.0
    figures, steps = tracking(tmp_path, lag="10u")
    left, shares, drifts = 0.0, [], []
    for code in range(1, 16):
        step = stub_tap(code) - stub_tap(code - 1)
        shares.append((step + left) * math.exp(-4.99 / lag) / step)
        drifts.append(1e3 * (step + left) * (math.exp(-3.99 / lag) - math.exp(-4.99 / lag)))
        left = (step + left) * math.exp(-5 / lag)
    assert steps["vb_tap_step"] == pytest.approx(max(shares), rel=0.05)
    assert steps["vb_tap_step"] > 0.5
    assert figures["vb_drift_mv"] == pytest.approx(max(drifts), rel=0.05)


def test_fbb_missing_node_gives_no_figure(tmp_path):
    figures = run(tmp_path, "fbb_stub.sp", "fbb.sp", replace={"vtap9 tap9": "vtap9 other9"})
    assert "fbb_v" not in figures
    code, steps = post(tmp_path, "0-15")
    assert code != 0 and steps == {}


# function


@pytest.mark.parametrize("offset_mv, fraction", [(12, 12 / 50), (-15, 15 / 40)])
def test_function_vb_against_tap12(tmp_path, offset_mv, fraction):
    figures = run(tmp_path, "function_stub.sp", "function.sp", {"offset_mv": offset_mv, "ripple_mv": 30})
    assert figures["gain_db"] == pytest.approx(0, abs=0.01)
    code, steps = post(tmp_path, "12")
    assert code == 0
    assert steps["vb_tap_step"] == pytest.approx(fraction, abs=0.005)
    assert steps["vb_tap_mv"] == pytest.approx(abs(offset_mv), abs=0.2)
    assert steps["vb_tap_code"] == 12


def test_function_gain_and_vb_are_separate(tmp_path):
    figures = run(tmp_path, "function_stub.sp", "function.sp", {"gain": 0.5, "offset_mv": 40})
    assert figures["gain_db"] == pytest.approx(-6.02, abs=0.02)
    assert post(tmp_path, "12")[1]["vb_tap_step"] == pytest.approx(0.8, abs=0.005)


def test_function_missing_tap_gives_no_figure(tmp_path):
    run(tmp_path, "function_stub.sp", "function.sp", replace={"vtap13 tap13": "vtap13 other13"})
    code, steps = post(tmp_path, "12")
    assert code != 0 and steps == {}


def test_function_taps_file_is_not_read_for_other_codes(tmp_path):
    run(tmp_path, "function_stub.sp", "function.sp", {"offset_mv": 12})
    assert post(tmp_path, "0-15")[0] != 0


# vb_loop


def margin(gain, k, pole1, pole2):
    def magnitude(f):
        return gain * (1 - k) / math.hypot(1, f / pole1) / math.hypot(1, f / pole2)

    low, high = pole1, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if magnitude(middle) > 1 else (low, middle)
    return 180 - math.degrees(math.atan(low / pole1) + math.atan(low / pole2)), low


@pytest.mark.parametrize("pole2", [300e3, 30e3])
def test_vb_loop_margin_of_a_two_pole_loop(tmp_path, pole2):
    expected, unity = margin(100, 0.2, 1e3, pole2)
    figures = run(tmp_path, "vb_loop_stub.sp", "vb_loop.sp", {"pole2": pole2})
    assert figures["pm_deg"] == pytest.approx(expected, abs=1.0)
    assert figures["ugf_khz"] == pytest.approx(unity / 1e3, rel=0.03)


@pytest.mark.parametrize("tilt, worst", [(1.0, 15), (-0.5, 0)])
def test_vb_loop_keeps_the_worst_code(tmp_path, tilt, worst):
    # trim0 is high only at code 15, so tilt changes the gain there alone
    figures = run(tmp_path, "vb_loop_stub.sp", "vb_loop.sp", {"tilt": tilt, "pole2": 30e3})
    gain = {0: 100, 8: 100, 15: 100 * (1 + tilt)}
    expected = {code: margin(gain[code], 0.2, 1e3, 30e3)[0] for code in gain}
    for code in gain:
        assert figures[f"pm_code{code}"] == pytest.approx(expected[code], abs=1.0)
    assert figures["pm_deg"] == pytest.approx(expected[worst], abs=1.0)
    assert figures["pm_deg"] == pytest.approx(min(expected.values()), abs=1.0)


def test_vb_loop_positive_feedback_fails(tmp_path):
    figures = run(tmp_path, "vb_loop_stub.sp", "vb_loop.sp", {"gain": -100})
    assert figures["pm_deg"] < 0


def test_vb_loop_held_vb_fails(tmp_path):
    figures = run(tmp_path, "vb_loop_stub.sp", "vb_loop.sp", {"released": 0})
    assert figures["pm_deg"] < 0


def test_vb_loop_without_crossing_gives_no_figure(tmp_path):
    figures = run(tmp_path, "vb_loop_stub.sp", "vb_loop.sp", {"gain": 0.5})
    assert "pm_deg" not in figures
