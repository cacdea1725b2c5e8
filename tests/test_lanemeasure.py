"""Lane measurement: words, alignment, eye, settling and raw files"""

import os
import struct
import subprocess
import sys

import numpy as np
import pytest

import lanemeasure as lm

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def hardware_words(stream, first_bit=0, scramble=False):
    """Words as the lane builds them from a stream: slice k takes bit n when n mod 4 = k, its demux puts the
    bit taken on the rising edge on output 0 and the next one on output 1, and the deserialiser fills
    positions 0 to 3 in arrival order. With scramble, slices 2 and 3 take their first bit on the other
    edge, as with demux clocks on the falling edges of D0 and D45, so slices 0 and 1 run four bits ahead."""
    stream = np.asarray(stream)
    count = (len(stream) - first_bit - 8) // 32
    outputs = [[[None] * 4 for _ in range(2)] for _ in range(4)]
    for k in range(4):
        for h in range(2):
            for p in range(4):
                late = 4 if scramble and k < 2 else 0
                n = first_bit + 32 * np.arange(count) + 8 * p + 4 * h + k + late
                outputs[k][h][p] = stream[n]
    return lm.slice_bits_to_words(outputs)


# PRBS7
def test_prbs7_has_period_127_and_64_ones():
    bits = lm.prbs7(254)
    print("first bits", "".join(str(b) for b in bits[:16]))
    assert np.array_equal(bits[:127], bits[127:])
    assert int(bits[:127].sum()) == 64
    for shift in range(1, 127):
        assert not np.array_equal(bits[:127], np.roll(bits[:127], shift))


# Bit-index map
def test_word_order_is_the_stream_order():
    index = np.arange(400)
    words = hardware_words(index)
    stream = lm.words_to_stream(words)
    print("word 0 holds", [int(n) for n in words[0][:10]])
    assert [int(n) for n in words[0][:8]] == [0, 1, 2, 3, 4, 5, 6, 7]
    assert np.array_equal(stream, index[:len(stream)])


def test_scrambled_demux_phase_is_caught():
    index = np.arange(400)
    words = hardware_words(index, scramble=True)
    order = [int(n) for n in words[0][:8]]
    print("scrambled word begins", order)
    assert order == [4, 5, 2, 3, 8, 9, 6, 7]
    sent = lm.prbs7(600)
    stream = lm.words_to_stream(hardware_words(sent, scramble=True))
    offset, errors, compared = lm.find_offset(stream, sent, range(0, 127), 0, len(sent))
    print(f"scrambled words: best offset {offset}, {errors} errors in {compared} bits")
    assert errors > compared // 10


