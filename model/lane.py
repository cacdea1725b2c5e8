"""Model parameters at the lane's own phase"""

import os

import numpy as np

from model import decks, link, pulse, runs, steps
from model.pulse import lm
import kit  # noqa: E402

START_CYCLES = 4

# The pulse run starts as the model bench's does: no front-end prelude, KLU, both CMFB integrators at
# 1.35 V and the first pulse at bit 40. The pulses stay 17 UI apart, because the model bench's 13 UI
# moved slice 3's offset at ss_cold by 0.005 uA, across a trim step of the calibration.
FIRST_PULSE_BIT = 40
CMFB_START = 1.35


def corner_settings(corner, header):
    """Corner as a dict with temp, vdd and vcc, from a name or from the lane bench's own dict."""
    if isinstance(corner, str):
        if corner not in decks.CORNERS:
            raise decks.BenchError(f"unknown corner {corner}")
        settings = dict(decks.CORNERS[corner], name=corner)
    else:
        settings = dict(corner)
    for key in ("temp", "vdd", "vcc"):
        if key not in settings:
            raise decks.BenchError(f"corner lacks {key}")
    settings["header"] = header
    settings.setdefault("name", "?")
    return settings


def prepare(folder, header, netlists, corner, skew_ps, report=print):
    """Runs four pulses at the lane's skew and the noise bench, and returns the model's noiseless worst
    PRBS7 eye in mV at that skew with the parameters of the logic's word-level model.

    folder: run folder; header: model header (the lane's $SIGNOFF_HEADER or its own); netlists: block
    files ($SIGNOFF_NETLIST or circuits/*.spice); corner: name or dict with temp, vdd, vcc; skew_ps: ps
    by which the light leads the clock grid, as in the lane bench.

    Returned keys: eye_mv, slice_eye_mv (per slice), gain_mv_per_ua (per slice, steady input),
    offset_ua (per slice: the slice voltage at the average input, referred to the input through its
    gain), noise_ua (rms, input-referred), noise_mv (rms at the slice), cursors_mv (per slice, j from
    -3 to 5), skew_ps, cmfb_lines (the two CMFB integrators, V, over the last 2 ns of the pulse run) and
    slice_start (each slice's common mode, V, where the lane's clocks stand at its time zero), dac_ua
    (the DAC's current at every code), slice_trims (each slice's trim transfer, uA input-referred, as
    model.stream takes it), trim_step_ua (per slice), dark_offset_ua (per slice, the offset that the
    dark calibration sees), front (the Cherry-Hooper output in mV lit and dark and its slope in mV/uA)
    and step_iterations (Newton iterations of the step session)."""
    folder = runs.prepare_folder(folder)
    settings = corner_settings(corner, header)
    settings["netlists"] = list(netlists)

    begin = kit.cpu_seconds()
    samples, pulses, lines, window = runs.pulse_run(folder, settings, [float(skew_ps)], name="lane_pulse",
                                                    report=report, klu=True, first=FIRST_PULSE_BIT,
                                                    cmfb_start=CMFB_START)
    report(f"pulse run took {kit.cpu_seconds() - begin:.0f} CPU s")
    levels, drifts = pulse.baselines(samples, pulses, first=FIRST_PULSE_BIT - decks.BASELINE_BITS)
    cursor_index, cursors = pulse.fixed_cursors(samples, pulses, levels)
    main = int(np.nonzero(cursor_index == 0)[0][0])
    for k in range(4):
        if abs(drifts[k]) > pulse.DRIFT_LIMIT * abs(cursors[k][main]):
            raise pulse.PulseError(f"slice {k}: the baseline moved {drifts[k] * 1000:.1f} mV during the run")
    begin = kit.cpu_seconds()
    figures = runs.noise_run(folder, settings, lines, window, report=report)
    report(f"noise run took {kit.cpu_seconds() - begin:.0f} CPU s")
    slice_start = cycle_start_levels(os.path.join(folder, "lane_pulse.raw"))

    # PRBS7 eye and steady-input gain of each slice
    eyes = [link.prbs7_eye(cursors[k], main) for k in range(4)]
    gains = [cursors[k].sum() / link.PULSE_UA for k in range(4)]
    if min(gains) <= 0:
        raise pulse.PulseError("a slice shows no gain for a steady input")
    middle = np.mean([bit for bit, _ in pulses])
    offsets = [(levels(k, middle) + 0.5 * cursors[k].sum()) / gains[k] for k in range(4)]
    noise_v = figures["total_v"]

    # DAC, trims and the front end at the pulse run's light and code
    begin = kit.cpu_seconds()
    light_ua = (decks.LIGHT_ZERO + decks.LIGHT_ONE) / 2 * steps.RESPONSIVITY_UA_PER_MW
    reset_low = reset_level(os.path.join(folder, "lane_pulse.raw"))
    found = steps.measure(folder, settings, light_ua, decks.DAC_CODE, report=report, reset_low=reset_low)
    dac_step = steps.dac_step_near(found["dac_ua"], decks.DAC_CODE)
    report(f"step session took {kit.cpu_seconds() - begin:.0f} CPU s, {found['iterations']} Newton iterations; "
           f"reset switch {found['reset_ohm']:.0f} ohm, DAC step {dac_step:.3f} uA near code {decks.DAC_CODE}")
    trims = [steps.refer_trim(found["trim_currents"][k], gains[k] * 1000, window, figures["capacitance_f"],
                              found["reset_ohm"]) for k in range(4)]
    dark = steps.dark_offsets(offsets, found["front"])
    return dict(
        eye_mv=float(min(eyes) * 1000),
        slice_eye_mv=[float(e * 1000) for e in eyes],
        gain_mv_per_ua=[float(g * 1000) for g in gains],
        offset_ua=[float(o) for o in offsets],
        noise_ua=float(noise_v / min(gains)),
        noise_mv=float(noise_v * 1000),
        cursors_mv=[[float(c * 1000) for c in cursors[k]] for k in range(4)],
        skew_ps=float(skew_ps),
        cmfb_lines=[float(line) for line in lines],
        slice_start=slice_start,
        dac_ua=[float(current) for current in found["dac_ua"]],
        slice_trims=trims,
        trim_step_ua=[steps.trim_step_ua(trim) for trim in trims],
        dark_offset_ua=[float(offset) for offset in dark],
        front=found["front"],
        reset_ohm=found["reset_ohm"],
        step_iterations=found["iterations"],
    )


