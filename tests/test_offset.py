"""Offset bench: calibration replay, ramp threshold and failures"""

import os
import subprocess
import sys

import numpy as np
import pytest

import offset as ob

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
UA = 1e-6


def ideal_trim(offset, step, lowering_sign):
    """Decision variable of a comparator with offset (positive decides one) and a binary trim of step a
    code, whose lowering sign pulls it toward zero."""
    weights = [[0.0] * 6, [0.0] * 6]
    for sign in (0, 1):
        direction = -1 if sign == lowering_sign else 1
        weights[sign] = [direction * step * (1 << bit) for bit in range(6)]
    return ob.TrimModel(offset, [0.0, 0.0], weights)


# Successive approximation
@pytest.mark.parametrize("lowering_sign", [0, 1])
@pytest.mark.parametrize("offset", [3.3 * UA, -7.8 * UA, 0.2 * UA, -0.1 * UA, 30.9 * UA, -29.6 * UA])
def test_search_lands_within_one_step(offset, lowering_sign):
    model = ideal_trim(offset, 0.5 * UA, lowering_sign)
    sign, magnitude, end_stop = ob.successive_approximation(model.decide, lowering_sign)
    residual = model.value(sign, magnitude)
    print(f"offset {offset / UA:+.2f} uA: sign {sign}, magnitude {magnitude}, residual {residual / UA:+.3f} uA")
    assert not end_stop
    assert abs(residual) <= 0.5 * UA + 1e-12
    assert sign == (lowering_sign if offset > 0 else 1 - lowering_sign)
    assert magnitude == pytest.approx(abs(offset) / (0.5 * UA), abs=1)


@pytest.mark.parametrize("offset", [40 * UA, -40 * UA])
def test_search_beyond_range_reports_end_stop(offset):
    model = ideal_trim(offset, 0.5 * UA, 1)
    sign, magnitude, end_stop = ob.successive_approximation(model.decide, 1)
    print(f"offset {offset / UA:+.1f} uA: sign {sign}, magnitude {magnitude}, end stop {end_stop}")
    assert end_stop
    assert magnitude == 63


def test_search_with_the_wrong_polarity_runs_into_the_end_stop():
    model = ideal_trim(3 * UA, 0.5 * UA, 1)
    _, magnitude, end_stop = ob.successive_approximation(model.decide, 0)
    assert end_stop and magnitude == 63


def test_trim_model_adds_its_measured_steps():
    model = ob.TrimModel(1.0, [0.0, -0.25], [[1, 2, 4, 8, 16, 32], [-1, -2, -4, -8, -16, -32]])
    assert model.value(0, 5) == pytest.approx(1.0 + 1 + 4)
    assert model.value(1, 3) == pytest.approx(1.0 - 0.25 - 3)
    assert model.mean_step() == pytest.approx(1.0)


# Worst offset
def test_worst_offset_takes_either_order_and_the_second_code():
    assert ob.worst_offset([0.2 * UA, -1.5 * UA], 1 * UA) == (pytest.approx(1.5 * UA), 1)
    assert ob.worst_offset([-1.5 * UA, 0.2 * UA], 1 * UA) == (pytest.approx(1.5 * UA), 0)
    assert ob.worst_offset([0.2 * UA, 0.9 * UA, -0.3 * UA], 1 * UA) == (pytest.approx(1.9 * UA), 1)


def test_worst_offset_refuses_a_missing_value():
    with pytest.raises(ob.BenchError):
        ob.worst_offset([0.2 * UA, float("nan")], 1 * UA)
    with pytest.raises(ob.BenchError):
        ob.worst_offset([], 1 * UA)


# Ramp threshold
def synthetic_ramp(threshold, latch_offset, gain, delay, low=14 * UA, high=26 * UA, close=160e-12, rate=None):
    """Windows of a slice every 400 ps from close on, on a ramp of the bench that turns at high; the slice
    sees the light delay late."""
    rate = rate or ob.RAMP_RATE
    points = ob.ramp_points(low, high, rate, ob.turn_time(ob.RAMP_WARM + (high - low) / rate))
    ends = np.arange(close, points[-1][0] - ob.DECISION_DELAY, 400e-12)
    ends = ends[(ends > points[1][0] + ob.RAMP_GUARD) & (np.abs(ends - points[2][0]) > ob.RAMP_GUARD)]
    seen = ob.light_at(points, ends - delay)
    difference = gain * (seen - threshold)
    decisions = (difference > latch_offset).astype(int)
    light = ob.light_at(points, ends)
    turn = int(np.searchsorted(ends, points[2][0]))
    return light, difference, decisions, turn


def test_ramp_rises_and_falls_at_one_rate():
    rising = ob.ramp_points(10 * UA, 20 * UA, 5 * UA / 1e-9)
    assert rising[1] == (ob.RAMP_WARM, 10 * UA)
    assert ob.light_at(rising, [ob.RAMP_WARM + 2e-9])[0] == pytest.approx(20 * UA)
    assert ob.light_at(rising, [ob.RAMP_WARM + 3e-9])[0] == pytest.approx(25 * UA)
    turned = ob.ramp_points(10 * UA, 20 * UA, 5 * UA / 1e-9, 2.955e-9)
    peak = 10 * UA + (2.955e-9 - ob.RAMP_WARM) * 5 * UA / 1e-9
    assert turned[2] == pytest.approx((2.955e-9, peak))
    assert turned[3] == pytest.approx((2.955e-9 + (peak - 10 * UA) / (5 * UA / 1e-9), 10 * UA))


def test_ramp_turns_half_a_slice_spacing_from_a_repeated_window():
    for earliest in (1e-9, 2.3456e-9, 3.099e-9):
        turn = ob.turn_time(earliest)
        print(f"earliest {earliest * 1e12:.1f} ps: turn at {turn * 1e12:.1f} ps")
        assert earliest <= turn < earliest + ob.SLICE_SPACING
        phase = (turn + ob.LIGHT_DELAY - ob.WINDOW_CLOSE) % ob.SLICE_SPACING
        assert phase == pytest.approx(ob.SLICE_SPACING / 2, abs=1e-15)


@pytest.mark.parametrize("outputs, rising, complete", [
    ([-0.3, -0.3, 0.3, 0.3], True, True),
    ([-0.3, -0.3, -0.3, 0.3], True, True),
    ([-0.3, 0.3, 0.05], True, False),
    ([-0.3, -0.3, -0.3], True, False),
    ([0.3, 0.3, 0.3], True, False),
    ([0.3], True, False),
    ([0.3, -0.3], False, True),
    ([0.3, -0.3, -0.3], True, False),
    ([-0.3, -0.3], False, False),
])
def test_a_leg_is_complete_after_its_change_and_one_decided_window(outputs, rising, complete):
    assert ob.leg_complete(outputs, rising) == complete


