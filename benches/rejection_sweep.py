#!/usr/bin/env python3
"""Rejection against frequency, trimmed and at code 8, for the OTA and the filter."""

import math
import re
import sys
from pathlib import Path

# signoff runs this file by path from the project root, which leaves the package off sys.path.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from itaki import filter_bench, ota_bench  # noqa: E402
from itaki.filter_bench import BenchError  # noqa: E402
from itaki.netlist import NetlistError, imbalance  # noqa: E402
from itaki.plots import PlotError, rejection_curves  # noqa: E402
from itaki.trim import DEFAULT_CODE, TrimError, check_reapplied, run_search  # noqa: E402

POINTS_PER_DECADE = 50
SWEEP_LOW = 100e3
SWEEP_HIGH = 300e6
# largest gap between the sweep at ftone and the single reading there
AGREEMENT_DB = 1.0
SIDE = "p"
SAMPLE_SEED = 1
MISMATCH_SWITCH = re.compile(r"^\.param MC_MM_SWITCH=\d+\s*$", re.MULTILINE)
SEED_OPTION = re.compile(r"^\.option seed=\S+\s*$", re.MULTILINE)


def drive(mode):
    """Control lines that turn the input drive to common or differential mode."""
    common, half = ("1", "0") if mode == "cm" else ("0", "0.5")
    return [f"alter vcmin acmag={common}", f"alter vdmp acmag={half}", f"alter vdmn acmag={half}"]


def code_lines(code, vdd):
    return [f"alter {source} dc={vdd if (code >> bit) & 1 else 0}"
            for bit, source in enumerate(filter_bench.TRIM_SOURCES)]


def sweep(ftone):
    """An AC sweep from just under 100 kHz to just over 300 MHz with a point on ftone.

    The null is too narrow to be caught between points. ngspice takes the
    whole number of steps under its span and stretches them to land on the
    stop frequency, so both ends sit a whole number of steps from ftone, and
    the stop a millionth of a step further, so that rounding never loses a step.
    """
    below = math.ceil(POINTS_PER_DECADE * math.log10(ftone / SWEEP_LOW))
    above = math.ceil(POINTS_PER_DECADE * math.log10(SWEEP_HIGH / ftone))
    start = ftone / 10 ** (below / POINTS_PER_DECADE)
    stop = ftone * 10 ** ((above + 1e-6) / POINTS_PER_DECADE)
    return f"ac dec {POINTS_PER_DECADE} {start:.12g} {stop:.12g}"


def check_sweep(curves, block, ftone, single_db):
    """The trimmed sweep must pass through ftone and agree there with the single reading."""
    frequency, rejection_db = curves[block, "kept"]
    point = int(np.argmin(abs(frequency - ftone)))
    if abs(frequency[point] / ftone - 1) > 1e-6:
        raise BenchError(f"the {block} sweep has no point on {ftone:g} Hz (nearest {frequency[point]:g} Hz)")
    if abs(rejection_db[point] - single_db) > AGREEMENT_DB:
        raise BenchError(f"the {block} sweep gives {rejection_db[point]:.2f} dB at {ftone:g} Hz, "
                         f"the single reading {single_db:.2f} dB")


def sweep_lines(prefix, reading, vdd, ftone):
    """CM-to-DM and DM sweeps at the kept code and then at code 8, each in its own file.

    The reset pin stays released, so code 8 comes from the pins as an
    untrimmed part would have it.
    """
    lines = []
    for label in ("kept", "code8"):
        if label == "code8":
            lines += code_lines(DEFAULT_CODE, vdd)
        for mode in ("cm", "dm"):
            name = f"{prefix}_{mode}_{label}"
            lines += drive(mode) + [sweep(ftone), f"let {name} = {reading}", f"wrdata {name}.dat {name}"]
    return lines


def mismatch_header(text, seed):
    """The corner header with mismatch switched on at a fixed seed.

    Without mismatch the filter is balanced and its CM-to-DM gain is nothing
    but round-off, so the filter part always runs one drawn sample.
    """
    if len(MISMATCH_SWITCH.findall(text)) != 1:
        raise BenchError("the corner header does not set MC_MM_SWITCH exactly once")
    text = MISMATCH_SWITCH.sub(".param MC_MM_SWITCH=1", text)
    text = SEED_OPTION.sub("", text)
    return text.rstrip() + f"\n.option seed={seed}\n"


