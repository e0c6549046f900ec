import cmath
import math
from pathlib import Path

import pytest

from itaki.trim import (EXCHANGE_PARTS, Lead, TrimError, average_exchanged, build_search_deck,
                        exchanged_readings, run_search)

CASES = Path(__file__).parent / "cases" / "trim"
SOURCES = ["vtrim0", "vtrim1", "vtrim2", "vtrim3"]
READING = "mag(v(a)-v(b))"
OWN = complex(3.1e-7, -2.2e-6)
LEAK = complex(2.65e-5, 4.1e-6)
IMBALANCED = [Lead("vleadp", 1.001, 0), Lead("vleadn", 1.0, 0)]
SWAPPED = [Lead("vleadp", 1.0, 0), Lead("vleadn", 1.001, 0)]
# 0.1 % on lead p moves the null of dut_leads.sp from 11.3 pF to 14.3 pF, and on lead n to 8.3 pF
W_R = 2 * math.pi * 1e3 * 1e3


# averaging

def test_leak_cancels_in_the_average():
    average = average_exchanged(OWN + LEAK, OWN - LEAK)
    assert abs(average - OWN) < 1e-12 * abs(OWN)


def test_average_is_half_the_sum_with_its_sign():
    average = average_exchanged(OWN + LEAK, OWN - LEAK)
    assert abs(average - 2 * OWN) > 0.4 * abs(OWN)
    assert abs(average + OWN) > 1.9 * abs(OWN)
    assert average_exchanged(complex(1, 3), complex(3, -1)) == complex(2, 1)


def test_both_orders_give_the_same_average():
    first, second = OWN + LEAK, OWN - 0.9 * LEAK
    assert average_exchanged(first, second) == average_exchanged(second, first)
    assert average_exchanged(first, second) == pytest.approx(OWN + 0.05 * LEAK, rel=1e-12)


def test_real_readings_are_taken_as_complex():
    assert average_exchanged(2e-6, 1e-6) == complex(1.5e-6, 0)


@pytest.mark.parametrize("bad", [None, math.nan, math.inf, complex(math.nan, 0), complex(0, -math.inf),
                                 "1e-6+2e-6j", b"1e-6", [1e-6, 2e-6], True])
def test_bad_second_reading_fails(bad):
    with pytest.raises(TrimError):
        average_exchanged(OWN + LEAK, bad)


@pytest.mark.parametrize("bad", [None, cmath.nan, "3e-7"])
def test_bad_first_reading_fails(bad):
    with pytest.raises(TrimError):
        average_exchanged(bad, OWN - LEAK)


def parts_of(first, second):
    return {"firstreal": [value.real for value in first], "firstimag": [value.imag for value in first],
            "secondreal": [value.real for value in second], "secondimag": [value.imag for value in second]}


def test_readings_from_the_parts():
    own = [complex(1e-6 * (code - 11.3), 2e-8 * code) for code in range(16)]
    first = [value + LEAK for value in own]
    second = [value - LEAK for value in own]
    readings = exchanged_readings([abs(value) for value in own], parts_of(first, second))
    assert readings == pytest.approx([abs(value) for value in own], rel=1e-9)


@pytest.mark.parametrize("edit", [
    lambda simulated, parts: (simulated[:15], parts),
    lambda simulated, parts: (simulated, {**parts, "secondimag": parts["secondimag"][:15]}),
    lambda simulated, parts: (simulated, {label: parts[label] for label in EXCHANGE_PARTS[:3]}),
    lambda simulated, parts: (simulated, {**parts, "secondreal": [math.nan] + parts["secondreal"][1:]}),
    lambda simulated, parts: (simulated, {**parts, "secondreal": ["1e-6"] + parts["secondreal"][1:]}),
    lambda simulated, parts: (simulated[:4] + [2 * simulated[4]] + simulated[5:], parts),
])
def test_garbled_parts_fail(edit):
    own = [complex(1e-6 * (code - 11.3), 1e-8) for code in range(16)]
    parts = parts_of([value + LEAK for value in own], [value - LEAK for value in own])
    with pytest.raises(TrimError):
        exchanged_readings(*edit([abs(value) for value in own], parts))


