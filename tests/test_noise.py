import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from itaki import noise

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
LOW, HIGH = 1e3, 5e6


def sweep(points_per_decade=20, start=LOW, stop=1e7):
    """Frequencies of an ngspice dec sweep."""
    decades = math.log10(stop / start)
    count = int(math.floor(decades * points_per_decade + 1e-9)) + 1
    return start * 10 ** (np.arange(count) / points_per_decade)


def density(frequency, white, corner_power):
    """Density for a floor white**2 (V^2/Hz) plus corner_power / f (V^2)."""
    return np.sqrt(white**2 + corner_power / frequency)


def write(path, frequency, values):
    path.write_text("".join(f" {f:.8e}  {v:.8e} \n" for f, v in zip(frequency, values)))
    return path


# known answers

def test_noise_white_density():
    frequency = sweep()
    figures = noise.measure(frequency, density(frequency, 10e-9, 0), LOW, HIGH)
    expected = 10e-9 * math.sqrt(HIGH - LOW) * 1e6
    assert figures["in_uvrms"] == pytest.approx(expected, rel=1e-9)
    assert figures["thermal_uvrms"] == pytest.approx(expected, rel=1e-6)
    assert figures["flicker_uvrms"] < 1e-3 * expected


def test_noise_flicker_density():
    # trapezoids in linear frequency over 1/f read high by (ln r)^2 / 6, 0.2 % at 20 points a decade
    frequency = sweep()
    corner_power = 1e-12
    figures = noise.measure(frequency, density(frequency, 0, corner_power), LOW, HIGH)
    expected = math.sqrt(corner_power * math.log(HIGH / LOW)) * 1e6
    assert figures["in_uvrms"] == pytest.approx(expected, rel=5e-3)
    assert figures["flicker_uvrms"] == pytest.approx(expected, rel=1e-6)
    assert figures["thermal_uvrms"] < 1e-3 * expected


def test_noise_mix_is_split():
    # 115 uV thermal and 80 uV flicker over the band
    white = 115e-6 / math.sqrt(HIGH - LOW)
    corner_power = (80e-6) ** 2 / math.log(HIGH / LOW)
    frequency = sweep()
    values = density(frequency, white, corner_power)
    exact = noise.measure(frequency, values, LOW, HIGH)
    assert exact["thermal_uvrms"] == pytest.approx(115, rel=1e-6)
    assert exact["flicker_uvrms"] == pytest.approx(80, rel=1e-6)
    assert exact["in_uvrms"] == pytest.approx(math.hypot(115, 80), rel=3e-3)

    rippled = noise.measure(frequency, values * (1 + 0.03 * np.sin(3 * np.log(frequency))), LOW, HIGH)
    assert rippled["thermal_uvrms"] == pytest.approx(115, rel=0.05)
    assert rippled["flicker_uvrms"] == pytest.approx(80, rel=0.05)


def test_noise_parts_are_not_swapped():
    # thermal large and flicker small, then the other way round
    frequency = sweep()
    white = 100e-6 / math.sqrt(HIGH - LOW)
    corner_power = (20e-6) ** 2 / math.log(HIGH / LOW)
    first = noise.measure(frequency, density(frequency, white, corner_power), LOW, HIGH)
    white = 20e-6 / math.sqrt(HIGH - LOW)
    corner_power = (100e-6) ** 2 / math.log(HIGH / LOW)
    second = noise.measure(frequency, density(frequency, white, corner_power), LOW, HIGH)
    assert first["thermal_uvrms"] == pytest.approx(100, rel=1e-6)
    assert first["flicker_uvrms"] == pytest.approx(20, rel=1e-6)
    assert second["thermal_uvrms"] == pytest.approx(20, rel=1e-6)
    assert second["flicker_uvrms"] == pytest.approx(100, rel=1e-6)


def test_noise_factor_of_two():
    frequency = sweep()
    values = density(frequency, 8e-9, 1e-13)
    single = noise.measure(frequency, values, LOW, HIGH)
    double = noise.measure(frequency, 2 * values, LOW, HIGH)
    for name in single:
        assert double[name] / single[name] == pytest.approx(2, rel=1e-9)


def test_noise_band_edges_are_interpolated():
    # the data run past both edges and only the band counts
    frequency = sweep(start=100, stop=1e8)
    values = density(frequency, 10e-9, 0)
    assert noise.measure(frequency, values, LOW, HIGH)["in_uvrms"] == pytest.approx(
        10e-9 * math.sqrt(HIGH - LOW) * 1e6, rel=1e-9
    )


def test_noise_ngspice_record_of_a_divider():
    # noise_divider.sp: 1 kohm over 1 kohm at 27 C, input-referred density sqrt(4 k T 2 kohm)
    frequency, values = noise.read_spectrum(CASES / "noise_divider.dat")
    expected = math.sqrt(4 * 1.380649e-23 * 300.15 * 2000 * (HIGH - LOW)) * 1e6
    figures = noise.measure(frequency, values, LOW, HIGH)
    assert figures["in_uvrms"] == pytest.approx(expected, rel=1e-4)
    assert figures["thermal_uvrms"] == pytest.approx(expected, rel=1e-4)


# inputs that must fail

