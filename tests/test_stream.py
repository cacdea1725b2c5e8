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


# DAC and trim transfers
def test_dac_forms_agree():
    bits = [0.93 * (1 << b) for b in range(8)]
    listed = Lane({"dac_ua": [0.2 + 0.93 * code for code in range(256)]})
    weighted = Lane({"dac_zero_ua": 0.2, "dac_bits_ua": bits})
    exact = Lane({"dac_lsb_ua": 0.93})
    for code in (0, 1, 75, 128, 255):
        assert weighted.dac_current_ua(code) == pytest.approx(0.2 + 0.93 * code)
        assert listed.dac_current_ua(code) == pytest.approx(0.2 + 0.93 * code)
        assert exact.dac_current_ua(code) == pytest.approx(0.93 * code)
    assert Lane().dac_current_ua(75) == pytest.approx(75.0)


def test_dac_carry_error_follows_the_bits():
    bits = [1.05 * (1 << b) for b in range(7)] + [1.05 * 127 - 1.0]
    lane = Lane({"dac_zero_ua": 0.0, "dac_bits_ua": bits})
    assert lane.dac_current_ua(128) - lane.dac_current_ua(127) == pytest.approx(-1.0)
    assert lane.dac_current_ua(129) - lane.dac_current_ua(128) == pytest.approx(1.05)


def test_nearest_code_inverts_the_transfer():
    lane = Lane({"dac_lsb_ua": 0.93})
    assert lane.nearest_code(75.2) == 81
    assert lane.nearest_code(74.8) == 80
    assert lane.nearest_code(-5.0) == 0 and lane.nearest_code(500.0) == 255
    # equally near: the lower code
    assert Lane({"dac_lsb_ua": 1.0}).nearest_code(10.5) == 10


@pytest.mark.parametrize("params", [
    {"dac_ua": [1.0] * 255}, {"dac_ua": [float(c) for c in range(255)] + [float("nan")]},
    {"dac_ua": [255.0 - c for c in range(256)]}, {"dac_bits_ua": [1.0] * 7}, {"dac_zero_ua": 1.0},
    {"dac_ua": [float(c) for c in range(256)], "dac_bits_ua": [1.0] * 8}, {"dac_lsb_ua": 0.0},
    {"dac_bits_ua": ["one"] * 8}])
def test_bad_dac_transfers_fail(params):
    with pytest.raises(ValueError):
        Lane(params)


def test_each_slice_uses_its_own_trim():
    trims = [{"zero": [0.0, 0.0], "bits": [[0.8 * (1 << b) for b in range(6)], [-0.6 * (1 << b) for b in range(6)]]},
             {"zero": [0.05, -0.05], "bits": [[0.5 * (1 << b) for b in range(6)], [-0.5 * (1 << b) for b in range(6)]]},
             ] * 2
    lane = Lane({"slice_trims": trims})
    assert lane.slice_trim_ua(0, 0, 5) == pytest.approx(4.0)
    assert lane.slice_trim_ua(0, 1, 5) == pytest.approx(-3.0)
    assert lane.slice_trim_ua(1, 1, 3) == pytest.approx(-1.55)
    assert lane.slice_trim_step_ua(0) == pytest.approx(0.7)
    assert lane.slice_trim_step_ua(1) == pytest.approx(0.5)

    # the exact step lowers on sign 1
    exact = Lane({"trim_lsb_ua": 0.25})
    assert exact.slice_trim_ua(2, 1, 4) == pytest.approx(-1.0)
    assert exact.slice_trim_ua(2, 0, 4) == pytest.approx(1.0)


def test_trim_moves_its_slice_by_its_own_step():
    trims = [{"zero": [0.0, 0.0], "bits": [[step * (1 << b) for b in range(6)], [-step * (1 << b) for b in range(6)]]}
             for step in (0.8, 0.4, 0.8, 0.8)]
    lane = dark_lane(noise_ua_rms=0.0, slice_offset_ua=[-1.0, -1.0, -1.0, -1.0], slice_trims=trims)
    words, _ = lane.run(4, 0, [(0, 2), (0, 2), (0, 1), (0, 1)], (0, 0))
    # code 2 lifts slice 0 by 1.6 uA past -1 uA but slice 1 by only 0.8 uA, and code 1 leaves 2 and 3 below
    assert all(int(w) == 0x11111111 for w in words)


@pytest.mark.parametrize("trim", [
    {"zero": [0.0, 0.0], "bits": [[-0.5] * 6, [0.5] * 6]}, {"zero": [0.0], "bits": [[0.5] * 6, [-0.5] * 6]},
    {"zero": [0.0, 0.0], "bits": [[0.5] * 6]}, {"bits": [[0.5] * 6, [-0.5] * 6]},
    {"zero": [0.0, 0.0], "bits": [[0.5] * 5, [-0.5] * 6]}])
def test_bad_trim_transfers_fail(trim):
    with pytest.raises(ValueError):
        Lane({"slice_trims": [trim] * 4})


def test_sense_spread_is_noise_alone_without_light():
    assert Lane({"oma_uapp": 0.0, "sense_noise_ua_rms": 0.3}).sense_spread_ua() == pytest.approx(0.3)
    ripple = Lane({"sense_noise_ua_rms": 1e-9}).sense_spread_ua()
    double = Lane({"sense_noise_ua_rms": 1e-9, "oma_uapp": 100.0}).sense_spread_ua()
    print("ripple", ripple, double)
    assert 0.1 < ripple < 1.25 and double == pytest.approx(2 * ripple, rel=1e-6)
