import math
from pathlib import Path

import pytest

from itaki.trim import (TrimError, build_search_deck, open_end, parse_kept_code, parse_readings,
                        parse_series, search_order, select_code)

CASES = Path(__file__).parent / "cases" / "trim"
SOURCES = ["vtrim0", "vtrim1", "vtrim2", "vtrim3"]


def v_shape(best, floor=1e-6):
    return [1e-4 * abs(code - best) + floor for code in range(16)]


# selection

@pytest.mark.parametrize("best", [0, 3, 8, 11, 15])
def test_known_best_code(best):
    assert select_code(v_shape(best)) == best


def test_all_equal_keeps_default():
    assert select_code([2e-4] * 16) == 8


def test_tie_goes_to_code_nearest_8():
    readings = [1e-3] * 16
    readings[3] = readings[12] = 1e-5
    assert select_code(readings) == 12
    readings[12], readings[5] = 1e-3, 1e-5
    assert select_code(readings) == 5


def test_equidistant_tie_goes_to_higher_code():
    readings = [1e-3] * 16
    readings[7] = readings[9] = 1e-5
    assert select_code(readings) == 9
    readings[7] = readings[9] = 1e-3
    readings[1] = readings[15] = 1e-5
    assert select_code(readings) == 15


def test_unequal_values_both_orders():
    readings = [1e-3] * 16
    readings[3], readings[12] = 1e-5, 2e-5
    assert select_code(readings) == 3
    readings[3], readings[12] = 2e-5, 1e-5
    assert select_code(readings) == 12


def test_slightly_smaller_far_code_wins():
    readings = [1e-3] * 16
    readings[8], readings[0] = 1.000001e-6, 1e-6
    assert select_code(readings) == 0


def test_search_order_covers_every_code_once():
    order = search_order()
    assert order[:5] == [8, 9, 7, 10, 6]
    assert sorted(order) == list(range(16))


@pytest.mark.parametrize("readings", [
    v_shape(9)[:15],
    v_shape(9) + [1e-3],
    [math.nan] + v_shape(9)[1:],
    v_shape(9)[:9] + [math.nan] + v_shape(9)[10:],
    v_shape(9)[:4] + [math.inf] + v_shape(9)[5:],
    v_shape(9)[:2] + [-1e-4] + v_shape(9)[3:],
    v_shape(9)[:2] + ["1e-4"] + v_shape(9)[3:],
    v_shape(9)[:2] + [None] + v_shape(9)[3:],
])
def test_bad_readings_are_errors(readings):
    with pytest.raises(TrimError):
        select_code(readings)


# open end

def falling_to(end):
    """Readings that fall by the same step all the way to one end of the range."""
    return [1e-5 * (1 + abs(code - end)) for code in range(16)]


@pytest.mark.parametrize("end", [0, 15])
def test_open_end_at_either_end(end):
    assert select_code(falling_to(end)) == end
    assert open_end(falling_to(end)) == 1


@pytest.mark.parametrize("best", [1, 8, 14])
def test_interior_minimum_is_not_open(best):
    assert open_end(v_shape(best)) == 0


@pytest.mark.parametrize("end, inner, next_inner", [(0, 1, 2), (15, 14, 13)])
def test_flat_step_next_to_the_end_is_not_open(end, inner, next_inner):
    readings = falling_to(end)
    readings[next_inner] = readings[inner]
    assert select_code(readings) == end
    assert open_end(readings) == 0


@pytest.mark.parametrize("end, inner", [(0, 1), (15, 14)])
def test_tie_with_the_end_keeps_the_inner_code(end, inner):
    readings = falling_to(end)
    readings[inner] = readings[end]
    assert select_code(readings) == inner
    assert open_end(readings) == 0


@pytest.mark.parametrize("end, inner, next_inner", [(0, 1, 2), (15, 14, 13)])
def test_rise_then_fall_at_the_end_is_not_open(end, inner, next_inner):
    readings = [1e-3] * 16
    readings[end], readings[inner], readings[next_inner] = 1e-6, 3e-6, 2e-6
    assert select_code(readings) == end
    assert open_end(readings) == 0
    readings[inner], readings[next_inner] = 2e-6, 3e-6
    assert open_end(readings) == 1


def test_open_end_refuses_bad_readings():
    with pytest.raises(TrimError):
        open_end(falling_to(0)[:15])
    with pytest.raises(TrimError):
        open_end([math.nan] + falling_to(0)[1:])


# parsing

def read_case(name):
    return (CASES / name).read_text()


def test_parse_good_block():
    readings = parse_readings(read_case("good.txt"))
    assert len(readings) == 16
    assert readings[0] == pytest.approx(1e-4 * 11.3 + 2e-6, rel=1e-12)
    assert select_code(readings) == 11
    assert parse_kept_code(read_case("good.txt")) == 11


def test_parse_keeps_code_order_of_lines_irrelevant():
    assert parse_readings(read_case("good_shuffled.txt")) == parse_readings(read_case("good.txt"))


@pytest.mark.parametrize("name", [
    "missing_code.txt",
    "repeated_code.txt",
    "code_out_of_range.txt",
    "unparsed_line.txt",
    "complex_reading.txt",
    "fewer_codes.txt",
    "no_block.txt",
])
def test_garbled_blocks_are_errors(name):
    with pytest.raises(TrimError):
        parse_readings(read_case(name))


@pytest.mark.parametrize("name", ["nan_first.txt", "nan_minimum.txt", "inf.txt", "negative.txt"])
def test_bad_values_parse_but_never_give_a_code(name):
    readings = parse_readings(read_case(name))
    with pytest.raises(TrimError):
        select_code(readings)


