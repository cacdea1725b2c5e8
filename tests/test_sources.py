"""Breakpoint-free bench sources"""

import re

import numpy as np
import pytest

from model import sources


def pulse_value(v1, v2, delay, rise, fall, width, period, t):
    """SPICE PULSE waveform, for comparison"""
    if t < delay:
        return v1
    x = (t - delay) % period
    if x < rise:
        return v1 + (v2 - v1) * x / rise
    if x < rise + width:
        return v2
    if x < rise + width + fall:
        return v2 + (v1 - v2) * (x - rise - width) / fall
    return v1


def parse_source(lines):
    text = " ".join(line.lstrip("+ ") for line in lines)
    numbers = [float(value) for value in re.search(r"pwl\(time,(.*)\)", text).group(1).split(",")]
    return np.array(numbers[0::2]) * 1e12, np.array(numbers[1::2])


@pytest.mark.parametrize("period, rise, start, delay", [
    (400, 450, 1.8, 29.1665),     # low at time zero, first rise 29 ps in
    (400, 650, 2.6, 29.1665),     # high at time zero, first fall 29 ps in
    (800, 1230, 2.6, 9.1665),
    (400, 410, 2.6, 189.1665),    # an edge within half a ramp of zero counts as done
])
def test_clock_matches_pulse(period, rise, start, delay):
    edge = 41.667
    other = 4.4 - start
    points = sources.clock_points(period, rise, edge, 1.8, 2.6, 5000)
    times, values = zip(*points)
    for t in np.arange(0, 5000, 0.7):
        expected = pulse_value(start, other, delay, edge, edge, period / 2 - edge, period, t)
        assert abs(np.interp(t, times, values) - expected) < 1e-3


def test_clock_sides_are_complementary():
    lines = sources.clock_pair("p0", "p0", 400, 450, 41.667, 1.8, 2.6, 2000)
    plus = parse_source(lines[:lines.index("rp0p p0p_src p0p 50")])
    minus = parse_source(lines[lines.index("rp0p p0p_src p0p 50") + 1:-1])
    assert np.allclose(plus[0], minus[0])
    assert np.allclose(plus[1] + minus[1], 4.4)
    assert lines[-1] == "rp0n p0n_src p0n 50"


def test_source_keeps_every_point_in_seconds():
    points = [(0.0, 0.15), (375.0, 0.15), (395.0, 0.1), (975.0, 0.1), (995.0, 0.2)]
    lines = sources.light_lines(points)
    assert lines[0] == "blight light 0 v=pwl(time,"
    times, values = parse_source(lines)
    assert np.allclose(times[:-1], [t for t, _ in points])
    assert np.allclose(values[:-1], [v for _, v in points])
    assert times[-1] >= 1e6 and values[-1] == values[-2]


@pytest.mark.parametrize("points", [[(0.0, 1.0)], [(0.0, 1.0), (10.0, 2.0), (10.0, 3.0)], [(5.0, 1.0), (2.0, 1.0)]])
def test_bad_points_are_refused(points):
    with pytest.raises(ValueError):
        sources.source_lines("x", "a", "0", points)
