#!/usr/bin/env python3
"""Trim search on the whole filter under an imbalanced tester drive, with and without the lead exchange."""

import cmath
import math
import sys
from pathlib import Path

# signoff runs this file by path from the project root, which leaves the package off sys.path.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from itaki import filter_bench  # noqa: E402
from itaki.filter_bench import BenchError  # noqa: E402
from itaki.netlist import NetlistError, imbalance  # noqa: E402
from itaki.tester import balance_limit, lead_leak, lost_db  # noqa: E402
from itaki.trim import Lead, TrimError, average_exchanged, check_reapplied, run_search  # noqa: E402

# 0.1 % between the drives, and 0.057 degrees (about 5 ps at 30 MHz)
IMBALANCE = 1e-3
SKEW_DEG = 0.057
PASSBAND = 100e3
SIDE = "p"
SIGNAL = "v(outp)-v(outn)"
PARTS = {"inphase": f"real({SIGNAL})", "quadrature": f"imag({SIGNAL})"}
# the single reading must be the first of the exchanged pair, as both come from one drive
SAME_READING = 1e-4

LEAD_P, LEAD_N = filter_bench.LEAD_SOURCES
CASES = {
    "ideal": ((1.0, 0.0), False),
    "amplitude": ((1.0 + IMBALANCE, 0.0), False),
    "amplitude_exchanged": ((1.0 + IMBALANCE, 0.0), True),
    "skew": ((1.0, SKEW_DEG), False),
    "skew_exchanged": ((1.0, SKEW_DEG), True),
}


def rejection_lines(ftone):
    """The CM reading again at the kept code, then the passband DM gain with lead n turned over."""
    return [
        f"ac lin 1 {ftone:.9g} {ftone:.9g}",
        f"let tester_cm_gain = {filter_bench.READING}",
        "print tester_cm_gain",
        f"alter {LEAD_P} acmag=0.5",
        f"alter {LEAD_P} acphase=0",
        f"alter {LEAD_N} acmag=0.5",
        f"alter {LEAD_N} acphase=180",
        f"ac lin 1 {PASSBAND:.9g} {PASSBAND:.9g}",
        f"let tester_dm_gain = {filter_bench.READING}",
        "print tester_dm_gain",
    ]


def searches(deck, workdir, vdd, ftone):
    results = {}
    for name, ((magnitude, phase), exchange) in CASES.items():
        leads = [Lead(LEAD_P, magnitude, phase), Lead(LEAD_N, 1.0, 0.0)]
        options = {"leads": leads, "exchange": exchange}
        if name == "ideal":
            options.update(extras=PARTS, after=rejection_lines(ftone))
        results[name] = run_search(deck, workdir / name, filter_bench.TRIM_SOURCES, vdd, ftone,
                                   filter_bench.READING, **options)
    return results


def exchanged_pair(result):
    parts = result.parts
    first = [complex(real, imag) for real, imag in zip(parts["firstreal"], parts["firstimag"])]
    second = [complex(real, imag) for real, imag in zip(parts["secondreal"], parts["secondimag"])]
    return first, second


def check_single(single, exchanged, name):
    """The single search must have read what the exchanged one read first."""
    first, _ = exchanged_pair(exchanged)
    for code, (reading, value) in enumerate(zip(single.readings, first)):
        if not math.isclose(reading, abs(value), rel_tol=SAME_READING):
            raise BenchError(f"{name}: code {code} read {reading:.6g} alone and {abs(value):.6g} "
                             "first in the exchanged search")


def print_table(results, rejection, lost):
    names = list(CASES)
    print("CM-to-DM gain at each code, lead p drive against lead n at unit AC, 0 degrees", file=sys.stderr)
    print("code  " + "  ".join(f"{name:>19}" for name in names), file=sys.stderr)
    for code in range(len(results["ideal"].readings)):
        row = "  ".join(f"{results[name].readings[code]:19.4e}" for name in names)
        print(f"{code:4d}  {row}", file=sys.stderr)
    print("kept  " + "  ".join(f"{results[name].code:19d}" for name in names), file=sys.stderr)
    print("dB    " + "  ".join(f"{rejection[name]:19.2f}" for name in names), file=sys.stderr)
    print("lost  " + "  ".join(f"{lost[name]:19.2f}" for name in names), file=sys.stderr)
    print("(dB: rejection at the kept code from the ideal drive's readings; lost: against the "
          "ideal drive's code)", file=sys.stderr)


