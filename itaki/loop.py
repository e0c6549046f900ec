"""Loop gain and phase margin from a voltage-and-current double injection."""

import math
import os
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

# v(a_p) v(a_n) v(b_p) v(b_n) i(vprb_p) i(vprb_n), each written as frequency, real, imaginary
VECTORS = 6
COLUMNS = 3 * VECTORS

# AC magnitude of every probe source, per side
INJECTION = 1.0

# wrdata keeps 9 significant digits by default
TOLERANCE = 1e-6

# A loop whose phase starts further than this from 0 deg has positive feedback at the low end.
# Its phase is then read from -180 deg, so the margin comes out at or under zero.
START_PHASE_LIMIT_DEG = 135.0


class Run(NamedTuple):
    """Common-mode quantities of one injection run."""

    frequency: np.ndarray
    a: np.ndarray
    b: np.ndarray
    current: np.ndarray


class Margin(NamedTuple):
    phase_margin_deg: float
    unity_gain_hz: float
    dc_gain_db: float


def read_columns(path):
    """Rows of an ngspice wrdata file of complex vectors, header line allowed."""
    path = Path(path)
    rows = []
    with path.open() as stream:
        for number, line in enumerate(stream, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError:
                # set wr_vecnames puts the vector names on the first line
                if number == 1 and len(fields) == COLUMNS:
                    continue
                raise ValueError(f"{path}:{number}: not a number in {line.strip()[:80]!r}") from None
            if len(values) != COLUMNS:
                raise ValueError(
                    f"{path}:{number}: expected {COLUMNS} columns ({VECTORS} complex vectors),"
                    f" found {len(values)}"
                )
            rows.append(values)
    if len(rows) < 2:
        raise ValueError(f"{path}: holds fewer than 2 frequency points")

    data = np.array(rows)
    bad = ~np.isfinite(data).all(axis=1)
    if bad.any():
        raise ValueError(f"{path}: non-finite value in data row {int(np.flatnonzero(bad)[0]) + 1}")
    return data


def read_run(path):
    """Frequency and common-mode voltages and current of one run."""
    data = read_columns(path)
    frequency = data[:, 0]

    # wrdata repeats the scale in front of every vector
    for k in range(1, VECTORS):
        scale = data[:, 3 * k]
        if (np.abs(scale - frequency) > TOLERANCE * np.abs(frequency)).any():
            raise ValueError(f"{path}: frequency of vector {k + 1} differs from that of vector 1")
    check_frequency(frequency)

    vectors = data[:, 1::3] + 1j * data[:, 2::3]
    a_p, a_n, b_p, b_n, i_p, i_n = vectors.T
    return Run(frequency, (a_p + a_n) / 2, (b_p + b_n) / 2, i_p + i_n)


def check_frequency(frequency):
    if frequency.size < 2:
        raise ValueError("fewer than 2 frequency points")
    if not np.isfinite(frequency).all():
        raise ValueError("non-finite frequency")
    if not (frequency > 0).all() or (np.diff(frequency) <= 0).any():
        raise ValueError("frequencies must be positive and rise from point to point")


def loop_gain(voltage, current):
    """Return ratio T of the loop broken at the probes, from the voltage run and the current run.

    The probe voltage source sits between a, the side that drives the break, and b, the side
    that senses it, with v(a) - v(b) = V, and its current i flows from a into b. The current
    source injects I into b, so i + I flows into the network on side b. We take
        Tv = -v(a) / v(b)     with V = 1 and I = 0,
        Ti = -i / (i + I)     with V = 0 and I = 1,
    and T = (Tv Ti - 1) / (Tv + Ti + 2), which is 1 / (1 + T) = 1 / (1 + Tv) + 1 / (1 + Ti).

    Note that a probe with the sensing and the driving end of a loop on the same side cuts no
    loop. Tv Ti is then 1 and T comes out near zero, so such a deck fails at the first point.
    """
    for run in (voltage, current):
        check_frequency(run.frequency)
    if voltage.frequency.shape != current.frequency.shape or (
        np.abs(voltage.frequency - current.frequency) > TOLERANCE * voltage.frequency
    ).any():
        raise ValueError("the voltage run and the current run are not on the same frequencies")

    # Each run is recognised by its probe voltage, which catches swapped files.
    step = voltage.a - voltage.b
    scale = np.maximum(1.0, np.maximum(np.abs(voltage.a), np.abs(voltage.b)))
    if (np.abs(step - INJECTION) > TOLERANCE * scale).any():
        raise ValueError(f"voltage run: v(a) - v(b) is not the injected {INJECTION:g} V")
    step = current.a - current.b
    scale = np.maximum(np.abs(current.a), np.abs(current.b))
    if (np.abs(step) > TOLERANCE * scale).any():
        raise ValueError("current run: v(a) and v(b) differ, so the probe voltage is not zero")

    # both sides inject into the summed current
    injected = 2 * INJECTION
    with np.errstate(divide="ignore", invalid="ignore"):
        tv = -voltage.a / voltage.b
        ti = -current.current / (current.current + injected)
        gain = (tv * ti - 1) / (tv + ti + 2)
    bad = ~np.isfinite(gain)
    if bad.any():
        point = int(np.flatnonzero(bad)[0])
        raise ValueError(f"loop gain is not finite at {voltage.frequency[point]:g} Hz")
    return voltage.frequency, gain


def margin(frequency, gain):
    """Phase margin at the first unity-gain crossing, that frequency and the gain at the first point.

    Negative feedback starts near 0 deg. A loop that starts near 180 deg feeds back positively, so
    it starts from -180 deg and its margin is negative: a loop gain over 1 there cannot be stable.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    check_frequency(frequency)
    if gain.shape != frequency.shape:
        raise ValueError("frequency and loop gain must be two records of equal length")
    if not np.isfinite(gain).all():
        raise ValueError("loop gain holds non-finite values")

    magnitude = np.abs(gain)
    if not magnitude[0] >= 1:
        raise ValueError(f"|T| is {magnitude[0]:.3g} at the first point, {frequency[0]:g} Hz, already below 1")
    below = np.flatnonzero(magnitude < 1)
    if not below.size:
        raise ValueError(f"|T| stays above 1 up to {frequency[-1]:g} Hz, so it has no unity-gain crossing")

    # np.angle puts the first point in (-180, 180] deg and unwrap carries on from there
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if phase[0] > START_PHASE_LIMIT_DEG:
        phase -= 360

    # crossing, linear in log frequency and log magnitude
    k = int(below[0])
    x = np.log(frequency[k - 1 : k + 1])
    y = np.log(magnitude[k - 1 : k + 1])
    fraction = y[0] / (y[0] - y[1])
    crossing = x[0] + fraction * (x[1] - x[0])
    crossing_phase = phase[k - 1] + fraction * (phase[k] - phase[k - 1])

    return Margin(
        phase_margin_deg=float(180 + crossing_phase),
        unity_gain_hz=float(math.exp(crossing)),
        dc_gain_db=float(20 * math.log10(magnitude[0])),
    )


def measure_node(folder, node):
    """Margin of one node from loop_v_NODE.dat and loop_i_NODE.dat in folder."""
    folder = Path(folder)
    voltage = read_run(folder / f"loop_v_{node}.dat")
    current = read_run(folder / f"loop_i_{node}.dat")
    return margin(*loop_gain(voltage, current))


def main(environ=None, nodes=(1, 2)):
    environ = os.environ if environ is None else environ
    try:
        folder = environ.get("SIGNOFF_DIR")
        if not folder:
            raise ValueError("SIGNOFF_DIR is not set")
        margins = {}
        for node in nodes:
            try:
                margins[node] = measure_node(folder, node)
            except ValueError as error:
                raise ValueError(f"node {node}: {error}") from None
    except (OSError, ValueError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1

    for node, figures in margins.items():
        print(f"pm_node{node}_deg = {figures.phase_margin_deg:.3f}")
    for node, figures in margins.items():
        print(f"ugf_node{node}_mhz = {figures.unity_gain_hz / 1e6:.6g}")
    for node, figures in margins.items():
        print(f"dc_gain_node{node}_db = {figures.dc_gain_db:.3f}")
    worst = min(figures.phase_margin_deg for figures in margins.values())
    print(f"pm_deg = {worst:.3f}")
    return 0
