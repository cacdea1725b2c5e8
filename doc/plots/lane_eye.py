#!/usr/bin/env python3
"""Slice eye plot: generates doc/lane_eye.png from a lane run's raw file"""

import argparse
import os
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import lanemeasure as lm  # noqa: E402

RUN = os.path.join(ROOT, "build", "signoff", "lane.sim.lane", "spec", "lane", "tt", "lane", "lane.raw")
FIRST_EDGE = 450e-12
CYCLE = 400e-12


def main():
    parser = argparse.ArgumentParser(description="Draw the four slices' differential outputs over one cycle")
    parser.add_argument("raw", nargs="?", default=RUN, help="lane.raw of a lane run (default: the last tt run)")
    parser.add_argument("--label", default="tt", help="corner named in the title")
    parser.add_argument("--skip-ns", type=float, default=5.0, help="time left out at the start")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "lane_eye.png"))
    args = parser.parse_args()

    # Read the slices
    print(f"lane_eye: reading {args.raw}", flush=True)
    try:
        raw = lm.read_raw(args.raw)
        time = lm.vector(raw, "time")
        slices = [lm.vector(raw, f"xlane.s{k}p") - lm.vector(raw, f"xlane.s{k}n") for k in range(4)]
    except lm.MeasureError as problem:
        raise SystemExit(f"lane_eye: {problem}")

    # Fold each slice over its own 400 ps cycle
    figure, axes = plt.subplots(1, 4, figsize=(11, 3.2), sharey=True)
    grid = np.arange(0, CYCLE, 1e-12)
    start = FIRST_EDGE + np.ceil((args.skip_ns * 1e-9 - FIRST_EDGE) / CYCLE) * CYCLE
    cycles = int((time[-1] - start) // CYCLE) - 1
    if cycles < 8:
        raise SystemExit(f"lane_eye: only {cycles} cycles after {args.skip_ns} ns")
    for k, axis in enumerate(axes):
        for n in range(cycles):
            origin = start + n * CYCLE + k * 100e-12
            axis.plot(grid * 1e12, 1e3 * np.interp(origin + grid, time, slices[k]), color="C0", lw=0.4, alpha=0.3)
        axis.set_title(f"slice {k}")
        axis.set_xlabel("ps after its UI edge at the pins")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("differential output, mV")
    figure.suptitle(f"Slice outputs over {cycles} cycles, PRBS7 at 50 uApp, {args.label}")
    figure.tight_layout()
    figure.savefig(args.out, dpi=90)
    print(f"lane_eye: wrote {args.out}", flush=True)


if __name__ == "__main__":
    main()
