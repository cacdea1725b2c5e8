"""Word-level lane model"""

import numpy as np
from scipy.signal import lfilter

BITS_PER_WORD = 32
SLICES = 4
BIT_NS = 0.1
DAC_CODES = 256
TRIM_BITS = 6

# Typical-corner figures; the offset spreads and the dc_sense noise are assumed until the offset
# bench measures them. The DAC is given as the current of every code (dac_ua), as code 0 and its bit
# weights (dac_zero_ua, dac_bits_ua) or as an exact step (dac_lsb_ua), and each slice's trim as its
# measured transfer (slice_trims) or as an exact step (trim_lsb_ua).
DEFAULTS = {
    "iavg_ua": 75.0,
    "oma_uapp": 50.0,
    "noise_ua_rms": 0.8,
    "slice_gain": [1.0, 1.0, 1.0, 1.0],
    "slice_offset_ua": None,
    "slice_offset_sigma_ua": 5.0,
    "trim_lsb_ua": 0.5,
    "slice_trims": None,
    "dac_lsb_ua": 1.0,
    "dac_ua": None,
    "dac_zero_ua": None,
    "dac_bits_ua": None,
    "sense_offset_ua": None,
    "sense_offset_sigma_ua": 3.0,
    "sense_trim_lsb_ua": 0.254,
    "sense_noise_ua_rms": 0.1,
    "sense_tau_ns": 20.0,
    "offset_seed": 1,
    "noise_seed": 2,
}


def prbs7_period():
    """One period of PRBS7, b[n] = b[n-6] xor b[n-7], from the all-ones state."""
    state = 0x7F
    bits = np.zeros(127, dtype=np.int8)
    for n in range(127):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits[n] = new
    return bits


def trim_current_ua(sign, magnitude, lsb_ua, sign_lowers):
    """Input-referred trim current, positive where it raises the ones density."""
    current = lsb_ua * int(magnitude)
    return -current if int(sign) == int(sign_lowers) else current


