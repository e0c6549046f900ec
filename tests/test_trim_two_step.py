import math
import os
import shutil
from pathlib import Path

import pytest

from itaki import synth_decoder, trim
from itaki.trim import (FLOOR, Lead, TrimError, build_two_step_deck, check_floor, parse_kept_code,
                        parse_series, run_two_step_search, unmoved)

CASES = Path(__file__).parent / "cases"
TRIM_CASES = CASES / "trim"
INPHASE = ["vinphase0", "vinphase1", "vinphase2", "vinphase3"]
VB = ["vtrim0", "vtrim1", "vtrim2", "vtrim3"]
READING = "mag(v(out))"
F_INPHASE, F_VB = 1e6, 30e6
# two_knob.sp reads (in-phase code - 5.3) + j w 10 ns (V_B code - 11.3)
UNIT_SECONDS = 10e-9



@pytest.fixture
def needs_ngspice():
    """A missing simulator fails these tests; it is never a skip."""
    assert shutil.which("ngspice") is not None, "ngspice is not installed"


@pytest.fixture
def needs_pdk(needs_ngspice):
    assert "PDK_ROOT" in os.environ, "PDK_ROOT is not set"


def dut(name):
    return (TRIM_CASES / name).read_text()


def two_knob(inphase, vb, freq):
    return abs(complex(inphase - 5.3, 2 * math.pi * freq * UNIT_SECONDS * (vb - 11.3)))


def search(tmp_path, name="two_knob.sp", **options):
    return run_two_step_search(dut(name), tmp_path, INPHASE, VB, 1.8, F_INPHASE, F_VB, READING,
                               **options)


# readings file

def test_good_file_parses_into_both_steps():
    text = dut("two_step_good.txt")
    inphase = parse_series(text, step="inphase")["reading"]
    vb = parse_series(text, step="vb")["reading"]
    assert inphase[5] == pytest.approx(0.364681737583120835)
    assert vb[11] == pytest.approx(0.640128621778479956)
    assert parse_kept_code(text, "inphase") == 5 and parse_kept_code(text, "vb") == 11
    with pytest.raises(TrimError, match="markers"):
        parse_series(text)


def fake_ngspice(tmp_path, text):
    """A simulator that only leaves the given readings file behind."""
    readings = tmp_path / "readings.txt"
    readings.write_text(text)
    fake = tmp_path / "fake-ngspice"
    fake.write_text(f"#!/bin/sh\ncp {readings} {trim.READINGS_FILE}\n")
    fake.chmod(0o755)
    return str(fake)


def test_good_file_gives_both_kept_codes(tmp_path):
    result = search(tmp_path / "run", ngspice=fake_ngspice(tmp_path, dut("two_step_good.txt")))
    assert (result.inphase.code, result.vb.code) == (5, 11)
    assert result.inphase.open_end == 0 and result.vb.open_end == 0


def test_exchanged_file_gives_both_kept_codes(tmp_path):
    leads = [Lead("vleadp", 1.001, 0), Lead("vleadn", 1.0, 0)]
    result = search(tmp_path / "run", leads=leads, exchange=True,
                    ngspice=fake_ngspice(tmp_path, dut("two_step_exchange_good.txt")))
    assert (result.inphase.code, result.vb.code) == (5, 11)
    assert result.vb.readings[11] == pytest.approx(0.640448686089368335, rel=1e-9)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.split("vb_search_begin")[0], "V_B step: reading block markers"),
    (lambda text: text.replace("inphase_search_end\n", ""), "in-phase step: reading block markers"),
    (lambda text: text.replace("inphase_kept = 5.0", "inphase_kept = 6.0"),
     "in-phase step: ngspice applied code 6, the search keeps 5"),
    (lambda text: text.replace("vb_kept = 1.1", "vb_kept = 1.2"),
     "V_B step: ngspice applied code 12, the search keeps 11"),
    (lambda text: text.replace("vb_reading_4 = 1.37634456744362126e+01\n", ""), "V_B step: no reading for code 4"),
    (lambda text: text.replace("inphase_reading_3 = 2.30932753774738053e+00", "inphase_reading_3 = nan"),
     "in-phase step: code 3: reading nan is not finite"),
    (lambda text: text.replace("vb_reading_0 = 2.1", "vb_reading_0 = -2.1"), "V_B step: code 0: reading .* is negative"),
    (lambda text: text.replace("vb_reading_7 =", "vb_value_7 ="), "V_B step: unparsed line"),
    (lambda text: "", "in-phase step: reading block markers"),
])
def test_garbled_file_fails(tmp_path, edit, message):
    text = dut("two_step_good.txt")
    changed = edit(text)
    assert changed != text
    with pytest.raises(TrimError, match=message):
        search(tmp_path / "run", ngspice=fake_ngspice(tmp_path, changed))


