"""DAC, trim and front-end steps"""

import os
import stat
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import steps  # noqa: E402

PROBES = ["v(xfront.core)", "v(chp)", "v(chn)", "i(vdacam)"] + [f"i(vam{k}{side})" for k in range(4) for side in "pn"]
BITS_UA = [0.93 * (1 << bit) for bit in range(8)]
TRIM_A = [7.8e-6 * (1 << bit) for bit in range(6)]


def synthetic_values(points, zero_ua=0.004, bits_ua=BITS_UA, trim_a=TRIM_A, front=(14.0, 3.3, -0.5)):
    """Probe values that a known DAC, trim and front end would give at each point."""
    lit_mv, slope, dark_mv = front
    values = []
    for point in points:
        dac = zero_ua + sum(weight for bit, weight in enumerate(bits_ua) if point["dac"] >> bit & 1)
        sign, magnitude = point["trim"]
        sunk = sum(weight for bit, weight in enumerate(trim_a) if magnitude >> bit & 1)
        p_side, n_side = (sunk, 0.0) if sign else (0.0, sunk)
        if point["kind"] == "dark":
            output = dark_mv
        else:
            output = lit_mv + slope * (point["light"] - 75.0)
        row = [0.77, 1.4 + output / 2000, 1.4 - output / 2000, dac * 1e-6]
        for k in range(4):
            row += [p_side + 1e-9 * k, n_side + 1e-9 * k]
        values.append(row)
    return values


# Points and deck
def test_session_points_cover_every_bit_then_the_front_end():
    points = steps.session_points(75.0, 75)
    assert len(points) == 16
    assert [p["dac"] for p in points[:9]] == [0, 1, 2, 4, 8, 16, 32, 64, 128]
    assert [p["trim"] for p in points[:14]] == steps.trim_points()
    assert steps.trim_points()[:3] == [(0, 0), (1, 0), (0, 1)] and steps.trim_points()[-1] == (1, 32)
    assert all(p["light"] == 75.0 for p in points[:14]) and all(p["front"] == 75 for p in points[:15])
    assert points[14]["kind"] == "slope" and points[14]["light"] == pytest.approx(77.0)
    assert points[15] == dict(light=0.0, front=0, dac=0, trim=(0, 0), kind="dark")


def test_sequence_source_holds_each_point():
    line = steps.sequence_source("dac3", [0.0, 1.14, 0.0])
    assert line == "bseq_dac3 dac3 0 v=pwl(v(seq), 0, 0, 1, 1.14, 2, 0)"


def test_pin_levels_follow_the_codes():
    points = steps.session_points(75.0, 75)
    rows = steps.pin_levels(points, 1.14)
    assert rows[0]["light"] == pytest.approx(0.15)
    assert [rows[0][f"front_dac{bit}"] for bit in range(8)] == [1.14, 1.14, 0, 1.14, 0, 0, 1.14, 0]
    assert rows[8]["dac7"] == 1.14 and rows[8]["dac6"] == 0
    assert rows[1]["pin_trim2_sign"] == 1.14 and rows[1]["pin_trim2_0"] == 0
    assert rows[13]["pin_trim0_5"] == 1.14 and rows[13]["pin_trim3_sign"] == 1.14
    assert rows[15]["light"] == 0 and rows[15]["front_dac0"] == 0


def test_deck_holds_the_lanes_trims_and_the_dac_alone():
    corner = dict(header="header.spice", temp=105, vdd=1.14, vcc=2.375)
    text, probes = steps.step_deck(corner, ["cells.spice"], steps.session_points(75.0, 75), reset_low=1.34)
    print(text[-1500:])
    assert probes == PROBES + ["i(vamreset)"]
    for k in range(4):
        assert f"xtrim{k} held_s{k}p held_s{k}n pin_trim{k}_5" in text
        assert f"vam{k}p held held_s{k}p 0" in text
    assert "xfront pad dummy chp chn front_dac7 front_dac6" in text
    assert "xdacalone dacout dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 vdd_supply 0 dacbias dc_dac" in text
    assert "edachold dacheld 0 xfront.core 0 1" in text
    assert "vheld held 0 2.0250" in text and "vrstlow rstlow 0 1.3400" in text
    assert "dc vseq 0 15 0.25" in text and "rusage all" in text
    text, probes = steps.step_deck(corner, ["cells.spice"], steps.session_points(75.0, 75))
    assert probes == PROBES and "xreset" not in text


