"""Link model: tail, eye, window noise, scaling and bad inputs"""

import os
import shutil
import stat
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model import decks, link, noise, pulse, runs, steps  # noqa: E402
from model.link import lm  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "model")


def first_order_response(tau_ps, window_ps=100.0, width_ps=100.0):
    """g(delta) of a rectangular current pulse through a first-order low-pass, integrated over the window
    that ends delta after the pulse starts, in units of the pulse current x 1 ps / C."""

    def ramp_integral(t):
        t = np.maximum(t, 0.0)
        if tau_ps == 0:
            return t
        return t - tau_ps * (1 - np.exp(-t / tau_ps))

    def g(delta):
        delta = np.asarray(delta, dtype=float)
        step = lambda t: ramp_integral(t) - ramp_integral(t - window_ps)  # noqa: E731
        return step(delta) - step(delta - width_ps)

    return g


def response_from(g, deltas, slices=(0, 1, 2, 3), scales=None):
    scales = scales or {k: 1.0 for k in slices}
    points = {k: (np.asarray(deltas, dtype=float), scales[k] * g(deltas)) for k in slices}
    return pulse.PulseResponse(points)


# Gaussian tail
def test_tail_at_q_7_03_is_1e_12():
    rate = float(link.gaussian_tail(7.03))
    print(f"Q(7.03) = {rate:.4e}")
    assert rate == pytest.approx(1.0327e-12, rel=1e-3)
    assert np.log10(rate) == pytest.approx(-12.0, rel=0.02)
    assert float(link.log10_gaussian_tail(7.03)) == pytest.approx(np.log10(rate), abs=1e-6)


def test_log_tail_holds_far_beyond_underflow():
    deep = float(link.log10_gaussian_tail(40.0))
    print("log10 Q(40) =", deep)
    # asymptotic series of the tail, phi(q) / q x (1 - 1 / q^2)
    series = -40.0 ** 2 / 2 / np.log(10) - np.log10(40.0 * np.sqrt(2 * np.pi)) + np.log10(1 - 1 / 40.0 ** 2)
    assert deep == pytest.approx(series, abs=1e-3)
    assert float(link.log10_gaussian_tail(3.0)) == pytest.approx(np.log10(1.3499e-3), abs=1e-3)


# Peak-distortion eye
def test_peak_distortion_eye_of_known_cursors():
    cursors = [0.05, -0.02, 1.0, 0.3, -0.1]
    one, zero, _, _ = link.worst_levels(cursors, 2)
    eye = link.peak_distortion_eye(cursors, 2)
    print(f"one {one:.3f}, zero {zero:.3f}, eye {eye:.3f}")
    assert one == pytest.approx(0.88)
    assert zero == pytest.approx(0.35)
    assert eye == pytest.approx(0.53)
    assert link.peak_distortion_eye(cursors, 3) == pytest.approx(0.3 - 1.17)


def brute_prbs7_eye(cursors, main):
    bits = lm.prbs7(3 * 127)
    ones, zeros = [], []
    for m in range(127, 254):
        level = sum(c * bits[m - (i - main)] for i, c in enumerate(cursors))
        (ones if bits[m] else zeros).append(level)
    return min(ones) - max(zeros)


def test_prbs7_eye_of_known_cursors():
    short = [0.05, -0.02, 1.0, 0.3, -0.1]
    print("short set", link.prbs7_eye(short, 2), link.peak_distortion_eye(short, 2))
    assert link.prbs7_eye(short, 2) == pytest.approx(link.peak_distortion_eye(short, 2))

    # the worst zero of these cursors needs seven zeros in a row, which PRBS7 never sends
    negative = [-0.05, -0.05, -0.05, 1.0, -0.05, -0.05, -0.05]
    eye = link.prbs7_eye(negative, 3)
    print("all-negative set", eye, link.peak_distortion_eye(negative, 3), brute_prbs7_eye(negative, 3))
    assert eye == pytest.approx(brute_prbs7_eye(negative, 3))
    assert eye == pytest.approx(0.70 + 0.05)
    wide = [0.1, 0.0, -0.03, 1.0, 0.4, 0.0, 0.0, 0.2, 0.08, 0.0, 0.0, 0.01, -0.02]
    assert link.prbs7_eye(wide, 3) == pytest.approx(brute_prbs7_eye(wide, 3))
    assert link.prbs7_eye(wide, 4) == pytest.approx(brute_prbs7_eye(wide, 4))


def test_ideal_window_eye_falls_linearly_with_offset():
    g = first_order_response(0.0)
    response = response_from(g, np.arange(-300.0, 801.0, 10.0))
    budget = link.LinkBudget(response, 1e-3, 0.0, 0.0, [0.0])
    centre = budget.eye(0.0)
    late = budget.eye(20.0)
    early = budget.eye(-20.0)
    print(f"eye {centre:.1f} at the centre, {early:.1f} and {late:.1f} at -20 and +20 ps")
    assert centre == pytest.approx(100.0, rel=1e-6)
    assert late == pytest.approx(60.0, rel=1e-6)
    assert early == pytest.approx(60.0, rel=1e-6)


