"""Overload bench measurements"""

import os

import numpy as np
import pytest

import lanemeasure as lm
import overload as ov

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def read_case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# Self-heating switch
def test_every_npn_gets_self_heating():
    text, count = ov.set_self_heating(read_case("overload_cells.spice"))
    lines = [line for line in text.split("\n") if line.startswith("x") and "npn13G2" in line]
    print(f"{count} npn13G2 lines:", *lines, sep="\n  ")
    assert count == 3
    assert all("selft=1" in line for line in lines)
    assert "selft=0" not in text and "selft = 0" not in text
    assert "m=4" in lines[1]
    assert "selft" not in [line for line in text.split("\n") if "sg13_lv_nmos" in line][0]


def test_netlist_without_npn_fails():
    with pytest.raises(ov.BenchError):
        ov.set_self_heating("* no HBT\n.subckt r a b\nxr a b a rppd w=1u l=1u\n.ends r\n")


# Thermal working value
def first_order(power, time, tau, rth, start_rise=0.0):
    """Thermal node of an RC network driven by power(t), by exact steps between samples."""
    rise = np.zeros_like(time)
    rise[0] = start_rise
    for n in range(1, len(time)):
        step = time[n] - time[n - 1]
        target = rth * power[n - 1]
        rise[n] = target + (rise[n - 1] - target) * np.exp(-step / tau)
    return rise


@pytest.mark.parametrize("start_rise", [0.0, 12.0])
def test_working_rise_of_a_switched_device(start_rise):
    rth, tau = 11.35e3, 4.87e-9
    time = np.arange(0, 0.8e-9 + 1e-14, 0.5e-12)
    power = np.where((time % 400e-12) < 200e-12, 1.2e-3, 0.0)
    rise = first_order(power, time, tau, rth, start_rise)
    expected = rth * 0.6e-3
    found = ov.working_rise(time, rise, 0.0, 0.8e-9, tau)
    print(f"start {start_rise} K: node ends at {rise[-1]:.2f} K, working {found:.2f} K, expected {expected:.2f} K")
    assert found == pytest.approx(expected, rel=0.02)
    assert abs(rise[-1] - expected) > 0.2 * expected


def test_working_rise_window_outside_the_run_fails():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(lm.MeasureError):
        ov.working_rise(time, np.zeros(11), 0.0, 2e-9, 5e-9)
    with pytest.raises(lm.MeasureError):
        ov.working_rise(time, np.zeros(11), 0.5e-9, 0.5e-9, 5e-9)


def test_thermal_time_constant_of_the_kit_network():
    unit = ov.thermal_tau(1)
    print(f"tau {unit * 1e9:.3f} ns at Nx=1, {ov.thermal_tau(4) * 1e9:.3f} ns at Nx=4")
    assert unit == pytest.approx(3.26e3 * 4 ** 0.9 * 1.6e-12 * 0.25 ** 0.95, rel=1e-9)
    assert 4.5e-9 < unit < ov.thermal_tau(4) < 5.5e-9


# Largest rise and worse margin
def thermal_raw(first, second):
    time = np.linspace(0, 1e-9, 101)
    return {"time": time, "xa.xq1.t": first(time), "xb.xq2.t": second(time)}


@pytest.mark.parametrize("order", [0, 1])
def test_largest_rise_picks_the_hotter_device(order):
    cool = lambda time: 2.0 + 0 * time
    hot = lambda time: 3.0 + 1e9 * time
    raw = thermal_raw(*((cool, hot) if order == 0 else (hot, cool)))
    nodes = [("xa.xq1", "xa.xq1.t"), ("xb.xq2", "xb.xq2.t")]
    rise, device = ov.largest_rise(raw, nodes)
    print(f"order {order}: {rise:.2f} K at {device}")
    assert rise == pytest.approx(4.0)
    assert device == ("xb.xq2" if order == 0 else "xa.xq1")


def test_largest_rise_ignores_the_start():
    spike = lambda time: np.where(time < 0.2e-9, 50.0, 1.5)
    raw = thermal_raw(spike, lambda time: 1.0 + 0 * time)
    rise, device = ov.largest_rise(raw, [("xa.xq1", "xa.xq1.t"), ("xb.xq2", "xb.xq2.t")], start=0.3e-9)
    print(f"after the start: {rise} K at {device}")
    assert rise == pytest.approx(1.5) and device == "xa.xq1"


