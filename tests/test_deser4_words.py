"""Deserialiser bench words: pattern, timing and failures"""

import os
import subprocess
import sys

import numpy as np
import pytest

import deser4_words as dw
import lanemeasure as lm

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
PS = 1e-12
VDD = 1.2
STOP = 16200
EDGE = 20


def square(time, edges, levels, start):
    """Piecewise-linear wave that starts at start and ramps to levels[i] across edges[i]."""
    points_t, points_v = [0.0], [start]
    level = start
    for edge, target in zip(edges, levels):
        if target == level:
            continue
        points_t += [(edge - EDGE / 2) * PS, (edge + EDGE / 2) * PS]
        points_v += [level, target]
        level = target
    points_t.append(time[-1] + PS)
    points_v.append(level)
    return np.interp(time, points_t, points_v)


def clock(time, first_rise, period, high, low):
    rises = np.arange(first_rise, STOP, period)
    edges = np.sort(np.concatenate([rises, rises + period / 2]))
    levels = [high if any(np.isclose(edge, rises)) else low for edge in edges]
    return square(time, edges, levels, low)


def bench_raw(setup_shift=None, word_delay=60, flips=(), swap=None, lag=0):
    """Waveforms of a bench whose deserialisers are ideal: each word appears word_delay ps after W.
    setup_shift moves the converter output of one instance (k, h) by some ps, flips lists word bits
    (W edge index, bit) read wrong, swap (k, h) exchanges that instance's positions 0 and 1, and lag
    makes every word that many shifts old."""
    time = np.arange(0, STOP + 1, 1.0) * PS
    stream = lm.prbs7(32 * 8)
    raw = {"time": time, "vdd": np.full_like(time, VDD)}
    raw["shiftp"] = clock(time, 810, 800, 0.1, -0.7)
    raw["shiftn"] = -raw["shiftp"]
    raw["sclk"] = clock(time, 1067, 800, VDD, 0.0)
    raw["wclk"] = clock(time, 1459, 3200, VDD, 0.0)
    for k, h in dw.INSTANCES:
        start = 272 + 100 * k
        edges = start + 800 * np.arange(20)
        bits = [dw.sent_bit(stream, k, h, j) for j in range(20)]
        first = dw.sent_bit(stream, k, h, -1)
        data = square(time, edges, [0.29 if b else 0.0 for b in bits], 0.29 if first else 0.0)
        raw[f"d{k}{h}p"] = data
        raw[f"d{k}{h}n"] = 0.29 - data
        late = 250 + (setup_shift[1] if setup_shift and setup_shift[0] == (k, h) else 0)
        raw[f"c{k}{h}"] = square(time, edges + late, [VDD if b else 0.0 for b in bits], VDD if first else 0.0)
    words = 1459 + 3200 * np.arange(5)
    values = np.zeros((len(words), 32), dtype=int)
    for w in range(len(words)):
        newest = 4 * w
        for k, h in dw.INSTANCES:
            order = [1, 0, 2, 3] if swap == (k, h) else [0, 1, 2, 3]
            for p in range(4):
                j = newest - lag - 3 + order[p]
                values[w, k + 4 * h + 8 * p] = dw.sent_bit(stream, k, h, j) if j >= -3 else 0
    for w, bit in flips:
        values[w, bit] ^= 1
    for bit in range(32):
        raw[f"word{bit}"] = square(time, words + word_delay, [VDD * v for v in values[:, bit]], 0.0)
    return raw


# Known pattern
def test_clean_words_have_no_error():
    errors, bits, level = dw.check_words(bench_raw())
    print(f"{errors} errors in {bits} bits at {level:.2f} V")
    assert (errors, bits) == (0, 128)
    assert level == pytest.approx(VDD / 2)


def test_flipped_bits_are_counted():
    errors, bits, _ = dw.check_words(bench_raw(flips=[(1, 0), (2, 31), (4, 13)]))
    print(f"{errors} errors in {bits} bits")
    assert (errors, bits) == (3, 128)


def test_swapped_positions_are_caught():
    errors, _, _ = dw.check_words(bench_raw(swap=(2, 1)))
    print(f"swapped positions give {errors} errors")
    assert errors > 0


def test_words_one_shift_old_are_caught():
    errors, bits, _ = dw.check_words(bench_raw(lag=1))
    print(f"words one shift old: {errors} errors in {bits} bits")
    assert errors > bits // 8


# Timing
def test_setup_and_hold_at_the_flops():
    timing = dw.margins(bench_raw(), VDD / 2)
    print({name: round(value, 1) for name, value in timing.items()})
    # slice 3 data changes 822 ps after each shift pin edge and 245 ps before the flop edge; slice 0 data 255 ps after it
    assert timing["setup_ps"] == pytest.approx(245, abs=1.5)
    assert timing["hold_ps"] == pytest.approx(255, abs=1.5)
    assert timing["word_hold_ps"] == pytest.approx(60, abs=1.5)
    assert timing["word_delay_max_ps"] == pytest.approx(60, abs=1.5)
    assert timing["read_margin_ps"] == pytest.approx(1540, abs=1.5)


