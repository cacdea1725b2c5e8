#!/usr/bin/env python3
"""Link model bench"""

import argparse
import csv
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model import decks, link, noise, pulse, runs, steps  # noqa: E402
from model.lane import reset_level  # noqa: E402
import kit  # noqa: E402

SKEWS = np.arange(35.0, 126.0, 10.0)
JITTER_PS = 1.0
BER_DBM = -9.0
MARGIN_DBM = -10.0
BUDGET_SHIFT_UI = 0.15

# light of the pulse run, whose DAC code the step session holds too
LIGHT_UA = (decks.LIGHT_ZERO + decks.LIGHT_ONE) / 2 * steps.RESPONSIVITY_UA_PER_MW

# The pulse response must have died away at both ends of the measured span.
TAIL_LIMIT = 0.01

# The four pulses of a skew follow each other by exactly their cursor span (13 UI), so each pulse's first
# precursor window is the last pulse's tenth postcursor. Each skew's group starts 17 UI after the last,
# which leaves one quiet window on every slice for the baseline.
PULSE_SPACING = 13
GROUP_SPACING = 17

# Both CMFB integrators start near their working level, 1.33 to 1.39 V at the four corners, because the
# operating point with the clocks standing still leaves them 0.35 to 0.65 V away. The first pulse can then
# come at bit 40, after 16 bits for the early baseline, and the baseline still drifts less than 1 mV.
CMFB_START = 1.35
FIRST_PULSE_BIT = 40


