import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from itaki import mc, synth_decoder, trim
from itaki.trim import SPICEINIT

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
LOG = (CASES / "mc" / "command.log").read_text()
SAMPLE = (CASES / "mc" / "sample.spice").read_text()


def sample_folder(root, seed, code=0, rej_db=93.957, corner="ss_1v62_m40", spiceinit=SPICEINIT):
    folder = root / f"{corner}_sample_{seed}"
    folder.mkdir(parents=True)
    log = LOG.replace("seed = 7", f"seed = {seed}").replace("code = 0", f"code = {code}")
    (folder / "command.log").write_text(log.replace("rej_db = 93.957", f"rej_db = {rej_db}"))
    (folder / "sample.spice").write_text(
        SAMPLE.replace("seed 7", f"seed {seed}").replace("seed=7", f"seed={seed}")
        .replace("ss_1v62_m40", corner))
    (folder / ".spiceinit").write_text(spiceinit)
    return folder


# figures

def test_figures_from_the_bench_log():
    assert mc.figures(LOG) == {"seed": 7, "code": 0, "rej_db": 93.957, "open_end": 1,
                               "vb_tap_mv": 3.125}


@pytest.mark.parametrize("old, new", [
    ("vb_tap_mv = 3.125\n", ""),
    ("code = 0\n", "code = 0\ncode = 1\n"),
    ("rej_db = 93.957", "rej_db = nan"),
    ("rej_db = 93.957", "rej_db = 93.9.5"),
    ("code = 0", "code = 16"),
    ("code = 0", "code = 2.5"),
    ("seed = 7", "seed = 7.5"),
    ("open_end = 1", "open_end = 2"),
])
def test_garbled_log_fails(old, new):
    with pytest.raises(mc.SampleError):
        mc.figures(LOG.replace(old, new))


# run folders

def test_read_one_sample(tmp_path):
    sample = mc.read_sample(sample_folder(tmp_path, 7, code=4), "ss_1v62_m40")
    assert (sample.seed, sample.code, sample.rej_db, sample.open_end) == (7, 4, 93.957, 1)
    assert sample.vb_tap_mv == 3.125


def test_other_spiceinit_fails(tmp_path):
    folder = sample_folder(tmp_path, 7, spiceinit=SPICEINIT.replace("set ngbehavior=hsa\n", ""))
    with pytest.raises(mc.SampleError, match="spiceinit"):
        mc.read_sample(folder, "ss_1v62_m40")


def test_seed_of_another_sample_fails(tmp_path):
    folder = sample_folder(tmp_path, 7)
    (folder / "sample.spice").write_text(SAMPLE.replace("seed=7", "seed=8"))
    with pytest.raises(mc.SampleError, match="seed"):
        mc.read_sample(folder, "ss_1v62_m40")


def test_other_corner_fails(tmp_path):
    with pytest.raises(mc.SampleError, match="ss_1v62_m40"):
        mc.read_sample(sample_folder(tmp_path, 7, corner="tt_1v80_27"), "ss_1v62_m40")


@pytest.mark.parametrize("name", ["sample.spice", "command.log", ".spiceinit"])
def test_missing_file_fails(tmp_path, name):
    folder = sample_folder(tmp_path, 7)
    (folder / name).unlink()
    with pytest.raises(mc.SampleError, match="missing"):
        mc.read_sample(folder, "ss_1v62_m40")


def test_collect_in_seed_order(tmp_path):
    for seed, code in ((3, 5), (1, 0), (2, 9)):
        sample_folder(tmp_path / "spec" / "filter_trim", seed, code=code)
    samples = mc.collect(tmp_path, "ss_1v62_m40", 3)
    assert [(sample.seed, sample.code) for sample in samples] == [(1, 0), (2, 9), (3, 5)]
    with pytest.raises(mc.SampleError, match="3 samples"):
        mc.collect(tmp_path, "ss_1v62_m40", 40)


def test_repeated_seed_fails(tmp_path):
    sample_folder(tmp_path / "a", 3)
    sample_folder(tmp_path / "b", 3)
    with pytest.raises(mc.SampleError, match="twice"):
        mc.collect(tmp_path, "ss_1v62_m40", 2)


