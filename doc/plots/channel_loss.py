#!/usr/bin/env python3
"""Channel loss plot: generates doc/channel_loss.png from an .ac run of the channel deck"""

import argparse
import os
import subprocess
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import kit  # noqa: E402

DECK = os.path.join(ROOT, "benches", "channel.sp")


def channel_deck(header, data):
    """The channel deck with its includes made absolute and its control block writing the response."""
    lines = ["* Channel loss for the plot", f".include {header}"]
    with open(DECK) as handle:
        body = handle.read().split("\n")[1:]
    for line in body:
        if line.startswith(".control"):
            break
        if line.startswith(".include "):
            line = ".include " + os.path.normpath(os.path.join(os.path.dirname(DECK), line.split()[1]))
        lines.append(line)
    lines += [".control", "ac dec 50 1e8 20e9", "let ratio = mag(i(vsense)) / 0.5e-3",
              f"wrdata {data} ratio", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Draw the optical-to-pad loss of the channel bench")
    parser.add_argument("--corner", default="tt", choices=kit.LOCKED)
    parser.add_argument("--dir", default=os.path.join(ROOT, "build", "plots", "channel"))
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "channel_loss.png"))
    args = parser.parse_args()

    # Run the deck
    os.makedirs(args.dir, exist_ok=True)
    header = kit.write_header(args.dir, args.corner, conditions=True)
    kit.write_spiceinit(args.dir)
    data = os.path.join(args.dir, "ratio.txt")
    deck = os.path.join(args.dir, "channel_plot.sp")
    with open(deck, "w") as handle:
        handle.write(channel_deck(header, data))
    if os.path.exists(data):
        os.remove(data)
    print(f"channel_loss: running {deck}", flush=True)
    result = subprocess.run(["ngspice", "-b", deck], cwd=args.dir, capture_output=True, text=True)
    if result.returncode != 0 or not os.path.exists(data):
        raise SystemExit(f"channel_loss: ngspice failed:\n{result.stdout[-1500:]}{result.stderr[-500:]}")

    # Plot the loss
    try:
        values = np.loadtxt(data)
        frequency, ratio = values[:, 0], values[:, 1]
    except (ValueError, IndexError):
        raise SystemExit(f"channel_loss: {data} is garbled")
    loss = -20 * np.log10(ratio)
    at_5g = float(np.interp(5e9, frequency, loss))
    figure, axis = plt.subplots(figsize=(6, 3.6))
    axis.semilogx(frequency / 1e9, loss)
    axis.axvline(5, color="grey", lw=0.8, ls="--")
    axis.annotate(f"{at_5g:.2f} dB at 5 GHz", (5, at_5g), textcoords="offset points", xytext=(-110, 10))
    axis.set_xlabel("frequency, GHz")
    axis.set_ylabel("loss, dB")
    axis.set_title(f"Optical modulation to front-end input current, {args.corner}")
    axis.invert_yaxis()
    axis.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(args.out, dpi=90)
    print(f"channel_loss: {at_5g:.2f} dB at 5 GHz, wrote {args.out}", flush=True)


if __name__ == "__main__":
    main()