def test_slice_levels_scale_with_the_current_in_either_order():
    """The worst levels found once for the 50 uA pulse must equal those of the scaled cursors, whichever
    current is asked first, and a current of zero must fail."""
    g = first_order_response(40.0)
    response = response_from(g, np.arange(-300.0, 1101.0, 10.0), scales={0: 1.0, 1: 0.7, 2: 1.0, 3: 1.0})
    for currents in ((10.0, 200.0), (200.0, 10.0)):
        budget = link.LinkBudget(response, 1e-3, 1.0, 1.0, [0.0])
        for current in currents:
            for k in (0, 1):
                scale = current / link.PULSE_UA
                direct = link.prbs7_levels(scale * response.cursor_values(k, 30.0), budget.main,
                                           scale * response.cursor_values(k, 30.0, derivative=1))
                assert budget.slice_levels(k, 30.0, current) == pytest.approx(direct, rel=1e-12, abs=1e-15)
        assert budget.slice_levels(1, 30.0, 200.0)[0] == pytest.approx(0.7 * budget.slice_levels(0, 30.0, 200.0)[0])
    with pytest.raises(link.LinkError):
        budget.slice_levels(0, 30.0, 0.0)


def test_log_tail_matches_the_array_form():
    for q in (-6.0, -1.0, 0.0, 0.3, 2.0, 7.0, 20.0, 60.0):
        assert link.log_tail_e(q) == pytest.approx(float(link.log10_gaussian_tail(q)) * np.log(10), rel=1e-12)
    assert link.log_tail_e(7.0) < link.log_tail_e(6.0) < link.log_tail_e(-6.0) < 0


def test_first_order_eye_against_window_offset():
    """A 4 GHz first-order front end keeps most of its eye 0.15 UI off the best phase."""
    tau = 1e12 / (2 * np.pi * 4e9)
    g = first_order_response(tau)
    response = response_from(g, np.arange(-300.0, 801.0, 10.0))
    budget = link.LinkBudget(response, 1e-3, 0.0, 0.0, [0.0])
    fine = np.arange(-60.0, 60.5, 0.5)
    eyes = np.array([budget.eye(s) for s in fine])
    best = fine[int(np.argmax(eyes))]

    # direct evaluation on the closed form
    def direct(skew):
        deltas = 100.0 * (np.arange(-3, 6) + 1) + skew
        return link.peak_distortion_eye(g(deltas), 3)

    ratios = [budget.eye(best + shift) / budget.eye(best) for shift in (-15.0, 15.0)]
    print(f"tau {tau:.1f} ps, best skew {best:.1f} ps, eye {budget.eye(best):.2f}, "
          f"kept at -+0.15 UI {ratios[0]:.3f} {ratios[1]:.3f}")
    for shift in (-15.0, 0.0, 15.0):
        assert budget.eye(best + shift) == pytest.approx(direct(best + shift), rel=0.01)
    assert budget.eye(best) == pytest.approx(max(direct(s) for s in fine), rel=0.005)
    # the plan's budget keeps 140 of 200 mV at +-0.15 UI
    assert min(ratios) == pytest.approx(direct(best - 15.0) / direct(best), rel=0.01)
    assert min(ratios) > 0.7


def test_swapped_skew_sign_is_caught():
    """Window samples built from an asymmetric response must give back that response, not its mirror."""
    tau = 40.0
    g = first_order_response(tau)
    skews = [35.0, 75.0]
    pulses = decks.pulse_plan(skews)
    bits = max(b for b, _ in pulses) + 40
    samples = {}
    for k in range(4):
        numbers = np.arange(k, bits, 4)
        values = np.full(len(numbers), -0.2)
        for bit, skew in pulses:
            delta = decks.UI_PS * (numbers - bit + 1) + skew
            values = values + 1e-3 * g(delta)
        samples[k] = (numbers, values)
    levels, drifts = pulse.baselines(samples, pulses)
    points = pulse.response_points(samples, pulses, levels)
    deltas, values = points[2]
    print("level of slice 2", levels(2, 100), "first points", deltas[:4], values[:4])
    assert np.allclose([levels(k, n) for k in range(4) for n in (40, 200, 400)], -0.2)
    assert np.allclose(values, 1e-3 * g(deltas), atol=1e-6)
    assert not np.allclose(values, 1e-3 * g(200.0 - deltas + 100.0), atol=1e-5)


def test_drifting_baseline_is_followed():
    g = first_order_response(40.0)
    pulses = decks.pulse_plan([55.0])
    bits = max(b for b, _ in pulses) + 40
    samples = {}
    for k in range(4):
        numbers = np.arange(k, bits, 4)
        values = -0.2 + 2e-5 * numbers * (k + 1)
        for bit, skew in pulses:
            values = values + 1e-3 * g(decks.UI_PS * (numbers - bit + 1) + skew)
        samples[k] = (numbers, values)
    levels, drifts = pulse.baselines(samples, pulses)
    points = pulse.response_points(samples, pulses, levels)
    print("drifts", drifts)
    assert 3 * drifts[0] < drifts[3] < 5 * drifts[0]
    for k in range(4):
        deltas, values = points[k]
        assert np.allclose(values, 1e-3 * g(deltas), atol=1e-6)


