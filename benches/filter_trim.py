#!/usr/bin/env python3
"""Filter rejection after the shared trim, run by signoff as a command bench."""

import sys
from pathlib import Path

# signoff runs this file by path from the project root, which leaves the package off sys.path.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from itaki import filter_bench  # noqa: E402
from itaki.trim import TrimError, check_reapplied, run_search  # noqa: E402


def main():
    try:
        vdd, ftone, rej_min_db = filter_bench.number("VDD"), filter_bench.number("FTONE"), filter_bench.number("REJ_MIN_DB")
        workdir = Path(filter_bench.setting("DIR"))

        # The parents are no listed cells, so they come from the tree. ngspice
        # runs in the work folder, so every include is made absolute.
        header = (f".include {filter_bench.existing(filter_bench.setting('HEADER'))}\n"
                  f".include {filter_bench.pdk_path(filter_bench.CELL_LIBRARY)}\n")
        includes = [filter_bench.existing(filter_bench.setting("NETLIST"))]
        includes += [filter_bench.existing(parent) for parent in filter_bench.PARENTS]

        deck = filter_bench.testbench(header, includes, vdd=vdd, vcm=filter_bench.number("VCM"),
                                      rsrc=filter_bench.number("RSRC"), temp=filter_bench.number("TEMP"))
        result = run_search(deck, workdir, filter_bench.TRIM_SOURCES, vdd, ftone,
                            filter_bench.READING, after=filter_bench.rejection_lines(ftone))

        # the CM reading again at the kept code proves the code was applied
        cm_gain = filter_bench.parse_gain(result.output, "rejection_cm_gain")
        dm_gain = filter_bench.parse_gain(result.output, "rejection_dm_gain")
        check_reapplied(result.readings, result.code, cm_gain)
        rej_db = filter_bench.rejection_db(dm_gain, cm_gain)
    except (filter_bench.BenchError, TrimError) as error:
        print(f"filter_trim: {error}", file=sys.stderr)
        return 1

    for code, value in enumerate(result.readings):
        print(f"code {code:2d}: CM-to-DM gain {value:.4e}", file=sys.stderr)
    print(f"rej_db = {rej_db:.3f}")
    print(f"rej_ok = {1 if rej_db >= rej_min_db else 0}")
    print(f"code = {result.code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