# the floor

def test_every_code_under_the_floor_fails():
    with pytest.raises(TrimError, match="every code read under the numerical floor of 1e-10 "
                                        r"\(largest 4e-16\), so the netlist has no imbalance"):
        check_floor([1e-17 * (code + 25) for code in range(16)], FLOOR)


def test_some_codes_under_the_floor_fail():
    readings = [1e-6] * 16
    readings[3], readings[12] = 5e-11, 2e-11
    with pytest.raises(TrimError, match=r"code 3, 12 read under the numerical floor of 1e-10 \(least 2e-11\)"):
        check_floor(readings, FLOOR)


def test_readings_over_the_floor_pass():
    check_floor([1e-9 * (abs(code - 6) + 1) for code in range(16)], FLOOR)


def test_floor_sits_200_db_under_the_passband():
    assert FLOOR == pytest.approx(1e-10, rel=1e-12)


@pytest.mark.parametrize("floor", [0, -1e-10, math.nan, "1e-10", None])
def test_bad_floor_fails(floor):
    with pytest.raises(TrimError):
        check_floor([1e-6] * 16, floor)


# a knob that moves nothing

def test_equal_readings_are_unmoved():
    assert unmoved([7.4e-5] * 16)
    assert unmoved([7.4e-5 * (1 + 1e-12 * code) for code in range(16)])


@pytest.mark.parametrize("code", [0, 8, 15])
def test_one_code_off_is_moved(code):
    readings = [7.4e-5] * 16
    readings[code] = 7.4e-5 * (1 - 1e-6)
    assert not unmoved(readings)
    readings[code] = 7.4e-5 * (1 + 1e-6)
    assert not unmoved(readings)


def test_unmoved_refuses_bad_readings():
    with pytest.raises(TrimError):
        unmoved([7.4e-5] * 15 + [math.nan])


# the deck

def test_vb_is_held_at_code_8_through_the_inphase_step():
    deck = build_two_step_deck(dut("two_knob.sp"), INPHASE, VB, 1.8, F_INPHASE, F_VB, READING)
    lines = deck.splitlines()
    begin, vb_begin = lines.index("echo inphase_search_begin > trim_readings.txt"), \
        lines.index("echo vb_search_begin >> trim_readings.txt")
    assert lines[begin - 4:begin] == ["alter vtrim0 dc=0", "alter vtrim1 dc=0", "alter vtrim2 dc=0",
                                      "alter vtrim3 dc=1.8"]
    assert not any(line.startswith("alter vtrim") for line in lines[begin:vb_begin]
                   if not line.startswith("  "))
    assert "ac lin 1 1000000 1000000" in lines[begin:vb_begin]
    assert "ac lin 1 30000000 30000000" in lines[vb_begin:]
    assert "ac lin 1 30000000 30000000" not in lines[begin:vb_begin]


@pytest.mark.parametrize("inphase, vb, message", [
    (VB, VB, "eight sources of their own"),
    (INPHASE[:3], VB, "3 in-phase sources"),
    (INPHASE, ["vtrim0", "vtrim1", "vtrim2", "VINPHASE3"], "eight sources of their own"),
])
def test_sources_must_be_eight_apart(inphase, vb, message):
    with pytest.raises(TrimError, match=message):
        build_two_step_deck(dut("two_knob.sp"), inphase, vb, 1.8, F_INPHASE, F_VB, READING)


def test_lead_on_a_pin_source_fails():
    leads = [Lead("vtrim2", 1.0, 0), Lead("vleadn", 1.0, 0)]
    with pytest.raises(TrimError, match="drive lead is also a trim pin"):
        build_two_step_deck(dut("two_knob.sp"), INPHASE, VB, 1.8, F_INPHASE, F_VB, READING, leads=leads)


@pytest.mark.parametrize("f_inphase, f_vb", [(0, 30e6), (1e6, -30e6), (math.inf, 30e6)])
def test_bad_frequencies_fail(f_inphase, f_vb):
    with pytest.raises(TrimError):
        build_two_step_deck(dut("two_knob.sp"), INPHASE, VB, 1.8, f_inphase, f_vb, READING)


# the search in ngspice