def cycle_start_levels(raw_path, cycles=START_CYCLES):
    """Common mode of each slice at the last whole clock cycles of a pulse run, sampled where the cycle
    starts (a multiple of the P period), which is where the lane's clocks stand at its time zero."""
    try:
        raw = lm.read_raw(raw_path)
        time = lm.vector(raw, "time")
        period = decks.CYCLE_PS * 1e-12
        last = int(np.floor(time[-1] / period + 1e-9))
        if last - cycles < 1:
            raise pulse.PulseError("the pulse run is too short for the slices' start levels")
        at = period * np.arange(last - cycles + 1, last + 1)
        levels = []
        for k in range(4):
            mode = (lm.vector(raw, f"xcore.s{k}p") + lm.vector(raw, f"xcore.s{k}n")) / 2
            levels.append(float(np.mean(lm.sample(time, mode, at))))
    except lm.MeasureError as problem:
        raise pulse.PulseError(str(problem))
    return levels


def reset_level(raw_path):
    """Low level of the four reset lines of a pulse run, V."""
    try:
        raw = lm.read_raw(raw_path)
        time = lm.vector(raw, "time")
        return steps.reset_low_level(time, [lm.vector(raw, f"xcore.rst{k}") for k in range(4)])
    except (lm.MeasureError, steps.StepError) as problem:
        raise pulse.PulseError(str(problem))
