#!/usr/bin/env python3
"""OTA rejection after trim, with a gate offset on side p of either sign in place of the width imbalance."""

import sys
from pathlib import Path

# signoff runs this file by path from the project root, which leaves the package off sys.path.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from itaki import filter_bench, ota_bench  # noqa: E402
from itaki.filter_bench import BenchError  # noqa: E402
from itaki.netlist import NetlistError, offset  # noqa: E402
from itaki.trim import TrimError  # noqa: E402

SIDE = "p"


def main():
    try:
        workdir = Path(filter_bench.setting("DIR"))
        settings = ota_bench.read_settings()
        netlist = filter_bench.existing(filter_bench.setting("NETLIST")).read_text()

        figures = {}
        for label, sign in ota_bench.OFFSET_SIGNS.items():
            volts = sign * ota_bench.OFFSET_VOLTS
            shifted = offset(netlist, SIDE, volts)
            result, rejection = ota_bench.trimmed(shifted, f"offset_{label}", workdir, settings)
            figures[label] = {
                "code": result.code,
                "rej30": rejection["ftone"],
                "rej100": rejection["fhigh"],
                **ota_bench.null_figures(f"offset {1e3 * volts:+g} mV on side {SIDE}", result),
            }
        depth = ota_bench.least_depth(values["depth_db"] for values in figures.values())
    except (BenchError, NetlistError, TrimError) as error:
        print(f"ota_offset: {error}", file=sys.stderr)
        return 1

    print("\n".join(ota_bench.figure_lines(figures)))

    # the worse sign decides every row
    print(f"code = {ota_bench.worst_code(v['code'] for v in figures.values())}")
    print(f"depth_db = {depth:.3f}")
    print(f"rej30_db = {min(v['rej30'] for v in figures.values()):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