def test_packed_pulses_give_back_the_response_of_each_skew():
    """Pulses of one skew 13 UI apart and skew groups 17 UI apart, on a drifting baseline: every slice
    must get every cursor of every skew once, and the response must come back unchanged."""
    g = first_order_response(40.0)
    skews = [35.0, 45.0, 55.0]
    pulses = decks.pulse_plan(skews, spacing=13, group_spacing=17)
    print("plan", pulses)
    assert [bit for bit, _ in pulses[:6]] == [60, 73, 86, 99, 116, 129]
    for group in range(len(skews)):
        assert sorted(bit % 4 for bit, _ in pulses[4 * group:4 * group + 4]) == [0, 1, 2, 3]
    bits = max(b for b, _ in pulses) + 40
    samples = {}
    for k in range(4):
        numbers = np.arange(k, bits, 4)
        values = -0.2 + 3e-5 * numbers * (k - 1.5)
        for bit, skew in pulses:
            values = values + 1e-3 * g(decks.UI_PS * (numbers - bit + 1) + skew)
        samples[k] = (numbers, values)
    levels, drifts = pulse.baselines(samples, pulses)
    points = pulse.response_points(samples, pulses, levels)
    for k in range(4):
        deltas, values = points[k]
        assert len(deltas) == len(skews) * (decks.PRECURSORS + decks.POSTCURSORS + 1)
        assert np.allclose(values, 1e-3 * g(deltas), atol=1e-6)
    assert drifts[0] < 0 < drifts[3]


def test_pulse_plan_refuses_spacings_that_miss_slices_or_overlap():
    with pytest.raises(decks.BenchError, match="four slices"):
        decks.pulse_plan([35.0], spacing=14)
    with pytest.raises(decks.BenchError, match="cursor span"):
        decks.pulse_plan([35.0, 45.0], spacing=11)
    with pytest.raises(decks.BenchError, match="cursor span"):
        decks.pulse_plan([35.0, 45.0], spacing=13, group_spacing=12)


def test_light_pulse_edges_sit_at_bit_less_skew():
    points = decks.pulse_light_points([(60, 90.0)])
    rise = decks.FIRST_EDGE + decks.UI_PS * 60 - 90.0
    half = decks.LIGHT_EDGE / 2
    assert points[1:] == [(rise - half, decks.LIGHT_ZERO), (rise + half, decks.LIGHT_ONE),
                          (rise + decks.UI_PS - half, decks.LIGHT_ONE), (rise + decks.UI_PS + half, decks.LIGHT_ZERO)]


def test_window_length_from_reset_release_to_steer_fall():
    """Reset lines release 12 ps after each UI edge and steer differences fall 100 ps after it, so every
    window is 88 ps; a swapped edge would read 312 ps or fail."""
    time = np.arange(0, 8e-9, 1e-12)
    raw = {"time": time}
    phase = (time * 1e12 - decks.FIRST_EDGE) % 400
    for k in range(4):
        start = (100 * k) % 400
        released = ((phase - start - 12) % 400) < 300
        raw[f"xcore.rst{k}"] = np.where(released, 2.5, 1.5)
        plus, minus = decks.STEER[k]
        steering = ((phase - start + 100) % 400) < 200
        raw[f"xcore.{plus}"] = np.where(steering, 0.2, -0.2)
        raw[f"xcore.{minus}"] = np.zeros_like(time)
    length = runs.window_length(raw, 2.5)
    print(f"window {length * 1e12:.1f} ps")
    assert length == pytest.approx(88e-12, abs=1.5e-12)


# Window noise
def test_white_noise_through_the_window():
    frequency = np.logspace(6, 13, 71)
    density = np.full(len(frequency), 10e-12)
    sigma = link.window_noise(frequency, density, 100e-12, 160e-15)
    expected = np.sqrt(10e-12 ** 2 * 100e-12 / (2 * 160e-15 ** 2))
    print(f"sigma {sigma * 1e3:.4f} mV, expected {expected * 1e3:.4f} mV")
    assert sigma == pytest.approx(expected, rel=0.005)
    assert link.window_noise(frequency, density, 50e-12, 160e-15) == pytest.approx(expected / np.sqrt(2), rel=0.005)


def test_reset_noise():
    value = link.reset_noise(160e-15, 27.0)
    print(f"2kT/C at 160 fF: {value * 1e3:.4f} mV")
    assert value == pytest.approx(np.sqrt(2 * 1.380649e-23 * 300.15 / 160e-15), rel=1e-9)
    assert value == pytest.approx(0.2276e-3, rel=2e-3)


