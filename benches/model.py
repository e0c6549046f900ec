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


def transistors_and_parameters(netlist_text, side, workdir, settings):
    """CM and DM readings at every code on one imbalanced copy, and the model's tables from the same run."""
    wide, _ = imbalance(netlist_text, side, settings["imbalance"])
    parts = model_blocks.find_parts(wide)
    cells = workdir / f"cells_{side}.spice"
    cells.write_text(model_blocks.probed(wide, parts))
    deck = ota_bench.testbench(settings["header"], [cells], vdd=settings["vdd"], vcm=settings["vcm"],
                               rsrc=settings["rsrc"], temp=settings["temp"])
    deck = model_blocks.with_test_lines(deck, parts)

    extras = {**model_blocks.extras(parts, settings["ftone"]), **ota_bench.PARTS}
    common = run_search(deck, workdir / f"{side}_cm", filter_bench.TRIM_SOURCES, settings["vdd"],
                        settings["ftone"], ota_bench.READING, extras=extras)
    differential = run_search(model_blocks.differential(deck), workdir / f"{side}_dm", filter_bench.TRIM_SOURCES,
                              settings["vdd"], settings["ftone"], ota_bench.READING)
    ota_bench.check_parts(common.readings, common.parts["inphase"], common.parts["quadrature"])
    rejections = [filter_bench.rejection_db(dm, cm) for dm, cm in zip(differential.readings, common.readings)]
    parts_at = [complex(real, imaginary) for real, imaginary in zip(common.parts["inphase"], common.parts["quadrature"])]
    return {"code": common.code, "readings": common.readings, "rej_db": rejections, "parts": parts_at,
            "pairs": model_blocks.pairs(common.parts, parts, settings["rsrc"])}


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

        transistors = {side: transistors_and_parameters(netlist, side, workdir, settings) for side in ("p", "n")}
        path = workdir / PARAMETERS
        path.write_text(json.dumps({
            "corner": corner, "ftone": settings["ftone"], "fhigh": settings["fhigh"],
            "imbalance": {side: result["pairs"] for side, result in transistors.items()},
        }, indent=1))

        # the model reads only its parameter file
        data = read_parameters(path)
        models = {side: table(pairs, data["ftone"], data["fhigh"]) for side, pairs in data["imbalance"].items()}
    except (BenchError, NetlistError, TrimError, model_blocks.BlockError, ModelError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    figures = {}
    for side, rows in models.items():
        measured = transistors[side]
        print(f"side {side} wide: code, model CM-to-DM in-phase and quadrature (A/V), transistor CM-to-DM (A/V), "
              "model and transistor rejection (dB)", file=sys.stderr)
        for row, reading, rejection in zip(rows, measured["readings"], measured["rej_db"]):
            value = row["cm_to_dm"]
            print(f"  {row['code']:2d}  {value.real:+.3e} {value.imag:+.3e}  {reading:.3e}  "
                  f"{row['rej_ftone_db']:7.2f}  {rejection:7.2f}", file=sys.stderr)
        kept = measured["code"]
        figures[side] = {
            "null_model": null_code([abs(row["cm_to_dm"]) for row in rows]),
            "null_transistor": kept,
            "err_code8": rows[DEFAULT_CODE]["rej_ftone_db"] - measured["rej_db"][DEFAULT_CODE],
            "err_kept": rows[kept]["rej_ftone_db"] - measured["rej_db"][kept],
        }
        with (workdir / ("model_table.csv" if side == "p" else f"model_table_{side}.csv")).open("w") as table_file:
            table_file.write("code,model_rej_db,transistor_rej_db\n")
            for code in range(CODES):
                table_file.write(f"{code},{rows[code]['rej_ftone_db']:.3f},{measured['rej_db'][code]:.3f}\n")

    for side, rows in models.items():
        for code in range(CODES):
            print(f"rej_model_{side}_code{code} = {rows[code]['rej_ftone_db']:.3f}")
            print(f"rej_transistor_{side}_code{code} = {transistors[side]['rej_db'][code]:.3f}")
    for side, values in figures.items():
        print(f"null_code_model_{side} = {values['null_model']}")
        print(f"null_code_transistor_{side} = {values['null_transistor']}")
        print(f"err_code8_db_{side} = {values['err_code8']:.3f}")
        print(f"err_kept_db_{side} = {values['err_kept']:.3f}")

    # Half the sum of the two sides' outputs is what the OTA gives with no imbalance. The pair
    # model holds none of it, so it is printed beside the agreement.
    residual = abs(transistors["p"]["parts"][DEFAULT_CODE] + transistors["n"]["parts"][DEFAULT_CODE]) / 2
    print(f"residual_code8_av = {residual:.4e}")

    # the worse side decides
    print(f"err_db = {max(abs(values['err_code8']) for values in figures.values()):.3f}")
    print(f"err_kept_db = {max(abs(values['err_kept']) for values in figures.values()):.3f}")
    print(f"null_code_offset = {max(abs(v['null_model'] - v['null_transistor']) for v in figures.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
