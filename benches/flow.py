#!/usr/bin/env python3
"""Trim decoder through the stock ORFS flow, timed at its slow and fast Liberty corners."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# signoff runs this file by path from the project root, which leaves the package off sys.path.
sys.path.insert(0, str(ROOT))

from itaki import flow  # noqa: E402
from itaki.flow import FlowReportError  # noqa: E402

CONFIG = ROOT / "flow" / "trim_decoder" / "config.mk"
# Its 20 ns period is the trim pins' settling budget. The tester holds each code of the
# search for microseconds while vb settles, so 20 ns is under 1 % of a step.
SDC = ROOT / "flow" / "trim_decoder" / "constraint.sdc"
TIMING = ROOT / "flow" / "timing.tcl"
CORES = "2"

# corner, Liberty variable of config.mk, check
SESSIONS = (("slow", "SLOW_LIB_FILES", "max"), ("fast", "FAST_LIB_FILES", "min"))


class BenchError(RuntimeError):
    pass


def run(command, log, cwd, env):
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = "\n".join(Path(log).read_text(errors="replace").splitlines()[-20:])
        raise BenchError(f"{command[0]} exited with {result.returncode}, log {log}:\n{tail}")
    return Path(log).read_text(errors="replace")


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    flow_home = Path(os.environ.get("FLOW_HOME") or "/opt/orfs/flow")
    makefile = flow.require_file(flow_home / "Makefile", "ORFS Makefile")
    for tool in ("make", "openroad", "yosys", "klayout"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")

    # A fresh work area, so that no result of an earlier run is taken for this one.
    # make runs there and not in FLOW_HOME, so that a stray file of a tool lands in our tree.
    work_home = work / "orfs"
    shutil.rmtree(work_home, ignore_errors=True)
    work_home.mkdir(parents=True)
    env = dict(os.environ, FLOW_HOME=str(flow_home), NUM_CORES=CORES)
    make = ["make", f"--file={makefile}", f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work_home}"]

    names = ["RESULTS_DIR", "REPORTS_DIR"] + [variable for _, variable, _ in SESSIONS]
    printed = run(make + ["--silent"] + [f"print-{name}" for name in names],
                  work / "variables.log", work_home, env)
    variables = flow.make_variables(printed, names)
    for _, variable, _ in SESSIONS:
        if len(variables[variable]) != 1:
            raise BenchError(f"{variable} must name one Liberty file: {variables[variable]}")
        flow.require_file(variables[variable][0], f"Liberty file of {variable}")

    run(make + ["finish"], work / "orfs.log", work_home, env)

    results = Path(variables["RESULTS_DIR"][0])
    odb = flow.require_file(results / "6_final.odb", "routed database")
    spef = flow.require_file(results / "6_final.spef", "extracted parasitics")
    drc_report = flow.require_file(Path(variables["REPORTS_DIR"][0]) / "5_route_drc.rpt",
                                   "detailed-route DRC report")
    drc = flow.route_drc_count(drc_report.read_text())

    # one corner a session, as signoff times a block
    slacks = {}
    antennas = None
    for corner, variable, check in SESSIONS:
        session = dict(env, FLOW_LIBERTY=variables[variable][0], FLOW_ODB=str(odb), FLOW_SDC=str(SDC),
                       FLOW_SPEF=str(spef), FLOW_CHECK=check)
        log = run(["openroad", "-no_init", "-threads", CORES, "-exit", str(TIMING)],
                  work / f"timing_{corner}.log", work, session)
        if flow.unannotated_drivers(log):
            raise BenchError(f"the SPEF leaves drivers without parasitics at {corner}, see timing_{corner}.log")
        endpoints = flow.endpoint_slacks(log, check)
        flow.check_coverage(endpoints, flow.output_ports(log))
        slacks[corner] = flow.worst_slack(endpoints)
        if check == "max":
            antennas = flow.antenna_violations(log)

    setup, setup_endpoint = slacks["slow"]
    hold, hold_endpoint = slacks["fast"]
    print(f"flow: worst setup at {setup_endpoint} (slow), worst hold at {hold_endpoint} (fast); "
          f"{drc} route DRC violations, {antennas} antenna nets", file=sys.stderr)
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {drc + antennas}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, FlowReportError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