@pytest.mark.parametrize("delay", [130e-12, 155e-12, 180e-12])
def test_the_legs_bracket_the_sampling_offset_apart(delay):
    # The falling leg's windows fall between the rising leg's, so that the range of the sampling offset
    # is narrower than one leg's bracket at every slice.
    gain = 9e3
    widths = []
    for close in (60e-12, 160e-12, 260e-12, 360e-12):
        for threshold in np.linspace(19 * UA, 21 * UA, 7):
            light, difference, decisions, turn = synthetic_ramp(threshold, 2e-3, gain, delay, 15 * UA, 25 * UA,
                                                                close)
            *_, bracket, _, (low, high) = ob.ramp_threshold(light, difference, decisions, 2e-3, turn)
            widths.append((high - low) / (gain * bracket))
    print(f"delay {delay * 1e12:.0f} ps: range over bracket {min(widths):.2f} to {max(widths):.2f}, "
          f"mean {np.mean(widths):.2f}")
    assert max(widths) < 0.9
    assert np.mean(widths) < 0.7


def test_sampling_range_is_narrowed_by_an_earlier_ramp():
    difference = np.array([-3.0, -1.0, 1.0, 3.0, 2.0, 0.5, -0.5]) * 1e-3
    # both legs give +0.5 to +1 mV
    assert ob.sampling_range(difference, (1, 0), 4) == pytest.approx((0.5e-3, 1e-3))
    assert ob.sampling_range(difference, (1, 0), 4, (0.8e-3, 5e-3)) == pytest.approx((0.8e-3, 1e-3))
    assert ob.sampling_range(difference, (1, 0), 4, (-5e-3, 0.6e-3)) == pytest.approx((0.5e-3, 0.6e-3))
    # an earlier range that misses this one is left out
    assert ob.sampling_range(difference, (1, 0), 4, (2e-3, 5e-3)) == pytest.approx((0.5e-3, 1e-3))
    assert ob.sampling_offset(difference, (1, 0), 4, 9e-3, (0.8e-3, 5e-3)) == pytest.approx(0.9e-3)
    assert ob.sampling_offset(difference, (1, 0), 4, 0.9e-3, (0.8e-3, 5e-3)) == pytest.approx(0.9e-3)


@pytest.mark.parametrize("delay", [0.0, 150e-12])
def test_ramp_threshold_finds_a_known_crossing(delay):
    gain = 5e3
    latch_offset = 3e-3
    crossing = 19.7 * UA + latch_offset / gain
    light, difference, decisions, turn = synthetic_ramp(19.7 * UA, latch_offset, gain, delay)
    threshold, skew, bracket, _, _ = ob.ramp_threshold(light, difference, decisions, latch_offset, turn)
    print(f"delay {delay * 1e12:.0f} ps: threshold {threshold / UA:.4f} uA, skew {skew / UA:.3f} uA, "
          f"bracket {bracket / UA:.3f} uA")
    assert threshold == pytest.approx(crossing, abs=0.02 * UA)
    assert bracket == pytest.approx(ob.RAMP_RATE * 400e-12, rel=0.05)
    if delay:
        assert skew > 0.05 * UA


def test_ramp_threshold_stays_with_the_latch_decisions():
    # A latch offset far from the one in the decisions is held to the bracket of the decisions.
    light, difference, decisions, turn = synthetic_ramp(19.7 * UA, 0.0, 5e3, 0.0)
    threshold, _, bracket, _, _ = ob.ramp_threshold(light, difference, decisions, 0.5, turn)
    assert abs(threshold - 19.7 * UA) <= bracket


@pytest.mark.parametrize("sampling, tracking", [(8e-3, 0.0), (-6e-3, 2e-3)])
def test_ramp_threshold_places_the_crossing_at_the_sampling_offset(sampling, tracking):
    gain = 5e3
    light, difference, decisions, turn = synthetic_ramp(19.7 * UA, sampling, gain, ob.LIGHT_DELAY)
    threshold, _, bracket, found, _ = ob.ramp_threshold(light, difference, decisions, tracking, turn)
    crossing = 19.7 * UA + sampling / gain
    print(f"latch at {sampling * 1e3:+.1f} mV, tracking {tracking * 1e3:+.1f} mV: threshold {threshold / UA:.3f} uA "
          f"against {crossing / UA:.3f} uA, sampling offset {found * 1e3:+.2f} mV, bracket {bracket / UA:.2f} uA")
    assert abs(found - sampling) < gain * bracket / 2
    assert threshold == pytest.approx(crossing, abs=0.4 * UA)


def test_sampling_offset_keeps_the_tracking_offset_where_the_legs_disagree():
    difference = np.array([-3.0, -1.0, 1.0, 3.0, 2.0, 0.5, -0.5]) * 1e-3
    # rising leg changes between -1 and +1 mV, falling leg between +2 and +0.5 mV: they overlap
    assert ob.sampling_offset(difference, (1, 0), 4, 9e-3) == pytest.approx(0.75e-3)
    assert ob.sampling_offset(difference, (1, 0), 4, 0.6e-3) == pytest.approx(0.6e-3)
    # falling leg changes between +0.5 and -0.5 mV, which misses +1 to +3 mV on the rising leg
    assert ob.sampling_offset(difference, (2, 1), 4, 9e-3) == pytest.approx(9e-3)


def test_ramp_threshold_refuses_a_swapped_sign():
    light, difference, decisions, turn = synthetic_ramp(19.7 * UA, 0.0, 5e3, 0.0)
    with pytest.raises(ob.BenchError, match="fewer ones"):
        ob.ramp_threshold(light, -difference, 1 - decisions, 0.0, turn)


def test_ramp_threshold_refuses_a_ramp_without_crossing():
    light, difference, decisions, turn = synthetic_ramp(30 * UA, 0.0, 5e3, 0.0)
    with pytest.raises(ob.BenchError, match="no decision changed"):
        ob.ramp_threshold(light, difference, decisions, 0.0, turn)


def test_ramp_threshold_refuses_unequal_lengths():
    light, difference, decisions, turn = synthetic_ramp(19.7 * UA, 0.0, 5e3, 0.0)
    with pytest.raises(ob.BenchError):
        ob.ramp_threshold(light, difference[:-3], decisions, 0.0, turn)


def test_ramp_thresholds_refuse_a_missing_vector():
    points = ob.ramp_points(14 * UA, 26 * UA, ob.RAMP_RATE, ob.turn_time(ob.RAMP_WARM + 12 * UA / ob.RAMP_RATE))
    time = np.linspace(0, points[-1][0], 2000)
    raw = {"time": time, "cmfba": np.ones_like(time), "cmfbb": np.ones_like(time)}
    with pytest.raises(ob.BenchError, match="not in the raw file"):
        ob.ramp_thresholds(raw, points, {k: 0.0 for k in range(4)}, {k: 15.0 for k in range(4)}, 180e-15)


# ngspice output
def test_values_are_read_from_print_lines():
    lines = ["ngspice 14 -> print v(b) i(vh)", "v(b) = 5.004995e-01", "i(vh) = -1.03836e-03,-6.27039e-03"]
    values = ob.parse_values(lines)
    assert values["v(b)"] == pytest.approx(0.5004995)
    assert values["i(vh)"] == pytest.approx(complex(-1.03836e-03, -6.27039e-03))


