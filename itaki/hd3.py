"""Third-harmonic distortion of a transient record."""

import math
import os
import sys
from pathlib import Path

import numpy as np

PERIODS = 10
ORDER = 7
POINTS_PER_PERIOD = 50

# records of filter_hd3 by trim code, and the suffix of each code's figures
RECORDS = {8: ("hd3.dat", ""), 0: ("hd3_code0.dat", "_code0"), 15: ("hd3_code15.dat", "_code15")}


def read_wrdata(path):
    """The two columns of an ngspice wrdata file holding one real vector and its scale."""
    path = Path(path)
    rows = []
    with path.open() as stream:
        for number, line in enumerate(stream, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                # set wr_vecnames puts the vector names on the first line
                if number == 1 and len(fields) == 2:
                    continue
                raise ValueError(f"{path}:{number}: not a number in {line.strip()!r}") from None
            if len(fields) != 2:
                raise ValueError(f"{path}:{number}: expected 2 columns, found {len(fields)}")
    if len(rows) < 2:
        raise ValueError(f"{path}: holds no record")

    data = np.array(rows)
    bad = ~np.isfinite(data).all(axis=1)
    if bad.any():
        raise ValueError(f"{path}: non-finite value in data row {int(np.flatnonzero(bad)[0]) + 1}")
    return data[:, 0], data[:, 1]


def read_record(path):
    """Time and value of a transient record."""
    time, value = read_wrdata(path)
    if (np.diff(time) < 0).any():
        raise ValueError(f"{path}: time runs backwards, so the file holds more than one run")
    return time, value


def harmonic_amplitudes(time, value, frequency, periods=PERIODS, order=ORDER):
    """Peak amplitude of DC (index 0) and of each harmonic 1..order over the last whole periods."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if not (math.isfinite(frequency) and frequency > 0):
        raise ValueError(f"tone frequency must be positive, got {frequency}")
    if time.shape != value.shape or time.size < 2:
        raise ValueError("time and value must be two records of equal length")
    if not (np.isfinite(time).all() and np.isfinite(value).all()):
        raise ValueError("record holds non-finite values")
    if (np.diff(time) < 0).any():
        raise ValueError("time must not run backwards")

    # last whole periods
    period = 1 / frequency
    stop = time[-1]
    start = stop - periods * period
    held = (stop - time[0]) / period
    if start < time[0] - 1e-9 * period:
        raise ValueError(f"record holds {held:.2f} periods of {frequency:g} Hz, {periods} are needed")
    inside = time > start
    t = np.concatenate(([start], time[inside])) - start
    y = np.concatenate(([np.interp(start, time, value)], value[inside]))
    largest = np.diff(t).max()
    if largest > (1 + 1e-6) * period / POINTS_PER_PERIOD:
        raise ValueError(
            f"time step of {largest:.3g} s is coarser than 1/{POINTS_PER_PERIOD} of a period;"
            " limit the transient's maximum step"
        )

    # ngspice steps are uneven. We weight each sample by its share of the window (trapezoid
    # rule), which makes the fit the projection over whole periods, so harmonics above the
    # fitted order and spurs off the harmonic grid leak in only weakly.
    steps = np.diff(t)
    weight = np.zeros_like(t)
    weight[:-1] += steps / 2
    weight[1:] += steps / 2

    # A straight-line term takes up what is left of slow settling, which would otherwise
    # leak into the low harmonics.
    phase = 2 * np.pi * frequency * t
    columns = [np.ones_like(t), t / t[-1] - 0.5]
    for k in range(1, order + 1):
        columns += [np.cos(k * phase), np.sin(k * phase)]
    basis = np.column_stack(columns)
    root = np.sqrt(weight)
    coefficients = np.linalg.lstsq(basis * root[:, None], y * root, rcond=None)[0]

    amplitudes = np.empty(order + 1)
    amplitudes[0] = abs(coefficients[0])
    amplitudes[1:] = np.hypot(coefficients[2::2], coefficients[3::2])
    trend = coefficients[0] + coefficients[1] * columns[1]
    ac_power = np.sum(weight * (y - trend) ** 2) / np.sum(weight)
    return amplitudes, ac_power


def measure(time, value, frequency, periods=PERIODS):
    """HD3 in dBc and the fundamental's peak-to-peak amplitude."""
    amplitudes, ac_power = harmonic_amplitudes(time, value, frequency, periods)
    fundamental = amplitudes[1]

    # A dead output or a tone at another frequency leaves little in the fundamental.
    if not fundamental > 0 or fundamental**2 / 2 < 0.5 * ac_power:
        share = 0.0 if ac_power == 0 else 100 * fundamental**2 / 2 / ac_power
        raise ValueError(
            f"fundamental at {frequency:g} Hz holds {share:.1f} % of the AC power;"
            " the tone is missing or at another frequency"
        )

    if not amplitudes[3] > 0:
        raise ValueError("third harmonic came out exactly zero, which no simulated output gives")
    return 20 * math.log10(amplitudes[3] / fundamental), 2 * fundamental


def environment_float(environ, name):
    text = environ.get(name)
    if text is None:
        raise ValueError(f"{name} is not set")
    try:
        number = float(text)
    except ValueError:
        raise ValueError(f"{name}={text!r} is not a number") from None
    if not math.isfinite(number):
        raise ValueError(f"{name}={text!r} is not finite")
    return number


def main(environ=None):
    environ = os.environ if environ is None else environ
    lines = []
    try:
        folder = environ.get("SIGNOFF_DIR")
        if not folder:
            raise ValueError("SIGNOFF_DIR is not set")
        frequency = environment_float(environ, "SIGNOFF_FHD3")
        for name, suffix in RECORDS.values():
            path = Path(folder) / name
            try:
                hd3_dbc, vout_pp = measure(*read_record(path), frequency)
            except ValueError as error:
                raise ValueError(f"{name}: {error}") from None
            lines += [f"hd3{suffix}_dbc = {hd3_dbc:.3f}", f"vout_pp{suffix}_meas = {vout_pp:.6g}"]
    except (OSError, ValueError) as error:
        print(f"hd3: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0
