import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

from itaki import logic
from itaki.logic import LogicError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "logic"
BENCH = ROOT / "benches" / "logic.py"


def case(name):
    return (CASES / name).read_text()


def bench_module():
    spec = importlib.util.spec_from_file_location("logic_bench", BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# decoder testbench

def test_decoder_pass():
    assert logic.decoder_failures(case("decoder_pass.txt")) == 0


def test_decoder_reversed_counts_four_bits_a_vector():
    assert logic.decoder_failures(case("decoder_reversed.txt")) == 2048


# reset test

def test_reset_pass():
    assert logic.reset_counts(case("reset_gates_pass.txt")) == (0, 0)


def test_reset_reversed_is_wrong_not_unknown():
    assert logic.reset_counts(case("reset_reversed.txt")) == (0, 262144)


def test_reset_keeps_unknowns_and_wrong_apart():
    assert logic.reset_counts(case("reset_unknown_and_wrong.txt")) == (3, 5)


# bench figures

def test_figures_add_both_reset_runs():
    runs = {"reset_rtl": (3, 0), "reset_gates": (0, 7)}
    assert logic.figures(2, runs) == {"failures": 9, "unknowns": 3}
    runs = {"reset_rtl": (0, 7), "reset_gates": (3, 0)}
    assert logic.figures(2, runs) == {"failures": 9, "unknowns": 3}


def test_figures_need_a_reset_run():
    with pytest.raises(LogicError):
        logic.figures(0, {})


# broken output

@pytest.mark.parametrize("line", [
    "failures = many",
    "failures = -1",
    "failures = 2.5",
    "failures: 0",
    "failures =",
    "failures = 0 0",
])
def test_garbled_count_fails(line):
    with pytest.raises(LogicError, match="garbled"):
        logic.decoder_failures(f"vectors = 512\n{line}\n")


@pytest.mark.parametrize("text", [
    "",
    "vectors = 512\n",
    "failures = 0\n",
    "vectors = 512\nfailures = 0\nfailures = 0\n",
    "vectors = 511\nfailures = 0\n",
    "vectors = 32\nfailures = 0\n",
])
def test_incomplete_decoder_output_fails(text):
    with pytest.raises(LogicError):
        logic.decoder_failures(text)


@pytest.mark.parametrize("text", [
    "vectors = 65536\nunknowns = 0\n",
    "vectors = 65536\nwrong = 0\n",
    "vectors = 65535\nunknowns = 0\nwrong = 0\n",
    "vectors = 256\nunknowns = 0\nwrong = 0\n",
    "vectors = 65536\nunknowns = x\nwrong = 0\n",
])
def test_incomplete_reset_output_fails(text):
    with pytest.raises(LogicError):
        logic.reset_counts(text)


# bench script

def test_bench_fails_without_its_tools(tmp_path):
    env = dict(os.environ, PATH=str(tmp_path), SIGNOFF_DIR=str(tmp_path))
    run = subprocess.run([sys.executable, str(BENCH)], env=env, capture_output=True, text=True)
    assert run.returncode != 0
    assert "=" not in run.stdout
    assert "not on PATH" in run.stderr


def test_failing_tool_raises(tmp_path):
    bench = bench_module()
    with pytest.raises(LogicError, match="status"):
        bench.run([sys.executable, "-c", "raise SystemExit(3)"], tmp_path, "broken")
    with pytest.raises(LogicError, match="cannot run"):
        bench.run([str(tmp_path / "nosuchtool")], tmp_path, "missing")