# Decoder and error counter
@pytest.mark.parametrize("first_bit", [3, 120])
def test_errors_counted_at_the_found_latency(first_bit):
    sent = lm.prbs7(1200)
    words = hardware_words(sent, first_bit=first_bit)
    flipped = [5, 77, 200, 201, 640]
    for j in flipped:
        words[j // 32, j % 32] ^= 1
    stream = lm.words_to_stream(words)
    offset, errors, compared = lm.find_offset(stream, sent, range(0, 127), 0, len(sent))
    print(f"pattern {first_bit} bits in: offset {offset}, {errors} errors in {compared} bits")
    assert offset == first_bit
    assert errors == len(flipped)
    assert compared == len(stream)


def test_compared_window_excludes_early_bits():
    sent = lm.prbs7(1200)
    stream = lm.words_to_stream(hardware_words(sent, first_bit=40))
    stream[:100] ^= 1
    errors, compared = lm.count_errors(stream, sent, 40, 140, len(sent))
    print(f"{errors} errors in {compared} bits after bit 140")
    assert errors == 0
    assert compared == len(stream) - 100


def test_offset_search_is_bounded():
    sent = lm.prbs7(1200)
    stream = lm.words_to_stream(hardware_words(sent, first_bit=200))
    offset, errors, _ = lm.find_offset(stream, sent, range(0, 127), 0, len(sent))
    print(f"latency 200 searched in 0..126: offset {offset} ({errors} errors)")
    assert offset == 200 - 127 and errors == 0


def test_word_clock_glitches_are_not_words():
    step = 10e-12
    time = np.arange(0, 20e-9, step)
    wclk = np.where((time % 3.2e-9) < 1.6e-9, 1.2, 0.0)
    wclk[(time > 0.05e-9) & (time < 0.06e-9)] = 1.2
    wclk[(time > 3.25e-9) & (time < 3.3e-9)] = 0.0
    bit = (np.floor(time / 3.2e-9) % 2) * 1.2
    edges, words = lm.sample_words(time, wclk, [bit], 0.6, after=1e-9)
    print("word clock edges", np.round(edges * 1e9, 2))
    assert np.allclose(edges, [3.2e-9, 6.4e-9, 9.6e-9, 12.8e-9, 16e-9], atol=2e-11)
    assert list(words[:, 0]) == [1, 0, 1, 0, 1]


# Eye
def synthetic_lane(eyes, windows=60, seed=1):
    """Integrator differences of four slices as ramps that end at +-eye/2 plus a data-dependent excess, with
    steer clocks falling at the window ends; returns time, steer waves, difference waves, pin times, labels."""
    rng = np.random.default_rng(seed)
    step = 1e-12
    time = np.arange(0, (windows * 4 + 8) * 100e-12, step)
    steers, diffs, pins, labels = [], [], [], []
    for k, eye in enumerate(eyes):
        ends = (np.arange(windows) * 4 + k + 1) * 100e-12 + 12e-12
        bits = rng.integers(0, 2, windows)
        bits[:2] = [0, 1]
        excess = rng.uniform(0, 0.1, windows)
        excess[:2] = 0
        level = np.where(bits == 1, eye / 2 + excess, -eye / 2 - excess)
        diff = np.zeros_like(time)
        steer = np.full_like(time, -0.4)
        for end, value in zip(ends, level):
            ramp = (time > end - 100e-12) & (time <= end)
            diff[ramp] = value * (time[ramp] - (end - 100e-12)) / 100e-12
            hold = (time > end) & (time <= end + 100e-12)
            diff[hold] = value
            steer[(time > end - 200e-12) & (time <= end - 10e-12)] = 0.4
            fall = (time > end - 10e-12) & (time <= end + 10e-12)
            steer[fall] = 0.4 - 0.8 * (time[fall] - (end - 10e-12)) / 20e-12
        steers.append(steer)
        diffs.append(diff)
        pins.append(ends - 12e-12)
        labels.append(bits)
    return time, steers, diffs, pins, labels


@pytest.mark.parametrize("eyes", [(0.08, 0.2, 0.25, 0.3), (0.3, 0.25, 0.2, 0.08)])
def test_eye_of_the_worst_slice(eyes):
    time, steers, diffs, pins, labels = synthetic_lane(eyes)
    samples = []
    for k in range(4):
        ends, (values,) = lm.window_samples(time, steers[k], [diffs[k]], pins[k])
        assert len(ends) == len(pins[k])
        samples.append(values)
    eye, worst, each = lm.worst_eye(samples, labels)
    print("slice eyes", [round(e * 1000, 1) for e in each], "worst", worst)
    assert worst == int(np.argmin(eyes))
    assert eye == pytest.approx(0.08, abs=0.004)
    for measured, true in zip(each, eyes):
        assert measured == pytest.approx(true, abs=0.004)


def test_closed_eye_is_negative():
    time, steers, diffs, pins, labels = synthetic_lane((0.1, 0.1, 0.1, 0.1))
    samples = []
    for k in range(4):
        _, (values,) = lm.window_samples(time, steers[k], [-diffs[k]], pins[k])
        samples.append(values)
    eye, _, _ = lm.worst_eye(samples, labels)
    print(f"inverted slices give {eye * 1000:.1f} mV")
    assert eye < -0.09


def test_eye_needs_both_levels():
    with pytest.raises(lm.MeasureError):
        lm.worst_eye([np.array([0.1, 0.2])], [np.array([1, 1])])


# Settling
def test_settle_time_of_a_decay():
    times = np.arange(0, 60e-9, 0.4e-9)
    values = 2.15 + 0.2 * np.exp(-times / 4e-9)
    when, final = lm.settle_time(times, values, 0.010)
    expected = 4e-9 * np.log(0.2 / 0.010)
    print(f"settled at {when * 1e9:.2f} ns, expected {expected * 1e9:.2f} ns")
    assert when == pytest.approx(expected, abs=0.5e-9)


def test_a_drift_never_settles():
    times = np.arange(0, 60e-9, 0.4e-9)
    values = 2.15 + 2e6 * times
    when, _ = lm.settle_time(times, values, 0.010)
    print(f"drift 'settles' at {when * 1e9:.2f} ns of 60")
    assert when > 50e-9


# Raw files
def write_raw(path, names, rows, points=None):
    header = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points if points is not None else len(rows)}",
              "Variables:"]
    header += [f"\t{i}\t{name}\t{'time' if i == 0 else 'voltage'}" for i, name in enumerate(names)]
    header.append("Binary:")
    with open(path, "wb") as handle:
        handle.write(("\n".join(header) + "\n").encode())
        for row in rows:
            handle.write(struct.pack("<%dd" % len(row), *row))