def finite_values(values, count, what):
    try:
        array = np.array(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{what} is not a list of numbers")
    if array.shape != (count,) or not np.all(np.isfinite(array)):
        raise ValueError(f"{what} needs {count} finite numbers")
    return array


def dac_transfer(params):
    """Current of every DAC code, uA, from whichever form the parameters give."""
    listed, zero, bits = params.get("dac_ua"), params.get("dac_zero_ua"), params.get("dac_bits_ua")
    if listed is not None and (zero is not None or bits is not None):
        raise ValueError("give the DAC as dac_ua or as dac_zero_ua and dac_bits_ua, not both")
    if listed is not None:
        currents = finite_values(listed, DAC_CODES, "dac_ua")
    elif bits is not None:
        weights = finite_values(bits, 8, "dac_bits_ua")
        base = 0.0 if zero is None else float(zero)
        codes = np.arange(DAC_CODES)
        currents = base + ((codes[:, None] >> np.arange(8)) & 1) @ weights
    elif zero is not None:
        raise ValueError("dac_zero_ua needs dac_bits_ua")
    else:
        step = float(params["dac_lsb_ua"])
        if not np.isfinite(step) or step <= 0:
            raise ValueError(f"dac_lsb_ua must be a positive number, not {step}")
        currents = step * np.arange(DAC_CODES, dtype=float)
    if currents[-1] <= currents[0]:
        raise ValueError("the DAC current does not rise from code 0 to code 255")
    return currents


def exact_trim(lsb_ua):
    """Trim transfer of an exact step, sign 1 lowering the ones density."""
    weights = [lsb_ua * (1 << bit) for bit in range(TRIM_BITS)]
    return {"zero": [0.0, 0.0], "bits": [weights, [-w for w in weights]]}


def check_trim(trim, what):
    """A trim transfer as {"zero": [sign 0, sign 1], "bits": [[6 weights], [6 weights]]}, uA."""
    try:
        zero = finite_values(trim["zero"], 2, f"{what} zero")
        bits = [finite_values(row, TRIM_BITS, f"{what} bits") for row in trim["bits"]]
    except (KeyError, TypeError):
        raise ValueError(f"{what} needs zero and bits")
    if len(bits) != 2:
        raise ValueError(f"{what} needs bit weights for both signs")
    if not (bits[0].sum() > 0 > bits[1].sum()):
        raise ValueError(f"{what}: sign 0 must raise and sign 1 lower the ones density")
    return {"zero": zero, "bits": bits}


def trim_value_ua(trim, sign, magnitude):
    """Input-referred trim at a code, positive where it raises the ones density."""
    sign, magnitude = int(sign), int(magnitude)
    weights = trim["bits"][sign]
    return float(trim["zero"][sign] + sum(weights[bit] for bit in range(TRIM_BITS) if magnitude >> bit & 1))


def trim_step_ua(trim):
    """Mean step over both signs, uA a code."""
    spans = [abs(float(np.sum(row))) for row in trim["bits"]]
    return sum(spans) / (2 * ((1 << TRIM_BITS) - 1))


def pack_words(decisions):
    """Decisions in stream order to 32-bit words, bit 0 the oldest."""
    rows = np.asarray(decisions, dtype=np.uint8).reshape(-1, BITS_PER_WORD)
    weights = np.left_shift(np.uint64(1), np.arange(BITS_PER_WORD, dtype=np.uint64))
    return (rows.astype(np.uint64) * weights).sum(axis=1).astype(np.uint32)


class Lane:
    """PRBS7 photocurrent through four offset slices and the dc_sense comparator."""

    def __init__(self, params=None):
        params = dict(params or {})
        unknown = sorted(set(params) - set(DEFAULTS))
        if unknown:
            raise ValueError(f"unknown model parameters: {', '.join(unknown)}")
        self.p = {**DEFAULTS, **params}

        # Draw the offsets that were not given
        draw = np.random.default_rng(self.p["offset_seed"])
        slice_draw = draw.normal(0.0, self.p["slice_offset_sigma_ua"], SLICES)
        sense_draw = draw.normal(0.0, self.p["sense_offset_sigma_ua"])
        given = self.p["slice_offset_ua"]
        self.slice_offset_ua = np.array(slice_draw if given is None else given, dtype=float)
        given = self.p["sense_offset_ua"]
        self.sense_offset_ua = float(sense_draw if given is None else given)
        self.slice_gain = np.array(self.p["slice_gain"], dtype=float)
        if self.slice_offset_ua.shape != (SLICES,) or self.slice_gain.shape != (SLICES,):
            raise ValueError("slice_offset_ua and slice_gain need four values")

        # DAC and trim transfers
        self.dac_ua = dac_transfer(self.p)
        trims = self.p["slice_trims"]
        if trims is None:
            self.slice_trims = [check_trim(exact_trim(float(self.p["trim_lsb_ua"])), "trim")] * SLICES
        else:
            if len(trims) != SLICES:
                raise ValueError("slice_trims needs four transfers")
            self.slice_trims = [check_trim(trim, f"slice {k} trim") for k, trim in enumerate(trims)]
        step = float(self.p["sense_trim_lsb_ua"])
        if not np.isfinite(step) or step <= 0:
            raise ValueError(f"sense_trim_lsb_ua must be a positive number, not {step}")

        self.noise = np.random.default_rng(self.p["noise_seed"])
        self.pattern = prbs7_period()
        self.phase = 0
        self.lowpass = 0.0
        self.light(self.p["iavg_ua"], self.p["oma_uapp"])

    def dac_current_ua(self, code):
        return float(self.dac_ua[int(code)])

    def nearest_code(self, current_ua):
        """Code whose DAC current is nearest the current given, the lower of two equally near."""
        return int(np.argmin(np.abs(self.dac_ua - float(current_ua))))

    def slice_trim_ua(self, k, sign, magnitude):
        return trim_value_ua(self.slice_trims[k], sign, magnitude)

    def slice_trim_step_ua(self, k):
        return trim_step_ua(self.slice_trims[k])

    def sense_trim_ua(self, sign, magnitude):
        return trim_current_ua(sign, magnitude, self.p["sense_trim_lsb_ua"], 0)

    def sense_spread_ua(self, periods=127):
        """Rms spread of the dc_sense input about its mean at the word ends: the pattern's ripple through
        the low-pass and the comparator's noise. 127 words hold every phase of the pattern against
        the word, and a first run of as many words lets the filter settle."""
        count = 2 * periods * BITS_PER_WORD
        bits = self.pattern[np.arange(count) % len(self.pattern)]
        current = self.photocurrent_ua(bits)
        alpha = 1.0 - np.exp(-BIT_NS / self.p["sense_tau_ns"])
        filtered = lfilter([alpha], [1.0, alpha - 1.0], current - current.mean())
        sampled = filtered[BITS_PER_WORD - 1::BITS_PER_WORD][periods:]
        return float(np.sqrt(np.var(sampled) + self.p["sense_noise_ua_rms"] ** 2))

    def light(self, iavg_ua, oma_uapp):
        """Sets the average photocurrent and its modulation."""
        self.iavg_ua = float(iavg_ua)
        self.oma_uapp = float(oma_uapp)

    def photocurrent_ua(self, bits):
        """One and zero levels about the average, never below dark."""
        return np.maximum(self.iavg_ua + self.oma_uapp * (bits - 0.5), 0.0)

    def run(self, words, dac, trims, sense):
        """Words and dc_sense bits of the next W cycles at the given codes.

        dac is the DAC code, trims four (sign, magnitude) pairs, sense the dc_sense (sign, magnitude).
        """
        count = words * BITS_PER_WORD
        index = (self.phase + np.arange(count)) % len(self.pattern)
        self.phase = (self.phase + count) % len(self.pattern)
        bits = self.pattern[index]
        slice_of_bit = np.arange(count) % SLICES

        # Input current less the DAC sink
        net_ua = self.photocurrent_ua(bits) - self.dac_current_ua(dac)

        # Slice decisions, offsets and trims input-referred
        trim_ua = np.array([self.slice_trim_ua(k, s, m) for k, (s, m) in enumerate(trims)])
        slice_ua = (self.slice_gain[slice_of_bit] * net_ua
                    + self.slice_offset_ua[slice_of_bit]
                    + trim_ua[slice_of_bit]
                    + self.noise.normal(0.0, self.p["noise_ua_rms"], count))
        decisions = (slice_ua > 0).astype(np.uint8)

        # dc_sense low-pass of the net current, sampled at the end of every word
        alpha = 1.0 - np.exp(-BIT_NS / self.p["sense_tau_ns"])
        filtered, state = lfilter([alpha], [1.0, alpha - 1.0], net_ua, zi=[(1.0 - alpha) * self.lowpass])
        self.lowpass = float(filtered[-1])
        sampled = filtered[BITS_PER_WORD - 1::BITS_PER_WORD]
        sense_ua = (sampled + self.sense_offset_ua
                    + self.sense_trim_ua(*sense)
                    + self.noise.normal(0.0, self.p["sense_noise_ua_rms"], words))
        sense_bits = (sense_ua > 0).astype(np.uint8)

        return pack_words(decisions), sense_bits