# Table
def write_table(path, points, values, names=None, skip=None):
    names = names or PROBES
    lines = [" ".join(["v-sweep"] + names)]
    for index, row in enumerate(values):
        if index == skip:
            continue
        lines.append(" ".join(f"{x:.10e}" for x in [index] + row))
        if index < len(values) - 1:
            lines.append(" ".join(f"{x:.10e}" for x in [index + 0.5] + row))
    path.write_text("\n".join(lines) + "\n")


def test_table_read_at_the_whole_points(tmp_path):
    points = steps.session_points(75.0, 75)
    values = synthetic_values(points)
    path = tmp_path / "steps.txt"
    write_table(path, points, values)
    read = steps.read_points(str(path), len(points), PROBES)
    assert np.allclose(read, values, rtol=1e-9)


@pytest.mark.parametrize("broken", ["missing", "skip", "names", "garbled", "empty"])
def test_bad_tables_fail(tmp_path, broken):
    points = steps.session_points(75.0, 75)
    values = synthetic_values(points)
    path = tmp_path / "steps.txt"
    if broken == "skip":
        write_table(path, points, values, skip=9)
    elif broken == "names":
        write_table(path, points, values, names=PROBES[1:] + PROBES[:1])
    elif broken == "garbled":
        write_table(path, points, values)
        path.write_text(path.read_text().replace("e-06", "e-O6", 1))
    elif broken == "empty":
        path.write_text(" ".join(["v-sweep"] + PROBES) + "\n")
    with pytest.raises(steps.StepError) as error:
        steps.read_points(str(path), len(points), PROBES)
    print(error.value)


# Transfers from the points
def test_dac_transfer_from_code_zero_and_each_bit():
    points = steps.session_points(75.0, 75)
    zero, bits = steps.dac_from_points(points, synthetic_values(points))
    assert zero == pytest.approx(0.004)
    assert bits == pytest.approx(BITS_UA)
    currents = steps.code_currents(zero, bits)
    assert len(currents) == 256
    assert currents[0] == pytest.approx(0.004)
    assert currents[80] == pytest.approx(0.004 + 0.93 * 80)
    assert currents[255] == pytest.approx(0.004 + 0.93 * 255)


def test_dac_carry_error_kept_in_the_codes():
    bits = [1.05 * (1 << bit) for bit in range(7)] + [1.05 * 127 - 1.0]
    currents = steps.code_currents(0.0, bits)
    assert currents[128] - currents[127] == pytest.approx(-1.0)
    assert steps.nearest_code(currents, 133.0) == 127
    assert steps.nearest_code(currents, 132.4) == 128
    assert steps.nearest_code(currents, 133.5) == 129


@pytest.mark.parametrize("bad", [[2 * w for w in BITS_UA[:1]] + BITS_UA[1:], BITS_UA[:4] + [0.0] + BITS_UA[5:],
                                 list(reversed(BITS_UA))])
def test_implausible_dac_bits_fail(bad):
    points = steps.session_points(75.0, 75)
    with pytest.raises(steps.StepError):
        steps.dac_from_points(points, synthetic_values(points, bits_ua=bad))
    with pytest.raises(steps.StepError):
        steps.code_currents(0.0, bad[:7])


