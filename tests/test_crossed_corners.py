"""Crossed-corner runs: deck rewriting and demultiplexer reading"""

import os

import numpy as np
import pytest

import crossed_corners as cc
import lanemeasure as lm


def output_wave(bits, edges, delay, period=800e-12, step=1e-12, vdd=1.2):
    """A CMOS output that takes bit n at edges[n] + delay."""
    time = np.arange(0, edges[-1] + 2 * period, step)
    wave = np.zeros_like(time)
    for n, bit in enumerate(bits):
        wave[time >= edges[n] + delay] = vdd * bit
    return time, wave


@pytest.mark.parametrize("lag", [0, 2])
def test_demux_bits_read_at_their_latency(lag):
    sent = np.array([1, 0, 1, 1, 0, 0, 1, 0, 1, 1])
    edges = 1e-9 + 800e-12 * np.arange(len(sent) + lag)
    shown = np.concatenate([np.zeros(lag, dtype=int), sent])
    time, wave = output_wave(shown, edges, 300e-12)
    wrong, count = cc.demux_errors(time, wave, 0.6, sent, edges[:1])
    print(f"lag {lag}: {wrong} wrong in {count}")
    assert wrong == 0 and count >= 8


def test_demux_bit_error_is_counted():
    sent = np.array([1, 0, 1, 1, 0, 0, 1, 0, 1, 1])
    edges = 1e-9 + 800e-12 * np.arange(len(sent))
    shown = sent.copy()
    shown[5] ^= 1
    time, wave = output_wave(shown, edges, 300e-12)
    wrong, count = cc.demux_errors(time, wave, 0.6, sent, edges[:1])
    print(f"one flipped bit: {wrong} wrong in {count}")
    assert wrong == 1


@pytest.mark.parametrize("delay", [100e-12, 500e-12, 700e-12])
def test_demux_read_follows_the_output_phase(delay):
    sent = np.array([1, 0, 1, 1, 0, 0, 1, 0, 1, 1])
    edges = 1e-9 + 800e-12 * np.arange(len(sent))
    time, wave = output_wave(sent, edges, delay)
    wrong, count = cc.demux_errors(time, wave, 0.6, sent, edges[:1])
    print(f"output {delay * 1e12:.0f} ps after the edge: {wrong} wrong in {count}")
    assert wrong == 0


def test_stuck_output_fails():
    time = np.arange(0, 10e-9, 1e-12)
    with pytest.raises(lm.MeasureError):
        cc.demux_errors(time, np.full_like(time, 1.2), 0.6, np.array([1, 0, 1, 0]), np.array([1e-9]))


def test_demux_with_too_few_outputs_fails():
    time, wave = output_wave([1, 0], [1e-9, 1.8e-9], 300e-12)
    with pytest.raises(lm.MeasureError):
        cc.demux_errors(time, wave, 0.6, np.array([1, 0]), np.array([1e-9]))


def test_deck_includes_become_absolute():
    deck = "* Title\n.include far_end.spice\n.include ../circuits/bias.spice\n.include /abs/x.spice\nr1 a b 1\n"
    text = cc.localise(deck, "/run/header.spice").split("\n")
    print(*text[:5], sep="\n")
    assert text[0] == "* Title" and text[1] == ".include /run/header.spice"
    assert text[2] == f".include {os.path.join(cc.BENCHES, 'far_end.spice')}"
    assert text[3] == f".include {os.path.join(cc.ROOT, 'circuits', 'bias.spice')}"
    assert text[4] == ".include /abs/x.spice"