def test_raw_round_trip(tmp_path):
    path = tmp_path / "good.raw"
    write_raw(path, ["time", "v(a)", "v(xlane.b)"], [(0, 1, 2), (1e-12, 3, 4), (1e-12, 5, 6), (2e-12, 7, 8)])
    raw = lm.read_raw(str(path))
    print(sorted(raw))
    assert list(raw["time"]) == [0, 1e-12, 2e-12]
    assert list(raw["a"]) == [1, 5, 7]
    assert list(raw["xlane.b"]) == [2, 6, 8]


def test_raw_with_repeated_variable_lists(tmp_path):
    path = tmp_path / "uic.raw"
    names = ["time", "v(a)"]
    write_raw(path, names, [(0, 0)], points=3)
    block = "".join(f"\t{i}\t{name}\t{'time' if i == 0 else 'voltage'}\n" for i, name in enumerate(names))
    with open(path, "ab") as handle:
        handle.write((block + "Binary:\n").encode())
        handle.write(struct.pack("<2d", 0, 0))
        handle.write((block + "Binary:\n").encode())
        for row in [(0, 0.5), (1e-12, 1), (2e-12, 2)]:
            handle.write(struct.pack("<2d", *row))
    raw = lm.read_raw(str(path))
    print(list(raw["time"]), list(raw["a"]))
    assert list(raw["a"]) == [0.5, 1, 2]


def test_missing_raw_fails(tmp_path):
    with pytest.raises(lm.MeasureError, match="missing"):
        lm.read_raw(str(tmp_path / "none.raw"))


def test_truncated_raw_fails(tmp_path):
    path = tmp_path / "short.raw"
    write_raw(path, ["time", "v(a)"], [(0, 1), (1e-12, 2)], points=5)
    with pytest.raises(lm.MeasureError, match="truncated"):
        lm.read_raw(str(path))


def test_garbled_raw_fails():
    with pytest.raises(lm.MeasureError, match="garbled"):
        lm.read_raw(os.path.join(CASES, "garbled", "lane.raw.bad"))


def test_unknown_vector_fails(tmp_path):
    path = tmp_path / "good.raw"
    write_raw(path, ["time", "v(a)"], [(0, 1), (1e-12, 2)])
    with pytest.raises(lm.MeasureError, match="not in the raw file"):
        lm.vector(lm.read_raw(str(path)), "b")


