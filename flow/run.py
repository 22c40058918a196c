"""Decimation filter from RTL to a routed layout in OpenROAD-flow-scripts, timed at the slow and fast corners."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
WORK = ROOT / "build" / "flow"
RESULTS = WORK / "results" / "sky130hd" / "decimator" / "base"
REPORTS = WORK / "reports" / "sky130hd" / "decimator" / "base"
FLOW_LOGS = WORK / "logs" / "sky130hd" / "decimator" / "base"

CORNERS = {"slow": "sky130_fd_sc_hd__ss_n40C_1v60.lib", "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib"}
FLOW_MINUTES = 60
TIMING_MINUTES = 10


class ReportError(Exception):
    pass


def parse_worst_slack(text, side):
    """Worst slack in ns from report_worst_slack -max or -min."""
    found = re.findall(rf"^worst slack {side} (\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise ReportError(f"expected one 'worst slack {side}' line, found {len(found)}")
    try:
        slack = float(found[0])
    except ValueError:
        raise ReportError(f"worst slack {side} is not a number: {found[0]}") from None
    if not math.isfinite(slack):
        raise ReportError(f"worst slack {side} is {found[0]}, so no path was timed")
    return slack


def check_annotation(text):
    """Every driver that the SPEF leaves out must be one without a load."""
    unloaded = re.findall(r"^drivers without a load: (\d+)\s*$", text, re.MULTILINE)
    missing = re.findall(r"^Found (\d+) unannotated drivers\.", text, re.MULTILINE)
    partial = re.findall(r"^Found (\d+) partially unannotated drivers\.", text, re.MULTILINE)
    if len(unloaded) != 1 or len(missing) != 1 or len(partial) != 1:
        raise ReportError("the parasitic annotation report is missing or repeated")
    if int(missing[0]) != int(unloaded[0]) or int(partial[0]) != 0:
        raise ReportError(f"{missing[0]} drivers unannotated and {partial[0]} partly, "
                          f"but only {unloaded[0]} drive no load")


def parse_route_violations(drc_report, route_log):
    """Violations left by detailed routing, from its DRC report, checked against its log."""
    if "Complete detail routing" not in route_log:
        raise ReportError("the detailed routing log does not show the router finishing")
    counts = re.findall(r"Number of violations = (\d+)\.", route_log)
    if not counts:
        raise ReportError("the detailed routing log gives no violation count")
    listed = len(re.findall(r"^\s*violation type:", drc_report, re.MULTILINE))
    if listed != int(counts[-1]):
        raise ReportError(f"the DRC report lists {listed} violations and the log {counts[-1]}")
    return listed


def read(path):
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text(errors="replace")


def run(command, log, minutes, **options):
    with open(log, "w") as output:
        try:
            done = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, timeout=60 * minutes, **options)
        except subprocess.TimeoutExpired:
            raise ReportError(f"{command[0]} ran past {minutes} minutes, see {log}") from None
    if done.returncode != 0:
        raise ReportError(f"{command[0]} exited with {done.returncode}, see {log}")
    return read(log)


def main():
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise ReportError(f"{name} is not set")
    for tool in ("make", "sta", "openroad", "yosys", "klayout"):
        if shutil.which(tool) is None:
            raise ReportError(f"{tool} is not installed")
    flow_home = Path(os.environ["FLOW_HOME"])
    libraries = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    logs = Path(os.environ.get("SIGNOFF_DIR") or WORK / "run")

    # The flow's make rules do not follow the configuration or the hooks, so every run starts clean. A calling
    # make's job flags are dropped to keep the flow's steps one at a time.
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    logs.mkdir(parents=True, exist_ok=True)
    serial = {name: value for name, value in os.environ.items() if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    run(["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={WORK}",
         "finish"], logs / "flow.log", FLOW_MINUTES, cwd=WORK, env=serial)

    # routed layout at each corner
    reports = {}
    for corner, liberty in CORNERS.items():
        environment = dict(os.environ, TIMING_LIBERTY=str(libraries / liberty),
                           TIMING_NETLIST=str(RESULTS / "6_final.v"), TIMING_SPEF=str(RESULTS / "6_final.spef"),
                           TIMING_SDC=str(FLOW / "decimator.sdc"))
        for required in ("TIMING_LIBERTY", "TIMING_NETLIST", "TIMING_SPEF"):
            if not Path(environment[required]).is_file():
                raise ReportError(f"{environment[required]} is missing")
        report = run(["sta", "-no_init", "-no_splash", "-threads", "1", "-exit", str(FLOW / "timing.tcl")],
                     logs / f"timing_{corner}.log", TIMING_MINUTES, cwd=WORK, env=environment)
        check_annotation(report)
        reports[corner] = report

    setup = parse_worst_slack(reports["slow"], "max")
    hold = parse_worst_slack(reports["fast"], "min")
    violations = parse_route_violations(read(REPORTS / "5_route_drc.rpt"), read(FLOW_LOGS / "5_2_route.log"))

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    try:
        main()
    except ReportError as error:
        print(f"flow/run.py: {error}", file=sys.stderr)
        sys.exit(1)
