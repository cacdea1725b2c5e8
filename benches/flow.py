#!/usr/bin/env python3
"""Logic flow bench"""

import argparse
import json
import os
import re
import resource
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = os.path.join(ROOT, "benches")
sys.path.insert(0, BENCHES)

from kit import cpu_seconds  # noqa: E402
from logic_env import RTL  # noqa: E402

CONFIG = os.path.join(ROOT, "flow", "config.mk")
PLATFORM = "ihp-sg13g2"
DESIGN = "lane_logic"
CORNERS = ("slow", "fast")
STEPS = ("synth", "floorplan", "place", "cts", "route", "finish")
TOOLS = ("make", "yosys", "openroad", "klayout")


class FlowError(Exception):
    pass


def child_seconds():
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return children.ru_utime + children.ru_stime


def read_text(path, what):
    if not os.path.isfile(path):
        raise FlowError(f"no {what} at {path}")
    with open(path, errors="replace") as handle:
        return handle.read()


# Report parsers
def parse_metrics(path):
    """Metrics of the final report step as a dict."""
    text = read_text(path, "final metrics file")
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"metrics file {path} is garbled: {error}") from error
    if not isinstance(metrics, dict):
        raise FlowError(f"metrics file {path} holds no table of metrics")
    return metrics


def metric(metrics, key, path):
    if key not in metrics:
        raise FlowError(f"metrics file {path} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"metrics file {path} gives {key} as {value!r}, not a number")
    return value


CORNER_HEAD = re.compile(r"^corner (\S+) (setup|hold)$")
GROUP_ROW = re.compile(r"^(\S+)\s+(-?\d+(?:\.\d+)?)$")


def parse_corners(path):
    """Worst setup and hold slack of each corner in ns, from the flow's per-corner slack report."""
    text = read_text(path, "per-corner slack report")
    slacks = {"setup": {}, "hold": {}}
    section = None
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        head = CORNER_HEAD.match(line)
        row = GROUP_ROW.match(line)
        if head:
            corner, check = head.groups()
            if corner in slacks[check]:
                raise FlowError(f"slack report {path} gives {check} at {corner} twice")
            section = slacks[check].setdefault(corner, [])
        elif not line or re.fullmatch(r"Group\s+Slack|-+", line):
            continue
        elif row and section is not None:
            section.append(float(row.group(2)))
        else:
            raise FlowError(f"slack report {path} line {number} is not understood: {line!r}")

    # Take the worst path group of every corner
    figures = {}
    for check in ("setup", "hold"):
        figures[check] = {}
        for corner in CORNERS:
            values = slacks[check].get(corner)
            if not values:
                raise FlowError(f"slack report {path} has no {check} slack at {corner}")
            figures[check][corner] = min(values)
    return figures


def worst(slacks):
    corner = min(slacks, key=lambda name: slacks[name])
    return slacks[corner], corner


def agree(slacks, flow_worst, check):
    """The worst corner must match the flow's own worst slack over both corners."""
    value, corner = worst(slacks)
    if abs(value - flow_worst) > 0.0015:
        raise FlowError(f"{check} slack {value:.4f} ns at {corner} differs from the flow's worst, "
                        f"{flow_worst:.4f} ns")


ROUTER_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", re.M)


def parse_drc(report_path, log_path):
    """Violations left by the detailed router, from its DRC report.

    The router's last count in the step's log must not exceed what the report lists, so that a
    report cut short is never read as clean.
    """
    text = read_text(report_path, "detailed-routing DRC report")
    count = 0
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not line.startswith((" ", "\t")):
            raise FlowError(f"DRC report {report_path} line {number} is not understood: {line.strip()!r}")
    counts = ROUTER_COUNT.findall(read_text(log_path, "detailed-routing log"))
    if not counts:
        raise FlowError(f"detailed-routing log {log_path} holds no violation count")
    if int(counts[-1]) > count:
        raise FlowError(f"the router counted {counts[-1]} violations but {report_path} lists {count}")
    return count


ANTENNA_NETS = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", re.M)


def parse_antennas(log_path, report_path):
    """Nets that break the antenna rule after routing.

    The checker writes only the violators into its report file and its summary into the step's
    log. The last summary in the log is that of the check after the last routing pass.
    """
    read_text(report_path, "antenna report")
    counts = ANTENNA_NETS.findall(read_text(log_path, "detailed-routing log"))
    if not counts:
        raise FlowError(f"detailed-routing log {log_path} holds no antenna summary")
    return int(counts[-1])


def read_figures(work_home):
    """Figures of a finished run under work_home."""
    logs = os.path.join(work_home, "logs", PLATFORM, DESIGN, "base")
    reports = os.path.join(work_home, "reports", PLATFORM, DESIGN, "base")
    metrics_path = os.path.join(logs, "6_report.json")
    metrics = parse_metrics(metrics_path)

    slacks = parse_corners(os.path.join(reports, "6_corners.rpt"))
    for check in ("setup", "hold"):
        agree(slacks[check], metric(metrics, f"finish__timing__{check}__ws", metrics_path), check)
    drc = parse_drc(os.path.join(reports, "5_route_drc.rpt"), os.path.join(logs, "5_2_route.log"))
    antennas = parse_antennas(os.path.join(logs, "5_2_route.log"), os.path.join(reports, "drt_antennas.log"))
    cells = metric(metrics, "finish__design__instance__count__stdcell", metrics_path)
    area = metric(metrics, "finish__design__instance__area__stdcell", metrics_path)
    return {
        "setup": slacks["setup"],
        "hold": slacks["hold"],
        "drc": drc,
        "antennas": antennas,
        "cells": int(cells),
        "area": float(area),
    }


PATH_START = re.compile(r"^Startpoint: (\S+)", re.M)
PATH_END = re.compile(r"^Endpoint: (\S+)", re.M)
PATH_SLACK = re.compile(r"^\s*(-?[0-9.]+)\s+slack \((VIOLATED|MET)\)", re.M)


def worst_paths(path):
    """Start point, end point and slack of every path in a report_checks file."""
    text = read_text(path, "path report")
    starts = PATH_START.findall(text)
    ends = PATH_END.findall(text)
    slacks = PATH_SLACK.findall(text)
    if not starts or not (len(starts) == len(ends) == len(slacks)):
        raise FlowError(f"path report {path} does not pair its start points, end points and slacks")
    return [(start, end, float(slack)) for start, end, (slack, _) in zip(starts, ends, slacks)]


# Flow run
def rtl_files(rtl_dir):
    files = []
    for entry in RTL:
        if rtl_dir is None:
            path = os.path.join(ROOT, entry)
        else:
            path = os.path.join(rtl_dir, os.path.relpath(entry, "rtl"))
        if not os.path.isfile(path):
            raise FlowError(f"RTL file {path} is missing")
        files.append(os.path.abspath(path))
    return files


def check_tools():
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise FlowError(f"not on the PATH: {' '.join(missing)}")
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not os.path.isfile(os.path.join(flow_home, "Makefile")):
        raise FlowError("FLOW_HOME does not point at OpenROAD-flow-scripts")
    if not os.path.isdir(os.path.join(flow_home, "platforms", PLATFORM)):
        raise FlowError(f"the flow has no {PLATFORM} platform")
    return flow_home


def run_flow(run_dir, rtl_dir, cores):
    flow_home = check_tools()
    files = rtl_files(rtl_dir)
    work_home = os.path.join(run_dir, "orfs")

    # Start from an empty work folder so that no report of an earlier run is read
    if os.path.isdir(work_home):
        shutil.rmtree(work_home)
    os.makedirs(work_home)
    make_logs = os.path.join(run_dir, "make")
    os.makedirs(make_logs, exist_ok=True)

    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work_home}",
               f"NUM_CORES={cores}", f"VERILOG_FILES={' '.join(files)}"]
    print(f"flow in {work_home}, {len(files)} RTL files, {cores} thread(s)", flush=True)
    step_seconds = {}
    for step in STEPS:
        log = os.path.join(make_logs, f"{step}.log")
        print(f"running {step}, log in {log}", flush=True)
        before = child_seconds()
        with open(log, "w") as handle:
            result = subprocess.run(command + [step], stdout=handle, stderr=subprocess.STDOUT,
                                    stdin=subprocess.DEVNULL)
        step_seconds[step] = child_seconds() - before
        if result.returncode != 0:
            with open(log, errors="replace") as handle:
                tail = "".join(handle.readlines()[-15:])
            raise FlowError(f"step {step} failed with exit code {result.returncode}:\n{tail}")
        print(f"  {step} done, {step_seconds[step]:.1f} CPU s", flush=True)
    return work_home, step_seconds


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build", "flow")))
    parser.add_argument("--rtl", help="read the RTL files from this folder instead of rtl/ (development)")
    parser.add_argument("--cores", type=int, default=1, help="OpenROAD threads (development)")
    parser.add_argument("--report-only", action="store_true",
                        help="read the reports of the last run in --dir without running the flow (development)")
    args = parser.parse_args()
    run_dir = os.path.abspath(args.dir)
    if args.cores < 1:
        parser.error("--cores must be at least 1")

    try:
        if args.report_only:
            work_home, step_seconds = os.path.join(run_dir, "orfs"), {}
        else:
            os.makedirs(run_dir, exist_ok=True)
            work_home, step_seconds = run_flow(run_dir, args.rtl and os.path.abspath(args.rtl), args.cores)
        figures = read_figures(work_home)
        paths = worst_paths(os.path.join(work_home, "reports", PLATFORM, DESIGN, "base", "6_slow_paths.rpt"))
    except FlowError as error:
        print(f"flow bench error: {error}", file=sys.stderr)
        return 2

    # Report the figures
    setup, setup_corner = worst(figures["setup"])
    hold, hold_corner = worst(figures["hold"])
    for corner in CORNERS:
        print(f"corner {corner}: setup slack {figures['setup'][corner]:.3f} ns, "
              f"hold slack {figures['hold'][corner]:.3f} ns")
    for start, end, slack in paths:
        print(f"path {start} -> {end}: slack {slack:.3f} ns")
    for step, seconds in step_seconds.items():
        print(f"step {step}: {seconds:.1f} CPU s")
    print(f"worst setup at {setup_corner}, worst hold at {hold_corner}")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"violations = {figures['drc'] + figures['antennas']}")
    print(f"drc_violations = {figures['drc']}")
    print(f"antenna_violations = {figures['antennas']}")
    print(f"cells = {figures['cells']}")
    print(f"area_um2 = {figures['area']:.1f}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