def test_garbled_print_fails():
    with open(os.path.join(CASES, "offset", "garbled_print.txt")) as handle:
        lines = handle.read().splitlines()
    with pytest.raises(ob.BenchError):
        ob.parse_values(lines)


@pytest.mark.parametrize("text", ["", "op simulation(s) aborted\nNo. of Data Rows : 1",
                                  "Error: no such vector\n", "Doing analysis at TEMP = 0\n"])
def test_failed_or_empty_analysis_fails(text):
    with pytest.raises(ob.BenchError):
        ob.check_analysis(text.splitlines(), "op")


def test_bench_exits_non_zero_on_a_missing_netlist(tmp_path):
    environment = dict(os.environ, SIGNOFF_NETLIST=str(tmp_path / "cells.spice"),
                       SIGNOFF_HEADER=str(tmp_path / "header.spice"), SIGNOFF_DIR=str(tmp_path),
                       SIGNOFF_VDD="1.14", SIGNOFF_VCC="2.375", SIGNOFF_IAVG="2e-05", SIGNOFF_TEMP="0",
                       SIGNOFF_CORNER="ss_cold")
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "offset.py")], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    print(result.stderr)
    assert result.returncode != 0
    assert "is missing" in result.stderr
    assert "trimmed_ua" not in result.stdout


def test_bench_exits_non_zero_on_a_garbled_netlist(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* empty header\n")
    environment = dict(os.environ, SIGNOFF_NETLIST=os.path.join(CASES, "offset", "garbled_cells.spice"),
                       SIGNOFF_HEADER=str(header), SIGNOFF_DIR=str(tmp_path),
                       SIGNOFF_VDD="1.14", SIGNOFF_VCC="2.375", SIGNOFF_IAVG="2e-05", SIGNOFF_TEMP="0",
                       SIGNOFF_CORNER="ss_cold")
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "offset.py")], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    print(result.stderr[-600:])
    assert result.returncode != 0
    assert "= " not in result.stdout


def test_ramp_thresholds_refuse_a_latch_that_did_not_decide():
    points = ob.ramp_points(14 * UA, 26 * UA, ob.RAMP_RATE, ob.turn_time(ob.RAMP_WARM + 12 * UA / ob.RAMP_RATE))
    time = np.arange(0, points[-1][0], 1e-12)
    light = ob.light_at(points, time)
    raw = {"time": time, "cmfba": np.ones_like(time), "cmfbb": np.ones_like(time)}
    for theta in (0, 90, 180, 270):
        rise = (ob.P0_RISE + theta / 90 * 100e-12) % 400e-12
        high = ((time - rise) % 400e-12) < 200e-12
        raw[f"k{theta}p"] = np.where(high, 0.3, -0.3)
        raw[f"k{theta}n"] = -raw[f"k{theta}p"]
    for k in range(4):
        raw[f"s{k}p"] = 2.0 + 5e3 * (light - 20 * UA)
        raw[f"s{k}n"] = np.full_like(time, 2.0)
        raw[f"l{k}p"] = np.full_like(time, 0.005)
        raw[f"l{k}n"] = np.zeros_like(time)
    with pytest.raises(ob.BenchError, match="latch output"):
        ob.ramp_thresholds(raw, points, {k: 0.0 for k in range(4)}, {k: 15.0 for k in range(4)}, 490.0)


# Search on the running slice
@pytest.mark.parametrize("shift", [3.6 * UA, -4.5 * UA, 0.4 * UA])
def test_running_search_lands_on_the_running_balance(shift):
    step = 0.8 * UA
    held = ideal_trim(-9.0 * UA, step, 1)
    _, replayed, _ = ob.successive_approximation(held.decide, 1)
    # a running slice whose threshold sits shift above the held one
    running = ideal_trim(-9.0 * UA - shift, step, 1)
    moved = ob.running_model(held, shift, 1.0)
    sign, magnitude, end_stop = ob.successive_approximation(moved.decide, 1)
    residual = running.value(sign, magnitude)
    print(f"shift {shift / UA:+.1f} uA: magnitude {replayed} held, {magnitude} running, residual "
          f"{residual / UA:+.3f} uA")
    assert not end_stop
    assert abs(residual) <= step + 1e-12
    assert abs(running.value(*ob.successive_approximation(held.decide, 1)[:2])) > step or abs(shift) < step


def fake_session(answers, retry):
    session = ob.Session.__new__(ob.Session)
    calls = []

    def run(commands):
        calls.append(commands)
        return answers.pop(0)

    session.run = run
    session.retry = retry
    return session, calls


def fake_paused_session(answers, retry):
    session, calls = fake_session(answers, retry)
    session.sources, session.paused, session.reached, session.total, session.restarts = {}, False, 0, 0, 0
    return session, calls


def test_first_point_of_the_sweep_is_retried_once_with_gmin_stepping():
    answers = [[], ["Error: Transient op failed, timestep too small"], ["1 : condition met: stop  after 1"]]
    session, calls = fake_paused_session(answers, "gminsteps=0")
    assert session.advance(1, "test") == 0
    assert calls[2][0] == "option gminsteps=1" and calls[2][-2:] == ["option gminsteps=0", ob.COUNTERS]
    assert f"dc vcount 0 {ob.SWEEP_LIMIT} 1" in calls[2]
    assert session.paused and session.reached == 1


def test_first_point_that_fails_twice_or_without_retry_fails():
    session, _ = fake_paused_session([[], ["Error: no convergence"], ["Error: no convergence"]], "gminsteps=0")
    with pytest.raises(ob.BenchError):
        session.advance(1, "test")
    session, calls = fake_paused_session([[], ["Error: no convergence"]], None)
    with pytest.raises(ob.BenchError):
        session.advance(1, "test")
    assert len(calls) == 2


def test_paused_sweep_resumes_from_its_last_point_with_the_sequence_moved_along():
    answers = [[], ["1 : condition met: stop  after 9"], [], ["2 : condition met: stop  after 34"], [],
               ["3 : condition met: stop  after 46"]]
    session, calls = fake_paused_session(answers, None)
    assert session.advance(9, "first") == 0
    assert session.advance(25, "second", sequence="slseq", start=0.0) == 9
    alters = dict(line.split(" dc = ") for line in calls[2])
    assert float(alters["alter vslseq"]) == pytest.approx(-9 * ob.SEQUENCES["slseq"])
    assert sorted(alters) == ["alter vslseq", "alter vslseqway"] and float(alters["alter vslseqway"]) == 1.0
    assert session.sources["vseq"] == ob.PARKED and session.sources["vdacseq"] == ob.PARKED
    assert session.advance(12, "third", sequence="dacseq", start=32.0, way=-1) == 34
    alters = dict(line.split(" dc = ") for line in calls[4])
    assert float(alters["alter vdacseq"]) == pytest.approx(32.0 + 34 * ob.SEQUENCES["dacseq"])
    assert float(alters["alter vslseq"]) == ob.PARKED and session.sources["vdacseqway"] == -1.0
    assert calls[3][:3] == ["delete all", "stop after 34", "resume"]
    assert session.reached == 46 and session.total == 46