def test_largest_rise_fails_on_missing_or_garbled_node():
    raw = thermal_raw(lambda time: 1.0 + 0 * time, lambda time: np.full_like(time, np.nan))
    with pytest.raises(lm.MeasureError):
        ov.largest_rise(raw, [("xa.xq1", "xa.xq1.t"), ("xc.xq3", "xc.xq3.t")])
    with pytest.raises(lm.MeasureError):
        ov.largest_rise(raw, [("xb.xq2", "xb.xq2.t")])
    with pytest.raises(lm.MeasureError):
        ov.largest_rise(raw, [])


@pytest.mark.parametrize("order", [0, 1])
def test_worse_margin_in_both_orders(order):
    cold = dict(label="ff_cold", margin=0.160, device="xfront.xch.xt2")
    hot = dict(label="ff_cold_105c", margin=0.095, device="xrsta.xqcasc2")
    runs = [cold, hot] if order == 0 else [hot, cold]
    worst = ov.worse_margin(runs)
    print(f"order {order}: {worst['label']} {worst['margin'] * 1000:.0f} mV")
    assert worst is hot


def test_worse_margin_keeps_a_negative_margin():
    runs = [dict(label="a", margin=0.05), dict(label="b", margin=-0.02)]
    assert ov.worse_margin(runs)["margin"] == -0.02
    with pytest.raises(lm.MeasureError):
        ov.worse_margin([])


# DAC code search
def logged_steps():
    """Offsets at the codes that the calibration visited, from a logged search that ended at code 199."""
    steps = {}
    for line in read_case("overload_code.log").splitlines():
        if line.startswith("code_step"):
            fields = line.split()
            steps[int(fields[1])] = float(fields[3])
    return steps


def test_search_replayed_on_the_logged_offsets():
    steps = logged_steps()
    table = {255: steps[255], 128: steps[128], 192: steps[64], 224: steps[32], 208: steps[16], 200: steps[8],
             196: steps[4], 198: steps[2], 199: steps[1]}
    visited = []

    def offset(code):
        visited.append(code)
        return table[code]

    code = ov.successive_approximation(offset)
    print(f"code {code}, visited {visited}")
    assert code == 199
    assert visited == [255, 128, 192, 224, 208, 200, 196, 198, 199]


@pytest.mark.parametrize("sign", [1, -1])
def test_search_finds_the_crossing_of_a_ramp(sign):
    offsets = sign * (np.arange(256) - 77.3) * 1e-3
    code = ov.successive_approximation(lambda code: offsets[code])
    print(f"sign {sign}: code {code}, offset there {offsets[code] * 1000:.2f} mV")
    assert code == 77


def test_search_follows_its_own_path_past_a_dip():
    # A dip above code 128 sends the search high, where the ramp's own crossing lies near code 40.
    offsets = (np.arange(256) - 40.5) * 1e-3
    offsets[128:136] = -0.01
    code = ov.successive_approximation(lambda code: offsets[code])
    print(f"code {code}")
    assert code == 135


def test_printed_values_of_a_stopped_run():
    lines = read_case("overload_print.log").splitlines()
    values = ov.parse_prints(lines, ("settled", "before"))
    print(values)
    assert values["settled"] == pytest.approx(1.3899285434e-01)
    assert values["before"] == pytest.approx(1.3899290078e-01)


@pytest.mark.parametrize("lines", [["settled = 1.2e-3"], ["settled = nan", "before = 1e-3"],
                                   ["settled = 1.2e-3x", "before = 1e-3"]])
def test_missing_or_garbled_prints_fail(lines):
    with pytest.raises(ov.BenchError):
        ov.parse_prints(lines, ("settled", "before"))


