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


def pulse_run(folder, corner, skews, name="pulse", report=print, spacing=decks.PULSE_SPACING, group_spacing=None,
              klu=False, first=decks.FIRST_PULSE_BIT, cmfb_start=None):
    """Runs the pulse train for the skews and returns window samples, pulses, CMFB lines and window length.
    spacing and group_spacing go to decks.pulse_plan. With klu the run is made with KLU, and repeated with
    SPARSE 1.3 if it fails. The transient's operating point takes the whole deck as it is. The first pulse
    falls on bit first, and cmfb_start (V), if given, starts both CMFB integrators there."""
    files = include_files(corner)
    core, ports = decks.core_subckt(tied=TIED)
    pulses = decks.pulse_plan(skews, spacing=spacing, first=first, group_spacing=group_spacing)
    last = max(bit for bit, _ in pulses)
    bits = last + decks.POSTCURSORS + 2 + decks.TAIL_BITS
    stop_ps = decks.FIRST_EDGE + decks.UI_PS * (bits + 1) + 20
    report(f"{name}: {len(pulses)} pulses at skews {', '.join(f'{s:g}' for s in skews)} ps, {stop_ps / 1000:.1f} ns")

    conditions = []
    if cmfb_start is not None:
        conditions.append(f".ic v(xcore.cmfba)={cmfb_start:.4f} v(xcore.cmfbb)={cmfb_start:.4f}")
    texts = [decks.pulse_deck(corner, files, core, ports, pulses, stop_ps, conditions, klu=solver)
             for solver in ([True, False] if klu else [False])]
    raw_path = run_deck(folder, name, texts, report)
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


def run_deck(folder, name, texts, report=print):
    """Writes folder/name.sp and runs it, and returns the path of its raw file. Each text after the first
    is the same deck on SPARSE 1.3 in place of KLU, run only if the one before failed."""
    deck = os.path.join(folder, f"{name}.sp")
    raw_path = os.path.join(folder, f"{name}.raw")
    log_path = os.path.join(folder, f"{name}.log")
    for attempt, text in enumerate(texts):
        with open(deck, "w") as handle:
            handle.write(text)
        if os.path.exists(raw_path):
            os.remove(raw_path)
        try:
            decks.run_ngspice(folder, deck, log_path, raw_path)
            return raw_path
        except decks.BenchError as problem:
            if attempt == len(texts) - 1:
                raise

            # keep the failed KLU log and repeat on SPARSE 1.3
            os.replace(log_path, os.path.join(folder, f"{name}_klu.log"))
            report(f"{name}: the run under KLU failed ({str(problem).splitlines()[0]}), repeating it on SPARSE 1.3")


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


def trimmed_start(folder, corner, codes, cmfb_lines, report=print):
    """CMFB integrator levels and slice common modes at the lane's time zero with the lane's own codes.
    The integrators are held at three levels below their untrimmed lines (decks.TRIM_STEPS), and each
    level is where a quadratic through the current into the held node passes through zero. Each slice's
    common mode, sampled where the P cycles start, is taken from a quadratic through the same levels."""
    files = include_files(corner)
    core, ports = decks.core_subckt(tied=TIED)
    stretches = decks.trim_stretches()
    report(f"trimmed: CMFB integrators held at {len(stretches)} levels, {stretches[-1][1] / 1000:.1f} ns")

    text = decks.trimmed_deck(corner, files, core, ports, codes, cmfb_lines)
    raw_path = run_deck(folder, "trimmed", [text], report)
    try:
        raw = lm.read_raw(raw_path)
        return held_levels(raw, cmfb_lines)
    except lm.MeasureError as problem:
        raise pulse.PulseError(str(problem))


def held_levels(raw, cmfb_lines):
    """Zero-current level of each held integrator and the slices' common modes there, from a raw file
    of decks.trimmed_deck."""
    time = lm.vector(raw, "time")
    period = decks.CYCLE_PS * PS
    steps = np.array(decks.TRIM_STEPS)
    currents = {side: [] for side in "ab"}
    modes = {k: [] for k in range(4)}
    for start, end in decks.trim_stretches():
        begin, finish = (end - 2 * decks.CYCLE_PS) * PS, end * PS
        if finish > time[-1] + period / 100:
            raise lm.MeasureError("the trimmed run ended before its last held level")
        inside = (time >= begin) & (time <= finish)
        if np.count_nonzero(inside) < 20:
            raise lm.MeasureError("too few points in a held level of the trimmed run")
        for side in "ab":
            current = lm.vector(raw, f"i(vheld{side})")
            currents[side].append(float(np.trapezoid(current[inside], time[inside]) / (finish - begin)))
        at = np.array([finish - period, finish])
        for k in range(4):
            mode = (lm.vector(raw, f"xcore.s{k}p") + lm.vector(raw, f"xcore.s{k}n")) / 2
            modes[k].append(float(np.mean(lm.sample(time, mode, at))))

    offsets = {side: zero_crossing(steps, np.array(currents[side])) for side in "ab"}
    span = steps.max() - steps.min()
    for side, offset in offsets.items():
        if not steps.min() - span / 2 <= offset <= steps.max() + span / 2:
            raise lm.MeasureError(f"CMFB {side}: the held current passes through zero {offset * 1000:+.0f} mV "
                                  "from the untrimmed line, outside the held levels")
    cmfb = [float(line + offsets[side]) for line, side in zip(cmfb_lines, "ab")]
    slices = [float(np.polyval(np.polyfit(steps, modes[k], 2), offsets["a" if k % 2 == 0 else "b"]))
              for k in range(4)]
    return dict(cmfb=cmfb, slices=slices, currents_ua=[[c * 1e6 for c in currents[side]] for side in "ab"])


def zero_crossing(levels, currents):
    """Level where the quadratic through (level, current) crosses zero, the root nearest the levels."""
    if len(levels) != 3 or len(currents) != 3 or not np.all(np.isfinite(currents)):
        raise lm.MeasureError("the held currents are not three finite numbers")
    if np.ptp(currents) == 0:
        raise lm.MeasureError("the held current does not change with the level")
    roots = np.roots(np.polyfit(levels, currents, 2))
    roots = roots[np.abs(roots.imag) < 1e-12].real
    if len(roots) == 0:
        raise lm.MeasureError("the held current never passes through zero")
    middle = np.mean(levels)
    return float(roots[np.argmin(np.abs(roots - middle))])