def test_trim_currents_by_sign():
    points = steps.session_points(75.0, 75)
    currents = steps.trim_from_points(points, synthetic_values(points))
    for k in range(4):
        zero, bits = currents[k]
        assert zero == pytest.approx([0.0, 0.0], abs=1e-15)
        # sign 0 sinks from n, sign 1 from p
        assert bits[0] == pytest.approx([-w for w in TRIM_A])
        assert bits[1] == pytest.approx(TRIM_A)


def test_front_end_lit_dark_and_slope():
    points = steps.session_points(75.0, 75)
    front = steps.front_from_points(points, synthetic_values(points))
    assert front["lit_mv"] == pytest.approx(14.0)
    assert front["dark_mv"] == pytest.approx(-0.5)
    assert front["slope_mv_per_ua"] == pytest.approx(3.3)
    flat = synthetic_values(points, front=(14.0, 0.0, -0.5))
    with pytest.raises(steps.StepError):
        steps.front_from_points(points, flat)


def test_trim_referred_through_reset_window_and_gain():
    weights = [8e-6 * (1 << bit) for bit in range(6)]
    currents = ([0.0, 1e-8], [[-w for w in weights], weights])

    # 8 uA on 80 ps / 160 fF + 100 ohm is 4.8 mV, 0.8 uA on 6 mV/uA
    trim = steps.refer_trim(currents, 6.0, 80e-12, 160e-15, 100.0)
    assert trim["bits"][0][0] == pytest.approx(0.8)
    assert trim["bits"][1][3] == pytest.approx(-6.4)
    assert trim["zero"][1] == pytest.approx(-0.001)
    assert steps.trim_step_ua(trim) == pytest.approx(0.8)

    # without the reset switch, and on twice the gain
    assert steps.refer_trim(currents, 6.0, 80e-12, 160e-15, 0.0)["bits"][0][0] == pytest.approx(2 / 3)
    assert steps.refer_trim(currents, 12.0, 80e-12, 160e-15, 100.0)["bits"][0][0] == pytest.approx(0.4)
    for args in ((0.0, 80e-12, 160e-15, 100.0), (6.0, 0.0, 160e-15, 100.0), (6.0, 80e-12, -1.0, 100.0),
                 (6.0, 80e-12, 160e-15, float("nan"))):
        with pytest.raises(steps.StepError):
            steps.refer_trim(currents, *args)


def test_trim_step_takes_both_signs():
    trim = {"zero": [0.0, 0.0], "bits": [[0.8 * (1 << b) for b in range(6)], [-0.6 * (1 << b) for b in range(6)]]}
    assert steps.trim_step_ua(trim) == pytest.approx(0.7)
    swapped = {"zero": [0.0, 0.0], "bits": [trim["bits"][1], trim["bits"][0]]}
    assert steps.trim_step_ua(swapped) == pytest.approx(0.7)


def test_dark_offsets_take_out_the_front_end():
    front = {"lit_mv": 14.76, "dark_mv": 0.0, "slope_mv_per_ua": 3.314}
    dark = steps.dark_offsets([4.34, 4.28, 4.32, 4.33], front)
    assert dark == pytest.approx([4.34 - 4.4538, 4.28 - 4.4538, 4.32 - 4.4538, 4.33 - 4.4538], abs=1e-4)

    # a front end below its dark level raises the dark offsets
    front = {"lit_mv": -1.0, "dark_mv": 1.0, "slope_mv_per_ua": 4.0}
    assert steps.dark_offsets([0.0, 1.0, -1.0, 0.5], front) == pytest.approx([0.5, 1.5, -0.5, 1.0])


def test_dac_step_near_a_code():
    currents = [0.95 * code for code in range(128)] + [0.95 * 127 + 1.05 * (code - 127) for code in range(128, 256)]
    assert steps.dac_step_near(currents, 75) == pytest.approx(0.95)
    assert steps.dac_step_near(currents, 200) == pytest.approx(1.05)
    assert steps.dac_step_near(currents, 0) == pytest.approx(0.95)
    assert steps.dac_step_near(currents, 255) == pytest.approx(1.05)
    assert steps.dac_step_near(currents, 127) == pytest.approx((4 * 0.95 + 4 * 1.05) / 8)