def test_noise_bench_figures_pick_the_worse_stage(tmp_path):
    figures = noise.analyse(os.path.join(CASES, "noise_white"), 100e-12, 27.0)
    expected = np.sqrt(160e-12 ** 2 * 100e-12 / (2 * 160e-15 ** 2))
    print({key: f"{value:.4g}" for key, value in figures.items()})
    assert figures["capacitance_f"] == pytest.approx(160e-15, rel=1e-6)
    assert figures["current_gain_0"] == pytest.approx(16.0, rel=1e-6)
    assert figures["current_gain_1"] == pytest.approx(16.0, rel=1e-6)
    assert figures["front_v_0"] == pytest.approx(expected, rel=0.005)
    assert figures["front_v_1"] == pytest.approx(expected / 2, rel=0.005)
    assert figures["latch_v"] == pytest.approx(1e-10 * np.sqrt(1e13 - 1e6) / 4, rel=0.01)
    assert figures["total_v"] == pytest.approx(figures["total_v_0"])

    # the other order
    swapped = tmp_path / "swapped"
    shutil.copytree(os.path.join(CASES, "noise_white"), swapped)
    os.replace(swapped / "noise_slice0.txt", swapped / "spare.txt")
    os.replace(swapped / "noise_slice1.txt", swapped / "noise_slice0.txt")
    os.replace(swapped / "spare.txt", swapped / "noise_slice1.txt")
    other = noise.analyse(str(swapped), 100e-12, 27.0)
    assert other["total_v"] == pytest.approx(figures["total_v"], rel=1e-9)
    assert other["total_v"] == pytest.approx(other["total_v_1"])


# Scaling with OMA
def test_amplitudes_scale_with_oma_and_noise_does_not():
    g = first_order_response(0.0)
    response = response_from(g, np.arange(-300.0, 801.0, 10.0))
    noise_v = 5.0
    budget = link.LinkBudget(response, noise_v, 0.0, 0.0, [0.0])
    at_50 = budget.log10_ber(0.0, 50.0)
    at_100 = budget.log10_ber(0.0, 100.0)
    print(f"log10 BER {at_50:.2f} at 50 uApp, {at_100:.2f} at 100 uApp")
    assert budget.eye(0.0, 100.0) == pytest.approx(2 * budget.eye(0.0, 50.0))
    assert at_50 == pytest.approx(float(link.log10_gaussian_tail(100.0 / 2 / noise_v)), abs=1e-6)
    assert at_100 == pytest.approx(float(link.log10_gaussian_tail(200.0 / 2 / noise_v)), abs=1e-6)
    assert link.oma_ua(-10.0) == pytest.approx(50.0)
    assert link.oma_dbm(100.0) == pytest.approx(-6.99, abs=0.001)


def test_offset_and_jitter_close_the_eye():
    g = first_order_response(0.0)
    response = response_from(g, np.arange(-300.0, 801.0, 10.0))
    clean = link.LinkBudget(response, 5.0, 0.0, 0.0, [0.0])
    gain = clean.gain[0]
    offset = link.LinkBudget(response, 5.0, 10.0, 0.0, [0.0])
    print(f"gain {gain:.3f} per uA, log10 BER clean {clean.log10_ber(0.0, 50.0):.2f}, "
          f"with offset {offset.log10_ber(0.0, 50.0):.2f}")
    assert gain == pytest.approx(100.0 / 50.0, rel=1e-6)
    assert offset.log10_ber(0.0, 50.0) == pytest.approx(float(link.log10_gaussian_tail((50.0 - 20.0) / 5.0))
                                                        - np.log10(2), abs=0.01)
    # off centre the slope of the sample against the skew turns jitter into noise
    jitter = link.LinkBudget(response, 5.0, 0.0, 2.0, [0.0])
    assert jitter.log10_ber(20.0, 50.0) > clean.log10_ber(20.0, 50.0)


def test_worst_slice_eye_in_both_orders():
    g = first_order_response(0.0)
    deltas = np.arange(-300.0, 801.0, 10.0)
    for scales in ({0: 1.0, 1: 0.8, 2: 1.0, 3: 1.0}, {0: 0.8, 1: 1.0, 2: 1.0, 3: 1.0}):
        budget = link.LinkBudget(response_from(g, deltas, scales=scales), 1.0, 0.0, 0.0, [0.0])
        print(scales, budget.eye(0.0))
        assert budget.eye(0.0) == pytest.approx(80.0)


def test_margin_of_an_ideal_window():
    g = first_order_response(0.0)
    response = response_from(g, np.arange(-300.0, 801.0, 10.0))
    # eye (100 - 2|s|) x 1 at 50 uA, so BER 1e-12 where (100 - 2|s|) / 2 = 7.03 x noise
    noise_v = 2.0
    budget = link.LinkBudget(response, noise_v, 0.0, 0.0, [0.0])
    skews = np.arange(-100.0, 100.5, 0.5)
    margin, _ = budget.margin_ui(skews, 50.0)
    q = -float(np.log10(1e-12))
    edge = (100.0 - 2 * 7.034 * noise_v) / 2
    print(f"margin {margin:.3f} UI, about {2 * edge / 100:.3f} UI expected for Q {q}")
    assert margin == pytest.approx(2 * edge / 100.0, abs=0.01)


