#!/usr/bin/env python3
import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time

FLOW_DIR = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(FLOW_DIR)
CORNERS = ("slow", "fast")
SOURCES = ("config.mk", "ocaqps_ctrl.sdc", "corner_slack.tcl", "logic_flow.py")
SECONDS_FILE = "flow_seconds.txt"


def fail(message):
    sys.exit(f"logic_flow: {message}")


def run_flow(work, cores):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not os.path.isfile(os.path.join(flow_home, "Makefile")):
        fail("FLOW_HOME does not hold the OpenROAD flow")
    if os.path.exists(work):
        shutil.rmtree(work)
    os.makedirs(work)
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={FLOW_DIR}/config.mk", f"WORK_HOME={work}",
               f"NUM_CORES={cores}", "finish"]
    start = time.time()
    with open(os.path.join(work, "flow.log"), "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        fail(f"the flow stopped with exit {result.returncode}, see {work}/flow.log")
    seconds = time.time() - start
    with open(os.path.join(work, SECONDS_FILE), "w") as record:
        record.write(f"{seconds:.0f}\n")
    return seconds


def finished_run(work):
    """A finished run of this script, no older than any file that it was made from."""
    routed = os.path.join(work, "results", "sky130hd", "ocaqps_ctrl", "base", "6_final.v")
    if not os.path.isfile(routed):
        fail(f"no finished flow run in {work} (run make gates first)")
    made = os.path.getmtime(routed)
    sources = [os.path.join(ROOT, "rtl", "ocaqps_ctrl.sv")] + [os.path.join(FLOW_DIR, name) for name in SOURCES]
    stale = [os.path.relpath(path, ROOT) for path in sources if os.path.getmtime(path) > made]
    if stale:
        fail(f"the flow run in {work} is older than " + ", ".join(stale))
    try:
        return float(open(os.path.join(work, SECONDS_FILE)).read())
    except (OSError, ValueError) as error:
        fail(f"no run time recorded in {work}: {error}")


def metric(path, key):
    """One number from a stage's metrics; a missing file or key fails."""
    try:
        value = json.load(open(path))[key]
    except (OSError, ValueError, KeyError) as error:
        fail(f"no {key} in {path}: {error}")
    if not isinstance(value, (int, float)) or not math.isfinite(value) or abs(value) > 1e6:
        fail(f"{key} in {path} is {value!r}")
    return value


def corner_slacks(path):
    """Worst setup and hold slack by corner from the report that corner_slack.tcl writes."""
    try:
        text = open(path).read()
    except OSError as error:
        fail(f"no corner report: {error}")
    slacks = {}
    for corner, check, value in re.findall(r"(?m)^(\w+) (setup|hold) (\S+)$", text):
        try:
            slacks[corner, check] = float(value)
        except ValueError:
            fail(f"unreadable {check} slack {value!r} at {corner} in {path}")
        # OpenSTA gives about 1e30 when no path is timed
        if not math.isfinite(slacks[corner, check]) or abs(slacks[corner, check]) > 1e6:
            fail(f"no {check} path timed at {corner} in {path}")
    missing = [f"{corner} {check}" for corner in CORNERS for check in ("setup", "hold") if (corner, check) not in slacks]
    if missing:
        fail(f"{path} lacks " + ", ".join(missing))
    return slacks


def main():
    parser = argparse.ArgumentParser(description="ocaqps_ctrl through the OpenROAD flow on sky130hd")
    default_work = os.path.join(os.environ["SIGNOFF_DIR"], "orfs") if os.environ.get("SIGNOFF_DIR") else os.path.join(ROOT, "build", "flow")
    parser.add_argument("--work", default=default_work)
    parser.add_argument("--cores", type=int, default=2)
    parser.add_argument("--read", metavar="DIR", help="judge a finished run in DIR instead of running the flow")
    args = parser.parse_args()

    if args.read:
        work = os.path.abspath(args.read)
        seconds = finished_run(work)
    else:
        work = os.path.abspath(args.work)
        seconds = run_flow(work, args.cores)
    logs = os.path.join(work, "logs", "sky130hd", "ocaqps_ctrl", "base")
    reports = os.path.join(work, "reports", "sky130hd", "ocaqps_ctrl", "base")

    # ROUTING
    drc = metric(os.path.join(logs, "5_2_route.json"), "detailedroute__route__drc_errors")
    antenna = metric(os.path.join(logs, "5_2_route.json"), "detailedroute__antenna__violating__nets")
    try:
        markers = len(re.findall(r"(?m)^\s*violation type", open(os.path.join(reports, "5_route_drc.rpt")).read()))
    except OSError as error:
        fail(f"no routing report: {error}")
    if markers != drc:
        fail(f"the router counts {drc} violations and its report lists {markers}")

    # TIMING
    # The finish stage times the extracted layout at both corners in one session, with the SDC's
    # derates. Its worst figures must agree with the corner report, or one of them is misread.
    setup = metric(os.path.join(logs, "6_report.json"), "finish__timing__setup__ws")
    hold = metric(os.path.join(logs, "6_report.json"), "finish__timing__hold__ws")
    slacks = corner_slacks(os.path.join(reports, "6_corner_slack.rpt"))
    for check, worst in (("setup", setup), ("hold", hold)):
        least = min(slacks[corner, check] for corner in CORNERS)
        if abs(least - worst) > 1e-3:
            fail(f"worst {check} slack {worst} ns differs from the corners' {least} ns")
    cells = metric(os.path.join(logs, "6_report.json"), "finish__design__instance__count__stdcell")

    print(f"route_violations = {drc + antenna}")
    print(f"route_drc_errors = {drc}")
    print(f"route_antenna_nets = {antenna}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {slacks[corner, 'setup']:.4f}")
        print(f"hold_slack_{corner}_ns = {slacks[corner, 'hold']:.4f}")
    print(f"cells = {cells}")
    print(f"flow_s = {seconds:.0f}")


if __name__ == "__main__":
    main()
