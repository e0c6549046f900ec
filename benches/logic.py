#!/usr/bin/env python3
"""Trim decoder logic: Verilator self-check of the RTL, Icarus reset test of the RTL and its gates."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# signoff runs this file by path from the project root, which leaves the package off sys.path.
sys.path.insert(0, str(ROOT))

from itaki import logic, synth_decoder  # noqa: E402
from itaki.logic import LogicError  # noqa: E402

RTL = ROOT / "rtl" / "trim_decoder.sv"
DECODER_TB = ROOT / "benches" / "logic" / "decoder_tb.sv"
RESET_TB = ROOT / "benches" / "logic" / "reset_tb.sv"
CELL_MODELS = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
TOOLS = ["verilator", "iverilog", "vvp", "yosys"]


def run(command, workdir, name):
    """Run one tool in the work folder, keep its output in NAME.log and pass its stderr on."""
    try:
        result = subprocess.run([str(part) for part in command], cwd=workdir,
                                capture_output=True, text=True)
    except OSError as error:
        raise LogicError(f"cannot run {command[0]}: {error}") from error
    (workdir / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.stderr:
        sys.stderr.write(result.stderr)
    if result.returncode != 0:
        raise LogicError(f"{name} exited with status {result.returncode} (see {workdir / name}.log)")
    return result.stdout


def decoder_bench(workdir):
    build = workdir / "verilator"
    run(["verilator", "--binary", "-j", "2", "--top-module", "decoder_tb", "-Mdir", build,
         "-o", "decoder_tb", RTL, DECODER_TB], workdir, "verilator_build")
    output = run([build / "decoder_tb"], workdir, "decoder_tb")
    return logic.decoder_failures(output)


def gate_netlist(workdir):
    """The decoder mapped by the project's own synthesis script, written out as Verilog."""
    folder = workdir / "gates"
    folder.mkdir(exist_ok=True)
    json_path = folder / "trim_decoder.json"
    synth_decoder.run_yosys(RTL, synth_decoder.pdk_root() / synth_decoder.LIBERTY,
                            json_path, folder / "trim_decoder.yosys.log")
    verilog = folder / "trim_decoder.v"
    run(["yosys", "-q", "-p", f"read_json {json_path}; write_verilog -noattr {verilog}"],
        workdir, "yosys_verilog")
    text = verilog.read_text() if verilog.exists() else ""
    cells = text.count("sky130_fd_sc_hd__")
    if "module trim_decoder" not in text or cells == 0:
        raise LogicError(f"{verilog} holds no mapped trim_decoder")
    return verilog, cells


def reset_test(workdir, name, sources, defines=()):
    image = workdir / f"{name}.vvp"
    run(["iverilog", "-g2012", *defines, "-s", "reset_tb", "-o", image, RESET_TB, *sources],
        workdir, f"{name}_compile")
    output = run(["vvp", "-n", image], workdir, name)
    return logic.reset_counts(output, name)


def main():
    try:
        missing = [tool for tool in TOOLS if shutil.which(tool) is None]
        if missing:
            raise LogicError(f"not on PATH: {', '.join(missing)}")
        workdir = os.environ.get("SIGNOFF_DIR")
        if not workdir:
            raise LogicError("SIGNOFF_DIR is not set")
        workdir = Path(workdir).resolve()
        workdir.mkdir(parents=True, exist_ok=True)

        decoder = decoder_bench(workdir)

        # FUNCTIONAL picks the kit's cell models without specify blocks. UNIT_DELAY is the
        # flops' delay, which Icarus warns about when it is left undefined.
        models = synth_decoder.pdk_root() / CELL_MODELS
        model_files = [models / "primitives.v", models / "sky130_fd_sc_hd.v"]
        for path in model_files:
            if not path.is_file():
                raise LogicError(f"no cell models at {path}")
        netlist, cells = gate_netlist(workdir)
        runs = {
            "reset_rtl": reset_test(workdir, "reset_rtl", [RTL]),
            "reset_gates": reset_test(workdir, "reset_gates", [netlist, *model_files],
                                      ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"]),
        }
        result = logic.figures(decoder, runs)
    except (LogicError, synth_decoder.NetlistError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    print(f"logic: decoder_tb {decoder} wrong bits over {logic.DECODER_VECTORS} vectors", file=sys.stderr)
    for name, (unknowns, wrong) in runs.items():
        print(f"logic: {name} {unknowns} unknown and {wrong} wrong bits over "
              f"{logic.RESET_VECTORS} vectors", file=sys.stderr)
    print(f"logic: gate netlist {netlist} has {cells} kit cells", file=sys.stderr)
    for name, value in result.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