@pytest.mark.parametrize("case", ["missing", "garbled"])
def test_bench_exits_without_figures(case, tmp_path):
    folder = tmp_path / case
    folder.mkdir()
    if case == "garbled":
        with open(os.path.join(CASES, "garbled", "lane.raw.bad"), "rb") as source:
            (folder / "lane.raw").write_bytes(source.read())
    environment = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF")}
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "lane.py"), "--measure-only",
                             "--standins", "all", "--no-soa", "--dir", str(folder)],
                            capture_output=True, text=True, env=environment, cwd=ROOT)
    print("exit", result.returncode, result.stderr.strip().splitlines()[-1])
    assert result.returncode != 0
    assert "raw file" in result.stderr
    assert "=" not in result.stdout


def test_bench_refuses_stand_ins_under_signoff(tmp_path):
    environment = dict(os.environ, SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), SIGNOFF_DIR=str(tmp_path),
                       SIGNOFF_HEADER=str(tmp_path / "header.spice"), SIGNOFF_TEMP="27", SIGNOFF_VDD="1.2",
                       SIGNOFF_VCC="2.5", SIGNOFF_CORNER="tt")
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "lane.py"), "--standins", "all"],
                            capture_output=True, text=True, env=environment, cwd=ROOT)
    print("exit", result.returncode, result.stderr.strip())
    assert result.returncode != 0
    assert "development" in result.stderr
    assert "=" not in result.stdout


# Device list against ngspice's own node names
@pytest.mark.skipif(subprocess.run(["which", "ngspice"], capture_output=True).returncode != 0,
                    reason="ngspice is not installed")
def test_flattened_nodes_exist_in_ngspice(tmp_path):
    netlist = os.path.join(CASES, "flatten.spice")
    subckts = lm.read_subckts([netlist])
    devices = lm.flatten_devices(subckts, "xtop", "outer", ["supply", "0"])
    nodes = sorted({node for _, _, terminals in devices for node in terminals if node != "0"})
    print(len(devices), "devices on", nodes)
    assert len(devices) == 3
    deck = tmp_path / "deck.sp"
    deck.write_text(f"* flatten\n.include {netlist}\nvs supply 0 1\nxtop supply 0 outer\n"
                    f".tran 1p 5p\n.save {' '.join(f'v({n})' for n in nodes)}\n.end\n")
    subprocess.run(["ngspice", "-b", "-r", str(tmp_path / "deck.raw"), str(deck)], cwd=tmp_path,
                   capture_output=True, check=True)
    raw = lm.read_raw(str(tmp_path / "deck.raw"))
    for node in nodes:
        assert node in raw
    margin, name, limit = lm.soa_margin(raw, devices)
    print(f"margin {margin * 1000:.0f} mV at {name} ({limit})")
    gate_source = raw["supply"][-1] - raw["xtop.half"][-1]
    assert name == "xtop.xa.xm" and limit == "terminal pair g-s"
    assert margin == pytest.approx(1.32 - gate_source, abs=1e-6)


# Codes
def test_codes_file_sets_every_pin():
    codes = lm.read_codes(os.path.join(CASES, "codes", "trimmed.json"))
    pins = lm.code_levels(codes, high="1", low="0")
    print(lm.describe_codes(codes))
    assert len(pins) == 8 + 5 * 7
    assert "".join(pins[:8]) == "10010110"
    assert "".join(pins[8:15]) == "0000010"
    assert "".join(pins[15:22]) == "1000001"
    assert "".join(pins[22:29]) == "0000000"
    assert "".join(pins[29:36]) == "1111111"
    assert "".join(pins[36:43]) == "0001011"


def test_partial_codes_file_keeps_defaults():
    codes = lm.read_codes(os.path.join(CASES, "codes", "partial.json"))
    print(lm.describe_codes(codes))
    assert codes["dac"] == 75
    assert codes["trim"] == [[0, 0]] * 4
    assert codes["sense"] == [0, 12]