@pytest.mark.usefixtures("needs_ngspice")
def test_two_step_search_finds_both_codes(tmp_path):
    after = [f"ac lin 1 {F_VB:g} {F_VB:g}", "let check = mag(v(out))", "print check"]
    result = search(tmp_path, after=after, floor=FLOOR)
    assert (result.inphase.code, result.vb.code) == (5, 11)

    # in-phase step at 1 MHz with V_B at code 8, then V_B at 30 MHz beside in-phase code 5
    assert result.inphase.readings == pytest.approx([two_knob(code, 8, F_INPHASE) for code in range(16)],
                                                    rel=1e-3)
    assert result.vb.readings == pytest.approx([two_knob(5, code, F_VB) for code in range(16)], rel=1e-3)

    checks = [line for line in result.output.splitlines() if line.startswith("check = ")]
    assert len(checks) == 1
    assert float(checks[0].split("=")[1]) == pytest.approx(result.vb.readings[11], rel=1e-9)


@pytest.mark.usefixtures("needs_ngspice")
def test_ties_agree_with_the_simulator(tmp_path):
    # every odd in-phase code reads alike, so 9 is kept, and V_B codes 10 and 11 tie, so 10 is kept
    result = search(tmp_path, name="two_knob_tie.sp")
    assert result.inphase.readings[7] == result.inphase.readings[9]
    assert result.vb.readings[10] == result.vb.readings[11]
    assert (result.inphase.code, result.vb.code) == (9, 10)


@pytest.mark.usefixtures("needs_ngspice")
@pytest.mark.parametrize("high, single", [("vleadp", (2, 8)), ("vleadn", (8, 14))])
def test_lead_exchange_recovers_both_codes(tmp_path, high, single):
    # 0.1 % on one lead adds 3 units of each part, with its sign set by the lead
    leads = [Lead(high, 1.001, 0), Lead({"vleadp": "vleadn", "vleadn": "vleadp"}[high], 1.0, 0)]
    plain = search(tmp_path / "plain", leads=leads)
    assert (plain.inphase.code, plain.vb.code) == single
    exchanged = search(tmp_path / "exchanged", leads=leads, exchange=True)
    assert (exchanged.inphase.code, exchanged.vb.code) == (5, 11)


@pytest.mark.usefixtures("needs_ngspice")
def test_balanced_dut_is_refused_in_the_first_step(tmp_path):
    with pytest.raises(TrimError, match="in-phase step: every code read under the numerical floor"):
        search(tmp_path, name="two_knob_balanced.sp", floor=FLOOR)


@pytest.mark.usefixtures("needs_ngspice")
def test_balanced_dut_reads_under_the_floor(tmp_path):
    # without the floor a code would be kept from these readings, which are round-off
    result = search(tmp_path, name="two_knob_balanced.sp")
    assert max(result.inphase.readings + result.vb.readings) < FLOOR


# make trim on stand-in filters

@pytest.fixture(scope="module")
def decoder(tmp_path_factory):
    path = tmp_path_factory.mktemp("rtl") / "trim_decoder.spice"
    assert synth_decoder.main(["--output", str(path)]) == 0
    return path


@pytest.mark.usefixtures("needs_pdk")
def test_main_refuses_a_balanced_filter(decoder, tmp_path, capsys):
    status = trim.main(["--netlist", str(TRIM_CASES / "balanced_filter.spice"), str(decoder),
                        "--workdir", str(tmp_path)])
    assert status == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("trim: in-phase step: every code read under the numerical floor")


@pytest.mark.usefixtures("needs_pdk")
def test_main_on_a_filter_without_the_inphase_knob(decoder, tmp_path, capsys):
    status = trim.main(["--netlist", str(CASES / "filter" / "itaki_filter_standin.spice"), str(decoder),
                        "--workdir", str(tmp_path)])
    out = capsys.readouterr().out
    assert status == 0
    assert "The in-phase readings agree to a part in 1e9, so this netlist has no in-phase knob" in out
    assert "kept V_B code 10, open_end = 0" in out
    assert "The V_B readings agree" not in out

    # the stand-in's in-phase pins drive nothing, so its kept code is round-off
    rows = [line.split() for line in out.splitlines() if line[:4].strip().isdigit()]
    assert [int(row[0]) for row in rows] == list(range(16))
    assert len({row[1] for row in rows}) == 1
    assert sum(row[2].endswith("*") for row in rows) == 1
    assert [row[4].endswith("*") for row in rows] == [code == 10 for code in range(16)]