# Bad inputs
def test_missing_noise_result_fails(tmp_path):
    shutil.copytree(os.path.join(CASES, "noise_white"), tmp_path / "partial")
    os.remove(tmp_path / "partial" / "gain.txt")
    with pytest.raises(noise.NoiseError, match="missing"):
        noise.analyse(str(tmp_path / "partial"), 100e-12, 27.0)


def test_garbled_noise_result_fails():
    with pytest.raises(noise.NoiseError, match="garbled"):
        noise.analyse(os.path.join(CASES, "noise_garbled"), 100e-12, 27.0)


def test_missing_window_vectors_fail():
    time = np.linspace(0, 5e-9, 1001)
    raw = {"time": time, "xcore.s0p": np.zeros_like(time)}
    with pytest.raises(pulse.PulseError, match="not in the raw file"):
        pulse.window_ends(raw, 40)


def test_too_few_baseline_windows_fail():
    samples = {k: (np.arange(k, 40, 4), np.zeros(10)) for k in range(4)}
    with pytest.raises(pulse.PulseError, match="baseline"):
        pulse.baselines(samples, [(20, 50.0)])


def test_pulse_run_repeats_a_failed_klu_run_on_sparse_and_then_fails(tmp_path, monkeypatch):
    """A pulse run that fails under KLU is made again on SPARSE 1.3, and a second failure stops the bench."""
    decks_seen = []

    def failing_ngspice(folder, deck, log_path, raw_path=None):
        with open(deck) as handle:
            text = handle.read()
        decks_seen.append(" klu" in text.split(".options", 1)[1].splitlines()[0])
        with open(log_path, "w") as log:
            log.write("Error: Transient op failed, timestep too small\n")
        raise decks.BenchError(f"ngspice reported 'timestep too small', see {log_path}")

    monkeypatch.setattr(decks, "run_ngspice", failing_ngspice)
    corner = dict(name="tt", temp=27.0, vdd=1.2, vcc=2.5, header=str(tmp_path / "header.spice"), netlists=[])
    messages = []
    with pytest.raises(decks.BenchError, match="timestep too small"):
        runs.pulse_run(str(tmp_path), corner, [55.0], report=messages.append, spacing=13, group_spacing=17,
                       klu=True)
    print(messages)
    assert decks_seen == [True, False]
    assert os.path.exists(tmp_path / "pulse_klu.log") and os.path.exists(tmp_path / "pulse.log")
    assert any("repeating it on SPARSE" in message for message in messages)
    decks_seen.clear()
    with pytest.raises(decks.BenchError):
        runs.pulse_run(str(tmp_path), corner, [55.0], report=messages.append)
    assert decks_seen == [False]


def test_pulse_run_without_prelude_starts_the_cmfb_lines_where_asked(tmp_path, monkeypatch):
    texts = []

    def failing_ngspice(folder, deck, log_path, raw_path=None):
        with open(deck) as handle:
            texts.append(handle.read())
        raise decks.BenchError("ngspice exited with 1")

    monkeypatch.setattr(decks, "run_ngspice", failing_ngspice)
    corner = dict(name="tt", temp=27.0, vdd=1.2, vcc=2.5, header=str(tmp_path / "header.spice"), netlists=[])
    with pytest.raises(decks.BenchError):
        runs.pulse_run(str(tmp_path), corner, [55.0], report=print, first=40, cmfb_start=1.35)
    assert len(texts) == 1
    assert ".ic v(xcore.cmfba)=1.3500 v(xcore.cmfbb)=1.3500" in texts[0]
    assert ".ic v(xcore.xbias" not in texts[0]
    # the first pulse's light rises at bit 40 less the skew
    assert f"{(decks.FIRST_EDGE + 100 * 40 - 55.0 - decks.LIGHT_EDGE / 2) * 1e-12:.6e}, 0.1" in texts[0]


def test_trimmed_start_runs_once_under_klu_without_the_prelude_and_fails_without_a_raw_file(tmp_path, monkeypatch):
    runs_seen = []

    def silent_ngspice(folder, deck, log_path, raw_path=None):
        with open(deck) as handle:
            runs_seen.append(".options klu" in handle.read())
        with open(log_path, "w") as log:
            log.write("no output\n")

    monkeypatch.setattr(decks, "run_ngspice", silent_ngspice)
    corner = dict(name="ss_hot", temp=105.0, vdd=1.14, vcc=2.375, header=str(tmp_path / "header.spice"),
                  netlists=[])
    codes = {"dac": 75, "trim": [[1, 8]] * 4, "sense": [0, 10]}
    with pytest.raises(pulse.PulseError, match="missing"):
        runs.trimmed_start(str(tmp_path), corner, codes, [1.33, 1.34], report=print)
    assert runs_seen == [True]
    assert os.path.exists(tmp_path / "trimmed.sp") and not os.path.exists(tmp_path / "trimmed_klu.log")


