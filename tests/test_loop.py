import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from itaki import loop

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "loop"

# gm sensing the load side, output impedance ro || co on the driving side, load rl || cl
SOURCE_HEAVY = dict(gm=0.5e-3, ro=200e3, co=1e-12, rl=1e6, cl=0.5e-12, pole=100e6)
DOUBLE_GM = dict(SOURCE_HEAVY, gm=1e-3)
LOAD_HEAVY = dict(gm=0.5e-3, ro=100e3, co=0.3e-12, rl=1e6, cl=1e-12, pole=50e6)
MODELS = {"source heavy": SOURCE_HEAVY, "double gm": DOUBLE_GM, "load heavy": LOAD_HEAVY}

# values of ideal_loop.sp
IDEAL = dict(gs=1e-3, rx=1e3, cx=1.99e-12, ro=200e3, co=1e-12, rl=1e6, cl=0.5e-12)
IDEAL_DRIVE = {1: 0.5e-3, 2: 1e-3}


def sweep(start=1e3, stop=1e9, points_per_decade=20):
    count = int(round(math.log10(stop / start) * points_per_decade)) + 1
    return start * 10 ** (np.arange(count) / points_per_decade)


FREQUENCY = sweep()


def branches(frequency, gm, ro, co, rl, cl, pole):
    s = 2j * np.pi * np.asarray(frequency)
    transfer = gm / (1 + s / (2 * np.pi * pole))
    source = ro / (1 + s * ro * co)
    load = rl / (1 + s * rl * cl)
    return transfer, source, load


def return_ratio(frequency, **model):
    transfer, source, load = branches(frequency, **model)
    return transfer * source * load / (source + load)


def crossing(gain, low=1e3, high=1e9):
    """Unity-gain frequency and phase margin of a closed form, by bisection in log frequency."""
    low, high = math.log(low), math.log(high)
    for _ in range(100):
        middle = (low + high) / 2
        if abs(gain(math.exp(middle))) >= 1:
            low = middle
        else:
            high = middle
    frequency = math.exp(low)
    return frequency, 180 + math.degrees(np.angle(gain(frequency)))


def probe_runs(frequency, sense="b", **model):
    """v(a), v(b) and the probe current of one side in the voltage run and the current run.

    Nodal analysis of the broken loop: the controlled current leaves a and is set by the
    voltage on the sensing side.
    """
    transfer, source, load = branches(frequency, **model)
    count = len(frequency)
    matrix = np.zeros((count, 3, 3), dtype=complex)
    matrix[:, 0, 0], matrix[:, 0, 1] = 1, -1
    matrix[:, 1, 0], matrix[:, 1, 2] = 1 / source, 1
    matrix[:, 1, 0 if sense == "a" else 1] += transfer
    matrix[:, 2, 1], matrix[:, 2, 2] = 1 / load, -1
    runs = {}
    for name, voltage, current in (("v", 1, 0), ("i", 0, 1)):
        right = np.zeros((count, 3, 1), dtype=complex)
        right[:, 0, 0], right[:, 2, 0] = voltage, current
        runs[name] = tuple(np.linalg.solve(matrix, right)[:, :, 0].T)
    return runs


def sides(a, b, current):
    """Both sides of a common-mode response, plus a differential part that must cancel."""
    a, b, current = (np.asarray(x, dtype=complex) for x in (a, b, current))
    voltage = 0.3j * (a + b)
    leak = (0.4 - 0.2j) * current
    return a + voltage, a - voltage, b + voltage, b - voltage, current + leak, current - leak


def write_run(path, frequency, vectors, header=False):
    """wrdata layout: frequency, real and imaginary part for every vector."""
    lines = []
    if header:
        names = ["v(a_p)", "v(a_n)", "v(b_p)", "v(b_n)", "i(vprb_p)", "i(vprb_n)"]
        lines.append(" " + " ".join(f"frequency {name} {name}" for name in names))
    for k, f in enumerate(frequency):
        lines.append("".join(f" {f:.8e}  {v[k].real:.8e}  {v[k].imag:.8e} " for v in vectors))
    path.write_text("\n".join(lines) + "\n")
    return path


