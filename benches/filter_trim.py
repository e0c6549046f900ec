#!/usr/bin/env python3
"""Filter rejection after the shared trim, run by signoff as a command bench."""

import sys
from pathlib import Path

# signoff runs this file by path from the project root, which leaves the package off sys.path.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from itaki import filter_bench  # noqa: E402
from itaki.trim import TrimError, check_reapplied, run_search  # noqa: E402

SAMPLE_FILE = "sample.spice"


def main():
    try:
        vdd, ftone, rej_min_db = filter_bench.number("VDD"), filter_bench.number("FTONE"), filter_bench.number("REJ_MIN_DB")
        workdir = Path(filter_bench.setting("DIR"))
        corner, seed = filter_bench.setting("CORNER"), filter_bench.number("SEED")
        if seed != int(seed):
            raise filter_bench.BenchError(f"seed {seed} is not a whole number")
        seed = int(seed)

        # Header, cells and parents go into one file, and the deck includes only
        # that file. make mc keeps it, and make trim on it then builds this very
        # deck, so it draws the same mismatch sample.
        netlists = [filter_bench.existing(filter_bench.setting("NETLIST"))]
        netlists += [filter_bench.existing(parent) for parent in filter_bench.PARENTS]
        sample = workdir / SAMPLE_FILE
        sample.write_text(filter_bench.sample_netlist(
            f"itaki_filter at {corner}, seed {seed}",
            filter_bench.existing(filter_bench.setting("HEADER")),
            filter_bench.pdk_path(filter_bench.CELL_LIBRARY), netlists))

        deck = filter_bench.testbench("", [sample.resolve()], vdd=vdd, vcm=filter_bench.number("VCM"),
                                      rsrc=filter_bench.number("RSRC"), temp=filter_bench.number("TEMP"))
        after = filter_bench.tap_lines() + filter_bench.rejection_lines(ftone)
        after += filter_bench.code_lines(filter_bench.DEFAULT_CODE, vdd)
        after += filter_bench.rejection_lines(ftone, name="rej8")
        result = run_search(deck, workdir, filter_bench.TRIM_SOURCES, vdd, ftone,
                            filter_bench.READING, after=after)

        # the CM reading again at the kept code and at code 8 proves each code was applied
        cm_gain, _, rej_db = filter_bench.rejection_reading(result.output)
        check_reapplied(result.readings, result.code, cm_gain)
        cm8_gain, _, rej8_db = filter_bench.rejection_reading(result.output, "rej8")
        check_reapplied(result.readings, filter_bench.DEFAULT_CODE, cm8_gain)
        trim_gain_db = rej_db - rej8_db
        trim_gain_ok = filter_bench.trim_gain_ok(trim_gain_db)
        tap = filter_bench.vb_tap_reading(result.output, result.code)
    except (filter_bench.BenchError, TrimError, OSError) as error:
        print(f"filter_trim: {error}", file=sys.stderr)
        return 1

    for code, value in enumerate(result.readings):
        print(f"code {code:2d}: CM-to-DM gain {value:.4e}", file=sys.stderr)
    print(f"seed {seed} keeps code {result.code}", file=sys.stderr)
    print(f"rej_db = {rej_db:.3f}")
    print(f"rej_ok = {1 if rej_db >= rej_min_db else 0}")
    print(f"rej8_db = {rej8_db:.3f}")
    print(f"trim_gain_db = {trim_gain_db:.3f}")
    print(f"trim_gain_ok = {trim_gain_ok}")
    print(f"code = {result.code}")
    print(f"open_end = {result.open_end}")
    print(f"vb_tap_step = {tap.fraction:.4f}")
    print(f"vb_tap_mv = {1e3 * abs(tap.vb - tap.tap):.3f}")
    print(f"tap_step_mv = {1e3 * tap.step:.3f}")
    print(f"seed = {seed}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
