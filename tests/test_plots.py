import importlib.util
import shutil
import struct
from pathlib import Path

import matplotlib  # noqa: F401  CI installs it, so a missing module fails here
import numpy as np
import pytest

from itaki import plots
from itaki.plots import PlotError
from itaki.tables import TableError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "plots"
MODEL_TABLE = CASES / "model_table.csv"


def write_curve(path, frequency, value):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(f" {f:.10e}  {v:.10e} \n" for f, v in zip(frequency, value)))
    return path


def sweep(start=99e3, stop=300e6, count=60):
    return np.geomspace(start, stop, count)


def rejection_folder(folder, ota_cm=2.64e-9, filter_cm=1e-5):
    """Sweeps whose rejection is 100 dB for the OTA and for the filter at every frequency."""
    frequency = sweep()
    for label in ("kept", "code8"):
        write_curve(folder / "ota" / f"ota_dm_{label}.dat", frequency, np.full_like(frequency, 2.64e-4))
        write_curve(folder / "ota" / f"ota_cm_{label}.dat", frequency, np.full_like(frequency, ota_cm))
        # the filter's DM gain falls above its corner, while its rejection is read against the passband
        write_curve(folder / "filter" / f"filter_dm_{label}.dat", frequency, 1 / np.sqrt(1 + (frequency / 5e6) ** 4))
        write_curve(folder / "filter" / f"filter_cm_{label}.dat", frequency, np.full_like(frequency, filter_cm))
    return folder


def png_size(path):
    data = Path(path).read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", data[16:24])


def fake_git(commit="1234abc", status=""):
    def run(root, *arguments):
        return commit + "\n" if arguments[0] == "rev-parse" else status
    return run


# model table

def test_model_table_known_values():
    codes, model_db, transistor_db = plots.read_model_table(MODEL_TABLE)
    assert list(codes) == list(range(16))
    assert (model_db[8], transistor_db[8]) == (85.6, 86.1)
    assert (model_db[12], transistor_db[0]) == (103.0, 71.0)


def test_model_table_in_either_order(tmp_path):
    lines = MODEL_TABLE.read_text().splitlines()
    path = tmp_path / "model_table.csv"
    path.write_text("\n".join([lines[0]] + lines[:0:-1]) + "\n")
    forward, backward = plots.read_model_table(MODEL_TABLE), plots.read_model_table(path)
    for first, second in zip(forward, backward):
        assert np.array_equal(first, second)


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:-1], "no row for code 15"),
    (lambda lines: lines + ["8,85.6,86.1"], "code 8 is given twice"),
    (lambda lines: lines[:5] + ["4,77.1,x"] + lines[6:], "not a number"),
    (lambda lines: lines[:5] + ["4,77.1,inf"] + lines[6:], "not finite"),
    (lambda lines: lines + ["16,80,80"], "16 is not a trim code"),
    (lambda lines: lines[:5] + ["4,77.1"] + lines[6:], "2 fields"),
    (lambda lines: ["code,transistor_rej_db,model_rej_db"] + lines[1:], "header"),
])
def test_model_table_garbled_fails(tmp_path, change, message):
    path = tmp_path / "model_table.csv"
    path.write_text("\n".join(change(MODEL_TABLE.read_text().splitlines())) + "\n")
    with pytest.raises(PlotError, match=message):
        plots.read_model_table(path)


def test_model_table_missing_fails(tmp_path):
    with pytest.raises(PlotError, match="cannot read"):
        plots.read_model_table(tmp_path / "model_table.csv")


# rejection sweeps

def test_rejection_known_values(tmp_path):
    curves = plots.rejection_curves(rejection_folder(tmp_path))
    for key in (("ota", "kept"), ("ota", "code8"), ("filter", "kept"), ("filter", "code8")):
        frequency, rejection_db = curves[key]
        assert rejection_db == pytest.approx(np.full(frequency.size, 100.0), abs=1e-4)


def test_rejection_follows_the_cm_reading(tmp_path):
    curves = plots.rejection_curves(rejection_folder(tmp_path, ota_cm=2.64e-8, filter_cm=1e-4))
    assert curves["ota", "kept"][1][0] == pytest.approx(80.0)
    assert curves["filter", "kept"][1][-1] == pytest.approx(80.0, abs=1e-4)