# deck

DUT = (CASES / "dut_leads.sp").read_text()


def test_exchange_deck_reads_every_code_in_both_orders():
    deck = build_search_deck(DUT, SOURCES, 1.8, 1e3, READING, leads=IMBALANCED, exchange=True,
                             after=["print extra"])
    control = deck[deck.index(".control"):]
    assert control.count("ac lin 1 1000 1000") == 32
    step = control.split("let trim_first_6 =")[1].split("let trim_second_6 =")[0]
    assert "alter vleadp acmag=1\nalter vleadp acphase=0\nalter vleadn acmag=1.001" in step
    assert "let trim_first_6 = v(a)-v(b)" in control
    assert "let trim_reading_6 = mag(({$trim_first_plot_6}.trim_first_6 + trim_second_6) / 2)" in control

    # the first order is back in place for the lines that follow the search
    tail = control[control.index("if trim_kept = 15"):]
    assert tail.index("alter vleadp acmag=1.001") < tail.index("print extra")


def test_leads_alone_are_set_once_before_the_codes():
    deck = build_search_deck(DUT, SOURCES, 1.8, 1e3, READING,
                             leads=[Lead("vleadp", 1, 0.057), Lead("vleadn", 1, 0)])
    control = deck[deck.index(".control"):]
    assert control.count("alter vleadp acphase=0.057") == 1
    assert control.index("alter vleadp acphase=0.057") < control.index("alter vtrim0")
    assert control.count("ac lin 1 1000 1000") == 16 and "trim_first" not in control


def test_default_deck_leaves_the_drive_alone():
    deck = build_search_deck(DUT, SOURCES, 1.8, 1e3, READING)
    assert "acmag" not in deck and "acphase" not in deck and "trim_first" not in deck


@pytest.mark.parametrize("arguments", [
    dict(exchange=True),
    dict(leads=IMBALANCED, exchange=True, extras={"inphase": "real(v(a))"}),
    dict(leads=IMBALANCED, exchange=True, reading_expr="v(a)-v(b)"),
    dict(leads=IMBALANCED, exchange=True, reading_expr="mag(v(a))-mag(v(b))"),
    dict(leads=IMBALANCED, exchange=True, reading_expr="db(v(a)-v(b))"),
    dict(leads=IMBALANCED[:1]),
    dict(leads=IMBALANCED + [Lead("vcmin", 1, 0)]),
    dict(leads=[Lead("vleadp", 1, 0), Lead("VLEADP", 1.001, 0)]),
    dict(leads=[Lead("vleadp", math.nan, 0), Lead("vleadn", 1, 0)]),
    dict(leads=[Lead("vleadp", 0, 0), Lead("vleadn", 1, 0)]),
    dict(leads=[Lead("vleadp", 1, "0.057"), Lead("vleadn", 1, 0)]),
    dict(leads=[Lead("vleadp", 1, math.inf), Lead("vleadn", 1, 0)]),
    dict(leads=[Lead("v leadp", 1, 0), Lead("vleadn", 1, 0)]),
])
def test_deck_rejects_bad_lead_settings(arguments):
    settings = dict(reading_expr=READING)
    settings.update(arguments)
    with pytest.raises(TrimError):
        build_search_deck(DUT, SOURCES, 1.8, 1e3, **settings)


# search on a circuit whose lead difference moves the null

def search(tmp_path, name, **options):
    return run_search(DUT, tmp_path / name, SOURCES, 1.8, 1e3, READING, **options)