def test_noise_ngspice_sweep_that_stops_at_the_band_edge_fails():
    # a dec sweep to 5 MHz ends at 3.98 MHz
    frequency, values = noise.read_spectrum(CASES / "noise_short.dat")
    with pytest.raises(ValueError, match="do not cover"):
        noise.measure(frequency, values, LOW, HIGH)


@pytest.mark.parametrize("start, stop", [(2e3, 1e7), (1e3, 4.9e6)])
def test_noise_band_not_covered_fails(start, stop):
    frequency = sweep(start=start, stop=stop)
    with pytest.raises(ValueError, match="do not cover"):
        noise.measure(frequency, density(frequency, 10e-9, 0), LOW, HIGH)


@pytest.mark.parametrize("low, high", [(5e6, 1e3), (1e3, 1e3), (0.0, 5e6), (1e3, math.nan)])
def test_noise_bad_band_fails(low, high):
    frequency = sweep(start=1, stop=1e7)
    with pytest.raises(ValueError):
        noise.measure(frequency, density(frequency, 10e-9, 0), low, high)


@pytest.mark.parametrize("bad", [-1e-9, 0.0, math.nan, math.inf])
def test_noise_bad_density_fails(bad):
    frequency = sweep()
    values = density(frequency, 10e-9, 0)
    values[30] = bad
    with pytest.raises(ValueError):
        noise.measure(frequency, values, LOW, HIGH)


def test_noise_frequencies_out_of_order_fail():
    frequency = sweep()
    frequency[[10, 11]] = frequency[[11, 10]]
    with pytest.raises(ValueError, match="rise"):
        noise.measure(frequency, density(frequency, 10e-9, 0), LOW, HIGH)


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "no record"),
        (" 1e3  1e-8\n", "no record"),
        (" 1e3  1e-8\n 2e3  n/a\n", "not a number"),
        (" 1e3  1e-8  0.0\n 2e3  1e-8  0.0\n", "2 columns"),
        (" 1e3  1e-8\n 2e3  nan\n", "non-finite"),
        (" 1e3  1e-8\n 2e3  -1e-8\n", "not positive"),
    ],
)
def test_noise_garbled_file_fails(tmp_path, text, message):
    path = tmp_path / "noise.dat"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        noise.read_spectrum(path)


# post script

def run_post(folder, **extra):
    environ = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environ.update({"SIGNOFF_DIR": str(folder), "SIGNOFF_FNOISE_LO": "1e3", "SIGNOFF_FNOISE_HI": "5e6"})
    environ.update(extra)
    environ = {key: value for key, value in environ.items() if value is not None}
    return subprocess.run(
        [sys.executable, "benches/noise_post.py"], cwd=ROOT, env=environ, capture_output=True, text=True
    )


def write_records(folder, parts=((115, 80), (100, 60), (130, 90))):
    """noise.dat, noise_code0.dat and noise_code15.dat from (thermal, flicker) uV over the band."""
    frequency = sweep()
    for name, (thermal, flicker) in zip(("noise.dat", "noise_code0.dat", "noise_code15.dat"), parts):
        white = thermal * 1e-6 / math.sqrt(HIGH - LOW)
        corner_power = (flicker * 1e-6) ** 2 / math.log(HIGH / LOW)
        write(folder / name, frequency, density(frequency, white, corner_power))


def figures_of(result):
    return {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}


def test_noise_post_prints_figures(tmp_path):
    write_records(tmp_path)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result)
    assert figures["in_uvrms"] == pytest.approx(math.hypot(115, 80), rel=3e-3)
    assert figures["thermal_uvrms"] == pytest.approx(115, rel=1e-3)
    assert figures["flicker_uvrms"] == pytest.approx(80, rel=1e-3)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 0, 1), (1, 2, 0)])
def test_noise_post_keeps_each_code_to_its_record(tmp_path, order):
    parts = [(115, 80), (60, 30), (170, 110)]
    parts = [parts[index] for index in order]
    write_records(tmp_path, parts)
    figures = figures_of(run_post(tmp_path))
    assert figures["in_uvrms"] == pytest.approx(math.hypot(*parts[0]), rel=3e-3)
    assert figures["in_code0_uvrms"] == pytest.approx(math.hypot(*parts[1]), rel=3e-3)
    assert figures["in_code15_uvrms"] == pytest.approx(math.hypot(*parts[2]), rel=3e-3)


@pytest.mark.parametrize(
    "extra",
    [{"SIGNOFF_FNOISE_LO": None}, {"SIGNOFF_FNOISE_HI": None}, {"SIGNOFF_FNOISE_HI": "5 MHz"}, {"SIGNOFF_DIR": None}],
)
def test_noise_post_bad_environment_fails(tmp_path, extra):
    write_records(tmp_path)
    result = run_post(tmp_path, **extra)
    assert result.returncode != 0
    assert "in_uvrms" not in result.stdout


@pytest.mark.parametrize("name", ["noise.dat", "noise_code0.dat", "noise_code15.dat"])
def test_noise_post_missing_or_garbled_file_fails(tmp_path, name):
    write_records(tmp_path)
    (tmp_path / name).unlink()
    result = run_post(tmp_path)
    assert result.returncode != 0 and name in result.stderr and result.stdout == ""
    (tmp_path / name).write_text(" 1e3  1e-8\n 2e3  nan\n")
    result = run_post(tmp_path)
    assert result.returncode != 0 and name in result.stderr and result.stdout == ""
