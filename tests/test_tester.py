import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from itaki import synth_decoder
from itaki.tester import balance_limit, lead_leak, lost_db
from itaki.trim import TrimError, select_code

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"


# leak of the drive imbalance

def test_leak_is_half_the_difference():
    own = [complex(1e-7 * code, -2e-7) for code in range(16)]
    leak = [complex(2.6e-5, 1e-6 * code) for code in range(16)]
    first = [mine + part for mine, part in zip(own, leak)]
    second = [mine - part for mine, part in zip(own, leak)]
    assert lead_leak(first, second) == pytest.approx(leak, rel=1e-12)
    assert lead_leak(second, first) == pytest.approx([-part for part in leak], rel=1e-12)


@pytest.mark.parametrize("edit", [
    lambda values: values[:15],
    lambda values: values[:3] + [math.nan] + values[4:],
    lambda values: values[:3] + [complex(0, math.inf)] + values[4:],
    lambda values: values[:3] + [None] + values[4:],
    lambda values: values[:3] + ["1e-6"] + values[4:],
])
def test_garbled_second_readings_fail(edit):
    first = [complex(1e-6, 0)] * 16
    with pytest.raises(TrimError):
        lead_leak(first, edit([complex(2e-6, 1e-7)] * 16))


# rejection lost

def test_lost_rejection_known_answer():
    readings = [1e-5] * 16
    readings[12] = 1e-6
    assert lost_db(readings, 0, 12) == pytest.approx(20.0, abs=1e-9)
    assert lost_db(readings, 12, 12) == 0
    assert lost_db(readings, 12, 0) == pytest.approx(-20.0, abs=1e-9)


@pytest.mark.parametrize("code, ideal_code", [(16, 12), (-1, 12), (0, True), (0, 12.0), (None, 12)])
def test_lost_rejection_refuses_bad_codes(code, ideal_code):
    with pytest.raises(TrimError):
        lost_db([1e-6 * (1 + abs(k - 12)) for k in range(16)], code, ideal_code)


def test_lost_rejection_refuses_bad_readings():
    with pytest.raises(TrimError):
        lost_db([1e-6] * 15, 0, 8)
    with pytest.raises(TrimError):
        lost_db([math.nan] + [1e-6] * 15, 0, 8)
    with pytest.raises(TrimError):
        lost_db([0.0] * 16, 0, 8)


# balance that keeps the ideal code

def v_null(null):
    """Quadrature readings with their null at a fractional code."""
    return [complex(0, 1e-6 * (code - null)) for code in range(16)]


def test_limit_known_answer_in_both_directions():
    # a unit leak in quadrature moves the null by one code, so code 11 holds
    # until the null reaches 10.5 on one side and 11.5 on the other
    leak = [complex(0, 1e-6)] * 16
    assert balance_limit(v_null(11.3), leak) == (pytest.approx(0.8, rel=1e-9), 10)
    assert balance_limit(v_null(11.3), [-part for part in leak]) == (pytest.approx(0.2, rel=1e-9), 12)
    assert balance_limit(v_null(11.7), leak) == (pytest.approx(0.2, rel=1e-9), 11)


def test_leak_in_phase_with_nothing_never_moves_the_code():
    assert balance_limit(v_null(11.3), [complex(1e-6, 0)] * 16) == (math.inf, None)


def test_tie_that_the_kept_code_won_is_lost_at_once():
    own = [complex(1e-3, 0)] * 16
    own[8], own[7] = complex(1e-6, 0), complex(0, 1e-6)
    assert select_code([abs(value) for value in own]) == 8
    leak = [0j] * 16
    leak[7] = complex(0, -1e-7)
    assert balance_limit(own, leak) == (0.0, 7)
    leak[7] = complex(0, 1e-7)
    assert balance_limit(own, leak) == (math.inf, None)


def test_limit_agrees_with_a_scan():
    rng = np.random.default_rng(7)
    own = list(1e-6 * (np.abs(np.arange(16) - 9.4) + 0.3) * np.exp(1j * rng.uniform(-0.3, 0.3, 16)))
    leak = list(2e-6 * np.exp(1j * (1.2 + 0.05 * np.arange(16))) * (1 + 0.02 * np.arange(16)))
    kept = select_code([abs(value) for value in own])
    for sign in (1, -1):
        scaled = [sign * part for part in leak]
        limit, rival = balance_limit(own, scaled)
        assert 0 < limit < 10
        codes = [select_code([abs(mine + t * part) for mine, part in zip(own, scaled)])
                 for t in (limit * (1 - 1e-6), limit * (1 + 1e-6))]
        assert codes == [kept, rival]
        for t in np.linspace(0, limit, 400, endpoint=False):
            assert select_code([abs(mine + t * part) for mine, part in zip(own, scaled)]) == kept


