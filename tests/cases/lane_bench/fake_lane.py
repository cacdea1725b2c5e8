#!/usr/bin/env python3
"""Stand-in for the lane bench in the lane_bench tests"""

import argparse
import json
import os
import sys

mode = os.environ.get("LANE_BENCH_FAKE_LANE", "ok")
parser = argparse.ArgumentParser()
if mode != "no-codes":
    parser.add_argument("--codes", default=None)
parser.add_argument("--skew", type=float, default=70, help="ps by which the light leads the clock grid")
parser.add_argument("--dir", default=None)
parser.add_argument("--corner", default="tt")
parser.add_argument("--cmfb", type=float, nargs=2, default=None)
parser.add_argument("--slices", type=float, nargs=4, default=None)
args = parser.parse_args()

# Record what the bench passed
record = os.environ.get("LANE_BENCH_RECORD")
if record:
    with open(record, "w") as handle:
        json.dump({"argv": sys.argv[1:], "signoff_dir": os.environ.get("SIGNOFF_DIR"),
                   "codes": json.load(open(args.codes))}, handle)

if mode == "fail":
    print("lane: ngspice reported 'timestep too small'", file=sys.stderr)
    sys.exit(2)
print("errors = 0")
print("bits = 508")
print("eye_mv = 200")
print("energy_pj = 1.532")
if mode == "garbled":
    print("soa_margin_mv = about 120")
else:
    print("soa_margin_mv = 121.5")
print("settle_ns = 4.25")
print("front_offset_mv = 1.9")
print("cpu_s = 900")
if mode != "no-counts":
    print("newton_iterations = 5000")
    print("timepoints = 700")
    print("ngspice_runs = 2")
    print("uncounted_runs = 0")