def test_bench_fails_without_simulation_results(tmp_path):
    """With an ngspice that writes nothing, the bench must stop with a message and no figure."""
    fake = tmp_path / "bin"
    fake.mkdir()
    script = fake / "ngspice"
    script.write_text("#!/bin/sh\nexit 0\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    environment = dict(os.environ, PATH=f"{fake}:{os.environ['PATH']}")
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_HEADER"):
        environment.pop(name, None)
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "model_bench.py"), "--dir",
                             str(tmp_path / "run"), "--corner", "tt"], capture_output=True, text=True,
                            env=environment, timeout=120)
    print(result.stderr[-400:])
    assert result.returncode != 0
    assert "pulse.raw is missing" in result.stderr
    assert " = " not in result.stdout


# Start levels on the lane's codes
def held_raw(roots, lines, slope_ua_per_v=(110.0, -80.0), curve=0.0, stop_ps=None):
    """Raw file of the trimmed run: each held current is linear (plus curve times its square) in the level
    about its root, with a ripple at the P period, and each slice's common mode falls 0.3 V a volt of its
    integrator's level."""
    stretches = decks.trim_stretches()
    stop_ps = stop_ps or stretches[-1][1]
    time = np.arange(0, stop_ps + 1, 5) * 1e-12
    steps = np.zeros_like(time)
    for (start, end), step in zip(stretches, decks.TRIM_STEPS):
        steps[time > start * 1e-12] = step
    ripple = 20e-6 * np.sin(2 * np.pi * time / (decks.CYCLE_PS * 1e-12))
    raw = {"time": time}
    levels = {}
    for side, root, line, slope in zip("ab", roots, lines, slope_ua_per_v):
        levels[side] = line + steps
        error = levels[side] - root
        raw[f"i(vheld{side})"] = (slope * error + curve * error ** 2) * 1e-6 + ripple
    for k in range(4):
        mode = 2.2 - 0.3 * (levels["a" if k % 2 == 0 else "b"] - 1.2) + 0.01 * k
        raw[f"xcore.s{k}p"] = mode + 0.05
        raw[f"xcore.s{k}n"] = mode - 0.05
    return raw


def test_lane_start_held_levels_find_each_integrators_zero_current():
    lines = [1.33, 1.34]
    found = runs.held_levels(held_raw([1.2, 1.26], lines), lines)
    print(found)
    assert found["cmfb"] == pytest.approx([1.2, 1.26], abs=1e-4)
    assert found["slices"] == pytest.approx([2.2, 2.192, 2.22, 2.212], abs=1e-4)
    found = runs.held_levels(held_raw([1.26, 1.2], lines[::-1], slope_ua_per_v=(-80.0, 110.0)), lines[::-1])
    assert found["cmfb"] == pytest.approx([1.26, 1.2], abs=1e-4)
    assert found["slices"] == pytest.approx([2.182, 2.21, 2.202, 2.23], abs=1e-4)


def test_lane_start_held_levels_follow_a_curved_current():
    lines = [1.33, 1.34]
    found = runs.held_levels(held_raw([1.21, 1.23], lines, curve=400.0), lines)
    assert found["cmfb"] == pytest.approx([1.21, 1.23], abs=1e-4)


def test_lane_start_held_levels_refuse_a_short_run_or_a_missing_current():
    lines = [1.33, 1.34]
    with pytest.raises(lm.MeasureError, match="ended"):
        runs.held_levels(held_raw([1.2, 1.26], lines, stop_ps=decks.trim_stretches()[-1][1] - 800), lines)
    raw = held_raw([1.2, 1.26], lines)
    del raw["i(vheldb)"]
    with pytest.raises(lm.MeasureError, match="not in the raw file"):
        runs.held_levels(raw, lines)


def test_lane_start_held_levels_refuse_a_zero_far_outside_the_held_levels():
    lines = [1.33, 1.34]
    with pytest.raises(lm.MeasureError, match="outside"):
        runs.held_levels(held_raw([0.8, 1.26], lines), lines)
    raw = held_raw([1.2, 1.26], lines)
    raw["i(vhelda)"] = np.full_like(raw["time"], 3e-6)
    with pytest.raises(lm.MeasureError):
        runs.held_levels(raw, lines)


def test_lane_start_zero_crossing_of_three_points():
    levels = np.array([0.0, -0.1, -0.2])
    assert runs.zero_crossing(levels, 100 * (levels + 0.13)) == pytest.approx(-0.13)
    assert runs.zero_crossing(levels, -(levels + 0.05) * (levels - 1.0)) == pytest.approx(-0.05)
    for currents in ([1.0, 2.0], [1.0, np.nan, 2.0], [1.0, 1.0, 1.0], [1.0, 2.0, 4.0]):
        with pytest.raises(lm.MeasureError):
            runs.zero_crossing(levels, np.array(currents))


