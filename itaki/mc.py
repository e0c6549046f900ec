"""Mismatch samples of filter_trim kept as netlists, with a summary table."""

import argparse
import math
import re
import shutil
import sys
from pathlib import Path
from typing import NamedTuple

from itaki.trim import CODES, SPICEINIT

SAMPLE_FILE = "sample.spice"
LOG_FILE = "command.log"
FIGURE_LINE = re.compile(r"(\w+) = (\S+)")
SEED_LINE = re.compile(r"\s*\.option\s+seed\s*=\s*(\d+)\s*", re.IGNORECASE)
TITLE = re.compile(r"\* itaki_filter at (\S+), seed (\d+)")
FIGURES = ("seed", "code", "rej_db", "open_end", "vb_tap_mv")


class SampleError(Exception):
    pass


class Sample(NamedTuple):
    seed: int
    code: int
    rej_db: float
    open_end: int
    vb_tap_mv: float
    netlist: Path


def figures(text):
    """The bench's figures from its log, each printed exactly once and finite."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.fullmatch(line.strip())
        if not match or match.group(1) not in FIGURES:
            continue
        name = match.group(1)
        if name in found:
            raise SampleError(f"{name} printed twice")
        try:
            value = float(match.group(2))
        except ValueError:
            raise SampleError(f"{name} {match.group(2)!r} is not a number") from None
        if not math.isfinite(value):
            raise SampleError(f"{name} {value} is not finite")
        found[name] = value

    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise SampleError(f"no {', '.join(missing)} in the log")
    for name in ("seed", "code", "open_end"):
        if found[name] != int(found[name]):
            raise SampleError(f"{name} {found[name]} is not a whole number")
        found[name] = int(found[name])
    if not 0 <= found["code"] < CODES or found["open_end"] not in (0, 1):
        raise SampleError(f"code {found['code']} or open_end {found['open_end']} is out of range")
    return found


def read_sample(folder, corner):
    """One run folder of the bench: its figures, checked against the netlist that it simulated."""
    folder = Path(folder)
    paths = {name: folder / name for name in (SAMPLE_FILE, LOG_FILE, ".spiceinit")}
    missing = [str(path) for path in paths.values() if not path.is_file()]
    if missing:
        raise SampleError(f"missing {', '.join(missing)}")

    # The draw of a seed also depends on the .spiceinit lines, and make trim writes these.
    if paths[".spiceinit"].read_text() != SPICEINIT:
        raise SampleError(f"{paths['.spiceinit']} is not the trim search's own")

    values = figures(paths[LOG_FILE].read_text())
    netlist = paths[SAMPLE_FILE].read_text().splitlines()
    title = TITLE.fullmatch(netlist[0].strip()) if netlist else None
    seeds = [int(match.group(1)) for match in map(SEED_LINE.fullmatch, netlist) if match]
    if title is None or title.group(1) != corner:
        raise SampleError(f"{paths[SAMPLE_FILE]} is not a sample at {corner}")
    if seeds != [values["seed"]] or int(title.group(2)) != values["seed"]:
        raise SampleError(f"{paths[SAMPLE_FILE]} does not hold the one seed {values['seed']} "
                          "that the bench printed")
    return Sample(values["seed"], values["code"], values["rej_db"], values["open_end"],
                  values["vb_tap_mv"], paths[SAMPLE_FILE])


def collect(runs, corner, count):
    """Every sample under runs, in seed order; exactly count distinct seeds must be there."""
    folders = sorted(path.parent for path in Path(runs).rglob(SAMPLE_FILE))
    samples = sorted((read_sample(folder, corner) for folder in folders), key=lambda sample: sample.seed)
    seeds = [sample.seed for sample in samples]
    if len(set(seeds)) != len(seeds):
        raise SampleError(f"a seed appears twice among {seeds}")
    if len(samples) != count:
        raise SampleError(f"{len(samples)} samples under {runs}, {count} expected")
    return samples


def summary(samples, corner):
    lines = [f"filter_trim at {corner}, {len(samples)} mismatch samples",
             "",
             "seed  code  open_end  rej_db  vb_tap_mv"]
    for sample in samples:
        lines.append(f"{sample.seed:4d}  {sample.code:4d}  {sample.open_end:8d}  "
                     f"{sample.rej_db:6.2f}  {sample.vb_tap_mv:9.3f}")
    worst = min(samples, key=lambda sample: (sample.rej_db, sample.seed))
    widest = max(samples, key=lambda sample: (sample.vb_tap_mv, -sample.seed))
    codes = sorted({sample.code for sample in samples})
    lines += ["",
              f"least rejection {worst.rej_db:.2f} dB (seed {worst.seed})",
              f"largest vb_tap_mv {widest.vb_tap_mv:.3f} (seed {widest.seed})",
              f"kept codes {', '.join(map(str, codes))}",
              f"open end in {sum(sample.open_end for sample in samples)} of {len(samples)} samples"]
    return "\n".join(lines) + "\n"


def write(samples, corner, out):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    for stale in out.glob("seed*.spice"):
        stale.unlink()
    for sample in samples:
        shutil.copyfile(sample.netlist, out / f"seed{sample.seed:02d}.spice")
    (out / "summary.txt").write_text(summary(samples, corner))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Keep the mismatch samples of a filter_trim run.")
    parser.add_argument("--runs", required=True, help="the --out folder of signoff sim")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    try:
        samples = collect(args.runs, args.corner, args.samples)
        write(samples, args.corner, args.out)
    except (SampleError, OSError) as error:
        print(f"mc: {error}", file=sys.stderr)
        return 1
    print((Path(args.out) / "summary.txt").read_text(), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