@pytest.mark.parametrize("rejections", [(61.5, 88.0), (88.0, 61.5)])
def test_summary_names_the_least_rejection(tmp_path, rejections):
    for seed, rej_db in zip((4, 9), rejections):
        sample_folder(tmp_path, seed, rej_db=rej_db)
    text = mc.summary(mc.collect(tmp_path, "ss_1v62_m40", 2), "ss_1v62_m40")
    worst_seed = (4, 9)[rejections.index(61.5)]
    assert f"least rejection 61.50 dB (seed {worst_seed})" in text
    assert "open end in 2 of 2 samples" in text


def test_write_keeps_every_seed_netlist(tmp_path):
    runs, out = tmp_path / "runs", tmp_path / "out"
    for seed in (1, 12):
        sample_folder(runs, seed)
    out.mkdir()
    (out / "seed33.spice").write_text("* stale\n")
    assert mc.main(["--runs", str(runs), "--corner", "ss_1v62_m40", "--samples", "2",
                    "--out", str(out)]) == 0
    assert sorted(path.name for path in out.glob("seed*.spice")) == ["seed01.spice", "seed12.spice"]
    assert (out / "seed12.spice").read_text() == (runs / "ss_1v62_m40_sample_12" / "sample.spice").read_text()
    assert "  12     0" in (out / "summary.txt").read_text()


def test_main_fails_on_a_short_run(tmp_path):
    sample_folder(tmp_path / "runs", 1)
    assert mc.main(["--runs", str(tmp_path / "runs"), "--corner", "ss_1v62_m40", "--samples", "40",
                    "--out", str(tmp_path / "out")]) == 1
    assert not (tmp_path / "out" / "summary.txt").exists()


# a recorded sample runs again under make trim with the same draw

@pytest.fixture(scope="module")
def project(tmp_path_factory):
    root = tmp_path_factory.mktemp("project")
    (root / "spice").mkdir()
    standin = CASES / "filter" / "itaki_filter_standin.spice"
    (root / "spice" / "itaki_filter.spice").write_text(standin.read_text())
    (root / "spice" / "itaki_core.spice").write_text("* empty core for the stand-in\n")
    assert synth_decoder.main(["--output", str(root / "trim_decoder.spice")]) == 0
    return root


def bench_sample(project, workdir, seed):
    header = workdir / "header.spice"
    workdir.mkdir(parents=True)
    header.write_text(f".lib {os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice tt_mm\n"
                      f".option seed={seed}\n.temp 27\n.param vdd=1.8\n.param vcm=0.55\n.param rsrc=50\n")
    env = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(project / "trim_decoder.spice"),
               SIGNOFF_DIR=str(workdir), SIGNOFF_VDD="1.8", SIGNOFF_TEMP="27", SIGNOFF_VCM="0.55",
               SIGNOFF_RSRC="50", SIGNOFF_FTONE="30e6", SIGNOFF_REJ_MIN_DB="50",
               SIGNOFF_CORNER="tt_1v80_27", SIGNOFF_SEED=str(seed))
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "filter_trim.py")], cwd=project,
                         env=env, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    return trim.parse_readings((workdir / trim.READINGS_FILE).read_text())


def test_trim_on_a_recorded_sample_draws_the_same(project, tmp_path):
    readings = bench_sample(project, tmp_path / "bench", 5)
    other = bench_sample(project, tmp_path / "other", 6)
    assert max(abs(a / b - 1) for a, b in zip(readings, other)) > 1e-6

    sample = tmp_path / "bench" / "sample.spice"
    workdir = tmp_path / "again"
    assert trim.main(["--netlist", str(sample), "--ftone", "30e6", "--workdir", str(workdir)]) == 0
    # The V_B step runs after the in-phase step, so its readings match the bench's to round-off
    # only, far inside the 1e-6 between two draws.
    again = trim.parse_series((workdir / trim.READINGS_FILE).read_text(), step="vb")["reading"]
    assert again == pytest.approx(readings, rel=1e-9)
    assert not math.isnan(again[0])


def test_recorded_sample_refuses_another_corner(project, tmp_path):
    sample = tmp_path / "sample.spice"
    sample.write_text(SAMPLE)
    assert trim.main(["--netlist", str(sample), "--vdd", "1.8", "--workdir", str(tmp_path / "run")]) == 1