def test_exchange_keeps_the_code_that_the_imbalance_moves(tmp_path):
    balanced = search(tmp_path, "balanced")
    single = search(tmp_path, "single", leads=IMBALANCED)
    other_way = search(tmp_path, "other_way", leads=SWAPPED)
    exchanged = search(tmp_path, "exchanged", leads=IMBALANCED, exchange=True)
    assert (balanced.code, single.code, other_way.code, exchanged.code) == (11, 14, 8, 11)

    # the mean drive is 1.0005, and the leak is gone from every reading
    assert exchanged.readings == pytest.approx([1.0005 * value for value in balanced.readings], rel=1e-6)
    assert exchanged.readings[0] == pytest.approx(W_R * 11.3e-12 * 1.0005, rel=1e-3)
    assert single.readings[0] == pytest.approx(W_R * 14.3e-12 * 1.0005, rel=1e-3)

    # the first reading of each code is the single one
    first = [math.hypot(real, imag) for real, imag in
             zip(exchanged.parts["firstreal"], exchanged.parts["firstimag"])]
    assert first == pytest.approx(single.readings, rel=1e-9)


def test_exchange_in_either_lead_order_reads_the_same(tmp_path):
    forward = search(tmp_path, "forward", leads=IMBALANCED, exchange=True)
    backward = search(tmp_path, "backward", leads=SWAPPED, exchange=True)
    assert backward.parts["firstimag"] == pytest.approx(forward.parts["secondimag"], rel=1e-9)
    assert backward.readings == pytest.approx(forward.readings, rel=1e-9)
    assert backward.code == forward.code == 11

    # listing the sources the other way round changes nothing
    listed = search(tmp_path, "listed", leads=IMBALANCED[::-1], exchange=True)
    assert listed.readings == pytest.approx(forward.readings, rel=1e-9)


def test_exchange_cancels_a_skew(tmp_path):
    skewed = [Lead("vleadp", 1, 0.5), Lead("vleadn", 1, 0)]
    balanced = search(tmp_path, "balanced")
    exchanged = search(tmp_path, "exchanged", leads=skewed, exchange=True)
    assert exchanged.code == 11
    scale = abs(1 + cmath.exp(1j * math.radians(0.5))) / 2
    assert exchanged.readings == pytest.approx([scale * value for value in balanced.readings], rel=1e-6)


def fake_ngspice(tmp_path, text):
    block = tmp_path / "block.txt"
    block.write_text(text)
    fake = tmp_path / "fake-ngspice"
    fake.write_text(f"#!/bin/sh\ncp {block} trim_readings.txt\n")
    fake.chmod(0o755)
    return str(fake)


def test_recorded_exchange_block_gives_its_code(tmp_path):
    text = (CASES / "exchange_good.txt").read_text()
    result = search(tmp_path, "run", leads=IMBALANCED, exchange=True, ngspice=fake_ngspice(tmp_path, text))
    assert result.code == 11 and result.open_end == 0
    assert set(result.parts) == set(EXCHANGE_PARTS)


def with_line(text, name, value):
    lines = text.splitlines()
    index = [line.split(" = ")[0] for line in lines].index(name)
    lines[index] = f"{name} = {value}" if value is not None else f"{name}4 = {lines[index].split(' = ')[1]}"
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("name, value", [
    ("trim_secondimag_11", "nan"),
    ("trim_secondreal_11", "inf"),
    ("trim_secondreal_11", "1e-6,2e-6"),
    ("trim_reading_11", "3.7718e-06"),
    ("trim_secondimag_4", None),
])
def test_garbled_exchange_block_fails(tmp_path, name, value):
    text = with_line((CASES / "exchange_good.txt").read_text(), name, value)
    with pytest.raises(TrimError):
        search(tmp_path, "run", leads=IMBALANCED, exchange=True, ngspice=fake_ngspice(tmp_path, text))


def test_missing_second_reading_fails(tmp_path):
    text = (CASES / "exchange_good.txt").read_text()
    text = "\n".join(line for line in text.splitlines() if not line.startswith("trim_second")) + "\n"
    with pytest.raises(TrimError, match="no second"):
        search(tmp_path, "run", leads=IMBALANCED, exchange=True, ngspice=fake_ngspice(tmp_path, text))