def test_rejection_sweeps_must_share_frequencies(tmp_path):
    folder = rejection_folder(tmp_path)
    write_curve(folder / "ota" / "ota_cm_kept.dat", sweep(count=61), np.full(61, 1e-9))
    with pytest.raises(PlotError, match="differ in frequency"):
        plots.rejection_curves(folder)


def test_rejection_needs_a_passband_point(tmp_path):
    folder = rejection_folder(tmp_path)
    for mode in ("cm", "dm"):
        write_curve(folder / "filter" / f"filter_{mode}_kept.dat", sweep(start=1e6), np.full(60, 1e-5))
    with pytest.raises(PlotError, match="above the passband"):
        plots.rejection_curves(folder)


@pytest.mark.parametrize("text, message", [
    (None, "cannot read"),
    (" 1e6 1e-9\n 2e6 abc\n", "not a number"),
    (" 1e6 1e-9\n 2e6 0\n", "not above zero"),
    (" 2e6 1e-9\n 1e6 1e-9\n", "rise"),
])
def test_rejection_bad_file_fails(tmp_path, text, message):
    folder = rejection_folder(tmp_path)
    path = folder / "ota" / "ota_cm_code8.dat"
    path.unlink()
    if text is not None:
        path.write_text(text)
    with pytest.raises(PlotError, match=message):
        plots.rejection_curves(folder)


# response and noise records

def test_response_and_noise_read_back(tmp_path):
    frequency = np.array([1e4, 1e5, 1e6])
    response = plots.read_response(write_curve(tmp_path / "response.dat", frequency, [0.02, -0.5, -3.1]))
    assert list(response[1]) == [0.02, -0.5, -3.1]
    density = plots.read_noise(write_curve(tmp_path / "noise.dat", frequency, [8e-7, 1.2e-7, 6e-8]))
    assert density[1][0] == 8e-7


def test_garbled_records_fail(tmp_path):
    garbled = tmp_path / "response.dat"
    garbled.write_text(" 1e4 0.1\n 2e4 0.x\n")
    with pytest.raises(PlotError, match="not a number"):
        plots.read_response(garbled)
    with pytest.raises(PlotError, match="not positive"):
        plots.read_noise(write_curve(tmp_path / "noise.dat", [1e4, 2e4], [1e-8, -1e-8]))
    with pytest.raises(PlotError, match="cannot read"):
        plots.read_noise(tmp_path / "missing.dat")


# logs and netlists