@pytest.mark.parametrize("name, message", [("garbled.json", "not JSON"), ("out_of_range.json", "trim 1"),
                                           ("missing.json", "codes file")])
def test_bad_codes_file_fails(name, message):
    with pytest.raises(lm.MeasureError, match=message):
        lm.read_codes(os.path.join(CASES, "codes", name))


@pytest.mark.parametrize("codes", [{"dac": 256, "trim": [[0, 0]] * 4, "sense": [0, 0]},
                                   {"dac": 75, "trim": [[0, 0]] * 3, "sense": [0, 0]},
                                   {"dac": 75, "trim": [[2, 0]] * 4, "sense": [0, 0]},
                                   {"dac": 75, "trim": [[0, 0]] * 4, "sense": [0, 0], "gain": 3}])
def test_bad_codes_are_refused(codes):
    with pytest.raises(lm.MeasureError):
        lm.check_codes(codes)


def test_code_arguments_override_the_file():
    import argparse
    import lane
    args = argparse.Namespace(codes=os.path.join(CASES, "codes", "trimmed.json"), dac=None, trim0=None, trim1=None,
                              trim2=[1, 7], trim3=None, sense=None)
    codes = lane.resolve_codes(args)
    print(lm.describe_codes(codes))
    assert codes["dac"] == 150 and codes["trim"][2] == [1, 7] and codes["trim"][3] == [1, 63]
    args.codes, args.dac = None, 74
    codes = lane.resolve_codes(args)
    assert codes["dac"] == 74 and codes["trim"][2] == [1, 7] and codes["trim"][0] == [0, 0]


# Stage errors
@pytest.mark.parametrize("delay", [0, 3, 11])
def test_stage_errors_find_a_planted_error_at_any_latency(delay):
    sent = lm.prbs7(200)[1::4]
    stream = np.concatenate([np.zeros(delay, dtype=np.int8), sent])
    stream[delay + 20] ^= 1
    errors, compared, offset = lm.stage_errors(stream, sent, 5, len(sent))
    print(f"delay {delay}: {errors} errors in {compared} bits at offset {offset}")
    assert (errors, offset) == (1, -delay)
    assert compared == len(sent) - 5


def test_stage_errors_count_only_the_compared_window():
    sent = lm.prbs7(200)[::4]
    stream = sent.copy()
    stream[2] ^= 1
    stream[30] ^= 1
    errors, compared, offset = lm.stage_errors(stream, sent, 10, len(sent))
    print(errors, compared, offset)
    assert (errors, compared, offset) == (1, len(sent) - 10, 0)


def test_stage_errors_of_an_inverted_stage_are_half_or_more():
    sent = lm.prbs7(400)[::4]
    errors, compared, _ = lm.stage_errors(1 - sent, sent, 0, len(sent))
    print(errors, compared)
    assert errors >= compared // 4


def test_stage_errors_need_decisions():
    with pytest.raises(lm.MeasureError, match="no decision"):
        lm.stage_errors([], lm.prbs7(50), 0, 50)


def test_stage_errors_keep_the_whole_window_when_a_period_later_also_fits():
    sent = lm.prbs7(1200)[2::4]
    errors, compared, offset = lm.stage_errors(sent, sent, 0, len(sent))
    print(errors, compared, offset)
    assert (errors, compared, offset) == (0, len(sent), 0)


def test_start_holds_the_dac_references_and_sets_the_front_end():
    import lane
    assert lane.is_free("xlane.xbias.line")
    assert lane.is_free("xlane.xfront.xch.ct2")
    assert lane.is_free("xlane.chp")
    assert not lane.is_free("xlane.xfront.xdac.gate")
    assert not lane.is_free("xlane.xfront.xdacdummy.gate")
    assert not lane.is_free("xlane.s0p")
    assert not lane.is_free("xlane.cmfba")


