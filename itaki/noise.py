"""Input-referred noise over a band, and its split into thermal and flicker parts."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from itaki.hd3 import environment_float, read_wrdata

MINIMUM_POINTS = 3

# records of filter_noise by trim code
RECORDS = {8: "noise.dat", 0: "noise_code0.dat", 15: "noise_code15.dat"}


def read_spectrum(path):
    """Frequency and noise density of a .noise record."""
    frequency, density = read_wrdata(path)
    check_spectrum(frequency, density)
    return frequency, density


def check_spectrum(frequency, density):
    if frequency.shape != density.shape or frequency.size < 2:
        raise ValueError("frequency and density must be two records of equal length")
    bad = ~(np.isfinite(frequency) & np.isfinite(density))
    if bad.any():
        raise ValueError(f"non-finite value at point {int(np.flatnonzero(bad)[0]) + 1}")
    if not (frequency > 0).all() or (np.diff(frequency) <= 0).any():
        raise ValueError("frequencies must be positive and rise from point to point")
    if not (density > 0).all():
        point = int(np.flatnonzero(density <= 0)[0])
        raise ValueError(f"density {density[point]:g} at {frequency[point]:g} Hz is not positive")


def band(frequency, density, low, high):
    """Frequency and density squared of the points inside [low, high], once the data cover it."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    check_spectrum(frequency, density)
    if not (math.isfinite(low) and math.isfinite(high) and 0 < low < high):
        raise ValueError(f"band {low:g} to {high:g} Hz is not a band")

    # ngspice ends a dec sweep at the last point below its stop frequency, so a deck
    # that stops at the band edge leaves the top of the band out.
    tolerance = 1e-6
    if frequency[0] > low * (1 + tolerance) or frequency[-1] < high * (1 - tolerance):
        raise ValueError(
            f"data run from {frequency[0]:g} to {frequency[-1]:g} Hz and do not cover"
            f" the band {low:g} to {high:g} Hz"
        )

    inside = (frequency >= low * (1 - tolerance)) & (frequency <= high * (1 + tolerance))
    if inside.sum() < MINIMUM_POINTS:
        raise ValueError(f"only {int(inside.sum())} points inside the band")
    return frequency[inside], density[inside] ** 2


def integrate(frequency, density, low, high):
    """Integral of the density squared over the band, trapezoidal in linear frequency (V^2)."""
    band(frequency, density, low, high)
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2

    # band edges, log-log between the neighbouring points
    ends = np.exp(np.interp(np.log([low, high]), np.log(frequency), np.log(power)))
    inside = (frequency > low) & (frequency < high)
    f = np.concatenate(([low], frequency[inside], [high]))
    s = np.concatenate(([ends[0]], power[inside], [ends[1]]))
    return float(np.sum(np.diff(f) * (s[1:] + s[:-1]) / 2))


def split(frequency, density, low, high):
    """Coefficients A (V^2/Hz) and B (V^2) of the fit of the density squared to A + B / f."""
    f, s = band(frequency, density, low, high)

    # Residuals are taken relative to each point, so the flicker decades do not swamp the floor.
    basis = np.column_stack([np.ones_like(f), 1 / f]) / s[:, None]
    target = np.ones_like(f)
    coefficients = np.linalg.lstsq(basis, target, rcond=None)[0]
    if (coefficients >= 0).all():
        return float(coefficients[0]), float(coefficients[1])

    # non-negative fit
    best = None
    for j in range(2):
        column = basis[:, j]
        value = column @ target / (column @ column)
        residual = np.sum((target - value * column) ** 2)
        if best is None or residual < best[0]:
            best = (residual, j, value)
    result = [0.0, 0.0]
    result[best[1]] = float(best[2])
    return result[0], result[1]


def measure(frequency, density, low, high):
    """Total, thermal and flicker input-referred noise over the band, in uV rms."""
    total = integrate(frequency, density, low, high)
    white, flicker = split(frequency, density, low, high)
    return {
        "in_uvrms": 1e6 * math.sqrt(total),
        "thermal_uvrms": 1e6 * math.sqrt(white * (high - low)),
        "flicker_uvrms": 1e6 * math.sqrt(flicker * math.log(high / low)),
    }


def main(environ=None):
    environ = os.environ if environ is None else environ
    try:
        folder = environ.get("SIGNOFF_DIR")
        if not folder:
            raise ValueError("SIGNOFF_DIR is not set")
        low = environment_float(environ, "SIGNOFF_FNOISE_LO")
        high = environment_float(environ, "SIGNOFF_FNOISE_HI")
        by_code = {}
        for code, name in RECORDS.items():
            try:
                by_code[code] = measure(*read_spectrum(Path(folder) / name), low, high)
            except ValueError as error:
                raise ValueError(f"{name}: {error}") from None
    except (OSError, ValueError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1

    # every part at the default code, the total at both ends of the range
    for name, value in by_code[8].items():
        print(f"{name} = {value:.4g}")
    for code in (0, 15):
        print(f"in_code{code}_uvrms = {by_code[code]['in_uvrms']:.4g}")
    return 0
