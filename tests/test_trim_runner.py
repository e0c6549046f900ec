import math
from pathlib import Path

import pytest

from itaki.trim import TrimError, run_search

CASES = Path(__file__).parent / "cases" / "trim"
SOURCES = ["vtrim0", "vtrim1", "vtrim2", "vtrim3"]
READING = "mag(v(a)-v(b))"


def dut(name):
    return (CASES / name).read_text()


def test_search_finds_known_code_and_reapplies_it(tmp_path):
    after = ["ac lin 1 1e3 1e3", "let check = mag(v(a)-v(b))", "print check"]
    result = run_search(dut("dut_binary.sp"), tmp_path, SOURCES, 1.8, 1e3, READING, after=after)

    # reading is w R (11.3 pF - code pF), so the ratios pin the bit order and weights
    assert result.code == 11
    expected = [abs(11.3 - code) / 11.3 for code in range(16)]
    assert [value / result.readings[0] for value in result.readings] == pytest.approx(expected, rel=1e-4)
    assert result.readings[0] == pytest.approx(2 * math.pi * 1e3 * 1e3 * 11.3e-12, rel=1e-3)

    checks = [line for line in result.output.splitlines() if line.startswith("check = ")]
    assert len(checks) == 1
    assert float(checks[0].split("=")[1]) == pytest.approx(result.readings[11], rel=1e-9)


def test_parts_come_from_the_same_analysis(tmp_path):
    parts = {"inphase": "real(v(a)-v(b))", "quadrature": "imag(v(a)-v(b))"}
    result = run_search(dut("dut_binary.sp"), tmp_path, SOURCES, 1.8, 1e3, READING, extras=parts)
    assert set(result.parts) == {"inphase", "quadrature"}

    # v(a) - v(b) is j w R (11.3 pF - code pF) to first order, so the quadrature
    # part carries the reading and changes sign between codes 11 and 12
    w_r = 2 * math.pi * 1e3 * 1e3
    assert result.parts["quadrature"] == pytest.approx(
        [w_r * (11.3 - code) * 1e-12 for code in range(16)], rel=1e-3)
    assert max(map(abs, result.parts["inphase"])) < 1e-2 * max(result.readings)
    for code, value in enumerate(result.readings):
        assert math.hypot(result.parts["inphase"][code], result.parts["quadrature"][code]) == \
            pytest.approx(value, rel=1e-9)
    assert result.code == 11 and result.open_end == 0


def test_open_end_reported_by_the_search(tmp_path):
    result = run_search(dut("dut_open.sp"), tmp_path, SOURCES, 1.8, 1e3, READING)
    assert result.code == 15 and result.open_end == 1


def test_exact_ties_agree_with_the_simulator(tmp_path):
    # every odd code reads the same, so 7 and 9 tie and 9 is kept
    result = run_search(dut("dut_tie.sp"), tmp_path, SOURCES, 1.8, 1e3, READING)
    assert result.readings[7] == result.readings[9]
    assert result.code == 9

    flat = run_search(dut("dut_tie.sp"), tmp_path / "flat", SOURCES, 1.8, 1e3, "mag(v(b))")
    assert len(set(flat.readings)) == 1
    assert flat.code == 8 and flat.open_end == 0


def test_simulator_error_fails(tmp_path):
    with pytest.raises(TrimError, match="ngspice reported an error"):
        run_search(dut("dut_binary.sp"), tmp_path, SOURCES, 1.8, 1e3, "mag(v(nosuch))")


def test_simulator_error_in_an_extra_fails(tmp_path):
    with pytest.raises(TrimError, match="ngspice reported an error"):
        run_search(dut("dut_binary.sp"), tmp_path, SOURCES, 1.8, 1e3, READING,
                   extras={"inphase": "real(v(nosuch))"})


def test_complex_extra_fails(tmp_path):
    with pytest.raises(TrimError, match="unparsed"):
        run_search(dut("dut_binary.sp"), tmp_path, SOURCES, 1.8, 1e3, READING,
                   extras={"quadrature": "v(a)-v(b)"})


def test_complex_reading_fails(tmp_path):
    with pytest.raises(TrimError, match="unparsed"):
        run_search(dut("dut_binary.sp"), tmp_path, SOURCES, 1.8, 1e3, "v(a)-v(b)")


def test_missing_trim_source_fails(tmp_path):
    with pytest.raises(TrimError):
        run_search(dut("dut_binary.sp"), tmp_path, ["vtrim0", "vtrim1", "vtrim2", "vnone"],
                   1.8, 1e3, READING)


def test_nonzero_exit_fails(tmp_path):
    fake = tmp_path / "fake-ngspice"
    fake.write_text("#!/bin/sh\necho trim_search_begin > trim_readings.txt\nexit 3\n")
    fake.chmod(0o755)
    with pytest.raises(TrimError, match="exited with 3"):
        run_search(dut("dut_binary.sp"), tmp_path / "run", SOURCES, 1.8, 1e3, READING,
                   ngspice=str(fake))


def test_error_after_a_blank_line_is_quoted(tmp_path):
    fake = tmp_path / "fake-ngspice"
    fake.write_text("#!/bin/sh\nprintf 'Too many parameters\\n\\nError: incomplete or empty netlist\\n'\nexit 1\n")
    fake.chmod(0o755)
    with pytest.raises(TrimError, match="exited with 1: Error: incomplete or empty netlist"):
        run_search(dut("dut_binary.sp"), tmp_path / "run", SOURCES, 1.8, 1e3, READING,
                   ngspice=str(fake))


def test_missing_simulator_fails(tmp_path):
    with pytest.raises(TrimError, match="cannot run"):
        run_search(dut("dut_binary.sp"), tmp_path, SOURCES, 1.8, 1e3, READING,
                   ngspice=str(tmp_path / "nokit-ngspice"))


def test_stale_readings_are_not_reused(tmp_path):
    run_search(dut("dut_binary.sp"), tmp_path, SOURCES, 1.8, 1e3, READING)
    fake = tmp_path / "quiet-ngspice"
    fake.write_text("#!/bin/sh\nexit 0\n")
    fake.chmod(0o755)
    with pytest.raises(TrimError, match="no readings"):
        run_search(dut("dut_binary.sp"), tmp_path, SOURCES, 1.8, 1e3, READING, ngspice=str(fake))