def note(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


def fail(message):
    note(message)
    sys.exit(2)


def measure(folder, corner):
    # pulse train and baseline
    begin = kit.cpu_seconds()
    samples, pulses, lines, window = runs.pulse_run(folder, corner, SKEWS, report=note, spacing=PULSE_SPACING,
                                                    group_spacing=GROUP_SPACING, klu=True,
                                                    first=FIRST_PULSE_BIT, cmfb_start=CMFB_START)
    note(f"pulse run took {kit.cpu_seconds() - begin:.0f} CPU s")
    levels, drifts = pulse.baselines(samples, pulses, first=FIRST_PULSE_BIT - decks.BASELINE_BITS)
    points = pulse.response_points(samples, pulses, levels)
    response = pulse.PulseResponse(points)
    start = FIRST_PULSE_BIT
    note("baseline " + ", ".join(f"{levels(k, start) * 1000:.1f}" for k in range(4)) + " mV, drift "
         + ", ".join(f"{d * 1000:+.2f}" for d in drifts) + f" mV; CMFB lines {lines[0]:.3f}, {lines[1]:.3f} V; "
         f"window {window * 1e12:.1f} ps")
    with open(os.path.join(folder, "pulse_response.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["slice", "delta_ps", "volts"])
        for k in response.slices:
            for delta, value in zip(*points[k]):
                writer.writerow([k, f"{delta:.1f}", f"{value:.6f}"])

    # check isolation and drift against the peak
    for k in response.slices:
        deltas, values = points[k]
        peak = np.max(np.abs(values))
        ends = max(abs(values[0]), abs(values[-1]))
        if ends > TAIL_LIMIT * peak:
            raise pulse.PulseError(f"slice {k}: the pulse response is {values[0] * 1000:.1f} and {values[-1] * 1000:.1f} mV "
                                   f"at the ends of its span, against a {peak * 1000:.0f} mV peak, so the pulses "
                                   "are not isolated")
        if abs(drifts[k]) > pulse.DRIFT_LIMIT * peak:
            raise pulse.PulseError(f"slice {k}: the baseline moved {drifts[k] * 1000:.1f} mV during the run")

    # noise at the slice
    begin = kit.cpu_seconds()
    figures = runs.noise_run(folder, corner, lines, window, report=note)
    note(f"noise run took {kit.cpu_seconds() - begin:.0f} CPU s")
    note(f"node capacitance {figures['capacitance_f'] * 1e15:.1f} fF, current gain "
         f"{figures['current_gain_0']:.2f} and {figures['current_gain_1']:.2f} A/A, input density "
         f"{figures['front_density_0'] * 1e12:.2f} pA/rtHz at 1 MHz")
    note(f"noise at the slice: front end and gm {figures['front_v_0'] * 1000:.2f} and "
         f"{figures['front_v_1'] * 1000:.2f} mV, reset kT/C {figures['reset_v'] * 1000:.2f} mV, latch "
         f"{figures['latch_v'] * 1000:.2f} mV rms")

    # DAC and trim steps at the pulse run's light
    begin = kit.cpu_seconds()
    found = steps.measure(folder, corner, LIGHT_UA, decks.DAC_CODE, report=note,
                          reset_low=reset_level(os.path.join(folder, "pulse.raw")))
    found["window_s"] = window
    note(f"step session took {kit.cpu_seconds() - begin:.0f} CPU s, {found['iterations']} Newton iterations")
    return response, figures, found


def residual_offset(budget, figures, found):
    """Residual offset after calibration from the measured steps, with the steps it rests on."""
    trims = [steps.refer_trim(found["trim_currents"][k], budget.gain[k] * 1000, found["window_s"],
                              figures["capacitance_f"], found["reset_ohm"]) for k in range(4)]
    trim_steps = [steps.trim_step_ua(trim) for trim in trims]
    code = steps.nearest_code(found["dac_ua"], LIGHT_UA)
    dac_step = steps.dac_step_near(found["dac_ua"], code)
    note("trim steps " + ", ".join(f"{step:.3f}" for step in trim_steps) + f" uA a code (reset switch "
         f"{found['reset_ohm']:.0f} ohm); DAC step {dac_step:.3f} uA near code {code}, which sinks "
         f"{found['dac_ua'][code]:.2f} uA against {LIGHT_UA:g} uA")
    offset = link.residual_offset_ua(trim_steps, dac_step)
    note(f"residual offset {offset:.3f} uA: half of {max(trim_steps):.3f}, half of {dac_step:.3f} and "
         f"{link.DRIFT_UA:g} uA of drift")
    return offset, max(trim_steps), dac_step


def evaluate(response, figures, found, folder):
    budget = link.LinkBudget(response, figures["total_v"], 0.0, JITTER_PS, SKEWS)
    offset, trim_step, dac_step = residual_offset(budget, figures, found)
    budget.offset_ua = offset
    gain = min(abs(g) for g in budget.gain.values())
    nominal = link.oma_ua(MARGIN_DBM)

    # best skew and bathtub at -10 dBm
    coarse, _ = budget.best_skew(np.arange(SKEWS[0], SKEWS[-1] + 0.5, 2.0), nominal)
    grid = np.arange(coarse - 100.0, coarse + 100.5, 1.0)
    margin, curve = budget.margin_ui(grid, nominal)
    best = float(grid[int(np.argmin(curve))])
    eyes = np.array([budget.eye(s, nominal) for s in grid])
    with open(os.path.join(folder, "bathtub.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["skew_ps", "log10_ber", "eye_mv"])
        for s, value, eye in zip(grid, curve, eyes):
            writer.writerow([f"{s:.1f}", f"{value:.4f}", f"{eye * 1000:.3f}"])

    # budget at the best skew and 0.15 UI either side
    shift = BUDGET_SHIFT_UI * link.UI_PS
    for s in (best - shift, best, best + shift):
        note(f"skew {s:.0f} ps: eye {budget.eye(s, nominal) * 1000:.1f} mV, log10 BER {budget.log10_ber(s, nominal):.2f}")
    for k in response.slices:
        cursors = response.cursor_values(k, best)
        note(f"slice {k} cursors at {best:.0f} ps, j = {response.cursors[0]}..{response.cursors[-1]}: "
             + " ".join(f"{c * 1000:.1f}" for c in cursors) + f" mV, DC gain {budget.gain[k] * 1000:.2f} mV/uA")
    need = 2 * (7.03 * figures["total_v"] + offset * gain)
    note(f"eye needed at 1e-12 before jitter: 2 x (7.03 x {figures['total_v'] * 1000:.2f} + "
         f"{offset * gain * 1000:.2f}) = {need * 1000:.1f} mV")

    result = dict(
        ber_log10=min(budget.bathtub(grid, link.oma_ua(BER_DBM))),
        margin_ui=margin,
        sensitivity_dbm=budget.sensitivity_dbm(grid),
        eye_mv=budget.eye(best, nominal) * 1000,
        best_skew_ps=best,
        noise_ua=figures["total_v"] / gain,
        noise_mv=figures["total_v"] * 1000,
        jitter_ps=JITTER_PS,
        offset_ua=offset,
        trim_step_ua=trim_step,
        dac_step_ua=dac_step,
    )
    return result


def main():
    parser = argparse.ArgumentParser(description="Link model from block benches at one corner")
    parser.add_argument("--dir", default=None, help="run folder outside signoff")
    parser.add_argument("--corner", default="tt", choices=sorted(decks.CORNERS))
    args = parser.parse_args()

    start = kit.cpu_seconds()
    try:
        environment = decks.corner_from_environment()
        folder = os.environ.get("SIGNOFF_DIR") if environment else args.dir
        if not folder:
            fail("give a run folder with --dir")
        folder = runs.prepare_folder(folder)
        corner = environment or decks.corner_by_name(args.corner, folder)
        note(f"corner {corner['name']}, run folder {folder}")
        response, figures, found = measure(folder, corner)
        result = evaluate(response, figures, found, folder)
    except (decks.BenchError, pulse.PulseError, noise.NoiseError, link.LinkError, steps.StepError) as problem:
        fail(str(problem))
    result["cpu_s"] = kit.cpu_seconds() - start

    for name in ("ber_log10", "margin_ui", "sensitivity_dbm", "eye_mv", "best_skew_ps", "noise_ua", "noise_mv",
                 "jitter_ps", "offset_ua", "trim_step_ua", "dac_step_ua", "cpu_s"):
        value = result[name]
        if not np.isfinite(value):
            fail(f"{name} is not a finite number")
        print(f"{name} = {value:.4g}")
    for line in kit.count_lines():
        print(line)


if __name__ == "__main__":
    main()