# ngspice answers
def test_a_stop_passes_and_failures_raise():
    ov.check_answer(["7 : condition met: stop  when time = 8e-10", "doAnalyses: pause requested",
                     "simulation interrupted"], "stop", "log")
    with pytest.raises(ov.StepError):
        ov.check_answer(["doAnalyses: TRAN:  Timestep too small; time = 1.2e-10"], "run", "log")
    with pytest.raises(ov.BenchError):
        ov.check_answer(["Error: no such vector i(vholdx)"], "probe", "log")
    with pytest.raises(ov.BenchError):
        ov.check_answer(["doAnalyses: Too many iterations without convergence"], "op", "log")
    ov.check_answer(["825: condition met: stop  when time = 8e-10",
                     "doAnalyses: Too many iterations without convergence"], "stop", "log")
    with pytest.raises(ov.StepError):
        ov.check_answer(["825: condition met: stop  when time = 8e-10",
                         "doAnalyses: TRAN:  Timestep too small; time = 1.2e-10"], "run", "log")


# CMFB settling
def test_cycle_drifts_of_a_ramp():
    time = np.linspace(0, 1.2e-9, 1201)
    slope = np.where(time < 0.8e-9, 100e6, 50e6)
    line = 1.0 + np.concatenate([[0], np.cumsum(slope[:-1] * np.diff(time))])
    drifts = ov.cycle_drifts(time, line, 1.2e-9)
    print(f"drifts over the last two cycles {drifts[0] * 1000:.2f} and {drifts[1] * 1000:.2f} mV")
    assert drifts[0] == pytest.approx(0.4e-9 * 100e6, rel=1e-3)
    assert drifts[1] == pytest.approx(0.4e-9 * 50e6, rel=1e-3)
    assert ov.cycle_drifts(time, 2 - line, 1.2e-9)[1] < 0


def test_cycle_drifts_outside_the_run_fail():
    time = np.linspace(0, 0.6e-9, 61)
    with pytest.raises(lm.MeasureError):
        ov.cycle_drifts(time, np.ones(61), 0.6e-9)
    with pytest.raises(lm.MeasureError):
        ov.cycle_drifts(time, np.ones(61), 0.9e-9, count=1)


# Held start
def test_cycle_mean_of_a_switched_current():
    edges = [0.0, 0.3e-9, 0.4e-9, 0.7e-9, 0.8e-9]
    time = np.array([0.0, 0.3e-9 - 1e-15, 0.3e-9 + 1e-15, 0.4e-9 - 1e-15, 0.4e-9 + 1e-15, 0.55e-9,
                     0.7e-9 - 1e-15, 0.7e-9 + 1e-15, 0.8e-9])
    current = np.array([40, 40, -20, -20, 40, 40, 40, -20, -20]) * 1e-6
    mean = ov.cycle_mean(time, current, edges[2], edges[4])
    print(f"mean {mean * 1e6:.3f} uA")
    assert mean == pytest.approx(0.75 * 40e-6 - 0.25 * 20e-6, rel=0.01)


def test_cycle_mean_outside_the_run_or_garbled_fails():
    time = np.linspace(0, 0.8e-9, 81)
    with pytest.raises(lm.MeasureError):
        ov.cycle_mean(time, np.ones(81), 0.6e-9, 1.0e-9)
    with pytest.raises(lm.MeasureError):
        ov.cycle_mean(time, np.ones(81), 0.4e-9, 0.4e-9)
    with pytest.raises(lm.MeasureError):
        ov.cycle_mean(time, np.full(81, np.nan), 0.0, 0.4e-9)


def test_thermal_resistance_of_parallel_devices():
    single = ov.thermal_resistance(1)
    print(f"rth {single:.0f} K/W at Nx=1, {ov.thermal_resistance(1, 4):.0f} K/W for m=4")
    assert single == pytest.approx(3.26e3 * 4 ** 0.9)
    assert ov.thermal_resistance(1, 4) == pytest.approx(single / 4)
    assert ov.thermal_resistance(4) == pytest.approx(3.26e3)


def test_current_under_either_name():
    raw = {"time": np.zeros(2), "i(vholdcmfba)": np.ones(2), "vheat3#branch": np.full(2, 2.0)}
    assert ov.current_vector(raw, "vholdcmfba")[0] == 1.0
    assert ov.current_vector(raw, "vheat3")[0] == 2.0
    with pytest.raises(lm.MeasureError):
        ov.current_vector(raw, "vheat4")


