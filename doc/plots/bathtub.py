#!/usr/bin/env python3
"""Bathtub plot: generates doc/bathtub.png from the model bench's bathtub.csv files"""

import argparse
import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
RUNS = os.path.join(ROOT, "build", "signoff", "lane.sim.model", "spec", "model")
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")


def read_bathtub(path):
    skews, rates = [], []
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit(f"bathtub: {path} holds no rows")
    try:
        for row in rows:
            skews.append(float(row["skew_ps"]))
            rates.append(float(row["log10_ber"]))
    except (KeyError, ValueError):
        raise SystemExit(f"bathtub: {path} is garbled")
    return skews, rates


def main():
    parser = argparse.ArgumentParser(description="Draw the model's bathtub curves at -10 dBm OMA")
    parser.add_argument("curves", nargs="*", help="LABEL=PATH of a bathtub.csv (default: the corners of the last signoff sim runs)")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "bathtub.png"))
    args = parser.parse_args()

    curves = args.curves or [f"{corner}={os.path.join(RUNS, corner, 'bathtub.csv')}" for corner in CORNERS
                             if os.path.exists(os.path.join(RUNS, corner, "bathtub.csv"))]
    if not curves:
        raise SystemExit(f"bathtub: no bathtub.csv under {RUNS}; run make model first")

    figure, axes = plt.subplots(figsize=(4.2, 2.8), dpi=100)
    for item in curves:
        label, _, path = item.partition("=")
        if not path:
            raise SystemExit("bathtub: give each curve as LABEL=PATH")
        skews, rates = read_bathtub(path)
        print(f"bathtub: {label} from {path}, {len(skews)} points", file=sys.stderr)
        axes.plot([s / 100 for s in skews], rates, label=label, linewidth=1.2)

    # mark the 1e-12 target
    axes.axhline(-12, color="grey", linewidth=0.8, linestyle="--")
    axes.set_ylim(-30, 0)
    axes.set_xlabel("light lead over the clock grid (UI)", fontsize=8)
    axes.set_ylabel("log10 BER", fontsize=8)
    axes.tick_params(labelsize=7)
    axes.legend(fontsize=7, frameon=False)
    axes.set_title("Model bathtub at -10 dBm OMA", fontsize=9)
    figure.tight_layout()
    figure.savefig(args.out)
    print(f"bathtub: wrote {args.out}", file=sys.stderr)


if __name__ == "__main__":
    main()