def write_node(folder, node, frequency, runs, **options):
    write_run(folder / f"loop_v_{node}.dat", frequency, sides(*runs["v"]), **options)
    write_run(folder / f"loop_i_{node}.dat", frequency, sides(*runs["i"]), **options)


def single_side(a, b, current):
    """A run whose two sides are equal, so the common mode is the side itself."""
    return loop.Run(FREQUENCY, np.asarray(a), np.asarray(b), 2 * np.asarray(current))


# known answers

@pytest.mark.parametrize("model", MODELS.values(), ids=MODELS.keys())
def test_loop_gain_is_the_return_ratio(tmp_path, model):
    write_node(tmp_path, 1, FREQUENCY, probe_runs(FREQUENCY, **model))
    voltage = loop.read_run(tmp_path / "loop_v_1.dat")
    current = loop.read_run(tmp_path / "loop_i_1.dat")
    frequency, gain = loop.loop_gain(voltage, current)
    expected = return_ratio(frequency, **model)
    assert np.max(np.abs(gain / expected - 1)) < 1e-3

    unity, phase_margin = crossing(lambda f: return_ratio(f, **model))
    figures = loop.measure_node(tmp_path, 1)
    assert figures.phase_margin_deg == pytest.approx(phase_margin, abs=0.1)
    assert figures.unity_gain_hz == pytest.approx(unity, rel=2e-3)
    assert figures.dc_gain_db == pytest.approx(20 * math.log10(abs(expected[0])), abs=0.01)


def test_loop_closed_forms_are_apart():
    # the cases differ by more than the tolerances, so a factor of 2 in gm shows
    source_heavy = crossing(lambda f: return_ratio(f, **SOURCE_HEAVY))
    double_gm = crossing(lambda f: return_ratio(f, **DOUBLE_GM))
    assert source_heavy[1] - double_gm[1] > 10
    assert double_gm[0] / source_heavy[0] > 1.5


@pytest.mark.parametrize("model", [SOURCE_HEAVY, LOAD_HEAVY], ids=["source heavy", "load heavy"])
def test_loop_single_injection_misses_the_margin(model):
    # each model loads one side of the break enough that Tv or Ti alone is visibly wrong
    _, phase_margin = crossing(lambda f: return_ratio(f, **model))
    runs = probe_runs(FREQUENCY, **model)
    a, b, _ = runs["v"]
    _, _, current = runs["i"]
    for alone in (-a / b, -current / (current + 1)):
        try:
            error = abs(loop.margin(FREQUENCY, alone).phase_margin_deg - phase_margin)
        except ValueError as failure:
            assert "no unity-gain crossing" in str(failure)
        else:
            assert error > 5


def test_loop_break_with_the_sense_on_the_driving_side_reads_no_gain():
    # Tv Ti = 1 when both ends of the loop sit on side a, so T is zero
    runs = probe_runs(FREQUENCY, sense="a", **SOURCE_HEAVY)
    _, gain = loop.loop_gain(single_side(*runs["v"]), single_side(*runs["i"]))
    assert np.max(np.abs(gain)) < 1e-9
    with pytest.raises(ValueError, match="already below 1"):
        loop.margin(FREQUENCY, gain)


@pytest.mark.parametrize("flipped", ["both runs", "current run"])
def test_loop_current_sign_error_fails(flipped):
    runs = probe_runs(FREQUENCY, **SOURCE_HEAVY)
    voltage, current = single_side(*runs["v"]), single_side(*runs["i"])
    current = current._replace(current=-current.current)
    if flipped == "both runs":
        voltage = voltage._replace(current=-voltage.current)
    # a flipped current makes Ti read about -1/2 at high loop gain, and T with it
    _, gain = loop.loop_gain(voltage, current)
    assert abs(gain[0]) == pytest.approx(0.5, rel=0.05)
    with pytest.raises(ValueError, match="already below 1"):
        loop.margin(FREQUENCY, gain)


