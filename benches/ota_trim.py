#!/usr/bin/env python3
"""OTA rejection after trim, with the pair-width imbalance on each side in turn."""

import sys
from pathlib import Path

# signoff runs this file by path from the project root, which leaves the package off sys.path.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from itaki import filter_bench, ota_bench  # noqa: E402
from itaki.filter_bench import BenchError  # noqa: E402
from itaki.netlist import NetlistError, imbalance, remove_cc  # noqa: E402
from itaki.trim import TrimError, check_reapplied, run_search  # noqa: E402


def trimmed(netlist_text, name, workdir, settings):
    """Trim search on one netlist copy, then the rejections at the kept code."""
    cells = workdir / f"cells_{name}.spice"
    cells.write_text(netlist_text)
    deck = ota_bench.testbench(settings["header"], [cells], vdd=settings["vdd"],
                               vcm=settings["vcm"], rsrc=settings["rsrc"], temp=settings["temp"])
    result = run_search(deck, workdir / name, filter_bench.TRIM_SOURCES, settings["vdd"],
                        settings["ftone"], ota_bench.READING,
                        after=ota_bench.rejection_lines(settings["ftone"], settings["fhigh"]))
    cm_gain = filter_bench.parse_gain(result.output, "ota_cm_ftone")
    check_reapplied(result.readings, result.code, cm_gain)
    return result, ota_bench.rejections(result.output)


def main():
    try:
        workdir = Path(filter_bench.setting("DIR"))
        settings = {
            "header": (f".include {filter_bench.existing(filter_bench.setting('HEADER'))}\n"
                       f".include {filter_bench.pdk_path(filter_bench.CELL_LIBRARY)}\n"),
            "vdd": filter_bench.number("VDD"), "vcm": filter_bench.number("VCM"), "rsrc": filter_bench.number("RSRC"),
            "temp": filter_bench.number("TEMP"), "ftone": filter_bench.number("FTONE"), "fhigh": filter_bench.number("FHIGH"),
        }
        fraction = filter_bench.number("IMBALANCE")
        netlist = filter_bench.existing(filter_bench.setting("NETLIST")).read_text()

        figures = {}
        for side in ("p", "n"):
            wide, finger_um = imbalance(netlist, side, fraction)
            print(f"finger_width_um_{side} = {finger_um:.4f}")
            result, rejection = trimmed(wide, side, workdir, settings)
            bare, _ = remove_cc(wide)
            bare_result, bare_rejection = trimmed(bare, f"{side}_nocc", workdir, settings)
            figures[side] = {
                "code": result.code,
                "rej30": rejection["ftone"],
                "rej100": rejection["fhigh"],
                "code_nocc": bare_result.code,
                "rej30_nocc": bare_rejection["ftone"],
            }
            for code, value in enumerate(result.readings):
                print(f"side {side} code {code:2d}: CM-to-DM {value:.4e} A/V", file=sys.stderr)
    except (BenchError, NetlistError, TrimError) as error:
        print(f"ota_trim: {error}", file=sys.stderr)
        return 1

    for side, values in figures.items():
        for name, value in values.items():
            text = f"{value}" if isinstance(value, int) else f"{value:.3f}"
            print(f"{name}_{side} = {text}")

    # the worse side decides every row
    print(f"rej30_db = {min(v['rej30'] for v in figures.values()):.3f}")
    print(f"rej100_db = {min(v['rej100'] for v in figures.values()):.3f}")
    print(f"cc_gain_db = {min(v['rej30'] - v['rej30_nocc'] for v in figures.values()):.3f}")
    print(f"code = {ota_bench.worst_code(v['code'] for v in figures.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
