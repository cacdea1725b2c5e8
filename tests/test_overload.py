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


# DAC code search output
def test_code_from_the_search_output():
    code, residual = ov.parse_code(read_case("overload_code.log"), 1.2)
    print(f"code {code}, residual {residual * 1000:.2f} mV")
    assert code == 199
    assert residual == pytest.approx(0.00239838)


@pytest.mark.parametrize("case", ["overload_code_garbled.log", "overload_code_short.log"])
def test_garbled_or_short_search_output_fails(case):
    with pytest.raises(ov.BenchError):
        ov.parse_code(read_case(case), 1.2)


# CMFB warm-up
def test_last_cycle_drift_of_a_ramp():
    time = np.linspace(0, 0.8e-9, 801)
    line = 1.0 + 50.0 * time * 1e9 * np.where(time < 0.4e-9, 2.0, 1.0) * 1e-3
    drift = ov.last_cycle_drift(time, line)
    print(f"drift over the last cycle {drift * 1000:.2f} mV")
    assert drift == pytest.approx(0.4 * 0.050, rel=1e-6)
    assert ov.last_cycle_drift(time, line[::-1]) < 0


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