def lane_deck(start, conditions=None, slices=None, corner_name="tt"):
    import argparse
    import lane
    conditions = conditions or {"iref": 1.7, "xlane.xbias.line": 0.889, "xlane.xfront.xdac.gate": 0.917,
                                "xlane.xfront.xdacdummy.gate": 0.915, "xlane.xsense.af": 1.47,
                                "xlane.xsense.bf": 1.46, "xlane.xsense.kn": 1.9, "xlane.wclk": 0.0}
    args = argparse.Namespace(skew=lane.SKEW, shift=lane.SHIFT_RISE, word=lane.WORD_RISE, step=5, cmfb=[1.41, 1.12],
                              slices=slices)
    corner = dict(name=corner_name, temp=27, vdd=1.2, vcc=2.5)
    codes = {"dac": 75, "trim": [[0, 0]] * 4, "sense": [0, 0]}
    return lane.build_deck(args, corner, [], [], "far_end.spice", "header.spice", lm.prbs7(40), 4850, ["pad"],
                           conditions, codes, start).splitlines()


def pins(deck):
    found = {}
    for line in deck:
        if line.startswith("bhold_"):
            node = line.split()[1]
            found[node] = float(line.split("(v(" + node + ") - ")[1].split(")")[0])
    return found


def test_start_pins_slices_cmfb_and_the_chosen_nodes():
    import lane
    deck = lane_deck(lane.SHORT_START, slices=[2.47, 2.21, 2.2, 2.46])
    pinned = pins(deck)
    assert pinned["xlane.s0p"] == 2.47 and pinned["xlane.s0n"] == 2.47 and pinned["xlane.s1n"] == 2.21
    assert pinned["xlane.s2p"] == 2.2 and pinned["xlane.s3n"] == 2.46
    assert pinned["xlane.cmfba"] == 1.41 and pinned["xlane.cmfbb"] == 1.12
    assert pinned["qcc"] == 0 and pinned["qdd"] == 0
    assert pinned["xlane.xfront.xdac.gate"] == 0.917 and pinned["xlane.xsense.af"] == 1.47
    assert pinned["xlane.xbias.line"] == 0.889
    assert lane.SHORT_START[0] in deck
    assert not any("xdac.gate" in line for line in deck if line.startswith(".ic"))

    deck = lane_deck(lane.MID_START)
    pinned = pins(deck)
    assert pinned["xlane.s0p"] == pytest.approx(2.47) and pinned["xlane.s2n"] == pytest.approx(2.2)
    assert pinned["xlane.xbias.line"] == 0.889 and pinned["xlane.xfront.xdac.gate"] == 0.917
    assert "iref" not in pinned and "xlane.xsense.kn" not in pinned
    started = " ".join(line for line in deck if line.startswith(".ic"))
    assert "xbias.line" not in started and "xdac.gate" not in started
    assert "xsense" not in started and "wclk" not in started and "v(iref)" not in started


def test_start_holds_release_after_time_zero():
    import lane
    line = lane.start_holds({"xlane.s0p": 2.5})[0]
    condition, pull = line.split("i=")[1].split(" ? ")
    assert condition == f"(time < {lane.HOLD_END_S:g})"
    assert pull.endswith(" : 0")
    assert lane.HOLD_SIEMENS * np.exp(-lane.HOLD_END_S / lane.HOLD_FADE_S) < 1e-12
    assert lane.start_holds({"xlane.xid.untied_substrate": -3e-7}) == []


# Run statistics
def test_run_statistics_split_the_operating_point_from_the_transient():
    with open(os.path.join(CASES, "lane_bench", "ngspice_acct.log")) as handle:
        text = handle.read()
    figures = lm.run_statistics(text)
    assert figures["operating_s"] == pytest.approx(34.982 - 7.37971)
    assert figures["operating_iterations"] == 1295 - 278
    assert figures["transient_s"] == pytest.approx(7.37971)
    assert figures["transient_iterations"] == 278
    assert figures["timepoints"] == 70