def test_loop_swapped_runs_fail():
    runs = probe_runs(FREQUENCY, **SOURCE_HEAVY)
    with pytest.raises(ValueError, match="voltage run"):
        loop.loop_gain(single_side(*runs["i"]), single_side(*runs["v"]))


def test_loop_one_probe_left_undriven_fails(tmp_path):
    runs = probe_runs(FREQUENCY, **SOURCE_HEAVY)
    write_node(tmp_path, 1, FREQUENCY, runs)
    a_p, _, b_p, b_n, i_p, i_n = sides(*runs["v"])
    write_run(tmp_path / "loop_v_1.dat", FREQUENCY, (a_p, b_n, b_p, b_n, i_p, i_n))
    with pytest.raises(ValueError, match="voltage run"):
        loop.measure_node(tmp_path, 1)


def test_loop_probe_voltage_in_the_current_run_fails():
    runs = probe_runs(FREQUENCY, **SOURCE_HEAVY)
    a, b, current = runs["i"]
    with pytest.raises(ValueError, match="current run"):
        loop.loop_gain(single_side(*runs["v"]), single_side(a * 1.01, b, current))


def test_loop_ngspice_ideal_transconductors(tmp_path):
    # ideal_loop.sp: gs / 2 per side into x (rx || cx), gd out of each a (ro || co), b loaded by rl || cl
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    shutil.copy(CASES / "ideal_loop.sp", tmp_path)
    result = subprocess.run(
        ["ngspice", "-b", "ideal_loop.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120
    )
    assert result.returncode == 0, result.stdout + result.stderr

    margins = {}
    for node, drive in IDEAL_DRIVE.items():
        def gain(f, drive=drive):
            s = 2j * np.pi * np.asarray(f)
            node_resistance = IDEAL["ro"] * IDEAL["rl"] / (IDEAL["ro"] + IDEAL["rl"])
            sense = IDEAL["gs"] * IDEAL["rx"] / (1 + s * IDEAL["rx"] * IDEAL["cx"])
            return sense * drive * node_resistance / (1 + s * node_resistance * (IDEAL["co"] + IDEAL["cl"]))

        voltage = loop.read_run(tmp_path / f"loop_v_{node}.dat")
        current = loop.read_run(tmp_path / f"loop_i_{node}.dat")
        frequency, measured = loop.loop_gain(voltage, current)
        assert frequency[0] == pytest.approx(1e3) and frequency[-1] == pytest.approx(1e9)
        assert np.max(np.abs(measured / gain(frequency) - 1)) < 1e-3

        unity, phase_margin = crossing(gain)
        margins[node] = loop.measure_node(tmp_path, node)
        assert margins[node].phase_margin_deg == pytest.approx(phase_margin, abs=0.1)
        assert margins[node].unity_gain_hz == pytest.approx(unity, rel=2e-3)
        assert margins[node].dc_gain_db == pytest.approx(20 * math.log10(abs(gain(1e3))), abs=0.01)
    assert margins[1].phase_margin_deg - margins[2].phase_margin_deg > 10

    figures = post_figures(run_post(tmp_path))
    assert figures["pm_deg"] == pytest.approx(margins[2].phase_margin_deg, abs=1e-3)


# phase margin

def test_margin_two_points_exact():
    # log |T| runs from +ln 10 to -ln 10, so the crossing sits half way, at 10^6.5 Hz
    frequency = np.array([1e6, 1e7])
    gain = np.array([10 * np.exp(-0.5j * np.pi), 0.1 * np.exp(-150j * np.pi / 180)])
    figures = loop.margin(frequency, gain)
    assert figures.unity_gain_hz == pytest.approx(10**6.5, rel=1e-9)
    assert figures.phase_margin_deg == pytest.approx(60, abs=1e-9)
    assert figures.dc_gain_db == pytest.approx(20, abs=1e-9)


def test_margin_crossing_off_centre():
    # |T| 4 to 1/2: the crossing is two thirds of the way in log frequency
    frequency = np.array([1e6, 1e7, 1e8])
    gain = np.array([4, 4 * np.exp(-1j), 0.5 * np.exp(-2j)])
    figures = loop.margin(frequency, gain)
    assert figures.unity_gain_hz == pytest.approx(1e7 * 10 ** (2 / 3), rel=1e-9)
    assert figures.phase_margin_deg == pytest.approx(180 - math.degrees(1 + 2 / 3), abs=1e-9)


def test_margin_takes_the_first_crossing():
    frequency = np.array([1e5, 1e6, 1e7, 1e8, 1e9])
    gain = np.array([10, 10 * np.exp(-0.3j), 0.1 * np.exp(-1j), 10 * np.exp(-2j), 0.1 * np.exp(-2.5j)])
    figures = loop.margin(frequency, gain)
    assert figures.unity_gain_hz == pytest.approx(10**6.5, rel=1e-9)
    assert figures.phase_margin_deg == pytest.approx(180 - math.degrees(0.65), abs=1e-9)


def test_margin_past_minus_180_stays_negative():
    # three poles: the phase passes -180 deg below the crossing, so the margin is negative
    poles = np.array([1e4, 1e6, 1e6])

    def gain(f):
        return 1000 / np.prod(1 + 1j * np.asarray(f)[..., None] / poles, axis=-1)

    unity, _ = crossing(gain)
    expected = 180 - math.degrees(np.sum(np.arctan(unity / poles)))
    assert expected < -10
    figures = loop.margin(FREQUENCY, gain(FREQUENCY))
    assert figures.phase_margin_deg == pytest.approx(expected, abs=0.1)


def test_margin_of_an_integrating_loop():
    # T = wu / s / (1 + s / p), which starts at -90 deg
    unity, pole = 10e6, 20e6

    def gain(f):
        s = 2j * np.pi * np.asarray(f)
        return 2 * np.pi * unity / s / (1 + s / (2 * np.pi * pole))

    crossing_frequency, _ = crossing(gain)
    figures = loop.margin(FREQUENCY, gain(FREQUENCY))
    assert figures.phase_margin_deg == pytest.approx(90 - math.degrees(math.atan(crossing_frequency / pole)), abs=0.1)
    assert figures.unity_gain_hz == pytest.approx(crossing_frequency, rel=2e-3)


@pytest.mark.parametrize("start", [180, -170, 150])
def test_margin_of_positive_feedback_is_negative(start):
    nominal = loop.margin(FREQUENCY, return_ratio(FREQUENCY, **SOURCE_HEAVY))
    gain = return_ratio(FREQUENCY, **SOURCE_HEAVY) * np.exp(1j * math.radians(start))
    figures = loop.margin(FREQUENCY, gain)
    turned = start if start < 0 else start - 360
    assert figures.phase_margin_deg == pytest.approx(nominal.phase_margin_deg + turned, abs=0.1)
    assert figures.phase_margin_deg < 0
    assert figures.unity_gain_hz == pytest.approx(nominal.unity_gain_hz)


def test_margin_of_a_sign_inverted_pole_loop():
    # T = -A / (1 + s / p), positive feedback with one pole: the phase starts at -180 deg
    dc, pole = 100.0, 1e5

    def gain(f):
        return -dc / (1 + 2j * np.pi * np.asarray(f) / (2 * np.pi * pole))

    crossing_frequency, _ = crossing(gain)
    figures = loop.margin(FREQUENCY, gain(FREQUENCY))
    assert figures.phase_margin_deg == pytest.approx(-math.degrees(math.atan(crossing_frequency / pole)), abs=0.1)


def test_margin_below_one_at_the_start_fails():
    with pytest.raises(ValueError, match="already below 1"):
        loop.margin(FREQUENCY, 0.9 * np.ones(FREQUENCY.size))


def test_margin_without_crossing_fails():
    with pytest.raises(ValueError, match="no unity-gain crossing"):
        loop.margin(FREQUENCY, 1000 / (1 + 1j * FREQUENCY / 1e12))


@pytest.mark.parametrize("bad", [math.nan, math.inf])
def test_margin_non_finite_gain_fails(bad):
    gain = return_ratio(FREQUENCY, **SOURCE_HEAVY)
    gain[40] = bad
    with pytest.raises(ValueError, match="non-finite"):
        loop.margin(FREQUENCY, gain)


def test_margin_bad_frequencies_fail():
    gain = return_ratio(FREQUENCY, **SOURCE_HEAVY)
    frequency = FREQUENCY.copy()
    frequency[[10, 11]] = frequency[[11, 10]]
    with pytest.raises(ValueError, match="rise"):
        loop.margin(frequency, gain)
    with pytest.raises(ValueError, match="equal length"):
        loop.margin(FREQUENCY, gain[:-1])
    with pytest.raises(ValueError, match="fewer than 2"):
        loop.margin(FREQUENCY[:1], gain[:1])


# runs that do not fit together

@pytest.mark.parametrize("other", ["one point short", "10 points a decade", "shifted"])
def test_loop_runs_on_other_frequencies_fail(tmp_path, other):
    runs = probe_runs(FREQUENCY, **SOURCE_HEAVY)
    if other == "one point short":
        frequency = FREQUENCY[:-1]
    elif other == "10 points a decade":
        frequency = sweep(points_per_decade=10)
    else:
        frequency = FREQUENCY * 1.001
    current = probe_runs(frequency, **SOURCE_HEAVY)["i"]
    write_run(tmp_path / "loop_v_1.dat", FREQUENCY, sides(*runs["v"]))
    write_run(tmp_path / "loop_i_1.dat", frequency, sides(*current))
    with pytest.raises(ValueError, match="same frequencies"):
        loop.measure_node(tmp_path, 1)


def test_loop_non_finite_gain_fails():
    runs = probe_runs(FREQUENCY, **SOURCE_HEAVY)
    a, b, current = (np.array(x) for x in runs["v"])
    a[30], b[30] = 1, 0
    with pytest.raises(ValueError, match="not finite at"):
        loop.loop_gain(single_side(a, b, current), single_side(*runs["i"]))


# files

def test_loop_file_with_vector_names(tmp_path):
    write_node(tmp_path, 1, FREQUENCY, probe_runs(FREQUENCY, **SOURCE_HEAVY), header=True)
    unity, phase_margin = crossing(lambda f: return_ratio(f, **SOURCE_HEAVY))
    assert loop.measure_node(tmp_path, 1).phase_margin_deg == pytest.approx(phase_margin, abs=0.1)


def garble(text, how):
    lines = text.splitlines(keepends=True)
    fields = lines[5].split()
    if how == "empty":
        return ""
    if how == "one point":
        return lines[0]
    if how == "word":
        return "".join(lines[:5]) + "Error: no such vector v(a_p)\n" + "".join(lines[5:])
    if how == "five vectors":
        return "".join(" ".join(line.split()[:15]) + "\n" for line in lines)
    if how == "seven vectors":
        return "".join(" ".join(line.split() + line.split()[:3]) + "\n" for line in lines)
    if how == "short row":
        return "".join(lines[:5]) + " ".join(fields[:12]) + "\n" + "".join(lines[6:])
    if how in ("nan", "inf"):
        fields[4] = how
        return "".join(lines[:5]) + " ".join(fields) + "\n" + "".join(lines[6:])
    if how == "scale":
        fields[6] = f"{2 * float(fields[6]):.8e}"
        return "".join(lines[:5]) + " ".join(fields) + "\n" + "".join(lines[6:])
    if how == "falling":
        return "".join(lines[:5]) + lines[6] + lines[5] + "".join(lines[7:])
    raise AssertionError(how)


@pytest.mark.parametrize(
    "how, message",
    [
        ("empty", "fewer than 2"),
        ("one point", "fewer than 2"),
        ("word", "not a number"),
        ("five vectors", "expected 18 columns"),
        ("seven vectors", "expected 18 columns"),
        ("short row", "expected 18 columns"),
        ("nan", "non-finite"),
        ("inf", "non-finite"),
        ("scale", "vector 3"),
        ("falling", "rise"),
    ],
)
@pytest.mark.parametrize("run", ["v", "i"])
def test_loop_garbled_file_fails(tmp_path, run, how, message):
    write_node(tmp_path, 1, FREQUENCY, probe_runs(FREQUENCY, **SOURCE_HEAVY))
    path = tmp_path / f"loop_{run}_1.dat"
    path.write_text(garble(path.read_text(), how))
    with pytest.raises(ValueError, match=message):
        loop.measure_node(tmp_path, 1)


@pytest.mark.parametrize("run", ["v", "i"])
def test_loop_missing_file_fails(tmp_path, run):
    write_node(tmp_path, 1, FREQUENCY, probe_runs(FREQUENCY, **SOURCE_HEAVY))
    (tmp_path / f"loop_{run}_1.dat").unlink()
    with pytest.raises(OSError):
        loop.measure_node(tmp_path, 1)


# post script

def run_post(folder, **extra):
    environ = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environ["SIGNOFF_DIR"] = str(folder)
    environ.update(extra)
    environ = {key: value for key, value in environ.items() if value is not None}
    return subprocess.run(
        [sys.executable, "benches/loop_post.py"], cwd=ROOT, env=environ, capture_output=True, text=True
    )


def post_figures(result):
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}


