"""Pulse response and cursors"""

import os
import sys

import numpy as np
from scipy.interpolate import CubicSpline

from model import decks

sys.path.insert(0, os.path.join(decks.ROOT, "benches"))
import lanemeasure as lm  # noqa: E402

PS = 1e-12

# A baseline that moves more than this fraction of the main cursor during the run is not trusted.
DRIFT_LIMIT = 0.02


class PulseError(Exception):
    pass


def window_ends(raw, bits):
    """Differential voltage of every slice at the end of each window: {k: (bits, volts)}, bit n closing
    on the fall of slice k's steer difference after the pin edge at FIRST_EDGE + 100 (n + 1)."""
    try:
        time = lm.vector(raw, "time")
        result = {}
        for k in range(4):
            plus, minus = decks.STEER[k]
            steer = lm.vector(raw, f"xcore.{plus}") - lm.vector(raw, f"xcore.{minus}")
            difference = lm.vector(raw, f"xcore.s{k}p") - lm.vector(raw, f"xcore.s{k}n")
            numbers = np.arange(k, bits, 4)
            pins = (decks.FIRST_EDGE + decks.UI_PS * (numbers + 1)) * PS
            ends, (values,) = lm.window_samples(time, steer, [difference], pins)
            if len(ends) < len(numbers):
                raise PulseError(f"slice {k}: {len(ends)} of {len(numbers)} windows found")
            result[k] = (numbers, np.asarray(values))
    except lm.MeasureError as problem:
        raise PulseError(str(problem))
    return result


def baselines(samples, pulses, first=decks.FIRST_PULSE_BIT - decks.BASELINE_BITS):
    """No-pulse level of each slice, interpolated in the bit number through its quiet windows: those
    before the first pulse's precursors, between the pulses and after the last pulse's postcursors.
    Returns a function level(k, bit) and each slice's drift from the first to the last stretch."""
    starts = sorted(bit for bit, _ in pulses)
    busy_low = np.array(starts) - decks.PRECURSORS
    busy_high = np.array(starts) + decks.POSTCURSORS
    anchors, drifts = [], []
    for k in range(4):
        numbers, values = samples[k]
        busy = np.any((numbers[:, None] >= busy_low) & (numbers[:, None] <= busy_high), axis=1)
        quiet = (numbers >= first) & ~busy
        early = quiet & (numbers < starts[0])
        late = quiet & (numbers > starts[-1])
        if np.count_nonzero(early) < 2 or np.count_nonzero(late) < 2:
            raise PulseError(f"slice {k}: too few no-pulse windows for a baseline")
        anchors.append((numbers[quiet], values[quiet]))
        drifts.append(values[late].mean() - values[early].mean())

    def level(k, bit):
        return np.interp(bit, *anchors[k])

    return level, np.array(drifts)


def response_points(samples, pulses, levels):
    """Points of each slice's pulse response g_k(delta): delta = window end less pulse edge in ps on the
    bench grid, 100 (j + 1) + skew for cursor j, value = window voltage less the slice's baseline level(k, bit)."""
    points = {k: {} for k in range(4)}
    for bit, skew in pulses:
        for k in range(4):
            numbers, values = samples[k]
            for j in range(-decks.PRECURSORS, decks.POSTCURSORS + 1):
                match = np.nonzero(numbers == bit + j)[0]
                if len(match) == 0:
                    continue
                delta = round(decks.UI_PS * (j + 1) + skew, 3)
                points[k].setdefault(delta, []).append(values[match[0]] - levels(k, bit + j))
    result = {}
    for k in range(4):
        deltas = np.array(sorted(points[k]))
        if len(deltas) < 4:
            raise PulseError(f"slice {k}: too few pulse-response points")
        result[k] = (deltas, np.array([np.mean(points[k][d]) for d in deltas]))
    return result


class PulseResponse:
    """Each slice's sampled pulse response g_k(delta), interpolated by a cubic spline and zero outside
    the measured span. Cursor j of slice k at skew s is g_k(100 (j + 1) + s). Amplitudes in volts for
    a 50 uA pulse."""

    def __init__(self, points, cursors=range(-decks.PRECURSORS, decks.POSTCURSORS + 1)):
        self.points = points
        self.cursors = np.array(list(cursors))
        self.splines = {}
        for k, (deltas, values) in points.items():
            if len(deltas) >= 4:
                self.splines[k] = CubicSpline(deltas, values)
            else:
                raise PulseError(f"slice {k}: too few points for a spline")
        self.span = {k: (points[k][0][0], points[k][0][-1]) for k in points}

    @property
    def slices(self):
        return sorted(self.splines)

    def deltas(self, skew):
        return decks.UI_PS * (self.cursors + 1) + skew

    def cursor_values(self, k, skew, derivative=0):
        """Cursors h_j (or their slopes against skew, V/ps) of slice k at one skew."""
        deltas = self.deltas(skew)
        low, high = self.span[k]
        inside = (deltas >= low) & (deltas <= high)
        values = np.zeros(len(deltas))
        values[inside] = self.splines[k](deltas[inside], derivative)
        return values

    def main_index(self):
        return int(np.nonzero(self.cursors == 0)[0][0])


def fixed_cursors(samples, pulses, levels):
    """Cursors of each slice measured at one skew only: {k: array over j}."""
    skews = {skew for _, skew in pulses}
    if len(skews) != 1:
        raise PulseError("fixed cursors need pulses at one skew")
    points = response_points(samples, pulses, levels)
    skew = skews.pop()
    cursors = np.arange(-decks.PRECURSORS, decks.POSTCURSORS + 1)
    result = {}
    for k in range(4):
        deltas, values = points[k]
        row = []
        for j in cursors:
            match = np.nonzero(np.isclose(deltas, round(decks.UI_PS * (j + 1) + skew, 3)))[0]
            if len(match) == 0:
                raise PulseError(f"slice {k}: cursor {j} was not measured")
            row.append(values[match[0]])
        result[k] = np.array(row)
    return cursors, result