def ota_part(netlist, workdir, settings, fraction):
    wide, finger_um = imbalance(netlist, SIDE, fraction)
    cells = workdir / f"cells_{SIDE}.spice"
    cells.write_text(wide)
    deck = ota_bench.testbench(settings["header"], [cells], vdd=settings["vdd"],
                               vcm=settings["vcm"], rsrc=settings["rsrc"], temp=settings["temp"])
    after = (ota_bench.rejection_lines(settings["ftone"], settings["fhigh"])
             + sweep_lines("ota", ota_bench.READING, settings["vdd"], settings["ftone"]))
    result = run_search(deck, workdir / "ota", filter_bench.TRIM_SOURCES, settings["vdd"],
                        settings["ftone"], ota_bench.READING, after=after)
    check_reapplied(result.readings, result.code, filter_bench.parse_gain(result.output, "ota_cm_ftone"))
    return result.code, ota_bench.rejections(result.output)["ftone"], finger_um


def filter_part(workdir, settings, header_text):
    header = workdir / "header_mismatch.spice"
    header.write_text(mismatch_header(header_text, SAMPLE_SEED))
    netlists = [filter_bench.existing(filter_bench.setting("NETLIST"))]
    netlists += [filter_bench.existing(parent) for parent in filter_bench.PARENTS]
    sample = workdir / "sample.spice"
    sample.write_text(filter_bench.sample_netlist(
        f"itaki_filter at {filter_bench.setting('CORNER')}, seed {SAMPLE_SEED}", header,
        filter_bench.pdk_path(filter_bench.CELL_LIBRARY), netlists))

    deck = filter_bench.testbench("", [sample.resolve()], vdd=settings["vdd"], vcm=settings["vcm"],
                                  rsrc=settings["rsrc"], temp=settings["temp"])
    after = (filter_bench.rejection_lines(settings["ftone"])
             + sweep_lines("filter", filter_bench.READING, settings["vdd"], settings["ftone"]))
    result = run_search(deck, workdir / "filter", filter_bench.TRIM_SOURCES, settings["vdd"],
                        settings["ftone"], filter_bench.READING, after=after)
    cm_gain = filter_bench.parse_gain(result.output, "rejection_cm_gain")
    dm_gain = filter_bench.parse_gain(result.output, "rejection_dm_gain")
    check_reapplied(result.readings, result.code, cm_gain)
    return result.code, filter_bench.rejection_db(dm_gain, cm_gain)


def main():
    try:
        workdir = Path(filter_bench.setting("DIR"))
        header_path = filter_bench.existing(filter_bench.setting("HEADER"))
        settings = {
            "header": (f".include {header_path}\n"
                       f".include {filter_bench.pdk_path(filter_bench.CELL_LIBRARY)}\n"),
            "vdd": filter_bench.number("VDD"), "vcm": filter_bench.number("VCM"), "rsrc": filter_bench.number("RSRC"),
            "temp": filter_bench.number("TEMP"), "ftone": filter_bench.number("FTONE"), "fhigh": filter_bench.number("FHIGH"),
        }
        netlist = filter_bench.existing(filter_bench.setting("NETLIST")).read_text()
        ota_code, ota_rej, finger_um = ota_part(netlist, workdir, settings,
                                                filter_bench.number("IMBALANCE"))
        filter_code, filter_rej = filter_part(workdir, settings, header_path.read_text())

        curves = rejection_curves(workdir)
        check_sweep(curves, "ota", settings["ftone"], ota_rej)
        check_sweep(curves, "filter", settings["ftone"], filter_rej)
    except (BenchError, NetlistError, TrimError, PlotError, OSError) as error:
        print(f"rejection_sweep: {error}", file=sys.stderr)
        return 1

    print(f"finger_width_um_{SIDE} = {finger_um:.4f}")
    print(f"ota_code = {ota_code}")
    print(f"ota_rej_ftone_db = {ota_rej:.3f}")
    print(f"filter_code = {filter_code}")
    print(f"filter_rej_ftone_db = {filter_rej:.3f}")
    print(f"filter_seed = {SAMPLE_SEED}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