def test_limit_refuses_bad_input():
    leak = [complex(0, 1e-6)] * 16
    with pytest.raises(TrimError):
        balance_limit(v_null(11.3)[:15], leak)
    with pytest.raises(TrimError):
        balance_limit(v_null(11.3), leak[:3] + [math.nan] + leak[4:])
    with pytest.raises(TrimError):
        balance_limit(v_null(11.3), leak[:3] + ["1e-6"] + leak[4:])


# the bench on the stand-in filter, with an unused ota for the width imbalance

@pytest.fixture(scope="module")
def project(tmp_path_factory):
    root = tmp_path_factory.mktemp("project")
    (root / "spice").mkdir()
    (root / "spice" / "itaki_filter.spice").write_text(
        (CASES / "filter" / "itaki_filter_standin.spice").read_text())
    (root / "spice" / "itaki_core.spice").write_text("* empty core for the stand-in\n")
    decoder = root / "trim_decoder.spice"
    assert synth_decoder.main(["--output", str(decoder)]) == 0
    cells = root / "cells.spice"
    cells.write_text(decoder.read_text() + "\n" + (CASES / "ota_pair.spice").read_text())
    header = root / "header.spice"
    header.write_text(f".lib {os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice tt\n")
    return root


def run_bench(project, workdir, **changes):
    env = dict(os.environ, SIGNOFF_HEADER=str(project / "header.spice"),
               SIGNOFF_NETLIST=str(project / "cells.spice"), SIGNOFF_DIR=str(workdir),
               SIGNOFF_VDD="1.8", SIGNOFF_TEMP="27", SIGNOFF_VCM="0.55", SIGNOFF_RSRC="50",
               SIGNOFF_FTONE="30e6", SIGNOFF_IMBALANCE="0.01", SIGNOFF_CORNER="tt_1v80_27")
    env.update({f"SIGNOFF_{name}": value for name, value in changes.items()})
    workdir.mkdir(parents=True, exist_ok=True)
    return subprocess.run([sys.executable, str(ROOT / "benches" / "tester.py")], cwd=project,
                          env=env, capture_output=True, text=True)


def figures(stdout):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", stdout, re.MULTILINE)}


def test_bench_on_standin(project, tmp_path):
    run = run_bench(project, tmp_path)
    assert run.returncode == 0, run.stderr
    values = figures(run.stdout)

    # the stand-in's null is deep enough for both drives, and every case keeps code 10
    for name in ("ideal", "amplitude", "amplitude_exchanged", "skew", "skew_exchanged"):
        assert values[f"{name}_code"] == 10 and values[f"{name}_lost_db"] == 0
        assert values[f"{name}_rej_db"] == values["ideal_rej_db"]
    assert values["finger_width_um_p"] == pytest.approx(4.04, abs=1e-4)
    assert values["dm_gain"] == pytest.approx(1.0, abs=0.01)
    assert values["amplitude_residual"] < 1e-9 and values["skew_residual"] < 1e-9

    # 0.1 % and 0.057 degrees leak alike, and the limits lie beyond them
    assert values["skew_leak"] == pytest.approx(values["amplitude_leak"], rel=0.05)
    assert values["amplitude_limit_ppm"] > 1e3 and values["skew_limit_mdeg"] > 57
    assert values["skew_limit_ps"] == pytest.approx(values["skew_limit_mdeg"] * 1e-3 / 360 / 30e6 * 1e12, rel=1e-3)

    table = [line for line in run.stderr.splitlines() if re.match(r"^\s*\d+\s+\d\.\d{4}e", line)]
    assert len(table) == 16 and all(len(line.split()) == 6 for line in table)


def test_bench_fails_on_bad_setting(project, tmp_path):
    run = run_bench(project, tmp_path, FTONE="thirty")
    assert run.returncode != 0 and figures(run.stdout) == {}


def test_bench_fails_without_an_ota(project, tmp_path):
    run = run_bench(project, tmp_path, NETLIST=str(project / "trim_decoder.spice"))
    assert run.returncode != 0 and figures(run.stdout) == {}
    assert "no subckt ota" in run.stderr


def test_bench_fails_when_the_simulation_fails(project, tmp_path):
    broken = project / "broken.spice"
    broken.write_text((CASES / "ota_pair.spice").read_text())
    run = run_bench(project, tmp_path, NETLIST=str(broken))
    assert run.returncode != 0 and figures(run.stdout) == {}
