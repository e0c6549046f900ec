import math

import pytest

from itaki.trim import TrimError, check_reapplied

READINGS = [float(16 - code) for code in range(16)]
READINGS[5] = 0.5


def test_same_reading_passes():
    check_reapplied(READINGS, 5, 0.5)


def test_small_resolve_difference_passes():
    check_reapplied(READINGS, 5, 0.5 * (1 + 5e-4))


def test_reading_of_another_code_fails():
    with pytest.raises(TrimError):
        check_reapplied(READINGS, 5, READINGS[6])


def test_reading_twice_as_large_fails():
    with pytest.raises(TrimError):
        check_reapplied(READINGS, 5, 1.0)


def test_close_neighbour_is_caught_in_both_orders():
    readings = list(READINGS)
    readings[4], readings[5] = 0.5, 0.503
    check_reapplied(readings, 4, 0.5005)
    with pytest.raises(TrimError):
        check_reapplied(readings, 4, 0.5028)
    readings[4], readings[5] = 0.503, 0.5
    check_reapplied(readings, 5, 0.5005)
    with pytest.raises(TrimError):
        check_reapplied(readings, 5, 0.5028)


@pytest.mark.parametrize("reading", [math.nan, math.inf, None, "0.5", True])
def test_garbled_reading_fails(reading):
    with pytest.raises(TrimError):
        check_reapplied(READINGS, 5, reading)


def test_garbled_readings_fail():
    with pytest.raises(TrimError):
        check_reapplied(READINGS[:15], 5, 0.5)
