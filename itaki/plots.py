"""Datasheet plots from the runs that make plots leaves in build/plots."""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

import numpy as np

from itaki import noise
from itaki.hd3 import read_wrdata
from itaki.tables import TableError, git, read_config

CORNERS = ("tt_1v80_27", "ss_1v62_m40", "ff_1v98_125")
TYPICAL = "tt_1v80_27"
CONFIG = "signoff/itaki.toml"
RUNS = "build/plots"
OUTPUT = "doc/plots"
PLOTS = ("response", "rejection", "noise", "model")
GENERATOR = "make plots (itaki/plots.py)"
MODEL_HEADER = ["code", "model_rej_db", "transistor_rej_db"]
CODES = 16
# the filter's DM gain is read where its response is flat to a thousandth of a dB
PASSBAND_HIGHEST = 200e3
FIGURE_LINE = re.compile(r"\s*([A-Za-z_]\w*) = (\S+)\s*")
SIZE_INCHES = (6.4, 4.2)
DPI = 100


class PlotError(Exception):
    pass


# run folders

def bench_folder(runs, bench, corner):
    """Folder of one corner's run, left by signoff sim --out RUNS/BENCH_CORNER."""
    folder = Path(runs) / f"{bench}_{corner}" / "spec" / bench / corner
    if not folder.is_dir():
        raise PlotError(f"no run of {bench} at {corner} in {folder}")
    return folder


def ota_view(runs, bench, corner):
    """Whether the run simulated the OTA extracted, from the netlists that signoff wrote for it."""
    netlists = Path(runs) / f"{bench}_{corner}" / "netlists"
    if not netlists.is_dir():
        raise PlotError(f"no netlists folder {netlists}")
    extracted = (netlists / "ota.spice").is_file()
    schematic = (netlists / "ota.schematic.spice").is_file()
    if extracted == schematic:
        raise PlotError(f"{netlists} holds {'both' if extracted else 'neither'} of ota.spice "
                        "and ota.schematic.spice")
    others = [path for path in netlists.glob("*.schematic.spice") if path.name != "ota.schematic.spice"]
    return f"OTA {'extracted' if extracted else 'schematic'}" + (", other blocks schematic" if others else "")


def one_view(runs, bench, corners):
    views = {ota_view(runs, bench, corner) for corner in corners}
    if len(views) != 1:
        raise PlotError(f"the runs of {bench} differ in their netlists: {'; '.join(sorted(views))}")
    return views.pop()


