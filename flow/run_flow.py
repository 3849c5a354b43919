#!/usr/bin/env python3
"""rota_ring flow run"""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

FLOW_DIR = Path(__file__).resolve().parent
ROOT = FLOW_DIR.parent
SUBDIR = Path("ihp-sg13g2") / "rota_ring" / "base"
CORNERS = ("slow", "fast")


class FlowError(Exception):
    pass


def make(work, target, log_path, extra=()):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    command = [
        "make", "-C", flow_home,
        f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}",
        f"WORK_HOME={work}",
        target, *extra,
    ]
    environment = dict(os.environ, ROTA_SDC=str(FLOW_DIR / "rota_ring.sdc"))

    # Stream the stage names and keep the whole log
    with open(log_path, "w") as log:
        try:
            process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                       text=True, env=environment)
        except OSError as error:
            raise FlowError(f"make did not start: {error}") from error
        for line in process.stdout:
            log.write(line)
            if line.startswith("Running ") or "[ERROR" in line or line.startswith("Error"):
                print(f"flow: {line.rstrip()}", flush=True)
        status = process.wait()
    if status != 0:
        raise FlowError(f"make {target} failed with status {status}, see {log_path}")


def read_corner_lines(report_log, pattern, what):
    """The fields after the corner of each report line that matches pattern, by corner.
    Every corner must have one."""
    found = {}
    for line in report_log.read_text().splitlines():
        match = pattern.match(line)
        if match:
            found[match.group(1)] = (line, match.groups()[1:])
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise FlowError(f"no {what} reported for corner {', '.join(missing)}")
    return found


def read_corner_slacks(report_log):
    pattern = re.compile(r"^corner (\S+) setup_slack_ns (\S+) hold_slack_ns (\S+)\s*$")
    slacks = {}
    for corner, (line, fields) in read_corner_lines(report_log, pattern, "slack").items():
        try:
            slacks[corner] = tuple(float(field) for field in fields)
        except ValueError as error:
            raise FlowError(f"garbled slack line: {line}") from error
    for corner, values in slacks.items():
        # An unconstrained design reports an infinite slack
        if not all(math.isfinite(value) and abs(value) < 1e6 for value in values):
            raise FlowError(f"slack at corner {corner} is not a number of paths: {values}")
    return slacks


def worst_slacks(slacks):
    setup = min(slacks[corner][0] for corner in CORNERS)
    hold = min(slacks[corner][1] for corner in CORNERS)
    return setup, hold


def read_hold_paths(report_log):
    pattern = re.compile(r"^corner (\S+) hold_path (\S+) (\S+)\s*$")
    return {corner: fields for corner, (_, fields) in read_corner_lines(report_log, pattern, "hold path").items()}


def worst_hold_corner(slacks):
    return min(CORNERS, key=lambda corner: slacks[corner][1])


def read_antenna_nets(report_log):
    found = re.findall(r"^antenna_nets (\d+)\s*$", report_log.read_text(), re.MULTILINE)
    if len(found) != 1:
        raise FlowError("antenna count missing from the timing report")
    return int(found[0])


def read_route_violations(work):
    metrics_path = work / "logs" / SUBDIR / "5_2_route.json"
    drc_path = work / "reports" / SUBDIR / "5_route_drc.rpt"
    try:
        metrics = json.loads(metrics_path.read_text())
        counted = int(metrics["detailedroute__route__drc_errors"])
        listed = drc_path.read_text().count("violation type:")
    except (OSError, ValueError, KeyError) as error:
        raise FlowError(f"detailed-routing result unreadable: {error}") from error

    # Check the metric against the router's own list
    if counted != listed:
        raise FlowError(f"router counted {counted} violations but listed {listed}")
    return counted


def main():
    parser = argparse.ArgumentParser(description="Run the stock flow on rota_ring through detailed routing")
    parser.add_argument("--work", default=str(ROOT / "build" / "flow"), help="work folder, emptied first")
    args = parser.parse_args()
    work = Path(args.work).resolve()

    # Start from an empty work folder so that no stale result is read
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    start = time.monotonic()

    try:
        print("flow: synthesis to detailed routing", flush=True)
        make(work, "route", work / "route.log")

        print("flow: extraction and timing at the slow and fast corners", flush=True)
        make(work, "run", work / "report.log", [f"RUN_SCRIPT={FLOW_DIR / 'report.tcl'}"])

        slacks = read_corner_slacks(work / "report.log")
        hold_paths = read_hold_paths(work / "report.log")
        antenna_nets = read_antenna_nets(work / "report.log")
        drc = read_route_violations(work)
    except FlowError as error:
        print(f"flow: FAILED, {error}", file=sys.stderr, flush=True)
        return 1

    for corner in CORNERS:
        setup, hold = slacks[corner]
        print(f"flow: corner {corner}, setup slack {setup:.4f} ns, hold slack {hold:.4f} ns")
    corner = worst_hold_corner(slacks)
    origin, target = hold_paths[corner]
    print(f"flow: worst hold path at corner {corner}, from {origin} to {target}")
    print(f"flow: {drc} routing violations, {antenna_nets} antenna nets")
    children = os.times()
    cpu = children.children_user + children.children_system
    print(f"flow: done in {time.monotonic() - start:.0f} s, {cpu:.0f} s of CPU")

    setup, hold = worst_slacks(slacks)
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {drc + antenna_nets}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