def test_figures_of_a_log(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("side p code  3: CM-to-DM 1e-9\nota_code = 12\nfilter_code = 15\nfilter_seed = 1\n")
    figures = plots.read_figures(log)
    assert plots.code_figure(figures, "ota_code", log) == 12
    assert plots.code_figure(figures, "filter_code", log) == 15
    with pytest.raises(PlotError, match="prints no model_code"):
        plots.code_figure(figures, "model_code", log)

    log.write_text("ota_code = 12\nota_code = 11\n")
    with pytest.raises(PlotError, match="printed twice"):
        plots.read_figures(log)
    log.write_text("ota_code = 12.5\n")
    with pytest.raises(PlotError, match="not a trim code"):
        plots.code_figure(plots.read_figures(log), "ota_code", log)
    log.write_text("ota_code = nan\n")
    with pytest.raises(PlotError, match="not finite"):
        plots.read_figures(log)


def netlists(runs, bench, corner, names):
    folder = runs / f"{bench}_{corner}" / "netlists"
    folder.mkdir(parents=True)
    for name in names:
        (folder / name).write_text("* netlist\n")


def test_ota_view_from_the_netlists(tmp_path):
    netlists(tmp_path, "response", "tt_1v80_27", ["ota.spice", "bias.schematic.spice"])
    netlists(tmp_path, "response", "ss_1v62_m40", ["ota.schematic.spice", "bias.schematic.spice"])
    netlists(tmp_path, "response", "ff_1v98_125", ["ota.spice", "ota.schematic.spice"])
    assert plots.ota_view(tmp_path, "response", "tt_1v80_27") == "OTA extracted, other blocks schematic"
    assert plots.ota_view(tmp_path, "response", "ss_1v62_m40") == "OTA schematic, other blocks schematic"
    with pytest.raises(PlotError, match="both"):
        plots.ota_view(tmp_path, "response", "ff_1v98_125")
    with pytest.raises(PlotError, match="differ in their netlists"):
        plots.one_view(tmp_path, "response", ["tt_1v80_27", "ss_1v62_m40"])
    with pytest.raises(PlotError, match="no netlists"):
        plots.ota_view(tmp_path, "noise", "tt_1v80_27")


def test_commit_label():
    assert plots.commit_label(ROOT, fake_git()) == "commit 1234abc"
    assert plots.commit_label(ROOT, fake_git(status=" M spice/ota.spice\n")) == \
        "commit 1234abc + uncommitted changes"

    def broken(root, *arguments):
        raise TableError("git rev-parse --short HEAD failed")
    with pytest.raises(PlotError, match="failed"):
        plots.commit_label(ROOT, broken)


# drawing

def check_png(path):
    assert png_size(path) == (640, 420)
    assert path.stat().st_size < 80_000


def test_every_plot_writes_a_small_png(tmp_path):
    frequency = np.geomspace(1e4, 1e8, 100)
    response = {"tt_1v80_27": (frequency, -10 * np.log10(1 + (frequency / 5e6) ** 4))}
    check_png(plots.plot_response(response, "note", tmp_path / "response.png"))

    density = {"tt_1v80_27": (frequency, 6e-8 * np.sqrt(1 + 1e5 / frequency))}
    check_png(plots.plot_noise(density, "note", tmp_path / "noise.png"))

    curves = plots.rejection_curves(rejection_folder(tmp_path / "runs"))
    check_png(plots.plot_rejection(curves, {"ota": 12, "filter": 15}, 30e6, "note", tmp_path / "rejection.png"))

    codes, model_db, transistor_db = plots.read_model_table(MODEL_TABLE)
    check_png(plots.plot_model(codes, model_db, transistor_db, 30e6, "note", tmp_path / "model.png"))


def test_model_plot_from_a_run_folder(tmp_path):
    runs = tmp_path / "runs"
    folder = runs / "model_tt_1v80_27" / "spec" / "model" / "tt_1v80_27"
    folder.mkdir(parents=True)
    shutil.copy(MODEL_TABLE, folder / "model_table.csv")
    netlists(runs, "model", "tt_1v80_27", ["ota.spice", "vbgen.schematic.spice"])
    path = plots.make("model", runs, tmp_path / "out", "signoff/itaki.toml", "commit 1234abc", ROOT)
    check_png(path)
    with pytest.raises(PlotError, match="no run of response"):
        plots.make("response", runs, tmp_path / "out", "signoff/itaki.toml", "commit 1234abc", ROOT)


# sweep of the rejection bench

def bench_module():
    spec = importlib.util.spec_from_file_location("rejection_sweep", ROOT / "benches" / "rejection_sweep.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_sweep_has_a_point_on_ftone():
    # ngspice's dec sweep: the whole steps under the span, stretched to end on the stop frequency
    bench = bench_module()
    for ftone in (30e6, 27e6):
        _, _, points, start, stop = bench.sweep(ftone).split()
        start, stop = float(start), float(stop)
        steps = int(np.floor(int(points) * np.log10(stop / start)))
        frequency = start * (stop / start) ** (np.arange(steps + 1) / steps)
        assert start <= 100e3 and stop >= 300e6
        assert np.min(np.abs(frequency / ftone - 1)) < 1e-6


def test_mismatch_header():
    bench = bench_module()
    header = "* tt\n.param MC_MM_SWITCH=0\n.option seed=4\n.temp 27\n"
    text = bench.mismatch_header(header, 1)
    assert ".param MC_MM_SWITCH=1" in text and "MC_MM_SWITCH=0" not in text
    assert text.count(".option seed=") == 1 and text.rstrip().endswith(".option seed=1")
    with pytest.raises(bench.BenchError, match="MC_MM_SWITCH"):
        bench.mismatch_header("* tt\n.temp 27\n", 1)