def test_lane_start_code_pins_follow_the_lane_port_order():
    pins = decks.code_pins({"dac": 75, "trim": [[1, 8], [0, 0], [0, 63], [1, 1]], "sense": [0, 10]})
    assert [pins[f"dac{i}"] for i in range(7, -1, -1)] == lm.code_levels(
        {"dac": 75, "trim": [[0, 0]] * 4, "sense": [0, 0]})[:8]
    assert pins["trim0_3"] == "vdd_supply" and pins["trim0_2"] == "0" and pins["trim0_sign"] == "vdd_supply"
    assert all(pins[f"trim1_{i}"] == "0" for i in range(6)) and pins["trim1_sign"] == "0"
    assert all(pins[f"trim2_{i}"] == "vdd_supply" for i in range(6)) and pins["trim2_sign"] == "0"
    assert pins["trim3_0"] == "vdd_supply" and pins["trim3_1"] == "0"
    assert pins["sense3"] == "vdd_supply" and pins["sense1"] == "vdd_supply" and pins["sense0"] == "0"
    assert len(pins) == 8 + 4 * 7 + 7


def test_lane_start_trimmed_deck_steps_the_held_integrators_on_the_codes():
    corner = dict(name="ss_hot", temp=105, vdd=1.14, vcc=2.375, header="header.spice")
    ports = ["p0p", "iref", "dac7", "dac0", "trim0_3", "trim0_2", "trim0_sign", "trim1_sign", "sense1", "vcc", "vdd",
             "vss"]
    codes = {"dac": 129, "trim": [[1, 8], [0, 3], [0, 0], [0, 0]], "sense": [0, 2]}
    deck = decks.trimmed_deck(corner, ["cells.spice"], ".subckt model_core\n.ends", ports, codes,
                              [1.33, 1.34]).splitlines()
    core = [line for line in deck if line.startswith("xcore ")][0].split()
    assert core[1:-1] == ["p0p", "iref", "vdd_supply", "vdd_supply", "vdd_supply", "0", "vdd_supply", "0",
                          "vdd_supply", "vcc_supply", "vdd_supply", "0"]
    held = [line for line in deck if line.startswith("vheldb ")][0]
    print(held)
    assert held == ("vheldb xcore.cmfbb 0 pwl(0 1.34000 6e-09 1.34000 6.04e-09 1.24000 7.2e-09 1.24000 "
                    "7.24e-09 1.14000 8.4e-09 1.14000)")
    assert ".tran 5p 8400p" in deck and ".options klu" in deck
    starts = [line for line in deck if line.startswith(".ic")]
    assert len(starts) == 2 and all("xcore.s" in line and "xbias" not in line for line in starts)
    assert "i(vhelda) i(vheldb)" in [line for line in deck if line.startswith(".save")][0]


# Model at the lane's phase
def lane_samples(pulses, cursors, scales, base_mv, slope_mv_per_bit, bits):
    """Window ends of the four slices: a baseline base + slope x bit and each pulse's cursors (j = -3 to 9)
    scaled for each slice."""
    samples = {}
    for k in range(4):
        numbers = np.arange(k, bits, 4)
        values = (base_mv[k] + slope_mv_per_bit * numbers) * 1e-3
        for bit, _ in pulses:
            j = numbers - bit
            inside = (j >= -decks.PRECURSORS) & (j <= decks.POSTCURSORS)
            values[inside] += scales[k] * cursors[j[inside] + decks.PRECURSORS]
        samples[k] = (numbers, values)
    return samples


def fake_lane_runs(monkeypatch, slope_mv_per_bit):
    from model import lane as model_lane
    cursors = np.array([0.0, 0.001, 0.004, 0.2, 0.06, 0.01, -0.002, -0.003, 0.0, 0.0, 0.0, 0.0, 0.0])
    scales = [1.0, 0.9, 1.1, 1.0]
    base_mv = [-100.0, -80.0, -120.0, -90.0]
    seen = {}

    def pulse_run(folder, corner, skews, **kwargs):
        seen.update(kwargs)
        pulses = decks.pulse_plan(skews, spacing=kwargs.get("spacing", decks.PULSE_SPACING), first=kwargs["first"])
        bits = max(bit for bit, _ in pulses) + decks.POSTCURSORS + 2 + decks.TAIL_BITS
        return lane_samples(pulses, cursors, scales, base_mv, slope_mv_per_bit, bits), pulses, [1.33, 1.34], 80e-12

    monkeypatch.setattr(runs, "pulse_run", pulse_run)
    monkeypatch.setattr(runs, "noise_run", lambda *args, **kwargs: {"total_v": 0.008, "capacitance_f": 160e-15})
    monkeypatch.setattr(model_lane, "cycle_start_levels", lambda path: [2.3, 2.1, 2.1, 2.3])
    monkeypatch.setattr(model_lane, "reset_level", lambda path: 1.34)

    # 8 uA a trim code sunk from n at sign 0, a 100 ohm reset switch, the front end 14 mV above dark
    def measure(folder, corner, light_ua, code, report, reset_low):
        seen["steps"] = (light_ua, code, reset_low)
        weights = [8e-6 * (1 << bit) for bit in range(6)]
        trims = {k: ([0.0, 0.0], [[-w for w in weights], weights]) for k in range(4)}
        return dict(dac_ua=[0.93 * code for code in range(256)], trim_currents=trims, reset_ohm=100.0,
                    front=dict(lit_mv=15.0, dark_mv=1.0, slope_mv_per_ua=3.5, tia_input_v=0.77), iterations=900)

    monkeypatch.setattr(steps, "measure", measure)
    return model_lane, cursors, scales, base_mv, seen