@pytest.mark.parametrize("late,worst", [((0, 0), "hold"), ((3, 1), "setup")])
def test_the_worst_instance_sets_the_margin(late, worst):
    shifted = bench_raw(setup_shift=(late, -40 if worst == "hold" else 40))
    timing = dw.margins(shifted, VDD / 2)
    print(f"instance {late} moved: setup {timing['setup_ps']:.1f} ps, hold {timing['hold_ps']:.1f} ps")
    if worst == "hold":
        assert timing["hold_ps"] == pytest.approx(215, abs=1.5)
        assert timing["setup_ps"] == pytest.approx(245, abs=1.5)
    else:
        assert timing["setup_ps"] == pytest.approx(205, abs=1.5)
        assert timing["hold_ps"] == pytest.approx(255, abs=1.5)


def test_the_latest_word_bit_sets_the_word_delay():
    raw = bench_raw(word_delay=60)
    raw["word13"] = bench_raw(word_delay=310)["word13"]
    timing = dw.margins(raw, VDD / 2)
    print(f"bit 13 at 310 ps: word changes {timing['word_hold_ps']:.1f} to {timing['word_delay_max_ps']:.1f} ps after W")
    assert timing["word_hold_ps"] == pytest.approx(60, abs=1.5)
    assert timing["word_delay_max_ps"] == pytest.approx(310, abs=1.5)
    assert timing["word_setup_ps"] == pytest.approx(3200 - 310, abs=1.5)


def test_the_first_word_counts_in_the_word_delay():
    raw = bench_raw(word_delay=60)
    late = bench_raw(word_delay=310)
    first = raw["time"] < (1459 + 1600) * PS
    for bit in range(32):
        raw[f"word{bit}"] = np.where(first, late[f"word{bit}"], raw[f"word{bit}"])
    timing = dw.margins(raw, VDD / 2)
    print(f"first word at 310 ps, the rest at 60 ps: latest change {timing['word_delay_max_ps']:.1f} ps after W")
    assert timing["word_delay_max_ps"] == pytest.approx(310, abs=1.5)
    assert timing["word_hold_ps"] == pytest.approx(60, abs=1.5)


def test_late_word_reduces_the_read_margin():
    timing = dw.margins(bench_raw(word_delay=1700), VDD / 2)
    print(f"word 1700 ps after W: read margin {timing['read_margin_ps']:.1f} ps")
    assert timing["read_margin_ps"] == pytest.approx(100, abs=1.5)


# Failures
def test_wrong_pattern_fails():
    raw = bench_raw()
    raw["d21p"], raw["d21n"] = raw["d21n"], raw["d21p"]
    with pytest.raises(lm.MeasureError, match="d21"):
        dw.check_words(raw)


def test_missing_vector_fails():
    raw = bench_raw()
    del raw["word17"]
    with pytest.raises(lm.MeasureError, match="word17"):
        dw.check_words(raw)


def test_dead_supply_fails():
    raw = bench_raw()
    raw["vdd"] = np.zeros_like(raw["time"])
    with pytest.raises(lm.MeasureError, match="vdd"):
        dw.check_words(raw)


def test_deck_needs_eight_deserialisers(tmp_path):
    cell = os.path.join(CASES, "deser4_cell.spice")
    lines = [f".include {cell}"]
    lines += [f"xdeser{n} d{n} ck ckw a{n} b{n} c{n} e{n} vdd 0 deser4" for n in range(8)]
    deck = tmp_path / "deser4.sp"
    deck.write_text("\n".join(lines) + "\n")
    devices = dw.deser4_devices(str(deck))
    print(f"{len(devices)} devices, first {devices[0]}")
    assert len(devices) == 8 * 3
    assert devices[0] == ("mos", "xdeser0.xinv.xmp", ["e0", "d0", "vdd", "vdd"])
    deck.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(lm.MeasureError, match="7 deser4"):
        dw.deser4_devices(str(deck))


@pytest.mark.parametrize("case", ["empty", "garbled"])
def test_missing_or_garbled_run_exits_non_zero(tmp_path, case):
    if case == "garbled":
        (tmp_path / "deser4.sp").write_text("* deck\n")
        with open(os.path.join(CASES, "garbled", "lane.raw.bad"), "rb") as handle:
            (tmp_path / "deser4.raw").write_bytes(handle.read())
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "deser4_words.py"), str(tmp_path)],
                            capture_output=True, text=True)
    print(result.stderr.strip())
    assert result.returncode != 0
    assert "errors =" not in result.stdout
    assert "deser4:" in result.stderr
