#!/usr/bin/env python3
"""Stand-in for calibrate.py in the lane_bench tests"""

import argparse
import json
import os
import sys

parser = argparse.ArgumentParser()
parser.add_argument("--params", required=True)
parser.add_argument("--out", required=True)
parser.add_argument("--dir", default=None)
args = parser.parse_args()
mode = os.environ.get("LANE_BENCH_FAKE_CALIBRATE", "ok")

# Keep the parameters for the test to read
record = os.environ.get("LANE_BENCH_PARAMS_RECORD")
if record:
    with open(args.params) as source, open(record, "w") as target:
        target.write(source.read())

if mode == "fail":
    print("calibrate: calibration failed: end stop in slice 2 after 5000 W cycles", file=sys.stderr)
    sys.exit(1)
if mode == "cannot-run":
    print("calibrate: the simulation could not run", file=sys.stderr)
    sys.exit(2)
if mode == "missing":
    sys.exit(0)
with open(args.out, "w") as handle:
    if mode == "garbled":
        handle.write('{"dac": 76, "trim": [[0, 1], [1, 2]')
    elif mode == "partial":
        json.dump({"dac": 76}, handle)
    else:
        json.dump({"dac": 76, "trim": [[0, 1], [1, 2], [0, 0], [1, 5]], "sense": [1, 3]}, handle)
print("bring-up took 23000 W cycles")
