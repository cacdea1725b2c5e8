"""Word-level lane model"""

import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model.stream import DEFAULTS, Lane, pack_words, prbs7_period  # noqa: E402

WORDS = 400
ZERO_TRIMS = [(0, 0)] * 4


def slice_density(words, k):
    """Ones density of slice k's bits (b mod 4 = k) over all words."""
    bits = ((words[:, None] >> np.arange(32, dtype=np.uint32)) & 1).astype(int)
    return bits[:, k::4].mean()


def dark_lane(**params):
    return Lane({"iavg_ua": 0.0, "oma_uapp": 0.0, "slice_offset_ua": [0.0] * 4,
                 "sense_offset_ua": 0.0, **params})


# Stream and word order
def test_prbs7_period():
    bits = prbs7_period()
    print("ones in a period", int(bits.sum()))
    assert int(bits.sum()) == 64
    n = np.arange(7, 127)
    assert np.array_equal(bits[n], bits[n - 6] ^ bits[n - 7])


def test_words_hold_the_stream_oldest_bit_first():
    decisions = np.zeros(64, dtype=np.uint8)
    decisions[[0, 5, 33]] = 1
    words = pack_words(decisions)
    print("words", [hex(w) for w in words])
    assert list(words) == [0x21, 0x2]


def test_clean_lane_sends_prbs7_in_order():
    lane = Lane({"noise_ua_rms": 0.0, "slice_offset_ua": [0.0] * 4, "iavg_ua": 75.0, "oma_uapp": 50.0})
    words, _ = lane.run(8, 75, ZERO_TRIMS, (0, 0))
    bits = ((words[:, None] >> np.arange(32, dtype=np.uint32)) & 1).reshape(-1).astype(np.int8)
    print("first bits", "".join(str(b) for b in bits[:16]))
    assert np.array_equal(bits, np.tile(prbs7_period(), 3)[:256])


def test_offset_moves_only_its_own_slice():
    lane = dark_lane(noise_ua_rms=0.0, slice_offset_ua=[-1.0, 2.0, -1.0, -1.0])
    words, _ = lane.run(4, 0, ZERO_TRIMS, (0, 0))
    print("word", hex(int(words[0])))
    assert all(int(w) == 0x22222222 for w in words)


# Trims
def test_offset_and_trim_cancel_to_half():
    lane = dark_lane(slice_offset_ua=[5.0, 0.0, 0.0, 0.0])
    levels = {}
    for magnitude in (5, 10, 20):
        words, _ = lane.run(WORDS, 0, [(1, magnitude)] + ZERO_TRIMS[1:], (0, 0))
        levels[magnitude] = slice_density(words, 0)
    print("slice 0 density against trim", levels)
    assert 0.45 < levels[10] < 0.55
    assert levels[5] > 0.95 and levels[20] < 0.05


def test_trim_sign_low_raises_a_slice():
    lane = dark_lane(slice_offset_ua=[-5.0, 0.0, 0.0, 0.0])
    words, _ = lane.run(WORDS, 0, [(0, 10)] + ZERO_TRIMS[1:], (0, 0))
    wrong, _ = lane.run(WORDS, 0, [(1, 10)] + ZERO_TRIMS[1:], (0, 0))
    print("densities", slice_density(words, 0), slice_density(wrong, 0))
    assert 0.45 < slice_density(words, 0) < 0.55
    assert slice_density(wrong, 0) == 0.0


def test_sense_trim_sign_high_raises_the_sense():
    lane = dark_lane(sense_offset_ua=-2.54, sense_noise_ua_rms=0.05)
    _, sense = lane.run(WORDS, 0, ZERO_TRIMS, (1, 10))
    _, half = lane.run(WORDS, 0, ZERO_TRIMS, (1, 5))
    _, wrong = lane.run(WORDS, 0, ZERO_TRIMS, (0, 10))
    print("sense densities", sense.mean(), half.mean(), wrong.mean())
    assert 0.3 < sense.mean() < 0.7
    assert half.mean() == 0.0 and wrong.mean() == 0.0


def test_gain_scales_the_signal_but_not_the_offset():
    levels = []
    for gain in (1.0, 2.0):
        lane = dark_lane(iavg_ua=40.0, noise_ua_rms=0.0, slice_offset_ua=[0.0, -1.5, 0.0, 0.0],
                         slice_gain=[1.0, gain, 1.0, 1.0])
        words, _ = lane.run(8, 39, ZERO_TRIMS, (0, 0))
        levels.append(slice_density(words, 1))
    print("slice 1 density at gains 1 and 2", levels)
    assert levels == [0.0, 1.0]


# DAC
@pytest.mark.parametrize("dac, low, high", [(40, 0.45, 0.55), (20, 0.99, 1.0), (80, 0.0, 0.01)])
def test_dac_subtracts_one_ua_a_code(dac, low, high):
    lane = dark_lane(iavg_ua=40.0, oma_uapp=0.0)
    words, sense = lane.run(WORDS, dac, ZERO_TRIMS, (0, 0))
    density = np.mean([slice_density(words, k) for k in range(4)])
    print(f"DAC {dac}: slice density {density:.3f}, sense density {sense[20:].mean():.3f}")
    assert low <= density <= high
    assert low - 0.1 <= sense[20:].mean() <= high + 0.1


def test_sense_low_pass_follows_a_step():
    lane = dark_lane(iavg_ua=0.0, sense_noise_ua_rms=0.0)
    lane.run(8, 0, ZERO_TRIMS, (0, 0))
    lane.light(10.0, 0.0)
    lane.run(1, 0, ZERO_TRIMS, (0, 0))
    expected = 10.0 * (1 - np.exp(-3.2 / DEFAULTS["sense_tau_ns"]))
    print(f"low-pass after one word {lane.lowpass:.3f} uA, expected {expected:.3f}")
    assert lane.lowpass == pytest.approx(expected, rel=1e-6)


# Parameters and seeds
def test_unknown_parameter_is_refused():
    with pytest.raises(ValueError, match="iavg"):
        Lane({"iavg": 75.0})


def test_offsets_repeat_with_their_seed():
    first, again, other = Lane({"offset_seed": 4}), Lane({"offset_seed": 4}), Lane({"offset_seed": 5})
    print("offsets", first.slice_offset_ua, other.slice_offset_ua)
    assert np.array_equal(first.slice_offset_ua, again.slice_offset_ua)
    assert first.sense_offset_ua == again.sense_offset_ua
    assert not np.array_equal(first.slice_offset_ua, other.slice_offset_ua)