def read_figures(path):
    """Figures printed as "name = number" in a run's log, each once and finite."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error}") from None
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.fullmatch(line)
        if not match:
            continue
        name = match.group(1)
        try:
            value = float(match.group(2))
        except ValueError:
            raise PlotError(f"{path}: {name} {match.group(2)!r} is not a number") from None
        if not math.isfinite(value):
            raise PlotError(f"{path}: {name} {value} is not finite")
        if name in found:
            raise PlotError(f"{path}: {name} is printed twice")
        found[name] = value
    return found


def figure(figures, name, path):
    if name not in figures:
        raise PlotError(f"{path} prints no {name}")
    return figures[name]


def code_figure(figures, name, path):
    value = figure(figures, name, path)
    if value != int(value) or not 0 <= value < CODES:
        raise PlotError(f"{path}: {name} {value} is not a trim code")
    return int(value)


# data files

def read_curve(path):
    """Frequency and value of a wrdata file, with rising frequencies."""
    try:
        frequency, value = read_wrdata(path)
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error}") from None
    except ValueError as error:
        raise PlotError(str(error)) from None
    if not (frequency > 0).all() or (np.diff(frequency) <= 0).any():
        raise PlotError(f"{path}: frequencies must be positive and rise from point to point")
    return frequency, value


def read_magnitude(path):
    frequency, value = read_curve(path)
    if not (value > 0).all():
        raise PlotError(f"{path}: a magnitude of {value[value <= 0][0]:g} is not above zero")
    return frequency, value


def rejection_curves(folder):
    """Rejection in dB against frequency, by (block, "kept" or "code8").

    The OTA's is its DM over its CM-to-DM transconductance at each frequency.
    The filter's is its passband DM gain over its CM-to-DM gain, as the
    filter rejection row defines it, with the passband gain read at the
    sweep's lowest frequency.
    """
    folder = Path(folder)
    curves = {}
    for block in ("ota", "filter"):
        for label in ("kept", "code8"):
            cm_frequency, cm = read_magnitude(folder / block / f"{block}_cm_{label}.dat")
            dm_frequency, dm = read_magnitude(folder / block / f"{block}_dm_{label}.dat")
            if cm_frequency.shape != dm_frequency.shape or not np.allclose(cm_frequency, dm_frequency, rtol=1e-9):
                raise PlotError(f"{folder / block}: the CM and DM sweeps at {label} differ in frequency")
            if block == "filter":
                if dm_frequency[0] > PASSBAND_HIGHEST:
                    raise PlotError(f"{folder / block}: the DM sweep starts at {dm_frequency[0]:g} Hz, "
                                    f"above the passband reading at {PASSBAND_HIGHEST:g} Hz")
                dm = np.full_like(cm, dm[0])
            curves[block, label] = (cm_frequency, 20 * np.log10(dm / cm))
    return curves


def read_response(path):
    """Frequency and differential gain in dB of the response bench."""
    return read_curve(path)


def read_noise(path):
    """Frequency and input-referred density in V/sqrt(Hz) of a filter_noise record."""
    try:
        return noise.read_spectrum(path)
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error}") from None
    except ValueError as error:
        raise PlotError(f"{path}: {error}") from None


def read_model_table(path):
    """Codes 0 to 15 with the model's and the transistors' rejection in dB, in code order."""
    path = Path(path)
    try:
        with path.open(newline="") as stream:
            lines = list(csv.reader(stream))
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error}") from None
    except csv.Error as error:
        raise PlotError(f"{path}: {error}") from None
    if not lines or [field.strip() for field in lines[0]] != MODEL_HEADER:
        raise PlotError(f"{path}: the header is not {','.join(MODEL_HEADER)}")

    rows = {}
    for number, fields in enumerate(lines[1:], 2):
        if not fields:
            continue
        if len(fields) != len(MODEL_HEADER):
            raise PlotError(f"{path}:{number}: {len(fields)} fields, {len(MODEL_HEADER)} expected")
        try:
            code, model, transistor = (float(field) for field in fields)
        except ValueError:
            raise PlotError(f"{path}:{number}: not a number in {','.join(fields)}") from None
        if not (math.isfinite(model) and math.isfinite(transistor)):
            raise PlotError(f"{path}:{number}: a rejection is not finite")
        if code != int(code) or not 0 <= code < CODES:
            raise PlotError(f"{path}:{number}: {code:g} is not a trim code")
        if int(code) in rows:
            raise PlotError(f"{path}:{number}: code {int(code)} is given twice")
        rows[int(code)] = (model, transistor)
    missing = [str(code) for code in range(CODES) if code not in rows]
    if missing:
        raise PlotError(f"{path}: no row for code {', '.join(missing)}")
    codes = np.arange(CODES)
    return codes, np.array([rows[code][0] for code in codes]), np.array([rows[code][1] for code in codes])


# labels

def commit_label(root, run_git=git):
    """The commit the runs were made on, marked when the tree holds changes outside the plots."""
    try:
        commit = run_git(root, "rev-parse", "--short", "HEAD").strip()
        status = run_git(root, "status", "--porcelain", "--", ".", f":(exclude){OUTPUT}")
    except TableError as error:
        raise PlotError(str(error)) from None
    if not re.fullmatch(r"[0-9a-f]{4,40}", commit):
        raise PlotError(f"git gave {commit!r} for HEAD")
    return f"commit {commit}" + (" + uncommitted changes" if status.strip() else "")


def footnote(bench, corners, config, commit, view):
    return (f"signoff sim {config} {bench} at {', '.join(corners)}\n"
            f"{commit}, {view}")


def corner_params(config_path, root, corner):
    try:
        config = read_config(config_path, root)
    except TableError as error:
        raise PlotError(str(error)) from None
    for entry in config.get("corner", []):
        if entry.get("name") == corner:
            return entry.get("params", {})
    raise PlotError(f"{config_path} has no corner {corner}")


# drawing

def new_figure(title):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure_, axes = pyplot.subplots(figsize=SIZE_INCHES, dpi=DPI)
    axes.set_title(title, fontsize=10)
    axes.grid(True, which="both", linewidth=0.3, alpha=0.6)
    axes.tick_params(labelsize=8)
    return figure_, axes


def save(figure_, axes, note, path):
    from matplotlib import pyplot

    axes.legend(fontsize=7, loc="best")
    figure_.text(0.01, 0.01, note, fontsize=6.5, color="0.3", va="bottom")
    figure_.tight_layout(rect=(0, 0.07, 1, 1))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure_.savefig(path, dpi=DPI, metadata={"Software": GENERATOR, "Comment": note})
    pyplot.close(figure_)
    return path


def plot_response(curves, note, path):
    figure_, axes = new_figure("Differential response, reset code 8")
    for corner, (frequency, gain_db) in curves.items():
        axes.semilogx(frequency, gain_db, linewidth=1.2, label=corner)
    axes.axhline(-3, color="0.5", linewidth=0.6, linestyle=":")
    axes.set_xlim(1e4, 1e8)
    axes.set_ylim(-60, 5)
    axes.set_xlabel("Frequency (Hz)", fontsize=8)
    axes.set_ylabel("Gain (dB)", fontsize=8)
    return save(figure_, axes, note, path)


def plot_rejection(curves, codes, ftone, note, path):
    figure_, axes = new_figure(f"Rejection, trimmed and untrimmed, {TYPICAL}")
    names = {"ota": "OTA", "filter": "filter"}
    colours = {"ota": "tab:blue", "filter": "tab:red"}
    for (block, label), (frequency, rejection_db) in curves.items():
        if label == "kept":
            text, style = f"{names[block]}, trimmed (code {codes[block]})", "-"
        else:
            text, style = f"{names[block]}, untrimmed (code 8)", "--"
        axes.semilogx(frequency, rejection_db, style, color=colours[block], linewidth=1.1, label=text)
    axes.axvline(ftone, color="0.5", linewidth=0.6, linestyle=":")
    axes.set_xlim(1e6, 3e8)
    axes.set_xlabel("Frequency (Hz)", fontsize=8)
    axes.set_ylabel("Rejection (dB)", fontsize=8)
    return save(figure_, axes, note, path)


def plot_noise(curves, note, path):
    figure_, axes = new_figure("Input-referred noise density, reset code 8")
    for corner, (frequency, density) in curves.items():
        axes.loglog(frequency, 1e9 * density, linewidth=1.2, label=corner)
    axes.set_xlabel("Frequency (Hz)", fontsize=8)
    axes.set_ylabel("Noise (nV/\u221aHz)", fontsize=8)
    return save(figure_, axes, note, path)


def plot_model(codes, model_db, transistor_db, ftone, note, path):
    figure_, axes = new_figure(f"OTA rejection at {ftone / 1e6:g} MHz against code, {TYPICAL}")
    axes.plot(codes, model_db, "-", color="tab:blue", linewidth=1.2, label="model")
    axes.plot(codes, transistor_db, "o", color="tab:red", markersize=4, label="transistors")
    axes.set_xticks(codes)
    axes.set_xlabel("Trim code", fontsize=8)
    axes.set_ylabel("Rejection (dB)", fontsize=8)
    return save(figure_, axes, note, path)


# make plots

def make(name, runs, output, config, commit, root):
    output = Path(output)
    if name == "response":
        curves = {corner: read_response(bench_folder(runs, "response", corner) / "response.dat")
                  for corner in CORNERS}
        note = footnote("response", CORNERS, config, commit, one_view(runs, "response", CORNERS))
        return plot_response(curves, note, output / "response.png")

    if name == "noise":
        curves = {corner: read_noise(bench_folder(runs, "filter_noise", corner) / "noise.dat")
                  for corner in CORNERS}
        note = footnote("filter_noise", CORNERS, config, commit, one_view(runs, "filter_noise", CORNERS))
        return plot_noise(curves, note, output / "noise.png")

    ftone = float(corner_params(config, root, TYPICAL)["ftone"])
    if name == "rejection":
        folder = bench_folder(runs, "rejection_sweep", TYPICAL)
        figures = read_figures(folder / "command.log")
        codes = {block: code_figure(figures, f"{block}_code", folder / "command.log")
                 for block in ("ota", "filter")}
        seed = figure(figures, "filter_seed", folder / "command.log")
        note = footnote("rejection_sweep", [TYPICAL], config, commit,
                        one_view(runs, "rejection_sweep", [TYPICAL]))
        note += f", filter mismatch seed {seed:g}"
        return plot_rejection(rejection_curves(folder), codes, ftone, note, output / "rejection.png")

    if name == "model":
        folder = bench_folder(runs, "model", TYPICAL)
        codes, model_db, transistor_db = read_model_table(folder / "model_table.csv")
        note = footnote("model", [TYPICAL], config, commit, one_view(runs, "model", [TYPICAL]))
        return plot_model(codes, model_db, transistor_db, ftone, note, output / "model.png")
    raise PlotError(f"no plot named {name}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("plots", nargs="*", default=list(PLOTS), help=f"any of {', '.join(PLOTS)}")
    parser.add_argument("--runs", default=RUNS)
    parser.add_argument("--output", default=OUTPUT)
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--root", default=".")
    arguments = parser.parse_args(argv)
    try:
        unknown = [name for name in arguments.plots if name not in PLOTS]
        if unknown:
            raise PlotError(f"no plot named {', '.join(unknown)}")
        commit = commit_label(arguments.root)
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    # every plot that can be drawn is drawn, and any that cannot fails the whole
    status = 0
    for name in arguments.plots:
        try:
            path = make(name, arguments.runs, arguments.output, arguments.config, commit, arguments.root)
        except PlotError as error:
            print(f"plots: {name}: {error}", file=sys.stderr)
            status = 1
            continue
        print(f"plots: wrote {path} ({path.stat().st_size} bytes)")
    return status


if __name__ == "__main__":
    sys.exit(main())