@pytest.mark.parametrize("worse", [1, 2])
def test_loop_post_takes_the_worse_node(tmp_path, worse):
    models = {worse: DOUBLE_GM, 3 - worse: SOURCE_HEAVY}
    for node, model in models.items():
        write_node(tmp_path, node, FREQUENCY, probe_runs(FREQUENCY, **model))
    figures = post_figures(run_post(tmp_path))
    assert list(figures) == [
        "pm_node1_deg",
        "pm_node2_deg",
        "ugf_node1_mhz",
        "ugf_node2_mhz",
        "dc_gain_node1_db",
        "dc_gain_node2_db",
        "pm_deg",
    ]
    for node, model in models.items():
        unity, phase_margin = crossing(lambda f, model=model: return_ratio(f, **model))
        assert figures[f"pm_node{node}_deg"] == pytest.approx(phase_margin, abs=0.1)
        assert figures[f"ugf_node{node}_mhz"] == pytest.approx(unity / 1e6, rel=2e-3)
        dc_gain = 20 * math.log10(abs(return_ratio(FREQUENCY[0], **model)))
        assert figures[f"dc_gain_node{node}_db"] == pytest.approx(dc_gain, abs=0.01)
    assert figures["pm_deg"] == figures[f"pm_node{worse}_deg"]
    assert figures["pm_deg"] < figures[f"pm_node{3 - worse}_deg"] - 10


def test_loop_post_missing_node_fails(tmp_path):
    write_node(tmp_path, 1, FREQUENCY, probe_runs(FREQUENCY, **SOURCE_HEAVY))
    result = run_post(tmp_path)
    assert result.returncode != 0 and "loop_v_2.dat" in result.stderr and result.stdout == ""


def test_loop_post_garbled_node_fails(tmp_path):
    for node in (1, 2):
        write_node(tmp_path, node, FREQUENCY, probe_runs(FREQUENCY, **SOURCE_HEAVY))
    (tmp_path / "loop_i_2.dat").write_text("Error: no such vector i(vprb2p)\n")
    result = run_post(tmp_path)
    assert result.returncode != 0 and "node 2" in result.stderr and result.stdout == ""


def test_loop_post_without_folder_fails(tmp_path):
    result = run_post(tmp_path, SIGNOFF_DIR=None)
    assert result.returncode != 0 and "SIGNOFF_DIR" in result.stderr and result.stdout == ""
