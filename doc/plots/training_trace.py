#!/usr/bin/env python3
"""Generates doc/training_trace.png from the logic bench's training trace"""

import argparse
import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
TRACE = os.path.join(ROOT, "build", "signoff", "lane.sim.logic", "spec", "logic", "tt", "training_trace.csv")
SLICE_LSB_UA = 0.5
SENSE_LSB_UA = 0.254


def read_trace(path):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise ValueError(f"{path} holds no samples")
    return {key: [float(row[key]) for row in rows] for key in rows[0]}


def trim_ua(sign, magnitude, lsb, sign_lowers):
    """Trim current with the sign that raises the ones density taken as positive."""
    return [lsb * m * (-1 if int(s) == sign_lowers else 1) for s, m in zip(sign, magnitude)]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("trace", nargs="?", default=TRACE)
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "training_trace.png"))
    args = parser.parse_args()
    try:
        trace = read_trace(args.trace)
    except (OSError, ValueError, KeyError) as error:
        print(f"training trace: {error}", file=sys.stderr)
        return 1
    time = trace["time_us"]

    # DAC against the light
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(7, 4.8), sharex=True)
    upper.step(time, trace["dac"], where="post", label="DAC code")
    upper.plot(time, trace["iavg_ua"], "--", label="average photocurrent, uA")
    upper.set_ylabel("code, uA")
    upper.legend(loc="lower right", fontsize=8)

    # Trims as input-referred currents
    lower.step(time, trim_ua(trace["sense_sign"], trace["sense_mag"], SENSE_LSB_UA, 0), where="post",
               label="dc_sense", color="black")
    for k in range(4):
        lower.step(time, trim_ua(trace[f"trim{k}_sign"], trace[f"trim{k}_mag"], SLICE_LSB_UA, 1),
                   where="post", label=f"slice {k}")
    lower.set_ylabel("trim, uA")
    lower.set_xlabel("time, us")
    lower.legend(loc="upper right", fontsize=8, ncol=5)
    figure.suptitle("Bring-up at 75 uA average and 50 uApp, model at tt", fontsize=10)
    figure.tight_layout()
    figure.savefig(args.out, dpi=90)
    print(f"wrote {args.out} from {args.trace} ({len(time)} samples)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