def test_continuation_that_fails_starts_a_new_sweep():
    answers = [[], ["1 : condition met: stop  after 3"], ["dc simulation(s) aborted", "Error: no convergence"],
               ["2 : condition met: stop  after 1"]]
    session, calls = fake_paused_session(answers, None)
    session.advance(3, "first")
    assert session.advance(1, "second") == 0
    assert f"dc vcount 0 {ob.SWEEP_LIMIT} 1" in calls[-1] and "stop after 1" in calls[-1]
    assert session.reached == 1


def test_a_point_solved_again_from_scratch_meets_its_stop(capsys):
    with open(os.path.join(CASES, "offset", "paused_restarted.txt")) as handle:
        output = handle.read().splitlines()
    session, _ = fake_paused_session([[], output], None)
    session.paused, session.reached = True, 173
    assert session.advance(1, "dc_sense trim") == 173
    assert session.restarts == 1
    assert "1 of 1 points solved from scratch" in capsys.readouterr().err


@pytest.mark.parametrize("text", ["", "dc simulation(s) aborted\n3 : condition met: stop  after 3",
                                  "doAnalyses: Too many iterations without convergence\n",
                                  "Error: no such vector\n3 : condition met: stop  after 3"])
def test_paused_sweep_that_did_not_stop_cleanly_fails(text):
    with pytest.raises(ob.BenchError):
        ob.check_stop(text.splitlines(), "test")


def test_single_point_sweep_is_read_without_an_index():
    session, calls = fake_paused_session([["v(x) = 1.25"], ["v(x)[4] = 2.5"]], None)
    session.paused, session.reached = True, 1
    assert session.read(["v(x)"], "test", index=0) == {"v(x)": 1.25}
    session.reached = 5
    assert session.read(["v(x)"], "test", index=4) == {"v(x)": 2.5}
    assert calls == [["print v(x)"], ["print v(x)[4]"]]


# Windows read at the threshold
def test_a_small_latch_output_between_opposite_decisions_is_left_out():
    outputs = np.array([-0.34, -0.34, 0.33, 0.34, 0.34, 0.34, -0.022, -0.34])
    decided = ob.decided_windows(outputs, 4, 2)
    assert list(decided) == [True, True, True, True, True, True, False, True]


@pytest.mark.parametrize("outputs, turn", [
    ([-0.34, -0.34, 0.33, 0.34, 0.34, 0.02, 0.34, -0.34], 4),
    ([-0.34, 0.34, 0.34, 0.01, -0.34, -0.34], 3),
    ([-0.34, 0.34, 0.34, 0.01, -0.34, -0.34], 4),
    ([0.01, 0.34, 0.34, -0.34], 2),
    ([-0.34, 0.34, 0.34, -0.01], 2),
    ([-0.34, 0.01, 0.01, 0.34, -0.34], 4),
])
def test_a_small_latch_output_elsewhere_fails(outputs, turn):
    with pytest.raises(ob.BenchError, match="latch output"):
        ob.decided_windows(np.array(outputs), turn, 1)


# Sweeps by continuation
def test_trim_sequence_sets_each_bit_alone_at_both_signs():
    codes = ob.trim_sequence()
    assert codes[0] == (0, 0) and codes[7] == (1, 0)
    assert [magnitude for _, magnitude in codes[1:7]] == [1, 2, 4, 8, 16, 32]
    assert [magnitude for _, magnitude in codes[8:]] == [1, 2, 4, 8, 16, 32]
    assert [sign for sign, _ in codes] == [0] * 7 + [1] * 7


def table_value(table, x):
    numbers = [float(part) for part in table[len("pwl(v(seq),"):-1].split(",")]
    return np.interp(x, numbers[0::2], numbers[1::2])


@pytest.mark.parametrize("line", [0, 3, 5, "sign"])
def test_sequence_table_follows_the_trim_sequence(line):
    table = ob.sequence_table(line)
    for step, (sign, magnitude) in enumerate(ob.trim_sequence()):
        wanted = sign if line == "sign" else magnitude >> line & 1
        assert table_value(table, step) == wanted
    if line == 3:
        assert table_value(table, 3.5) == pytest.approx(0.5)
        assert table_value(table, 4.25) == pytest.approx(0.75)


def test_trim_steps_recover_known_weights():
    weights = {0: [[0.11, 0.23, 0.44, 0.9, 1.8, 3.7], [-0.1, -0.2, -0.41, -0.8, -1.6, -3.3]],
               "sense": [[-2e-3, -4e-3, -8e-3, -16e-3, -32e-3, -64e-3], [2e-3, 4e-3, 8e-3, 16e-3, 32e-3, 64e-3]]}
    base = {0: -5.0, "sense": 0.3}
    sign_step = {0: [0.0, 0.05], "sense": [0.0, -1e-3]}
    values = []
    for sign, magnitude in ob.trim_sequence():
        point = {}
        for target in base:
            total = base[target] + sign_step[target][sign]
            total += sum(w for bit, w in enumerate(weights[target][sign]) if magnitude >> bit & 1)
            point[target] = total
        values.append(point)
    steps = ob.trim_steps(values)
    for target in base:
        assert steps[target][0] == pytest.approx(sign_step[target])
        assert steps[target][1][0] == pytest.approx(weights[target][0])
        assert steps[target][1][1] == pytest.approx(weights[target][1])


def test_trim_steps_refuse_a_short_sequence():
    with pytest.raises(ob.BenchError, match="trim sequence"):
        ob.trim_steps([{0: 0.0}] * 13)


@pytest.mark.parametrize("code", [0, 1, 17, 18, 19, 20, 127, 128, 200, 254])
def test_dac_bits_follow_the_swept_code(code):
    def evaluate(bit, x):
        text = ob.dac_bit_expression(bit).replace("v(dacseq)", repr(float(x)))
        return eval(text, {"floor": np.floor})

    for bit in range(8):
        assert evaluate(bit, code) == (code >> bit & 1)
        halfway = ((code >> bit & 1) + ((code + 1) >> bit & 1)) / 2
        assert evaluate(bit, code + 0.5) == pytest.approx(halfway)
        assert evaluate(bit, ob.PARKED - code) == 0


def fake_bench(readings, renew=False):
    """A bench whose paused sweep returns the given raw values, one dict a point read."""
    bench = ob.Bench.__new__(ob.Bench)
    bench.vcc, bench.vdd, bench.hold = 2.375, 1.14, 2.025
    bench.codes = {"dac": 0, "sense": (0, 0)}
    bench.codes.update({k: (0, 0) for k in range(4)})
    bench.vectors = ["v(l0p)"]
    bench.stood = None
    bench.renew = renew
    calls, sources = [], []
    answers = iter(readings)

    class Recorder:
        paused = True

        def set(self, values):
            sources.append(dict(values))

        def advance(self, points, what, sequence=None, start=0.0, way=1):
            calls.append((points, sequence, start))
            self.paused = True
            return 7

        def leave(self):
            calls.append("leave")
            self.paused = False

        def read(self, vectors, what, index=None):
            calls.append(index)
            reading = next(answers)
            return {name: reading.get(name, 0.0) for name in vectors}

    bench.session = Recorder()
    bench.figures = lambda slice_index, raw: raw
    return bench, calls, sources


