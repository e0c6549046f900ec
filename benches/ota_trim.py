#!/usr/bin/env python3
"""OTA rejection after trim, with the pair-width imbalance on each side in turn."""

import sys
from pathlib import Path

# signoff runs this file by path from the project root, which leaves the package off sys.path.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from itaki import filter_bench, ota_bench  # noqa: E402
from itaki.filter_bench import BenchError  # noqa: E402
from itaki.netlist import NetlistError, imbalance, remove_cc  # noqa: E402
from itaki.trim import TrimError, check_reapplied, run_search  # noqa: E402


def trimmed(netlist_text, name, workdir, settings):
    """Trim search on one netlist copy, then the rejections at the kept code."""
    cells = workdir / f"cells_{name}.spice"
    cells.write_text(netlist_text)
    deck = ota_bench.testbench(settings["header"], [cells], vdd=settings["vdd"],
                               vcm=settings["vcm"], rsrc=settings["rsrc"], temp=settings["temp"])
    result = run_search(deck, workdir / name, filter_bench.TRIM_SOURCES, settings["vdd"],
                        settings["ftone"], ota_bench.READING,
                        after=ota_bench.rejection_lines(settings["ftone"], settings["fhigh"]),
                        extras=ota_bench.PARTS)
    cm_gain = filter_bench.parse_gain(result.output, "ota_cm_ftone")
    check_reapplied(result.readings, result.code, cm_gain)
    ota_bench.check_parts(result.readings, result.parts["inphase"], result.parts["quadrature"])
    return result, ota_bench.rejections(result.output)


def null_figures(side, result):
    """Open end, quadrature crossing and depth of one side, with the parts at every code on stderr."""
    inphase, quadrature = result.parts["inphase"], result.parts["quadrature"]
    for code in range(len(result.readings)):
        print(f"side {side} code {code:2d}: in-phase {inphase[code]:+.4e} A/V, "
              f"quadrature {quadrature[code]:+.4e} A/V, CM-to-DM {result.readings[code]:.4e} A/V",
              file=sys.stderr)

    figures = {"open_end": result.open_end}
    crossings = ota_bench.sign_changes(quadrature)
    crossing = ota_bench.crossing_near(crossings, result.code)
    if crossing is None:
        sign = "positive" if quadrature[0] > 0 else "negative"
        print(f"side {side}: the quadrature part stays {sign} from code 0 to 15 "
              "and never changes sign, so no crossing code is given", file=sys.stderr)
    else:
        if len(crossings) > 1:
            listed = ", ".join(f"{value:.2f}" for value in crossings)
            print(f"side {side}: the quadrature part changes sign at codes {listed}; "
                  f"the one nearest code {result.code} is given", file=sys.stderr)
        figures["quad_cross"] = crossing
    figures["depth_db"] = ota_bench.depth_db(result.readings)
    return figures


def main():
    try:
        workdir = Path(filter_bench.setting("DIR"))
        settings = {
            "header": (f".include {filter_bench.existing(filter_bench.setting('HEADER'))}\n"
                       f".include {filter_bench.pdk_path(filter_bench.CELL_LIBRARY)}\n"),
            "vdd": filter_bench.number("VDD"), "vcm": filter_bench.number("VCM"), "rsrc": filter_bench.number("RSRC"),
            "temp": filter_bench.number("TEMP"), "ftone": filter_bench.number("FTONE"), "fhigh": filter_bench.number("FHIGH"),
        }
        fraction = filter_bench.number("IMBALANCE")
        netlist = filter_bench.existing(filter_bench.setting("NETLIST")).read_text()

        figures = {}
        for side in ("p", "n"):
            wide, finger_um = imbalance(netlist, side, fraction)
            print(f"finger_width_um_{side} = {finger_um:.4f}")
            result, rejection = trimmed(wide, side, workdir, settings)
            bare, _ = remove_cc(wide)
            bare_result, bare_rejection = trimmed(bare, f"{side}_nocc", workdir, settings)
            figures[side] = {
                "code": result.code,
                "rej30": rejection["ftone"],
                "rej100": rejection["fhigh"],
                "code_nocc": bare_result.code,
                "rej30_nocc": bare_rejection["ftone"],
                **null_figures(side, result),
            }
        depth = ota_bench.least_depth(values["depth_db"] for values in figures.values())
    except (BenchError, NetlistError, TrimError) as error:
        print(f"ota_trim: {error}", file=sys.stderr)
        return 1

    for side, values in figures.items():
        for name, value in values.items():
            text = f"{value}" if isinstance(value, int) else f"{value:.3f}"
            print(f"{name}_{side} = {text}")

    # the worse side decides every row
    print(f"rej30_db = {min(v['rej30'] for v in figures.values()):.3f}")
    print(f"rej100_db = {min(v['rej100'] for v in figures.values()):.3f}")
    print(f"cc_gain_db = {min(v['rej30'] - v['rej30_nocc'] for v in figures.values()):.3f}")
    print(f"code = {ota_bench.worst_code(v['code'] for v in figures.values())}")
    print(f"depth_db = {depth:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