def test_run_statistics_refuse_a_missing_or_garbled_log():
    with open(os.path.join(CASES, "lane_bench", "ngspice_acct.log")) as handle:
        text = handle.read()
    for broken in ("", text.replace("Transient analysis time = 7.37971", ""),
                   text.replace("Total iterations = 1295", "Total iterations = many"),
                   text + "Total analysis time (seconds) = 40\n",
                   text.replace("Total analysis time (seconds) = 34.982", "Total analysis time (seconds) = 5")):
        with pytest.raises(lm.MeasureError):
            lm.run_statistics(broken)


def test_held_start_below_the_hot_corners():
    import lane
    deck = lane_deck(None, conditions={"xlane.xbias.line": 0.889, "xlane.xfront.xdac.gate": 0.917,
                                       "xlane.s0p": 2.5, "xlane.cmfba": 1.39, "xlane.xdeser3.q1": 1.2})
    print("\n".join(line for line in deck if line.startswith(("bhold_", ".ic", ".nodeset", ".options klu"))))
    assert lane.HELD_OPTRAN in deck and ".options klu" in deck
    assert not any(line.startswith(".ic") for line in deck)
    pinned = pins(deck)
    assert pinned == {"xlane.xfront.xdac.gate": 0.917, "xlane.s0p": 2.5, "xlane.cmfba": 1.39,
                      "xlane.xdeser3.q1": 1.2, "qcc": 0.0, "qdd": 0.0}
    set_near = [line for line in deck if line.startswith(".nodeset ")]
    assert set_near == [".nodeset v(xlane.xbias.line)=0.889"]
    assert ".options klu" in lane_deck(lane.MID_START)


def test_held_start_lets_the_pins_go_at_time_zero():
    import lane
    conditions = {"xlane.xbias.line": 0.889, "xlane.xfront.xdac.gate": 0.917, "xlane.s0p": 2.5, "xlane.cmfba": 1.39}
    for corner_name in ("tt", "ss_cold", "ff_cold"):
        deck = lane_deck(None, conditions=conditions, corner_name=corner_name)
        print("\n".join(line for line in deck if line.startswith(("bhold_", ".ic", ".nodeset"))))
        assert ".options klu" in deck and not any(line.startswith(".ic") for line in deck)
        pinned = [line for line in deck if line.startswith("bhold_")]
        assert len(pinned) == 5 and all(" i=(time <= 0) ? " in line and "exp(" not in line for line in pinned)
        assert pins(deck)["xlane.cmfba"] == 1.39
        assert ".nodeset v(xlane.xbias.line)=0.889" in deck
    hot = [line for line in lane_deck(lane.MID_START) if line.startswith("bhold_")]
    assert hot and all("exp(-time / 5e-12)" in line for line in hot)


def test_pins_cut_at_time_zero():
    import lane
    line = lane.start_holds({"xlane.s0p": 2.5}, at_zero=True)[0]
    assert line == "bhold_xlane_s0p xlane.s0p 0 i=(time <= 0) ? (v(xlane.s0p) - 2.5) * 1000 : 0"
    assert lane.start_holds({"xlane.xid.untied_substrate": -3e-7}, at_zero=True) == []


def test_stimulus_without_light_leaves_the_far_ends_out():
    import argparse
    import lane
    args = argparse.Namespace(skew=lane.SKEW, shift=lane.SHIFT_RISE, word=lane.WORD_RISE)
    corner = dict(name="tt", temp=27, vdd=1.2, vcc=2.5)
    whole = lane.stimulus(args, corner, lm.prbs7(40))
    dark = lane.stimulus(args, corner, lm.prbs7(40), light=False)
    assert any(line.startswith("xfar ") for line in whole) and any(line.startswith("blight") for line in whole)
    assert [line for line in whole if line.startswith(("xfar", "vdark"))] == [
        "xfar light pad vcc_supply 0 far_end", "vdark dark 0 0", "xfardummy dark dummy vcc_supply 0 far_end"]
    assert not any("far_end" in line or "light" in line.split()[0] for line in dark if line.strip())
    clocks = [line for line in whole if line.startswith(("bp0", "bword", "rp0"))]
    assert clocks and all(line in dark for line in clocks)
    assert "iref vcc_supply iref 100u" in dark