def test_slice_sequence_stands_dark_lit_and_near_vcc():
    light, probe, reset = ob.LIGHT_STEP / ob.RESPONSIVITY, ob.LATCH_PROBE, 0.35 - ob.RESET_DROP
    wanted = [(0, 0, 0), (light, probe, 0), (light, reset, reset),
              (light, reset + ob.RESET_PROBE, reset - ob.RESET_PROBE)]
    assert np.ravel(ob.slice_sequence(2.375)) == pytest.approx(np.ravel(wanted))
    for column in range(3):
        numbers = [float(part) for part in ob.slice_table(2.375, column)[len("pwl(v(slseq),"):-1].split(",")]
        for n, point in enumerate(wanted):
            assert np.interp(n, numbers[0::2], numbers[1::2]) == pytest.approx(point[column])


def sequence_readings(vcc, count, spoil=None):
    readings = []
    for n, (light, rise_p, rise_n) in enumerate(ob.slice_sequence(vcc)[:count]):
        reading = {"v(lightseq)": light, "v(holdp)": rise_p, "v(holdn)": rise_n}
        if n == spoil:
            reading["v(holdn)"] += 1e-3
        readings.append(reading)
    return readings


def test_slice_points_run_the_sequence_in_substeps():
    bench, calls, _ = fake_bench(sequence_readings(2.375, 4))
    points, raw = bench.slice_points(1, 4, "slice 1 sequence")
    assert len(points) == 4
    assert calls[0] == (3 * ob.SLICE_SUBSTEPS + 1, "slseq", 0.0)
    assert calls[1:] == [7 + n * ob.SLICE_SUBSTEPS for n in range(4)]


def test_slice_points_that_did_not_stand_where_asked_fail():
    bench, _, _ = fake_bench(sequence_readings(2.375, 4, spoil=3))
    with pytest.raises(ob.BenchError, match="point 3 of the slice sequence"):
        bench.slice_points(3, 4, "slice 3 sequence")


def test_reset_conductance_of_a_known_switch():
    # 150 ohm switch and 1 ohm hold resistor, each node pulled by its own half of the differential step
    conductance = 1 / 151.0
    base = {"i(vhold2p)": -1.1e-3, "i(vhold2n)": -1.1e-3}
    probed = {"i(vhold2p)": -1.1e-3 - conductance * 1e-3, "i(vhold2n)": -1.1e-3 + conductance * 1e-3}
    assert ob.reset_conductance(base, probed, 2, 1e-3) == pytest.approx(conductance)
    swapped = {"i(vhold2p)": probed["i(vhold2n)"], "i(vhold2n)": probed["i(vhold2p)"]}
    assert ob.reset_conductance(base, swapped, 2, 1e-3) < 0


def test_step_takes_a_point_at_each_end_from_the_one_before():
    bench, calls, sources = fake_bench([{"v(l0p)": 1.0}, {"v(l0p)": 2.0}])
    first, last = bench.step(0, (0.0, 1.1), (2e-6, 1.1), "slice 0")
    assert (first["v(l0p)"], last["v(l0p)"]) == (1.0, 2.0)
    assert calls == [(1, None, 0.0), 7, (1, None, 0.0), 7]
    assert sources[0]["vlight"] == 0.0 and sources[1]["vlight"] == pytest.approx(2e-6 / ob.RESPONSIVITY)


def test_reset_switches_and_window_from_the_sequences():
    conductances = {0: 1 / 161.0, 1: 1 / 171.0, 2: 1 / 151.0, 3: 1 / 141.0}
    window, capacitance, switches = ob.node_resistance(175e-15, conductances)
    assert window == pytest.approx(ob.WINDOW / 175e-15)
    assert [switches[k] for k in range(4)] == pytest.approx([160.0, 170.0, 150.0, 140.0])


def test_reset_switch_missing_or_negative_fails():
    with pytest.raises(ob.BenchError, match="slice 3"):
        ob.node_resistance(175e-15, {0: 0.006, 1: 0.006, 2: 0.006})
    with pytest.raises(ob.BenchError, match="slice 1"):
        ob.node_resistance(175e-15, {0: 0.006, 1: -0.006, 2: 0.006, 3: 0.006})


def test_trim_sequence_runs_on_the_sequence_lines_with_the_codes_at_zero():
    count = len(ob.trim_sequence())
    bench, calls, sources = fake_bench([{}] * count)
    bench.codes.update({0: (1, 5), "sense": (0, 9), "dac": 5})
    points = bench.trim_sweep("trim sequence")
    assert len(points) == count
    assert calls[0] == ((count - 1) * ob.TRIM_SUBSTEPS + 1, "seq", 0.0)
    assert calls[1:] == [7 + n * ob.TRIM_SUBSTEPS for n in range(count)]
    assert sources[0]["vtrim0_0"] == 0.0 and sources[0]["vsense0"] == 0.0 and sources[0]["vdac0"] == 1.14


def test_dac_codes_run_on_the_dac_sequence_from_the_low_code():
    bench, calls, sources = fake_bench([{}] * 5)
    bench.codes["dac"] = 9
    at = bench.dac_sweep(2e-5, 10, 14, "dac")
    assert sorted(at) == [10, 11, 12, 13, 14]
    assert calls[0] == (4 * ob.DAC_SUBSTEPS + 1, "dacseq", 10.0)
    assert sources[0]["vdac0"] == 0.0 and bench.codes["dac"] == 9
    assert bench.stood["vdac1"] == 1.14 and bench.stood["vdac2"] == 1.14 and bench.stood["vdac0"] == 0.0


def test_a_code_change_within_a_ui_is_approached_in_steps():
    bench, calls, sources = fake_bench([{}, {}])
    bench.point(0, 0.0, "first")
    bench.codes["sense"] = (0, 4)
    bench.point(0, 0.0, "second")
    steps = [values["vsense2"] for values in sources[1:]]
    wanted = [1.14 * j / ob.APPROACH_POINTS for j in range(1, ob.APPROACH_POINTS + 1)]
    assert steps == pytest.approx(wanted)
    assert len(calls) == 2 + ob.APPROACH_POINTS + 1


def test_a_large_dac_change_runs_through_the_codes_downward():
    bench, calls, sources = fake_bench([{}, {}])
    bench.codes["dac"] = 32
    bench.point(0, 2e-5, "first")
    bench.codes["dac"] = 21
    bench.point(0, 2e-5, "second")
    assert calls[2] == (11 * ob.DAC_SUBSTEPS + 1, "dacseq", 32.0)
    assert all(sources[1][f"vdac{b}"] == 0.0 for b in range(8))
    assert ob.dac_code(sources[-1], 1.14) == 21


def test_a_change_of_ui_is_not_approached():
    bench, calls, sources = fake_bench([{}, {}])
    bench.point(0, 0.0, "first")
    bench.codes["sense"] = (0, 44)
    bench.point(1, 0.0, "second")
    assert len(sources) == 2 and len(calls) == 4


