#!/usr/bin/env python3
"""Filter CM-to-DM gain after the shared trim with one one-sigma imbalance at a time, sized from the kit."""

import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

# signoff runs this file by path from the project root, which leaves the package off sys.path.
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from itaki import filter_bench, filter_mismatch  # noqa: E402
from itaki.filter_bench import BenchError  # noqa: E402
from itaki.kit_mismatch import KitError  # noqa: E402
from itaki.netlist import NetlistError  # noqa: E402
from itaki.trim import TrimError, run_search  # noqa: E402

# two ngspice runs at once
JOBS = 2


def search(run, workdir, header, settings):
    folder = workdir / run.label
    folder.mkdir(parents=True, exist_ok=True)
    sample = folder / "sample.spice"
    sample.write_text(filter_mismatch.sample_text(
        f"itaki_filter at {settings['corner']}, {run.label}", header, run.cells,
        run.core, ROOT / "spice" / "itaki_filter.spice"))
    deck = filter_bench.testbench("", [sample.resolve()], vdd=settings["vdd"], vcm=settings["vcm"],
                                  rsrc=settings["rsrc"], temp=settings["temp"])
    after = filter_mismatch.after_lines(settings["ftone"], settings["vdd"])
    result = run_search(deck, folder, filter_bench.TRIM_SOURCES, settings["vdd"], settings["ftone"],
                        filter_bench.READING, after=after, extras=filter_mismatch.PARTS)
    return filter_mismatch.figures(result)


def main():
    start = time.monotonic()
    try:
        workdir = Path(filter_bench.setting("DIR"))
        header = filter_bench.existing(filter_bench.setting("HEADER"))
        settings = {name: filter_bench.number(name.upper()) for name in ("vdd", "vcm", "rsrc", "temp", "ftone")}
        settings["corner"] = filter_bench.setting("CORNER")
        process = filter_bench.setting("PROCESS")
        header_text = header.read_text()
        filter_mismatch.check_nominal(header_text)

        cells = filter_bench.existing(filter_bench.setting("NETLIST")).read_text()
        core = (ROOT / "spice" / "itaki_core.spice").read_text()
        kit_root = Path(filter_bench.pdk_path(filter_bench.MODELS)).parents[2]
        runs = filter_mismatch.plan(cells, core, header_text, kit_root, process)
        print(filter_mismatch.sizes_table(runs), file=sys.stderr)
        for run in runs[1:]:
            print(f"{run.label}: {filter_mismatch.size_text(run.size)} on {', '.join(run.moved)}", file=sys.stderr)

        with ThreadPoolExecutor(max_workers=JOBS) as pool:
            results = list(pool.map(lambda run: search(run, workdir, header, settings), runs))
    except (BenchError, KitError, NetlistError, TrimError, OSError, ValueError) as error:
        print(f"filter_mismatch: {error}", file=sys.stderr)
        return 1

    pairs = list(zip(runs, results))
    for run, values in pairs:
        print("\n".join(filter_mismatch.figure_lines(run, values)))
    print(filter_mismatch.table(pairs), file=sys.stderr)
    print(f"runs = {len(pairs)}")
    print(f"seconds = {time.monotonic() - start:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
