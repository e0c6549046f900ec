"""Trim readings under a tester drive whose two leads are not balanced."""

import cmath
import math
import numbers

from itaki.trim import CODES, TrimError, select_code


def _complex_series(values, name):
    values = list(values)
    if len(values) != CODES:
        raise TrimError(f"{len(values)} {name} values, {CODES} expected")
    for code, value in enumerate(values):
        if isinstance(value, bool) or not isinstance(value, numbers.Complex):
            raise TrimError(f"code {code}: {name} {value!r} is not a number")
        if not cmath.isfinite(value):
            raise TrimError(f"code {code}: {name} {value} is not finite")
    return [complex(value) for value in values]


def lead_leak(first, second):
    """Half the difference of the readings taken before and after the lead exchange.

    That is the part of each reading that the drive's own imbalance adds, the
    part that the mean of the two readings cancels.
    """
    first = _complex_series(first, "first reading")
    second = _complex_series(second, "second reading")
    return [(one - other) / 2 for one, other in zip(first, second)]


def lost_db(ideal_readings, code, ideal_code):
    """Rejection given up by keeping code instead of ideal_code, from the ideal drive's readings."""
    select_code(ideal_readings)
    for name, value in (("code", code), ("ideal code", ideal_code)):
        if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value < CODES:
            raise TrimError(f"{name} {value!r} is not a trim code")
    if ideal_readings[ideal_code] <= 0:
        raise TrimError(f"the ideal reading at code {ideal_code} is zero")
    return 20 * math.log10(ideal_readings[code] / ideal_readings[ideal_code])


def _first_crossing(a, b, c):
    """Least t above zero at which a t^2 + b t + c, not negative at t = 0, falls below zero, or None."""
    if c == 0 and (b < 0 or (b == 0 and a < 0)):
        return 0.0
    if a == 0:
        return -c / b if b < 0 else None
    discriminant = b * b - 4 * a * c
    if discriminant <= 0:
        return None
    q = -(b + math.copysign(math.sqrt(discriminant), b)) / 2
    roots = [root for root in (q / a, c / q) if root > 0]
    return min(roots) if roots else None


def balance_limit(own, leak):
    """How far the leak can grow before the search leaves the code it keeps on own alone.

    own holds the complex readings of the ideal drive and leak the complex part
    that one drive imbalance adds to each code. The reading at code k under t
    times that imbalance is |own_k + t leak_k|, whose square is quadratic in t,
    so each rival code overtakes the kept one at a root. Returns the least
    such t (math.inf when no code ever does) and the code that takes over.
    """
    own = _complex_series(own, "own reading")
    leak = _complex_series(leak, "leak")
    kept = select_code([abs(value) for value in own])

    limit, rival = math.inf, None
    for code in range(CODES):
        if code == kept:
            continue
        a = abs(leak[code]) ** 2 - abs(leak[kept]) ** 2
        b = 2 * ((own[code] * leak[code].conjugate()).real - (own[kept] * leak[kept].conjugate()).real)
        c = abs(own[code]) ** 2 - abs(own[kept]) ** 2
        crossing = _first_crossing(a, b, c)
        if crossing is not None and crossing < limit:
            limit, rival = crossing, code
    return limit, rival
