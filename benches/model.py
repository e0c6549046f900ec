#!/usr/bin/env python3
"""Rejection model against the transistors, with its parameters simulated at the same corner."""

import json
import sys
from pathlib import Path

# signoff runs this file by path from the project root, which leaves the package off sys.path.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from itaki import filter_bench, model_blocks, ota_bench  # noqa: E402
from itaki.filter_bench import BenchError  # noqa: E402
from itaki.netlist import NetlistError, imbalance  # noqa: E402
from itaki.trim import CODES, DEFAULT_CODE, TrimError, run_search  # noqa: E402
from model.rejection import ModelError, null_code, read_parameters, table  # noqa: E402

PARAMETERS = "parameters.json"
SIDES = ("p", "n")
SIGNS = tuple(ota_bench.OFFSET_SIGNS)
OFFSETS = {label: sign * ota_bench.OFFSET_VOLTS for label, sign in ota_bench.OFFSET_SIGNS.items()}


def transistors_and_parameters(text, name, workdir, settings, offset=0.0):
    """CM and DM readings at every code on one netlist copy, and the model's tables from the same run.

    A non-zero offset is a DC source in series with the inp drive. The Cc branch carries no DC,
    so every device sits exactly where a source in series with the inp pair gates would put it,
    and at AC the source is a short either way.
    """
    parts = model_blocks.find_parts(text)
    cells = workdir / f"cells_{name}.spice"
    cells.write_text(model_blocks.probed(text, parts))
    deck = ota_bench.testbench(settings["header"], [cells], vdd=settings["vdd"], vcm=settings["vcm"],
                               rsrc=settings["rsrc"], temp=settings["temp"])
    deck = model_blocks.with_test_lines(deck, parts)
    dm_deck = model_blocks.differential(deck)
    if offset:
        deck, dm_deck = model_blocks.gate_offset(deck, offset), model_blocks.gate_offset(dm_deck, offset)

    extras = {**model_blocks.extras(parts, settings["ftone"]), **ota_bench.PARTS}
    common = run_search(deck, workdir / f"{name}_cm", filter_bench.TRIM_SOURCES, settings["vdd"],
                        settings["ftone"], ota_bench.READING, extras=extras)

    # Near the null the CM drive leaves the drains almost still, so the folding loads are read
    # where the DM drive moves them. The loads are linear and see no drive of their own.
    loads = model_blocks.load_extras(extras)
    differential = run_search(dm_deck, workdir / f"{name}_dm", filter_bench.TRIM_SOURCES,
                              settings["vdd"], settings["ftone"], ota_bench.READING, extras=loads)
    ota_bench.check_parts(common.readings, common.parts["inphase"], common.parts["quadrature"])
    rejections = [filter_bench.rejection_db(dm, cm) for dm, cm in zip(differential.readings, common.readings)]
    parts_at = [complex(real, imaginary) for real, imaginary in zip(common.parts["inphase"], common.parts["quadrature"])]
    return {"code": common.code, "readings": common.readings, "rej_db": rejections, "parts": parts_at,
            "pairs": model_blocks.pairs({**common.parts, **{label: differential.parts[label] for label in loads}},
                                        parts, settings["rsrc"])}


def compare(title, rows, measured):
    """Model beside transistors at every code on stderr, and the agreement figures of one case."""
    print(f"{title}: code, model CM-to-DM in-phase and quadrature (A/V), transistor CM-to-DM (A/V), "
          "model and transistor rejection (dB)", file=sys.stderr)
    for row, reading, rejection in zip(rows, measured["readings"], measured["rej_db"]):
        value = row["cm_to_dm"]
        print(f"  {row['code']:2d}  {value.real:+.3e} {value.imag:+.3e}  {reading:.3e}  "
              f"{row['rej_ftone_db']:7.2f}  {rejection:7.2f}", file=sys.stderr)
    kept = measured["code"]
    return {
        "null_model": null_code([abs(row["cm_to_dm"]) for row in rows]),
        "null_transistor": kept,
        "err_code8": rows[DEFAULT_CODE]["rej_ftone_db"] - measured["rej_db"][DEFAULT_CODE],
        "err_kept": rows[kept]["rej_ftone_db"] - measured["rej_db"][kept],
    }