def test_nearest_code_in_both_directions():
    currents = [0.93 * code for code in range(256)]
    assert steps.nearest_code(currents, 75.2) == 81
    assert steps.nearest_code(currents, 74.8) == 80
    assert steps.nearest_code(currents, 0.465) == 0


# Reset switch
def test_reset_low_level_of_square_lines():
    time = np.arange(0, 12e-9, 5e-12)
    phase = (time % 400e-12) < 200e-12
    lines = [np.where(phase, 2.37, 1.34), np.where(~phase, 2.37, 1.36)]
    assert steps.reset_low_level(time, lines) == pytest.approx(1.35)
    assert steps.reset_low_level(time, lines[::-1]) == pytest.approx(1.35)
    with pytest.raises(steps.StepError):
        steps.reset_low_level(time, [np.full(len(time), 2.0)])
    with pytest.raises(steps.StepError):
        steps.reset_low_level(time[:300], [lines[0][:300]])
    with pytest.raises(steps.StepError):
        steps.reset_low_level(time, [np.where(phase, np.nan, 1.34)])


def test_reset_switch_from_its_probe_current():
    assert steps.reset_from_points([[0.0] * 12 + [-1e-3 / 140]]) == pytest.approx(140.0)
    for current in (1e-3 / 140, 0.0, -1e-3 / 5, -1e-3 / 5000):
        with pytest.raises(steps.StepError):
            steps.reset_from_points([[0.0] * 12 + [current]])


# Session
def fake_ngspice(tmp_path, monkeypatch, body):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\n" + body + "\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


@pytest.mark.parametrize("body", [
    "echo 'Total iterations = 800'",
    "echo 'Warning: singular matrix'; echo 'Total iterations = 800'",
    "echo 'no counts here'",
    "echo 'Total iterations = 800'; exit 1",
])
def test_session_without_a_good_table_fails(tmp_path, monkeypatch, body):
    fake_ngspice(tmp_path, monkeypatch, body)
    corner = dict(header="header.spice", netlists=[], temp=27, vdd=1.2, vcc=2.5)
    with pytest.raises(steps.StepError) as error:
        steps.measure(str(tmp_path / "run"), corner, 75.0)
    print(error.value)


def test_session_reads_its_table_and_counts(tmp_path, monkeypatch):
    points = steps.session_points(75.0, 75)
    table = tmp_path / "table.txt"
    write_table(table, points, synthetic_values(points))
    fake_ngspice(tmp_path, monkeypatch, f"cp {table} steps.txt; echo 'Total iterations = 812'")
    corner = dict(header="header.spice", netlists=[], temp=27, vdd=1.2, vcc=2.5)
    currents, iterations = steps.dac_transfer(str(tmp_path / "run"), corner, 75.0, report=print)
    assert iterations == 812
    assert currents[80] == pytest.approx(0.004 + 0.93 * 80)


def test_dac_dither_step_takes_the_larger_side():
    currents = [0.0, 1.0, 2.0, 3.13, 4.0]
    assert steps.dac_dither_step(currents, 2) == pytest.approx(1.13)
    assert steps.dac_dither_step(currents, 3) == pytest.approx(1.13)
    assert steps.dac_dither_step(list(reversed([-c for c in currents])), 1) == pytest.approx(1.13)
    assert steps.dac_dither_step(currents, 0) == pytest.approx(1.0)
    assert steps.dac_dither_step(currents, 4) == pytest.approx(0.87)
    with pytest.raises(steps.StepError):
        steps.dac_dither_step(currents, 5)
    with pytest.raises(steps.StepError):
        steps.dac_dither_step([1.0], 0)