def with_parts(text, edit=None):
    """The good block with an in-phase and a quadrature line after every reading."""
    lines = []
    for line in text.splitlines():
        lines.append(line)
        if line.startswith("trim_reading_"):
            code = int(line.split()[0].rsplit("_", 1)[1])
            lines += [f"trim_inphase_{code} = {1e-9 * code:.6e}",
                      f"trim_quadrature_{code} = {-1e-6 * (code - 7.25):.6e}"]
    if edit:
        lines = edit(lines)
    return "\n".join(lines) + "\n"


def test_parse_series_reads_the_parts():
    series = parse_series(with_parts(read_case("good.txt")), ("inphase", "quadrature"))
    assert series["reading"] == parse_readings(read_case("good.txt"))
    assert series["inphase"][3] == pytest.approx(3e-9, rel=1e-9)
    assert series["quadrature"][0] == pytest.approx(7.25e-6, rel=1e-9)
    assert series["quadrature"][15] == pytest.approx(-7.75e-6, rel=1e-9)


@pytest.mark.parametrize("edit", [
    lambda lines: [line for line in lines if line != "trim_inphase_4 = 4.000000e-09"],
    lambda lines: lines[:5] + ["trim_quadrature_2 = 1.0e-06"] + lines[5:],
    lambda lines: [line.replace("trim_inphase_6 = 6.000000e-09", "trim_inphase_6 = nan")
                   for line in lines],
    lambda lines: [line.replace("trim_inphase_6 = 6.000000e-09", "trim_inphase_6 = 6e-09,1e-9")
                   for line in lines],
    lambda lines: lines[:5] + ["trim_other_2 = 1.0e-06"] + lines[5:],
    lambda lines: lines[:5] + ["trim_inphase_16 = 1.0e-06"] + lines[5:],
])
def test_garbled_parts_are_errors(edit):
    with pytest.raises(TrimError):
        parse_series(with_parts(read_case("good.txt"), edit), ("inphase", "quadrature"))


def test_parts_in_a_plain_reading_block_are_errors():
    with pytest.raises(TrimError, match="unparsed"):
        parse_readings(with_parts(read_case("good.txt")))


def test_kept_code_must_be_one_integral_code():
    with pytest.raises(TrimError):
        parse_kept_code("trim_kept = 8.5\n")
    with pytest.raises(TrimError):
        parse_kept_code("trim_kept = 16\n")
    with pytest.raises(TrimError):
        parse_kept_code("trim_kept = 8\ntrim_kept = 9\n")
    with pytest.raises(TrimError):
        parse_kept_code("")


# deck

DUT = "* dut\nvtrim0 t0 0 0\nvtrim1 t1 0 0\nvtrim2 t2 0 0\nvtrim3 t3 0 0\n.end\n"


def test_deck_steps_every_code_with_alter():
    deck = build_search_deck(DUT, SOURCES, 1.62, 30e6, "mag(v(outp)-v(outn))",
                             after=["print extra"])
    control = deck[deck.index(".control"):]
    assert deck.count(".end\n") == 1 and deck.rstrip().endswith(".end")
    assert "set num_threads=1" in control
    assert "reset" not in control and "alterparam" not in control
    assert control.count("ac lin 1 30000000 30000000") == 16

    # code 5 is bits 0 and 2 high, and its levels come just before its analysis
    step = control.split("let trim_reading_5 =")[0].split("let trim_reading_4 =")[1]
    assert "alter vtrim0 dc=1.62\nalter vtrim1 dc=0\nalter vtrim2 dc=1.62\nalter vtrim3 dc=0" in step
    assert control.index("if trim_kept = 15") < control.index("print extra")


def test_deck_writes_extras_beside_each_reading():
    deck = build_search_deck(DUT, SOURCES, 1.8, 30e6, "mag(v(outp)-v(outn))",
                             extras={"inphase": "real(v(outp)-v(outn))"})
    step = deck.split("let trim_reading_8 =")[1].split("let trim_reading_9 =")[0]
    assert "let trim_inphase_8 = real(v(outp)-v(outn))" in step
    assert "print trim_inphase_8 >> trim_readings.txt" in step
    assert deck.count("let trim_inphase_") == 16


@pytest.mark.parametrize("extras", [
    {"reading": "real(v(a))"}, {"in_phase": "real(v(a))"}, {"Inphase": "real(v(a))"},
    {"inphase": ""}, {"inphase": "real(v(a))\nquit"}, {"inphase": None},
])
def test_deck_rejects_bad_extras(extras):
    with pytest.raises(TrimError):
        build_search_deck(DUT, SOURCES, 1.8, 30e6, "mag(v(outp)-v(outn))", extras=extras)


@pytest.mark.parametrize("arguments", [
    dict(trim_sources=SOURCES[:3]),
    dict(trim_sources=["vtrim0", "vtrim1", "vtrim2", "v trim3"]),
    dict(vdd=0),
    dict(vdd=math.nan),
    dict(freq=-30e6),
    dict(freq="30e6"),
    dict(reading_expr=""),
    dict(reading_expr="mag(v(outp))\nquit"),
    dict(after=["print a\nquit"]),
])
def test_deck_rejects_bad_arguments(arguments):
    settings = dict(trim_sources=SOURCES, vdd=1.8, freq=30e6, reading_expr="mag(v(outp)-v(outn))")
    settings.update(arguments)
    with pytest.raises(TrimError):
        build_search_deck(DUT, **settings)


def test_deck_rejects_dut_with_control_block():
    with pytest.raises(TrimError):
        build_search_deck(DUT.replace(".end", ".control\nop\n.endc\n.end"), SOURCES, 1.8, 30e6,
                          "mag(v(outp)-v(outn))")