def main():
    try:
        workdir = Path(filter_bench.setting("DIR"))
        settings = {
            "header": (f".include {filter_bench.existing(filter_bench.setting('HEADER'))}\n"
                       f".include {filter_bench.pdk_path(filter_bench.CELL_LIBRARY)}\n"),
            "vdd": filter_bench.number("VDD"), "vcm": filter_bench.number("VCM"), "rsrc": filter_bench.number("RSRC"),
            "temp": filter_bench.number("TEMP"), "ftone": filter_bench.number("FTONE"),
            "fhigh": filter_bench.number("FHIGH"), "imbalance": filter_bench.number("IMBALANCE"),
        }
        corner = filter_bench.setting("CORNER")
        netlist = filter_bench.existing(filter_bench.setting("NETLIST")).read_text()

        transistors = {side: transistors_and_parameters(imbalance(netlist, side, settings["imbalance"])[0],
                                                        side, workdir, settings)
                       for side in SIDES}
        transistors.update({sign: transistors_and_parameters(netlist, f"offset_{sign}", workdir, settings,
                                                             offset=volts)
                            for sign, volts in OFFSETS.items()})
        path = workdir / PARAMETERS
        path.write_text(json.dumps({
            "corner": corner, "ftone": settings["ftone"], "fhigh": settings["fhigh"],
            "imbalance": {side: transistors[side]["pairs"] for side in SIDES},
            "offset": {sign: transistors[sign]["pairs"] for sign in SIGNS},
        }, indent=1))

        # the model reads only its parameter file
        data = read_parameters(path)
        models = {**{side: table(pairs, data["ftone"], data["fhigh"]) for side, pairs in data["imbalance"].items()},
                  **{sign: table(pairs, data["ftone"], data["fhigh"]) for sign, pairs in data["offset"].items()}}
    except (BenchError, NetlistError, TrimError, model_blocks.BlockError, ModelError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    titles = {"p": "side p wide", "n": "side n wide", "plus": "inp gates 2 mV up", "minus": "inp gates 2 mV down"}
    figures = {case: compare(titles[case], rows, transistors[case]) for case, rows in models.items()}
    for side in SIDES:
        with (workdir / ("model_table.csv" if side == "p" else f"model_table_{side}.csv")).open("w") as table_file:
            table_file.write("code,model_rej_db,transistor_rej_db\n")
            for code in range(CODES):
                table_file.write(f"{code},{models[side][code]['rej_ftone_db']:.3f},"
                                 f"{transistors[side]['rej_db'][code]:.3f}\n")

    for case, rows in models.items():
        for code in range(CODES):
            print(f"rej_model_{case}_code{code} = {rows[code]['rej_ftone_db']:.3f}")
            print(f"rej_transistor_{case}_code{code} = {transistors[case]['rej_db'][code]:.3f}")
    for case, values in figures.items():
        print(f"null_code_model_{case} = {values['null_model']}")
        print(f"null_code_transistor_{case} = {values['null_transistor']}")
        print(f"err_code8_db_{case} = {values['err_code8']:.3f}")
        print(f"err_kept_db_{case} = {values['err_kept']:.3f}")

    # Half the sum of the two sides' outputs is what the OTA gives with no imbalance. The pair
    # model holds none of it, so it is printed beside the agreement.
    residual = abs(transistors["p"]["parts"][DEFAULT_CODE] + transistors["n"]["parts"][DEFAULT_CODE]) / 2
    print(f"residual_code8_av = {residual:.4e}")

    # the worse case of each kind decides
    for label, cases, gap in (("", SIDES, "null_code_offset"), ("_offset", SIGNS, "null_code_gap_offset")):
        print(f"err{label}_db = {max(abs(figures[case]['err_code8']) for case in cases):.3f}")
        print(f"err_kept{label}_db = {max(abs(figures[case]['err_kept']) for case in cases):.3f}")
        print(f"{gap} = {max(abs(figures[case]['null_model'] - figures[case]['null_transistor']) for case in cases)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
