"""Block bench runs of the model"""

import os

import numpy as np

from model import decks, noise, pulse
from model.pulse import lm

PS = 1e-12

# dc_sense stays as the Cherry-Hooper's load only, its comparator clock held low
TIED = {"wclk": "vss"}


def prepare_folder(folder):
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    decks.write_spiceinit(folder)
    return folder


def include_files(corner):
    return list(corner["netlists"]) + decks.parent_files()


def pulse_run(folder, corner, skews, name="pulse", report=print):
    """Runs the pulse train for the skews and returns window samples, pulses, CMFB lines and window length."""
    files = include_files(corner)
    core, ports = decks.core_subckt(tied=TIED)
    pulses = decks.pulse_plan(skews)
    last = max(bit for bit, _ in pulses)
    bits = last + decks.POSTCURSORS + 2 + decks.TAIL_BITS
    stop_ps = decks.FIRST_EDGE + decks.UI_PS * (bits + 1) + 20
    report(f"{name}: {len(pulses)} pulses at skews {', '.join(f'{s:g}' for s in skews)} ps, {stop_ps / 1000:.1f} ns")

    conditions = decks.prelude_conditions(folder, corner, files, decks.LIGHT_ZERO)
    deck = os.path.join(folder, f"{name}.sp")
    raw_path = os.path.join(folder, f"{name}.raw")
    with open(deck, "w") as handle:
        handle.write(decks.pulse_deck(corner, files, core, ports, pulses, stop_ps, conditions))
    if os.path.exists(raw_path):
        os.remove(raw_path)
    decks.run_ngspice(folder, deck, os.path.join(folder, f"{name}.log"), raw_path)

    try:
        raw = lm.read_raw(raw_path)
        samples = pulse.window_ends(raw, bits)
        time = lm.vector(raw, "time")
        late = time > time[-1] - 2e-9
        lines = [float(np.mean(lm.vector(raw, f"xcore.cmfb{side}")[late])) for side in "ab"]
        window = window_length(raw, corner["vcc"])
    except lm.MeasureError as problem:
        raise pulse.PulseError(str(problem))
    return samples, pulses, lines, window


def window_length(raw, vcc, release_drop=0.5):
    """Median time from a reset line rising through VCC - release_drop to the next fall of the slice's
    steer difference."""
    time = lm.vector(raw, "time")
    lengths = []
    for k in range(4):
        opens = lm.crossings(time, lm.vector(raw, f"xcore.rst{k}"), vcc - release_drop, rising=True)
        plus, minus = decks.STEER[k]
        closes = lm.crossings(time, lm.vector(raw, f"xcore.{plus}") - lm.vector(raw, f"xcore.{minus}"), 0.0,
                              rising=False)
        for start in opens[opens > 2e-9]:
            later = closes[closes > start]
            if len(later):
                lengths.append(later[0] - start)
    if len(lengths) < 8:
        raise pulse.PulseError("too few integration windows to time")
    length = float(np.median(lengths))
    if not 30 * PS < length < 200 * PS:
        raise pulse.PulseError(f"integration window of {length / PS:.1f} ps is not plausible")
    return length


def noise_run(folder, corner, cmfb_lines, window_s, report=print):
    files = include_files(corner)
    deck = os.path.join(folder, "noise.sp")
    with open(deck, "w") as handle:
        handle.write(decks.noise_deck(corner, files, cmfb_lines))
    for name in ("gain.txt", "noise_slice0.txt", "noise_slice1.txt", "noise_latch.txt", "operating.txt"):
        path = os.path.join(folder, name)
        if os.path.exists(path):
            os.remove(path)
    report("noise: front end, gm stages, node capacitance and latch")
    decks.run_ngspice(folder, deck, os.path.join(folder, "noise.log"))
    return noise.analyse(folder, window_s, corner["temp"])
