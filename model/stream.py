"""Word-level lane model"""

import numpy as np
from scipy.signal import lfilter

BITS_PER_WORD = 32
SLICES = 4
BIT_NS = 0.1

# Typical-corner figures; the offset spreads and the dc_sense noise are assumed until the offset
# bench measures them
DEFAULTS = {
    "iavg_ua": 75.0,
    "oma_uapp": 50.0,
    "noise_ua_rms": 0.8,
    "slice_gain": [1.0, 1.0, 1.0, 1.0],
    "slice_offset_ua": None,
    "slice_offset_sigma_ua": 5.0,
    "trim_lsb_ua": 0.5,
    "dac_lsb_ua": 1.0,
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

        self.noise = np.random.default_rng(self.p["noise_seed"])
        self.pattern = prbs7_period()
        self.phase = 0
        self.lowpass = 0.0
        self.light(self.p["iavg_ua"], self.p["oma_uapp"])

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
        net_ua = self.photocurrent_ua(bits) - self.p["dac_lsb_ua"] * int(dac)

        # Slice decisions, offsets and trims input-referred
        trim_ua = np.array([trim_current_ua(s, m, self.p["trim_lsb_ua"], 1) for s, m in trims])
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
                    + trim_current_ua(sense[0], sense[1], self.p["sense_trim_lsb_ua"], 0)
                    + self.noise.normal(0.0, self.p["sense_noise_ua_rms"], words))
        sense_bits = (sense_ua > 0).astype(np.uint8)

        return pack_words(decisions), sense_bits
