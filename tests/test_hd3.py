import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from itaki import hd3

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
F0 = 1e6


def tone(time, amplitude=0.05, components=(), offset=0.55):
    """Sine at F0 plus (harmonic, level in dBc, phase) components."""
    value = offset + amplitude * np.sin(2 * np.pi * F0 * time + 0.3)
    for harmonic, dbc, phase in components:
        value += amplitude * 10 ** (dbc / 20) * np.sin(2 * np.pi * harmonic * F0 * time + phase)
    return value


def uneven_time(periods=14, seed=7):
    """Steps drawn between 1/400 and 1/60 of a period, as ngspice takes them."""
    generator = np.random.default_rng(seed)
    steps = generator.uniform(1 / 400, 1 / 60, size=int(periods * 400)) / F0
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= periods / F0]


def write(path, time, value):
    path.write_text("".join(f" {t:.10e}  {v:.10e} \n" for t, v in zip(time, value)))
    return path


# known answers

def test_hd3_known_third_and_second_on_uneven_steps():
    time = uneven_time()
    value = tone(time, components=[(3, -45, 1.1), (2, -60, -0.4)])
    hd3_dbc, vout_pp = hd3.measure(time, value, F0)
    assert hd3_dbc == pytest.approx(-45, abs=0.1)
    assert vout_pp == pytest.approx(0.1, rel=1e-3)


def test_hd3_settling_before_the_window_is_ignored():
    time = uneven_time(periods=16)
    value = tone(time, components=[(3, -45, 0.2)])
    value += 0.2 * np.exp(-time / 0.3e-6)
    hd3_dbc, _ = hd3.measure(time, value, F0)
    assert hd3_dbc == pytest.approx(-45, abs=0.1)


def test_hd3_slow_drift_in_the_window_is_ignored():
    # 5 mV of drift over the window would read 1.5 dB high as a third harmonic
    time = uneven_time()
    value = tone(time, components=[(3, -45, 0.9)]) + 5e-3 * time / time[-1]
    hd3_dbc, vout_pp = hd3.measure(time, value, F0)
    assert hd3_dbc == pytest.approx(-45, abs=0.05)
    assert vout_pp == pytest.approx(0.1, rel=1e-3)


def test_hd3_higher_harmonics_do_not_leak_in():
    time = uneven_time()
    value = tone(time, components=[(3, -50, 0.0), (9, -40, 0.5), (11, -40, 1.0)])
    hd3_dbc, _ = hd3.measure(time, value, F0)
    assert hd3_dbc == pytest.approx(-50, abs=0.1)


def test_hd3_amplitude_factor_of_two():
    time = uneven_time()
    small = hd3.measure(time, tone(time, 0.05, [(3, -45, 0)]), F0)
    large = hd3.measure(time, tone(time, 0.10, [(3, -45, 0)]), F0)
    assert large[1] / small[1] == pytest.approx(2, rel=1e-4)
    assert large[0] == pytest.approx(small[0], abs=0.01)


def test_hd3_second_harmonic_is_not_taken_for_the_third():
    time = uneven_time()
    second_only = hd3.measure(time, tone(time, components=[(2, -45, 0)]), F0)[0]
    both = hd3.measure(time, tone(time, components=[(2, -30, 0), (3, -45, 0)]), F0)[0]
    assert second_only < -100
    assert both == pytest.approx(-45, abs=0.1)


@pytest.mark.parametrize("harmonic", [2.5, 3.5, 3.3])
def test_hd3_spur_off_the_third_harmonic_is_not_taken_for_it(harmonic):
    time = uneven_time()
    hd3_dbc, _ = hd3.measure(time, tone(time, components=[(harmonic, -45, 0.7)]), F0)
    assert hd3_dbc < -80


def test_hd3_sign_of_the_result():
    time = uneven_time()
    assert hd3.measure(time, tone(time, components=[(3, -20, 0)]), F0)[0] == pytest.approx(-20, abs=0.1)


def test_hd3_ngspice_record():
    # hd3_tones.sp: 50 mV at 1 MHz, -45 dBc at 3 MHz and -60 dBc at 2 MHz
    time, value = hd3.read_record(CASES / "hd3_tones.dat")
    amplitudes, _ = hd3.harmonic_amplitudes(time, value, F0)
    hd3_dbc, vout_pp = hd3.measure(time, value, F0)
    assert hd3_dbc == pytest.approx(-45, abs=0.01)
    assert 20 * math.log10(amplitudes[2] / amplitudes[1]) == pytest.approx(-60, abs=0.01)
    assert vout_pp == pytest.approx(0.1, rel=1e-4)


# inputs that must fail

def test_hd3_short_record_fails():
    time = uneven_time(periods=9.5)
    with pytest.raises(ValueError, match="periods"):
        hd3.measure(time, tone(time), F0)


def test_hd3_coarse_steps_fail():
    time = np.arange(0, 12, 1 / 30) / F0
    with pytest.raises(ValueError, match="step"):
        hd3.measure(time, tone(time), F0)


@pytest.mark.parametrize("signal", ["zero", "third only", "other tone"])
def test_hd3_missing_fundamental_fails(signal):
    time = uneven_time()
    if signal == "zero":
        value = np.zeros_like(time)
    elif signal == "third only":
        value = 0.05 * np.sin(2 * np.pi * 3 * F0 * time)
    else:
        value = 0.05 * np.sin(2 * np.pi * 1.5 * F0 * time)
    with pytest.raises(ValueError, match="fundamental"):
        hd3.measure(time, value, F0)