def main():
    try:
        vdd, ftone = filter_bench.number("VDD"), filter_bench.number("FTONE")
        workdir = Path(filter_bench.setting("DIR"))
        corner = filter_bench.setting("CORNER")

        # every OTA with the specification's pair-width imbalance, which sets the null
        fraction = filter_bench.number("IMBALANCE")
        netlist = filter_bench.existing(filter_bench.setting("NETLIST")).read_text()
        wide, finger_um = imbalance(netlist, SIDE, fraction)
        cells = workdir / f"cells_{SIDE}.spice"
        cells.write_text(wide)
        netlists = [cells] + [filter_bench.existing(parent) for parent in filter_bench.PARENTS]
        sample = workdir / "sample.spice"
        sample.write_text(filter_bench.sample_netlist(
            f"itaki_filter at {corner}, pair side {SIDE} {100 * fraction:g} % wide",
            filter_bench.existing(filter_bench.setting("HEADER")),
            filter_bench.pdk_path(filter_bench.CELL_LIBRARY), netlists))
        deck = filter_bench.testbench("", [sample.resolve()], vdd=vdd, vcm=filter_bench.number("VCM"),
                                      rsrc=filter_bench.number("RSRC"), temp=filter_bench.number("TEMP"),
                                      leads=True)

        results = searches(deck, workdir, vdd, ftone)
        ideal = results["ideal"]
        cm_gain = filter_bench.parse_gain(ideal.output, "tester_cm_gain")
        dm_gain = filter_bench.parse_gain(ideal.output, "tester_dm_gain")
        check_reapplied(ideal.readings, ideal.code, cm_gain)

        rejection = {name: filter_bench.rejection_db(dm_gain, ideal.readings[result.code])
                     for name, result in results.items()}
        lost = {name: lost_db(ideal.readings, result.code, ideal.code) for name, result in results.items()}

        # the drive balance that still keeps the ideal code, with either lead high
        own = [complex(real, imag) for real, imag in zip(ideal.parts["inphase"], ideal.parts["quadrature"])]
        limits, leaks, residuals = {}, {}, {}
        for kind, unit in (("amplitude", IMBALANCE), ("skew", SKEW_DEG)):
            check_single(results[kind], results[f"{kind}_exchanged"], kind)
            first, second = exchanged_pair(results[f"{kind}_exchanged"])
            leak = lead_leak(first, second)
            leaks[kind] = abs(leak[ideal.code])
            limits[kind] = {}
            for high, sign in ((f"lead p ({LEAD_P})", 1), (f"lead n ({LEAD_N})", -1)):
                scale, rival = balance_limit(own, [sign * value for value in leak])
                cost = lost_db(ideal.readings, rival, ideal.code) if rival is not None else 0.0
                limits[kind][high] = (scale * unit, rival, cost)

            # what the mean keeps beyond the ideal reading at the mean drive of the two leads
            (magnitude, phase), _ = CASES[kind]
            mean_drive = (magnitude * cmath.exp(1j * math.radians(phase)) + 1) / 2
            residuals[kind] = max(abs(average_exchanged(one, other) - mean_drive * mine) / abs(mine)
                                  for one, other, mine in zip(first, second, own))
    except (BenchError, NetlistError, TrimError, OSError) as error:
        print(f"tester: {error}", file=sys.stderr)
        return 1

    print_table(results, rejection, lost)
    for kind, unit_name, factor, word in (("amplitude", "ppm", 1e6, "larger"), ("skew", "mdeg", 1e3, "ahead")):
        for high, (limit, rival, cost) in limits[kind].items():
            then = f"then code {rival} ({cost:.2f} dB lost)" if rival is not None else "at any size"
            print(f"{kind}, {high} {word}: code {ideal.code} holds up to {factor * limit:.4g} "
                  f"{unit_name}, {then}", file=sys.stderr)

    for name, result in results.items():
        print(f"{name}_code = {result.code}")
        print(f"{name}_rej_db = {rejection[name]:.3f}")
        print(f"{name}_lost_db = {lost[name]:.3f}")
    print(f"dm_gain = {dm_gain:.6f}")
    print(f"finger_width_um_{SIDE} = {finger_um:.4f}")
    amplitude_limit = min(limit for limit, _, _ in limits["amplitude"].values())
    skew_limit = min(limit for limit, _, _ in limits["skew"].values())
    print(f"amplitude_leak = {leaks['amplitude']:.4e}")
    print(f"skew_leak = {leaks['skew']:.4e}")
    print(f"amplitude_limit_ppm = {1e6 * amplitude_limit:.4g}")
    print(f"skew_limit_mdeg = {1e3 * skew_limit:.4g}")
    print(f"skew_limit_ps = {1e12 * skew_limit / 360 / ftone:.4g}")
    print(f"amplitude_residual = {residuals['amplitude']:.3e}")
    print(f"skew_residual = {residuals['skew']:.3e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
