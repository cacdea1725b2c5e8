"""Eye, noise and bit-error rate"""

import functools
import math
import os
import sys

import numpy as np
from scipy.optimize import brentq
from scipy.special import erfc, erfcx

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import lanemeasure as lm  # noqa: E402

BOLTZMANN = 1.380649e-23
RESPONSIVITY = 0.5  # A/W of the far-end photodiode
PULSE_UA = 50.0
TARGET_BER = 1e-12
UI_PS = 100.0

# drift allowance of the residual offset after trim
DRIFT_UA = 1.25


class LinkError(Exception):
    pass


def residual_offset_ua(trim_steps_ua, dac_step_ua, drift_ua=DRIFT_UA):
    """Offset left after calibration, uA: half the worst slice's trim step, half the DAC step at the
    working code and the drift allowance."""
    steps = [float(step) for step in trim_steps_ua]
    if not steps or not all(math.isfinite(step) and step > 0 for step in steps):
        raise LinkError(f"trim steps {trim_steps_ua} uA are not all positive numbers")
    if not (math.isfinite(dac_step_ua) and dac_step_ua > 0):
        raise LinkError(f"a DAC step of {dac_step_ua} uA is not a positive number")
    return 0.5 * max(steps) + 0.5 * float(dac_step_ua) + float(drift_ua)


# Optical modulation amplitude
def oma_ua(dbm):
    """Peak-to-peak photocurrent in uA of an OMA in dBm."""
    return 10 ** (dbm / 10) * 1e3 * RESPONSIVITY


def oma_dbm(current_ua):
    return 10 * np.log10(current_ua / (1e3 * RESPONSIVITY))


# Gaussian tail
def gaussian_tail(q):
    return 0.5 * erfc(np.asarray(q, dtype=float) / np.sqrt(2))


def log10_gaussian_tail(q):
    """log10 of the Gaussian tail, through the scaled erfc so that large q does not underflow."""
    q = np.asarray(q, dtype=float)
    x = q / np.sqrt(2)
    safe = np.where(x > 0, x, 0.0)
    scaled = np.log10(0.5 * erfcx(safe)) - safe ** 2 / np.log(10)
    direct = np.log10(np.maximum(gaussian_tail(q), 1e-300))
    return np.where(x > 0, scaled, direct)


# Peak-distortion eye
def worst_levels(cursors, main):
    """Worst one and worst zero level of a bit pattern against the all-zero level, and the index sets of
    the cursors that are ones in each worst pattern."""
    cursors = np.asarray(cursors, dtype=float)
    others = np.delete(np.arange(len(cursors)), main)
    negative = others[cursors[others] < 0]
    positive = others[cursors[others] > 0]
    one = cursors[main] + cursors[negative].sum()
    zero = cursors[positive].sum()
    return one, zero, np.append(negative, main), positive


def peak_distortion_eye(cursors, main):
    one, zero, _, _ = worst_levels(cursors, main)
    return one - zero


def prbs7_levels(cursors, main, slopes=None):
    """Lowest one and highest zero over one PRBS7 period against the all-zero level, with the slopes of
    those two samples. Sample m is the sum of cursor j times bit m - j."""
    cursors = np.asarray(cursors, dtype=float)
    slopes = np.zeros(len(cursors)) if slopes is None else np.asarray(slopes, dtype=float)
    bits, pattern = prbs7_patterns(len(cursors), main)
    levels = cursors @ pattern
    moves = slopes @ pattern
    ones = np.nonzero(bits == 1)[0]
    zeros = np.nonzero(bits == 0)[0]
    low = ones[np.argmin(levels[ones])]
    high = zeros[np.argmax(levels[zeros])]
    return levels[low], levels[high], moves[low], moves[high]


@functools.lru_cache(maxsize=8)
def prbs7_patterns(count, main):
    """One PRBS7 period and, for each cursor, the bit that it weighs at every sample."""
    bits = lm.prbs7(lm.PRBS7_PERIOD).astype(float)
    pattern = np.array([np.roll(bits, j) for j in np.arange(count) - main])
    return bits, pattern


def prbs7_eye(cursors, main):
    one, zero, _, _ = prbs7_levels(cursors, main)
    return one - zero


# Window noise
def window_transfer(frequency, window_s, capacitance):
    """|H(f)|^2 of a current integrated over the window onto capacitance, in (V/A)^2 / Hz scaling."""
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    h = (1 - np.exp(-1j * omega * window_s)) / (1j * omega * capacitance)
    return np.abs(h) ** 2