@pytest.mark.parametrize("frequency", [0.0, -1e6, math.nan, math.inf])
def test_hd3_bad_frequency_fails(frequency):
    time = uneven_time()
    with pytest.raises(ValueError):
        hd3.measure(time, tone(time), frequency)


def test_hd3_file_round_trip_and_header(tmp_path):
    time = uneven_time()
    value = tone(time, components=[(3, -45, 0)])
    path = write(tmp_path / "hd3.dat", time, value)
    path.write_text(" time            v(outp,outn)\n" + path.read_text())
    assert hd3.measure(*hd3.read_record(path), F0)[0] == pytest.approx(-45, abs=0.1)


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "no record"),
        ("\n\n", "no record"),
        (" 0.0  1.0\n", "no record"),
        (" 0.0  1.0\n 1e-9  abc\n", "not a number"),
        (" 0.0  1.0\n 1e-9  1.0  2.0\n", "2 columns"),
        (" 0.0  1.0\n 1e-9\n", "2 columns"),
        (" 0.0  1.0\n 1e-9  nan\n 2e-9  1.0\n", "non-finite"),
        (" 0.0  1.0\n 1e-9  inf\n 2e-9  1.0\n", "non-finite"),
        (" 0.0  1.0\n 2e-9  1.0\n 1e-9  1.0\n", "backwards"),
    ],
)
def test_hd3_garbled_file_fails(tmp_path, text, message):
    path = tmp_path / "hd3.dat"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        hd3.read_record(path)


def test_hd3_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        hd3.read_record(tmp_path / "hd3.dat")


# post script

def run_post(folder, **extra):
    environ = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environ.update({"SIGNOFF_DIR": str(folder), "SIGNOFF_FHD3": "1e6"})
    environ.update(extra)
    environ = {key: value for key, value in environ.items() if value is not None}
    return subprocess.run(
        [sys.executable, "benches/hd3_post.py"], cwd=ROOT, env=environ, capture_output=True, text=True
    )


def write_records(folder, levels=(-45, -50, -55), amplitudes=(0.05, 0.05, 0.05)):
    """hd3.dat, hd3_code0.dat and hd3_code15.dat, each with its own third harmonic and swing."""
    time = uneven_time()
    for name, dbc, amplitude in zip(("hd3.dat", "hd3_code0.dat", "hd3_code15.dat"), levels, amplitudes):
        write(folder / name, time, tone(time, amplitude, components=[(3, dbc, 0)]))


def figures_of(result):
    return {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}


def test_hd3_post_prints_figures(tmp_path):
    write_records(tmp_path)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result)
    assert figures["hd3_dbc"] == pytest.approx(-45, abs=0.1)
    assert figures["vout_pp_meas"] == pytest.approx(0.1, rel=1e-3)


@pytest.mark.parametrize("levels", [(-45, -50, -55), (-55, -45, -50), (-50, -55, -45)])
def test_hd3_post_keeps_each_code_to_its_record(tmp_path, levels):
    write_records(tmp_path, levels, amplitudes=(0.05, 0.04, 0.025))
    figures = figures_of(run_post(tmp_path))
    assert figures["hd3_dbc"] == pytest.approx(levels[0], abs=0.1)
    assert figures["hd3_code0_dbc"] == pytest.approx(levels[1], abs=0.1)
    assert figures["hd3_code15_dbc"] == pytest.approx(levels[2], abs=0.1)
    assert figures["vout_pp_meas"] == pytest.approx(0.1, rel=1e-3)
    assert figures["vout_pp_code0_meas"] == pytest.approx(0.08, rel=1e-3)
    assert figures["vout_pp_code15_meas"] == pytest.approx(0.05, rel=1e-3)


@pytest.mark.parametrize(
    "extra",
    [{"SIGNOFF_FHD3": None}, {"SIGNOFF_FHD3": "1MHz"}, {"SIGNOFF_FHD3": "nan"}, {"SIGNOFF_DIR": None}],
)
def test_hd3_post_bad_environment_fails(tmp_path, extra):
    write_records(tmp_path)
    result = run_post(tmp_path, **extra)
    assert result.returncode != 0
    assert "hd3_dbc" not in result.stdout


@pytest.mark.parametrize("name", ["hd3.dat", "hd3_code0.dat", "hd3_code15.dat"])
def test_hd3_post_missing_or_garbled_file_fails(tmp_path, name):
    write_records(tmp_path)
    (tmp_path / name).unlink()
    result = run_post(tmp_path)
    assert result.returncode != 0 and name in result.stderr and result.stdout == ""
    (tmp_path / name).write_text("Error: no such vector\n")
    result = run_post(tmp_path)
    assert result.returncode != 0 and name in result.stderr and result.stdout == ""


def test_hd3_post_dead_output_at_one_code_fails(tmp_path):
    write_records(tmp_path)
    time = uneven_time()
    write(tmp_path / "hd3_code15.dat", time, np.full_like(time, 0.55))
    result = run_post(tmp_path)
    assert result.returncode != 0 and "hd3_code15.dat" in result.stderr and result.stdout == ""
