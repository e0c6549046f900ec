#!/usr/bin/env python3
"""OTA rejection after trim, with the pair-width imbalance on each side in turn."""

import sys
from pathlib import Path

# signoff runs this file by path from the project root, which leaves the package off sys.path.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from itaki import filter_bench, ota_bench  # noqa: E402
from itaki.filter_bench import BenchError  # noqa: E402
from itaki.netlist import NetlistError, imbalance, remove_cc  # noqa: E402
from itaki.trim import TrimError  # noqa: E402


def main():
    try:
        workdir = Path(filter_bench.setting("DIR"))
        settings = ota_bench.read_settings()
        fraction = filter_bench.number("IMBALANCE")
        netlist = filter_bench.existing(filter_bench.setting("NETLIST")).read_text()

        figures = {}
        for side in ("p", "n"):
            wide, finger_um = imbalance(netlist, side, fraction)
            print(f"finger_width_um_{side} = {finger_um:.4f}")
            result, rejection = ota_bench.trimmed(wide, side, workdir, settings)
            bare, _ = remove_cc(wide)
            bare_result, bare_rejection = ota_bench.trimmed(bare, f"{side}_nocc", workdir, settings)
            figures[side] = {
                "code": result.code,
                "rej30": rejection["ftone"],
                "rej100": rejection["fhigh"],
                "code_nocc": bare_result.code,
                "rej30_nocc": bare_rejection["ftone"],
                **ota_bench.null_figures(f"side {side}", result),
            }
        depth = ota_bench.least_depth(values["depth_db"] for values in figures.values())
    except (BenchError, NetlistError, TrimError) as error:
        print(f"ota_trim: {error}", file=sys.stderr)
        return 1

    print("\n".join(ota_bench.figure_lines(figures)))

    # the worse side decides every row
    print(f"rej30_db = {min(v['rej30'] for v in figures.values()):.3f}")
    print(f"rej100_db = {min(v['rej100'] for v in figures.values()):.3f}")
    print(f"cc_gain_db = {min(v['rej30'] - v['rej30_nocc'] for v in figures.values()):.3f}")
    print(f"code = {ota_bench.worst_code(v['code'] for v in figures.values())}")
    print(f"depth_db = {depth:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