# Light shift
@pytest.mark.parametrize("settled", [6, 24])
def test_shifted_light_equals_a_pattern_built_for_the_settling(settled):
    long = ov.light_points(ov.bench_bits(ov.SETTLE_LIMIT), ov.LEAD_BITS)
    short = np.array(ov.light_points(ov.bench_bits(settled), ov.LEAD_BITS))
    first, end = ov.measured_window(settled)
    time = np.linspace(0, end, 20001) * 1e-12
    shifted = ov.shifted_light(long, time, settled * ov.CYCLE * 1e-12, (ov.SETTLE_LIMIT - settled) * ov.CYCLE)
    direct = np.interp(time * 1e12, short[:, 0], short[:, 1])
    print(f"settled at {settled} cycles: largest difference {np.max(np.abs(shifted - direct)):.2e} mW")
    assert np.max(np.abs(shifted - direct)) < 1e-9


def test_shifted_light_at_an_odd_cycle_differs():
    long = ov.light_points(ov.bench_bits(ov.SETTLE_LIMIT), ov.LEAD_BITS)
    time = np.linspace(0, 4e-9, 4001)
    shifted = ov.shifted_light(long, time, 5 * ov.CYCLE * 1e-12, (ov.SETTLE_LIMIT - 5) * ov.CYCLE)
    plain = ov.shifted_light(long, time, 4e-9, 0)
    assert np.max(np.abs(shifted - plain)) > 0.5


def test_measured_bits_follow_the_settling():
    for settled in (4, 10):
        bits = ov.bench_bits(settled)
        first, _ = ov.measured_window(settled)
        index = 4 * settled + 2 * ov.LEAD_BITS
        print(f"settled at {settled} cycles: first measured bit {index} at {first} ps")
        assert list(bits[index:index + ov.MEASURED_BITS]) == list(ov.pattern(ov.FIRST_MEASURED, ov.MEASURED_BITS))
        assert first == ov.FIRST_EDGE - ov.SKEW - 100 * ov.LEAD_BITS + 100 * index