def test_deck_parks_every_sequence_on_the_point_count():
    corner = {"name": "ss_cold", "seed": 1, "vcc": 2.375, "vdd": 1.14, "temp": 0, "header": "h.spice",
              "netlist": []}
    deck = ob.build_deck(corner, "frontend.spice", "far_end.spice")
    for name, gain in ob.SEQUENCES.items():
        assert f"v{name} {name}base 0 dc {ob.PARKED:g}" in deck
        assert f"b{name} {name} 0 v=v({name}base)+v({name}way)*v(count)*{gain:.9g}" in deck
    assert "vcount count 0 dc 0" in deck




def test_renewing_corner_starts_each_sequence_and_a_step_in_another_ui_afresh():
    bench, calls, sources = fake_bench([{}] * 6, renew=True)
    bench.step(0, (0.0, 1.1), (2e-6, 1.1), "step")
    assert calls == ["leave", (1, None, 0.0), 7, (1, None, 0.0), 7]
    bench.step(1, (0.0, 1.1), (2e-6, 1.1), "other UI")
    assert calls[5:] == ["leave", (1, None, 0.0), 7, (1, None, 0.0), 7]
    bench.dac_sweep(2e-5, 10, 11, "dac")
    assert calls[10] == "leave" and calls[11] == (ob.DAC_SUBSTEPS + 1, "dacseq", 10.0)


def test_renewing_corner_continues_a_step_that_the_sweep_can_reach():
    bench, calls, sources = fake_bench([{}] * 4, renew=True)
    bench.step(0, (0.0, 1.1), (0.0, 1.1), "step")
    bench.codes["sense"] = (0, 4)
    bench.step(0, (0.0, 1.1), (0.0, 1.1), "one line moved")
    assert "leave" not in calls[5:]
    assert len(calls) == 5 + (ob.APPROACH_POINTS - 1) + 4
    assert [values["vsense2"] for values in sources[2:2 + ob.APPROACH_POINTS]] == pytest.approx(
        [1.14 * j / ob.APPROACH_POINTS for j in range(1, ob.APPROACH_POINTS + 1)])


def test_renewing_corner_starts_a_step_afresh_where_many_code_lines_move():
    bench, calls, sources = fake_bench([{}] * 4, renew=True)
    bench.step(0, (0.0, 1.1), (0.0, 1.1), "step")
    bench.codes["sense"] = (1, 63)
    bench.step(0, (0.0, 1.1), (0.0, 1.1), "many lines moved")
    assert calls[5:] == ["leave", (1, None, 0.0), 7, (1, None, 0.0), 7]


def test_renewing_corner_runs_a_dac_change_through_the_codes_without_a_new_sweep():
    bench, calls, sources = fake_bench([{}] * 2, renew=True)
    bench.codes["dac"] = 32
    bench.point(0, 2e-5, "first", renew=True)
    bench.codes["dac"] = 21
    bench.point(0, 2e-5, "second", renew=True)
    assert calls[:3] == ["leave", (1, None, 0.0), 7]
    assert calls[3] == (11 * ob.DAC_SUBSTEPS + 1, "dacseq", 32.0)
    assert "leave" not in calls[3:]


# Ramp in parts
def test_a_paused_part_of_the_ramp_passes_whatever_newton_failure_ngspice_names():
    ob.check_stop(["1 : condition met: stop  when time = 9.5e-10",
                   "doAnalyses: Too many iterations without convergence", "", "tran simulation interrupted"], "ramp")


@pytest.mark.parametrize("lines", [
    ["doAnalyses: Too many iterations without convergence", "tran simulation interrupted"],
    ["1 : condition met: stop  when time = 9.5e-10", "Error: timestep too small", "tran simulation interrupted"],
    ["No. of Data Rows : 2000"],
    [],
])
def test_a_part_of_the_ramp_that_failed_or_did_not_pause_fails(lines):
    with pytest.raises(ob.BenchError):
        ob.check_stop(lines, "ramp")


def test_a_known_range_is_widened_on_both_sides_or_dropped_where_empty():
    assert ob.widened((1e-3, 4e-3), 0.5e-3) == pytest.approx((0.5e-3, 4.5e-3))
    assert ob.widened((-4e-3, -1e-3), 0.0) == pytest.approx((-4e-3, -1e-3))
    assert ob.widened((4e-3, 1e-3), 0.5e-3) is None


def test_the_falling_leg_waits_for_the_lowest_light_that_decided_one():
    points = ob.ramp_points(10 * UA, 20 * UA, 3 * UA / 1e-9, 3e-9)
    ends = np.array([0.8e-9, 1.2e-9, 1.6e-9, 2.0e-9])
    assert ob.first_one(points, ends, [-0.3, -0.3, 0.3, 0.3]) == pytest.approx(ob.light_at(points, [1.6e-9])[0])
    # an undecided window after the change is passed over
    assert ob.first_one(points, ends, [-0.3, 0.05, 0.3, 0.3]) == pytest.approx(ob.light_at(points, [1.6e-9])[0])
    assert ob.first_one(points, ends, [0.3, 0.3, 0.3, 0.3]) == -np.inf
    assert ob.first_one(points, ends, [-0.3, -0.3, -0.3, -0.3]) == -np.inf


# Pause placement
@pytest.mark.parametrize("outputs, rising, more", [
    ([-0.3, -0.3, 0.3], True, 0),
    ([-0.3, -0.3], True, 1),
    ([0.3, 0.3], False, 1),
    ([0.3], True, 2),
    ([], True, 2),
    ([-0.3, 0.3], False, 1),
    ([-0.3, -0.3], False, 2),
    ([0.3, -0.3], False, 0),
])
def test_windows_to_complete_counts_the_change_and_its_starting_side(outputs, rising, more):
    assert ob.windows_to_complete(outputs, rising) == more


def test_next_pause_waits_for_the_slowest_slice_and_falls_on_the_grid():
    legs = [(np.array([1.06e-9, 1.46e-9]), [-0.3, -0.3]),
            (np.array([1.16e-9, 1.56e-9]), [-0.3, 0.3]),
            (np.array([1.26e-9]), [0.3])]
    # slice 2 has yet to decide zero and then one: two more windows from 1.26 ns, read 100 ps later
    assert ob.next_check(legs, True, 1.7e-9, 9e-9) == pytest.approx(2.2e-9)
    assert ob.next_check(legs[:2], True, 1.7e-9, 9e-9) == pytest.approx(2.0e-9)
    assert ob.next_check(legs[1:2], True, 1.7e-9, 9e-9) == pytest.approx(1.8e-9)
    assert ob.next_check(legs, True, 1.7e-9, 1.93e-9) == pytest.approx(2.0e-9)
    assert ob.next_check([(np.array([]), [])], True, 1.7e-9, 9e-9) == pytest.approx(1.8e-9)
    assert ob.grid_time(2.0e-9) == pytest.approx(2.0e-9)
    assert ob.grid_time(2.0001e-9) == pytest.approx(2.1e-9)