def test_lane_model_packs_its_pulses_and_reads_cursors_gain_and_offset(tmp_path, monkeypatch):
    model_lane, cursors, scales, base_mv, seen = fake_lane_runs(monkeypatch, slope_mv_per_bit=0.002)
    messages = []
    prepared = model_lane.prepare(str(tmp_path), "header.spice", [], "tt", 65.0, report=messages.append)
    print(messages)
    assert seen.get("spacing", decks.PULSE_SPACING) == 17 and seen["first"] == 40
    assert seen["klu"] and "prelude" not in seen
    assert seen["cmfb_start"] == pytest.approx(1.35)
    assert any(message.startswith("pulse run took") for message in messages)
    assert any(message.startswith("noise run took") for message in messages)

    # a 0.27 V cursor sum for 50 uA is 5.4 mV/uA, and the offset is the baseline at the middle pulse
    middle = np.mean([40, 57, 74, 91])
    for k in range(4):
        assert prepared["cursors_mv"][k] == pytest.approx(list(1000 * scales[k] * cursors), abs=1e-9)
        gain = 5.4 * scales[k]
        assert prepared["gain_mv_per_ua"][k] == pytest.approx(gain)
        level = base_mv[k] + 0.002 * middle
        assert prepared["offset_ua"][k] == pytest.approx((level + 0.5 * 270 * scales[k]) / gain)
    assert prepared["eye_mv"] == pytest.approx(min(prepared["slice_eye_mv"]))
    assert prepared["slice_eye_mv"][1] < prepared["slice_eye_mv"][0] < prepared["slice_eye_mv"][2]
    assert prepared["noise_mv"] == pytest.approx(8.0)
    assert prepared["noise_ua"] == pytest.approx(8.0 / (5.4 * 0.9))

    # steps at the pulse run's light and code; 8 uA on 80 ps / 160 fF + 100 ohm is 4.8 mV
    assert seen["steps"] == (pytest.approx(75.0), 75, 1.34)
    for k in range(4):
        step = 4.8 / (5.4 * scales[k])
        assert prepared["trim_step_ua"][k] == pytest.approx(step)
        assert prepared["slice_trims"][k]["bits"][0][0] == pytest.approx(step)
        assert prepared["slice_trims"][k]["bits"][1][5] == pytest.approx(-32 * step)
        assert prepared["dark_offset_ua"][k] == pytest.approx(prepared["offset_ua"][k] - 4.0)
    assert prepared["dac_ua"][80] == pytest.approx(74.4)


def test_lane_model_refuses_a_drifting_baseline(tmp_path, monkeypatch):
    for slope in (0.1, -0.1):
        model_lane, *_ = fake_lane_runs(monkeypatch, slope_mv_per_bit=slope)
        with pytest.raises(pulse.PulseError, match="baseline moved"):
            model_lane.prepare(str(tmp_path), "header.spice", [], "tt", 65.0, report=print)


# Residual offset after calibration
def test_residual_offset_from_the_measured_steps():
    # the plan's budget: half of 0.5 uA, half of 1 uA and 1.25 uA
    assert link.residual_offset_ua([0.5] * 4, 1.0) == pytest.approx(2.0)
    assert link.residual_offset_ua([0.5, 0.74, 0.6, 0.7], 0.94) == pytest.approx(0.37 + 0.47 + 1.25)
    assert link.residual_offset_ua([0.74, 0.5, 0.6, 0.7], 0.94) == pytest.approx(0.37 + 0.47 + 1.25)
    assert link.residual_offset_ua([0.5], 0.94, drift_ua=0.0) == pytest.approx(0.72)
    for trims, dac in (([], 1.0), ([0.5, 0.0], 1.0), ([0.5, float("nan")], 1.0), ([0.5], -1.0), ([0.5], float("inf"))):
        with pytest.raises(link.LinkError):
            link.residual_offset_ua(trims, dac)


def test_model_bench_offset_from_its_own_steps():
    sys.path.insert(0, os.path.join(ROOT, "benches"))
    import model_bench

    class Budget:
        gain = {0: 0.006, 1: 0.006, 2: 0.0048, 3: 0.006}

    weights = [8e-6 * (1 << bit) for bit in range(6)]
    found = dict(trim_currents={k: ([0.0, 0.0], [[-w for w in weights], weights]) for k in range(4)},
                 window_s=80e-12, reset_ohm=100.0, dac_ua=[0.2 + 0.93 * code for code in range(256)])

    # 4.8 mV a code: 0.8 uA on 6 mV/uA and 1 uA on slice 2's 4.8 mV/uA, which is the worst
    offset, trim_step, dac_step = model_bench.residual_offset(Budget(), {"capacitance_f": 160e-15}, found)
    assert trim_step == pytest.approx(1.0)
    assert dac_step == pytest.approx(0.93)
    assert offset == pytest.approx(0.5 + 0.465 + 1.25)