# Hot repeat header
def test_hot_header_replaces_the_temperature(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib models mos_ff\n.option seed=1\n.temp 0\n.param vdd=1.26\n")
    hot = ov.header_at(str(header), str(tmp_path), 105)
    text = open(hot).read()
    print(text)
    assert ".temp 105" in text and ".temp 0" not in text
    assert ".param vdd=1.26" in text


# Light pattern
def test_light_starts_in_the_bit_under_way_at_time_zero():
    points = ov.light_points([1, 0, 0, 1, 1, 0, 1, 0, 0], ov.LEAD_BITS)
    print("light", points[:6])
    assert points[0] == (0.0, ov.ONE_MW)
    first_edge = ov.FIRST_EDGE - ov.SKEW - 100 * ov.LEAD_BITS
    assert points[1] == pytest.approx((first_edge + 100 - ov.LIGHT_EDGE / 2, ov.ONE_MW))
    assert points[2] == pytest.approx((first_edge + 100 + ov.LIGHT_EDGE / 2, ov.ZERO_MW))
    assert points[3][0] == pytest.approx(first_edge + 300 - ov.LIGHT_EDGE / 2)
    assert max(value for _, value in points) == pytest.approx(2 * 200e-6 / 0.5e-3)


def test_light_that_starts_after_time_zero_fails():
    with pytest.raises(ov.BenchError):
        ov.light_points([1, 0, 1], 0)


# States of the latches at time zero
def test_phases_180_and_270_are_high_at_time_zero():
    assert [ov.clock_high_at_zero(theta, 2.375) for theta in (0, 90, 180, 270)] == [False, False, True, True]


def balanced_inputs(vcc=2.375):
    return {"s0p": vcc, "s0n": vcc, "s1p": vcc, "s1n": vcc, "s3p": vcc - 0.17, "s3n": vcc - 0.17,
            "s2p": vcc - 0.35, "s2n": vcc - 0.35}


def test_only_the_holding_latches_get_a_state_from_their_inputs():
    states = ov.latch_states(balanced_inputs(), 2.375)
    assert states == pytest.approx({"l1p": 2.075, "l1n": 2.375, "l2p": 2.075, "l2n": 2.375})
    raised = balanced_inputs()
    raised["s2p"] += 1e-3
    raised["s1n"] += 1e-3
    states = ov.latch_states(raised, 2.375)
    assert states["l2p"] == pytest.approx(2.375) and states["l2n"] == pytest.approx(2.075)
    assert states["l1p"] == pytest.approx(2.075)


def test_a_holding_latch_without_a_starting_input_fails():
    inputs = balanced_inputs()
    del inputs["s2n"]
    with pytest.raises(ov.BenchError):
        ov.latch_states(inputs, 2.375)


def test_bench_deck_sets_the_holding_latches_only():
    corner = dict(name="tt", vdd=1.2, vcc=2.5)
    deck = ov.build_deck(corner, "header.spice", ["cells.spice"], 75, 2000, balanced_inputs(2.5), ["chp"], [], [])
    held = [line for line in deck.splitlines() if line.startswith(".ic v(l")]
    print(*held, sep="\n")
    assert held == [".ic v(l1n)=2.5", ".ic v(l1p)=2.2", ".ic v(l2n)=2.5", ".ic v(l2p)=2.2"]
    assert ".nodeset" not in deck


# Start points
def fake_start(monkeypatch, tmp_path, failing=None):
    sessions = []

    class FakeSession:
        def __init__(self, deck, folder, log_path):
            self.deck, self.folder, self.count, self.seconds, self.sent, self.closed = deck, folder, 0, 0.0, [], False
            sessions.append(self)

        def run(self, commands, what):
            self.sent.append(commands)
            if commands == [ov.kit.RUSAGE]:
                return [f"Total iterations = {self.count + 40}", f"Transient iterations = 40"]
            self.count += 300
            self.seconds += 1.5
            if failing and failing in commands:
                raise ov.BenchError(f"{what}: ngspice reported 'timestep too small'")
            for command in commands:
                if command.startswith("wrnodev "):
                    with open(os.path.join(self.folder, command.split()[1]), "w") as handle:
                        handle.write("".join(f".ic v(n{i}) = 1.0\n" for i in range(12)) + ".ic v(code3) = 1.2\n")
            return []

        def cpu(self):
            return self.seconds

        def close(self):
            self.closed = True

    (tmp_path / "header.spice").write_text("* empty\n")
    monkeypatch.setattr(ov, "Session", FakeSession)
    monkeypatch.setattr(ov, "joined_netlist", lambda cells, folder: "cells.spice")
    monkeypatch.setattr(ov, "find_dac_code", lambda corner, folder, header, files: (212, 0.0, {}))
    monkeypatch.setattr(ov, "device_list", lambda files, code: [("npn", "xq1", ["a", "b", "c"])])
    reported = []
    corner = dict(name="ss_hot", temp=105, vdd=1.14, vcc=2.375, header=str(tmp_path / "header.spice"))
    results = ov.start_points(str(tmp_path), corner, reported.append)
    for result in results:
        print(result)
    assert results == reported and all(session.closed for session in sessions)
    return results, sessions


def test_start_points_solve_the_dac_deck_and_the_bench_start_afresh(monkeypatch, tmp_path):
    results, sessions = fake_start(monkeypatch, tmp_path)
    assert [(r["deck"], r["code"], r["converged"]) for r in results] == [("overload_dac", 212, True),
                                                                      ("overload", 212, True)]
    assert all(r["light_ua"] == pytest.approx(200) and r["cpu_s"] == 1.5 for r in results)

    # the session's whole count on the DAC deck, the count less the transient's on the bench deck
    assert [r["iterations"] for r in results] == [340, 300]
    assert sessions[0].sent[0] == ["alter vcode dc = 212.5", "op", "wrnodev dac_start.ic"]
    assert sessions[1].sent[0] == [f"stop when time = {ov.START_PS}p", f"tran {ov.RUN_STEPS[0]}p {ov.CYCLE}p"]
    with open(sessions[1].deck) as handle:
        deck = handle.read()
    assert ".ic v(l1p)=2.075" in deck and "v(n3)=1" in deck and "v(code3)" not in deck


def test_a_failed_dac_start_fails_the_bench_start_too(monkeypatch, tmp_path):
    results, sessions = fake_start(monkeypatch, tmp_path, failing="op")
    assert [(r["deck"], r["converged"]) for r in results] == [("overload_dac", False), ("overload", False)]
    assert len(sessions) == 1
