#!/usr/bin/env python3
"""Run ts_cal_logic through the stock ORFS flow into build/flow and print its routing and timing figures."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

PROJECT = Path(__file__).resolve().parents[2]
FLOW_DIR = PROJECT / "synth" / "flow"
WORK = PROJECT / "build" / "flow"
CORNERS = ("ss_100C_1v60", "ss_n40C_1v60", "ff_n40C_1v95")


def fail(message):
    print(f"run_flow: {message}", file=sys.stderr)
    sys.exit(1)


def run(command, log_path, env):
    with open(log_path, "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=env, cwd=PROJECT)
    if result.returncode != 0:
        fail(f"{command[0]} exited with {result.returncode}, see {log_path}")


def route_violations(reports):
    """Count the violations that the detailed router left, from its DRC report."""
    report = reports / "5_route_drc.rpt"
    if not report.is_file():
        fail(f"{report} is missing")
    text = report.read_text()
    return len(re.findall(r"^\s*violation type:", text, flags=re.MULTILINE | re.IGNORECASE))


def corner_slacks(report):
    """Worst setup and hold slack over the corners, from the report of corners.tcl."""
    if not report.is_file():
        fail(f"{report} is missing")
    found = {}
    for line in report.read_text().splitlines():
        match = re.fullmatch(r"(\S+) setup_ns (\S+) hold_ns (\S+)", line.strip())
        if match:
            found[match.group(1)] = (float(match.group(2)), float(match.group(3)))
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        fail(f"{report} has no figures for {', '.join(missing)}")

    # OpenSTA reports about 1e30 where nothing is timed.
    for corner, slacks in found.items():
        if not all(math.isfinite(value) and abs(value) < 1e6 for value in slacks):
            fail(f"{report} gives no timed path at {corner}")
    setup = min(found[corner][0] for corner in CORNERS)
    hold = min(found[corner][1] for corner in CORNERS)
    return setup, hold


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        fail("FLOW_HOME is not set")

    # a fresh run, so that every figure comes from it
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)

    env = dict(os.environ)
    env.setdefault("PDK_ROOT", "/opt/pdk")
    env["TMPDIR"] = "/tmp"
    env["NUM_CORES"] = env.get("NUM_CORES", "2")
    env["WORK_HOME"] = str(WORK)

    run(["make", "-C", flow_home, f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}",
         f"WORK_HOME={WORK}", f"NUM_CORES={env['NUM_CORES']}", "finish"],
        WORK / "flow.log", env)

    results = WORK / "results" / "sky130hd" / "ts_cal_logic" / "base"
    reports = WORK / "reports" / "sky130hd" / "ts_cal_logic" / "base"
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            fail(f"{results / name} is missing")

    # every corner on the routed design
    corner_report = reports / "corners.rpt"
    env["RESULTS_DIR"] = str(results)
    env["CAL_LOGIC_SDC"] = str(FLOW_DIR / "constraint.sdc")
    env["CORNER_REPORT"] = str(corner_report)
    run(["openroad", "-exit", "-no_init", str(FLOW_DIR / "corners.tcl")], reports / "corners.log", env)

    violations = route_violations(reports)
    setup, hold = corner_slacks(corner_report)

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")


if __name__ == "__main__":
    main()