def test_a_continued_ramp_moves_from_the_present_light_over_its_settling():
    points = ob.ramp_points(10 * UA, 20 * UA, 3 * UA / 1e-9, 9e-9, start=5e-9, warm=ob.RAMP_SETTLE, present=12 * UA)
    assert points[0] == pytest.approx((5e-9, 12 * UA))
    assert points[1] == pytest.approx((5e-9 + ob.RAMP_SETTLE, 10 * UA))
    peak = 10 * UA + (9e-9 - 5e-9 - ob.RAMP_SETTLE) * 3 * UA / 1e-9
    assert points[2] == pytest.approx((9e-9, peak))
    assert points[3] == pytest.approx((9e-9 + (peak - 10 * UA) / (3 * UA / 1e-9), 10 * UA))


def scripted_ramp(monkeypatch, thresholds, transient=None, light=None, stopping=True, restarts=()):
    """Runs ramp_run against slices whose latches decide one while the light that reaches them, LIGHT_DELAY
    late, exceeds their thresholds. Slice k's windows close WINDOW_CLOSE past every 400 ps, one slice
    after the other. Returns the ramp's result, the bench and ngspice's commands."""
    bench = ob.Bench.__new__(ob.Bench)
    bench.transient, bench.light, bench.lines = transient, light, {"a": 1.4, "b": 1.1}
    session = ob.Session.__new__(ob.Session)
    session.sources = {}
    commands, stops = [], []

    def run(sent):
        commands.extend(sent)
        stops.extend(float(line.split("=")[1].rstrip("p")) * 1e-12 for line in sent if line.startswith("stop when"))
        paused = stopping and any(line.startswith("stop when") for line in sent)
        return ["1 : condition met: stop  when time = 1"] if paused else []

    def outputs(raw, k, start, until):
        return windows_of(k, until, start, bench.light, thresholds)

    session.run = run
    bench.session = session
    monkeypatch.setattr(ob, "write_ramp", lambda session, path: None)
    monkeypatch.setattr(ob, "leg_outputs", outputs)
    for low in restarts:
        assert ob.ramp_run(bench, "ramp.raw", low, 25 * UA, 3 * UA / 1e-9, True)[0] is None
    result = ob.ramp_run(bench, "ramp.raw", 10 * UA, 25 * UA, 3 * UA / 1e-9, False)
    return result, bench, commands, stops


def windows_of(k, until, start, light, thresholds):
    ends = np.arange(ob.WINDOW_CLOSE + ob.SLICE_SPACING * ((k + 1) % 4), until, ob.CLOCK_PERIOD)
    ends = ends[(ends > start) & (ends + ob.DECISION_DELAY < until)]
    return ends, np.where(ob.light_at(light, ends - ob.LIGHT_DELAY) > thresholds[k], 0.3, -0.3)


@pytest.mark.parametrize("thresholds", [
    [14.1 * UA, 15.3 * UA, 13.2 * UA, 16.0 * UA],
    [14.0 * UA, 14.0 * UA, 14.0 * UA, 14.0 * UA],
    [13.5 * UA, 17.7 * UA, 15.05 * UA, 16.35 * UA],
    [30 * UA, 14 * UA, 14 * UA, 14 * UA],
])
def test_a_ramp_pauses_where_the_legs_can_complete_and_turns_where_a_pause_every_200_ps_would(
        monkeypatch, thresholds):
    (_, points, stop), bench, commands, stops = scripted_ramp(monkeypatch, thresholds)
    print(f"pauses at {', '.join(f'{t * 1e9:.1f}' for t in stops)} ns, turn at {points[2][0] * 1e9:.3f} ns")
    assert sum(command.startswith("tran ") for command in commands) == 1
    assert commands.count("resume") == len(stops) - 1
    assert all(abs(t / ob.SLICE_SPACING - round(t / ob.SLICE_SPACING)) < 1e-6 for t in stops)

    # The same ramp with a pause every 200 ps from 1 ns
    unturned = ob.ramp_points(10 * UA, 25 * UA, 3 * UA / 1e-9)
    reach = ob.RAMP_WARM + 15 * UA / (3 * UA / 1e-9)
    for check in np.arange(1.0e-9, 12e-9, ob.RAMP_CHECK):
        legs = [windows_of(k, check, ob.RAMP_WARM + ob.RAMP_GUARD, unturned, thresholds) for k in range(4)]
        if all(ob.leg_complete(outputs, True) for _, outputs in legs) or check >= reach - 1e-15:
            last = max(ends[-1] for ends, _ in legs)
            break
    assert points[2][0] == pytest.approx(ob.turn_time(max(check, last + ob.RAMP_GUARD)), abs=1e-15)
    assert [t for t in stops if t < points[2][0]][-1] <= check + 1e-15
    assert len(stops) < (stop - 1e-9) / ob.RAMP_CHECK / 2
    assert bench.transient[0] == pytest.approx(stop)


def test_a_continued_ramp_resumes_the_paused_transient_from_the_present_light(monkeypatch):
    before = ob.ramp_points(10 * UA, 25 * UA, 3 * UA / 1e-9, 4e-9)
    transient = (6e-9, 30e-9)
    thresholds = [14.1 * UA, 15.3 * UA, 13.2 * UA, 16.0 * UA]

    (_, points, stop), bench, commands, stops = scripted_ramp(monkeypatch, thresholds, transient, before)
    assert not any(command.startswith("tran ") for command in commands)
    assert commands.count("resume") == len(stops)
    assert points[0] == pytest.approx((6e-9, ob.light_at(before, [6e-9])[0]))
    assert points[1][0] == pytest.approx(6e-9 + ob.settling(6e-9))
    assert stops[0] > 6e-9 + ob.RAMP_SETTLE + ob.RAMP_GUARD and stop <= transient[1]
    assert bench.transient == (stop, transient[1])


@pytest.mark.parametrize("start", [4.2e-9, 4.4e-9, 4.5e-9, 6.7e-9, 7.1e-9])
def test_a_continued_ramp_rises_a_whole_number_of_clock_periods_after_a_fresh_one(start):
    warm = ob.settling(start)
    periods = (start + warm - ob.RAMP_WARM) / ob.CLOCK_PERIOD
    print(f"pause at {start * 1e9:.1f} ns: settling {warm * 1e12:.0f} ps")
    assert ob.RAMP_SETTLE <= warm < ob.RAMP_SETTLE + ob.CLOCK_PERIOD
    assert periods == pytest.approx(round(periods), abs=1e-6)


def test_a_continued_ramp_that_does_not_pause_fails(monkeypatch):
    before = ob.ramp_points(10 * UA, 25 * UA, 3 * UA / 1e-9, 4e-9)
    with pytest.raises(ob.BenchError, match="did not stop"):
        scripted_ramp(monkeypatch, [14 * UA] * 4, (6e-9, 30e-9), before, stopping=False)


def test_a_ramp_without_room_in_the_paused_transient_starts_a_new_one_with_the_lines_held(monkeypatch):
    before = ob.ramp_points(10 * UA, 25 * UA, 3 * UA / 1e-9, 4e-9)
    (_, points, stop), bench, commands, stops = scripted_ramp(monkeypatch, [14 * UA] * 4, (6e-9, 9e-9), before)
    assert sum(command.startswith("tran ") for command in commands) == 1
    assert "alter vholdcma dc = 1.4" in commands
    assert points[0] == (0.0, 10 * UA) and points[1][0] == ob.RAMP_WARM