def test_slice_levels_as_the_clocks_stand_at_time_zero():
    import lane
    levels = lane.slice_levels(2.5)
    assert levels["xlane.s0p"] == 2.5 and levels["xlane.s1n"] == 2.5
    assert levels["xlane.s3p"] == pytest.approx(2.33) and levels["xlane.s3n"] == pytest.approx(2.33)
    assert levels["xlane.s2p"] == pytest.approx(2.15) and levels["xlane.s2n"] == pytest.approx(2.15)
    assert len(levels) == 8
    assert lane.slice_levels(2.75)["xlane.s2p"] == pytest.approx(2.4)


# Slice levels at the lane's time zero from the model's pulse run
def test_cycle_start_levels_sample_at_whole_periods(tmp_path):
    sys.path.insert(0, ROOT)
    from model import lane as model_lane
    from model import pulse
    time = np.arange(0, 3.05e-9, 5e-12)
    phase = np.sin(np.pi * time / 400e-12) ** 2
    names = ["time"] + [f"xcore.s{k}{side}" for k in range(4) for side in "pn"]
    columns = [time]
    for k in range(4):
        mode = 2.5 - 0.1 * (k + 1) * phase
        columns += [mode + 0.05, mode - 0.05]
    path = tmp_path / "pulse.raw"
    write_raw(str(path), names, np.column_stack(columns))
    levels = model_lane.cycle_start_levels(str(path), cycles=4)
    assert levels == pytest.approx([2.5, 2.5, 2.5, 2.5], abs=1e-9)
    late = model_lane.cycle_start_levels(str(path), cycles=2)
    assert late == pytest.approx([2.5] * 4, abs=1e-9)

    shifted = [time] + [column for column in columns[1:]]
    shifted[1] = np.where(time > 2e-9, 2.3, 2.5) + 0.05
    shifted[2] = shifted[1] - 0.1
    write_raw(str(path), names, np.column_stack(shifted))
    levels = model_lane.cycle_start_levels(str(path), cycles=4)
    assert levels[0] == pytest.approx((2.5 + 2.5 + 2.3 + 2.3) / 4)
    assert levels[1] == pytest.approx(2.5, abs=1e-9)

    write_raw(str(path), names, np.column_stack(columns)[:100])
    with pytest.raises(pulse.PulseError):
        model_lane.cycle_start_levels(str(path), cycles=4)
    with pytest.raises(pulse.PulseError):
        model_lane.cycle_start_levels(str(tmp_path / "missing.raw"))


def test_front_offset_over_the_last_prbs7_period():
    import lane

    # the difference is +-10 mV by the PRBS7 bits on a 2 mV offset, and 64 ones against 63 zeros add 10/127 mV
    bits = lm.prbs7(3 * lm.PRBS7_PERIOD)
    grid = np.arange(len(bits)) * 100e-12
    for offset in (2e-3, -2e-3):
        wave = offset + np.where(np.array(bits) > 0, 10e-3, -10e-3)
        averages = lane.period_averages(grid, wave, grid)
        print(f"offset {offset * 1e3:+.0f} mV: last period {averages[-1] * 1e3:+.4f} mV")
        assert averages[-1] == pytest.approx(offset + 10e-3 / lm.PRBS7_PERIOD, abs=1e-9)
        assert len(averages) == len(bits) - lm.PRBS7_PERIOD + 1
    with pytest.raises(lm.MeasureError):
        lane.period_averages(grid[:lm.PRBS7_PERIOD], wave[:lm.PRBS7_PERIOD], grid[:lm.PRBS7_PERIOD])