def window_noise(frequency, current_density, window_s, capacitance, points_per_decade=2000):
    """rms voltage at the end of the window from a current noise density (A/rtHz) at the node, the density
    interpolated in log-log onto a grid fine enough for the nulls of |H|^2."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(current_density, dtype=float)
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0) or np.any(density <= 0):
        raise LinkError("noise spectrum is not a rising frequency list with positive densities")
    decades = np.log10(frequency[-1] / frequency[0])
    fine = np.logspace(np.log10(frequency[0]), np.log10(frequency[-1]), int(decades * points_per_decade) + 1)
    power = 10 ** np.interp(np.log10(fine), np.log10(frequency), 2 * np.log10(density))
    return float(np.sqrt(np.trapezoid(power * window_transfer(fine, window_s, capacitance), fine)))


def reset_noise(capacitance, temperature_c):
    """Differential kT/C left on the two nodes of a slice when its reset opens."""
    return float(np.sqrt(2 * BOLTZMANN * (temperature_c + 273.15) / capacitance))


# Bit-error rate
class LinkBudget:
    """BER of the four slices against the skew from a PulseResponse scaled to an OMA, with a fixed rms noise
    at the slice, random jitter on both window edges and a fixed offset against the worst PRBS7 eye."""

    def __init__(self, response, noise_v, offset_ua, jitter_ps, skews):
        self.response = response
        self.noise_v = float(noise_v)
        self.offset_ua = float(offset_ua)
        self.jitter_ps = float(jitter_ps)
        self.main = response.main_index()
        self.gain = {k: self.dc_gain(k, skews) for k in response.slices}
        self.unit_levels = {}

    def dc_gain(self, k, skews):
        """V/uA of a steady input: the sum of all cursors of a 50 uA pulse, averaged over the skews."""
        return float(np.mean([self.response.cursor_values(k, s).sum() for s in skews]) / PULSE_UA)

    def slice_levels(self, k, skew, current_ua):
        scale = current_ua / PULSE_UA
        if scale <= 0:
            raise LinkError(f"no eye at {current_ua:g} uApp")

        # The worst levels scale with the current, so each skew's are found once for the 50 uA pulse.
        key = (k, float(skew))
        if key not in self.unit_levels:
            cursors = self.response.cursor_values(k, skew)
            slopes = self.response.cursor_values(k, skew, derivative=1)
            # Jitter moves both window edges together, which moves the sample by (i(t_close) - i(t_open)) x dt / C,
            # the slope of the worst pattern's sample against the skew.
            self.unit_levels[key] = np.array(prbs7_levels(cursors, self.main, slopes))
        return tuple(scale * self.unit_levels[key])

    def slice_ber(self, k, skew, current_ua, log=False):
        one, zero, slope_one, slope_zero = self.slice_levels(k, skew, current_ua)
        centre = 0.5 * (one + zero)
        offset = self.offset_ua * abs(self.gain[k])
        sigma_one = np.hypot(self.noise_v, self.jitter_ps * slope_one)
        sigma_zero = np.hypot(self.noise_v, self.jitter_ps * slope_zero)
        rates = []
        for sign in (1, -1):
            q_one = (one - centre - sign * offset) / sigma_one
            q_zero = (centre + sign * offset - zero) / sigma_zero
            if log:
                rates.append(np.logaddexp(log_tail_e(q_one), log_tail_e(q_zero)) - np.log(2))
            else:
                rates.append(0.5 * gaussian_tail(q_one) + 0.5 * gaussian_tail(q_zero))
        return max(rates)

    def ber(self, skew, current_ua):
        """Mean BER of the four slices, each carrying a quarter of the bits."""
        return float(np.mean([self.slice_ber(k, skew, current_ua) for k in self.response.slices]))

    def log10_ber(self, skew, current_ua):
        logs = [self.slice_ber(k, skew, current_ua, log=True) for k in self.response.slices]
        return float((np.logaddexp.reduce(logs) - np.log(len(logs))) / np.log(10))

    def eye(self, skew, current_ua=PULSE_UA):
        """Worst slice's noiseless PRBS7 eye in volts."""
        eyes = []
        for k in self.response.slices:
            one, zero, _, _ = self.slice_levels(k, skew, current_ua)
            eyes.append(one - zero)
        return float(min(eyes))

    def bathtub(self, skews, current_ua):
        return np.array([self.log10_ber(s, current_ua) for s in skews])

    def best_skew(self, skews, current_ua):
        curve = self.bathtub(skews, current_ua)
        return float(skews[int(np.argmin(curve))]), curve

    def margin_ui(self, skews, current_ua, target=TARGET_BER):
        """Width in UI of the skew range around the best skew where BER is at most target, its edges
        interpolated on log10 BER. Zero when even the best skew misses."""
        skews = np.asarray(skews, dtype=float)
        curve = self.bathtub(skews, current_ua)
        limit = np.log10(target)
        best = int(np.argmin(curve))
        if curve[best] > limit:
            return 0.0, curve
        left = best
        while left > 0 and curve[left - 1] <= limit:
            left -= 1
        right = best
        while right < len(skews) - 1 and curve[right + 1] <= limit:
            right += 1
        if left == 0 or right == len(skews) - 1:
            raise LinkError("the BER stays below the target to the end of the skew range")
        low = np.interp(limit, [curve[left], curve[left - 1]], [skews[left], skews[left - 1]])
        high = np.interp(limit, [curve[right], curve[right + 1]], [skews[right], skews[right + 1]])
        return float((high - low) / UI_PS), curve

    def sensitivity_dbm(self, skews, target=TARGET_BER, low_ua=1.0, high_ua=2000.0):
        """OMA at which the best skew's BER reaches target."""
        limit = np.log10(target)

        def excess(log_current):
            return min(self.bathtub(skews, 10 ** log_current)) - limit

        if excess(np.log10(high_ua)) > 0:
            raise LinkError(f"BER stays above {target:g} up to {high_ua:g} uApp")
        if excess(np.log10(low_ua)) < 0:
            raise LinkError(f"BER is below {target:g} already at {low_ua:g} uApp")
        root = brentq(excess, np.log10(low_ua), np.log10(high_ua), xtol=1e-4)
        return float(oma_dbm(10 ** root))


def log_tail_e(q):
    """Natural log of the Gaussian tail of one q, as log10_gaussian_tail without its array handling."""
    x = float(q) / math.sqrt(2)
    if x > 0:
        return math.log(0.5 * float(erfcx(x))) - x * x
    return math.log(max(0.5 * math.erfc(x), 1e-300))