def test_the_falling_leg_pauses_where_every_slice_can_have_changed_back():
    rate = 3 * UA / 1e-9
    points = ob.ramp_points(10 * UA, 25 * UA, rate, 3.155e-9)
    rising = np.arange(0.86e-9, 2.9e-9, ob.CLOCK_PERIOD)
    changed = (rising, np.where(rising > 2.3e-9, 0.3, -0.3))
    # decided one at 2.46 ns, so zero again only below that light less the delay of both legs
    below = ob.light_at(points, [2.46e-9])[0] - 2 * rate * ob.LEAST_DELAY
    assert ob.light_at(points, [4.46e-9])[0] < below < ob.light_at(points, [4.06e-9])[0]
    assert ob.falling_bounds(points, [changed], 3.155e-9, rate) == pytest.approx([4.46e-9])

    # a slice that never decided one needs only its windows after the guard
    later = (rising + 300e-12, -0.3 * np.ones(len(rising)))
    assert ob.falling_bounds(points, [later, changed], 3.155e-9, rate) == pytest.approx([3.96e-9, 4.46e-9])

    # a slice that decided one low on the rising leg waits for the light to come back down there
    low = (rising, np.where(rising > 0.9e-9, 0.3, -0.3))
    assert ob.falling_bounds(points, [low], 3.155e-9, rate) == pytest.approx([5.66e-9])
    early = (rising - 400e-12, np.where(rising > 0.9e-9, 0.3, -0.3))
    assert ob.falling_bounds(points, [early], 3.155e-9, rate) == pytest.approx([points[3][0]])

    # later pauses keep to the bounds
    legs = [(np.array([3.66e-9]), [0.3]), (np.array([3.56e-9]), [0.3])]
    assert ob.next_check(legs, False, 3.7e-9, 9e-9) == pytest.approx(4.2e-9)
    assert ob.next_check(legs, False, 3.7e-9, 9e-9, [4.46e-9, 3.96e-9]) == pytest.approx(4.6e-9)
    assert ob.next_check(legs, False, 3.7e-9, 9e-9, [3.96e-9, 4.46e-9]) == pytest.approx(4.6e-9)


def test_a_ramp_that_starts_again_lower_continues_its_transient(monkeypatch):
    (_, points, stop), bench, commands, stops = scripted_ramp(monkeypatch, [14.1 * UA] * 4, restarts=[13 * UA])
    print(f"pauses at {', '.join(f'{t * 1e9:.1f}' for t in stops)} ns, restarted at {points[0][0] * 1e9:.1f} ns")
    assert sum(command.startswith("tran ") for command in commands) == 1
    assert points[0][0] == pytest.approx(stops[0])
    assert points[0][1] > 13 * UA and points[1][1] == 10 * UA


# Start points
def test_start_codes_cover_the_span_where_solves_are_cheap():
    cold = ob.start_codes({"name": "ss_cold", "temp": 0})
    assert cold == [(0.0, 0), (20 * UA, 12), (20 * UA, 20), (20 * UA, 28), (200 * UA, 192), (200 * UA, 200),
                    (200 * UA, 208)]
    for name in ("tt", "ff_cold", "ss_hot", "ff_hot"):
        assert ob.start_codes({"name": name, "temp": ob.CORNERS[name]["temp"]}) == [(0.0, 0), (20 * UA, 20),
                                                                                     (200 * UA, 200)]


@pytest.mark.parametrize("name, steps", [("ss_cold", "gminsteps=0"), ("tt", "gminsteps=1"),
                                         ("ff_cold", "gminsteps=1"), ("ss_hot", "gminsteps=1"),
                                         ("ff_hot", "gminsteps=1")])
def test_deck_steps_sources_only_where_source_stepping_solves(name, steps):
    corner = dict(name=name, seed=1, header="h.spice", netlist=[], **ob.CORNERS[name])
    options = [line for line in ob.build_deck(corner, "frontend.spice", "far_end.spice").splitlines()
               if line.startswith(".options")]
    assert len(options) == 1 and steps in options[0].split()


def test_a_corner_without_a_known_name_fails_before_its_stepping_is_chosen():
    with pytest.raises(ob.BenchError):
        ob.gmin_stepping({"name": "?", "temp": 27})


def test_start_points_solve_each_point_afresh_and_report_a_failure(monkeypatch, tmp_path):
    made = []

    class FakeSession:
        def __init__(self, deck, folder, log_path):
            self.sources, self.count, self.seconds, self.closed = {}, 0, 0.0, False
            self.pipe = self
            self.left = 0
            made.append(self)

        def leave(self):
            self.left += 1

        def set(self, values):
            self.sources.update(values)

        def iterations(self):
            return self.count

        def cpu(self):
            return self.seconds

        def advance(self, points, what, sequence=None, start=0.0, way=1):
            code = ob.dac_code(self.sources, 1.14)
            self.count += 100 + code
            self.seconds += 2.0
            if code == 192:
                raise ob.BenchError("timestep too small")
            return 0

        def close(self):
            self.closed = True

    for name in ("header.spice", "cell.spice"):
        (tmp_path / name).write_text("* empty\n")
    monkeypatch.setattr(ob, "Session", FakeSession)
    reported = []
    corner = dict(name="ss_cold", temp=0, vdd=1.14, vcc=2.375, header=str(tmp_path / "header.spice"),
                  netlists=[str(tmp_path / "cell.spice")])
    results = ob.start_points(str(tmp_path / "start"), corner, reported.append)
    for result in results:
        print(result)
    assert results == reported and made[0].closed and made[0].left == 7
    assert [(r["light_ua"], r["code"]) for r in results] == [(0.0, 0), (20.0, 12), (20.0, 20), (20.0, 28),
                                                              (200.0, 192), (200.0, 200), (200.0, 208)]
    assert [r["converged"] for r in results] == [True, True, True, True, False, True, True]
    assert [r["iterations"] for r in results] == [100 + code for _, code in ob.start_codes(corner)]
    assert all(r["cpu_s"] == 2.0 and r["deck"] == "offset" for r in results)


def test_start_points_without_a_netlist_fail(tmp_path):
    corner = dict(name="ss_cold", temp=0, vdd=1.14, vcc=2.375, header=None, netlists=[str(tmp_path / "none.spice")])
    with pytest.raises(ob.BenchError):
        ob.start_points(str(tmp_path), corner, print)


# End of a refused session
def test_a_deck_that_ngspice_refuses_still_ends_its_session(monkeypatch):
    closed = []

    class FakePipe:
        def __init__(self, deck, folder, log_path, mark):
            pass

        def run(self, commands):
            return ["Error: unknown subckt: nosuch"]

        def close(self):
            closed.append(True)

    monkeypatch.setattr(ob.kit, "Pipe", FakePipe)
    with pytest.raises(ob.BenchError):
        ob.Session("deck.sp", ".", "offset.log")
    assert closed == [True]
