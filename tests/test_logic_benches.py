"""Logic bench, reset test and calibration read-outs"""

import json
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import calibrate  # noqa: E402
import logic  # noqa: E402
import logic_cases  # noqa: E402
import reset  # noqa: E402
from logic_env import LATENCY  # noqa: E402


# Logic bench results
def test_results_count_cases_and_failures():
    cases = logic.read_results(os.path.join(CASES, "logic", "results_pass.xml"))
    print(cases)
    assert len(cases) == 3 and all(passed for _, passed in cases)


def test_failure_error_and_skip_all_count_as_failed():
    cases = logic.read_results(os.path.join(CASES, "logic", "results_fail.xml"))
    print(cases)
    assert [passed for _, passed in cases] == [True, False, False, False]


@pytest.mark.parametrize("name", ["results_garbled.xml", "results_empty.xml", "no_such_file.xml"])
def test_bad_results_fail(name):
    with pytest.raises(logic.BenchError) as error:
        logic.read_results(os.path.join(CASES, "logic", name))
    print(error.value)


# Reset log
OUTPUTS = {"prdata": 32, "dac_code": 8, "word64": 64}


def read_reset_case(name):
    with open(os.path.join(CASES, "reset", name)) as handle:
        return reset.read_log(handle.read(), OUTPUTS)


def test_clean_reset_log():
    found = read_reset_case("log_clean.txt")
    print(found)
    assert sum(u for _, u in found.values()) == 0
    assert sum(w for w, _ in found.values()) == 104


def test_unknown_bits_are_summed():
    found = read_reset_case("log_unknown.txt")
    print(found)
    assert found["dac_code"] == (8, 3) and found["word64"] == (64, 64)


@pytest.mark.parametrize("name", ["log_unfinished.txt", "log_garbled.txt"])
def test_bad_reset_log_fails(name):
    with pytest.raises(reset.BenchError) as error:
        read_reset_case(name)
    print(error.value)


def test_missing_output_fails():
    with pytest.raises(reset.BenchError, match="trim_mag"):
        with open(os.path.join(CASES, "reset", "log_clean.txt")) as handle:
            reset.read_log(handle.read(), {**OUTPUTS, "trim_mag": 24})


def test_reset_test_finds_a_register_without_reset(tmp_path):
    found = reset.run(str(tmp_path), [os.path.join(CASES, "reset", "leaky.sv")], "leaky")
    print(found)
    assert found == {"kept": (4, 0), "lost": (8, 8)}


# Calibration codes
def test_codes_in_the_lane_layout():
    with open(os.path.join(CASES, "logic", "codes_good.json")) as handle:
        codes = calibrate.check_codes(json.load(handle))
    print(codes)
    assert codes == {"dac": 150, "trim": [[0, 1], [1, 32], [0, 0], [1, 63]], "sense": [1, 5]}


@pytest.mark.parametrize("name", ["codes_magnitude_64.json", "codes_dac_256.json", "codes_three_trims.json",
                                  "codes_partial.json"])
def test_bad_codes_fail(name):
    with open(os.path.join(CASES, "logic", name)) as handle:
        codes = json.load(handle)
    with pytest.raises(ValueError) as error:
        calibrate.check_codes(codes)
    print(error.value)


# Missing simulator
@pytest.mark.parametrize("script", ["logic.py", "reset.py"])
def test_bench_fails_without_icarus(script, tmp_path):
    env = {**os.environ, "PATH": str(tmp_path)}
    command = [sys.executable, os.path.join(ROOT, "benches", script), "--dir", str(tmp_path / "run")]
    result = subprocess.run(command, env=env, capture_output=True, text=True)
    print(result.stdout + result.stderr)
    assert result.returncode != 0
    assert "not on the PATH" in result.stderr
    assert " = " not in result.stdout


# PRBS7 checker's reference
def prbs7_words(count, seed=0x5B):
    bits = [(seed >> k) & 1 for k in range(7)]
    while len(bits) < 32 * count + 7:
        bits.append(bits[-6] ^ bits[-7])
    bits = bits[7:]
    return [sum(bit << k for k, bit in enumerate(bits[32 * w:32 * w + 32])) for w in range(count)]


def test_predictions_hold_on_prbs7():
    words = prbs7_words(3)
    print([f"{w:#010x}" for w in words])
    assert logic_cases.predictions_hold(words[0], words[1])
    assert logic_cases.predictions_hold(words[1], words[2])


@pytest.mark.parametrize("flip", [1 << 0, 1 << 13, 1 << 31])
def test_one_wrong_bit_breaks_the_predictions(flip):
    words = prbs7_words(2)
    assert not logic_cases.predictions_hold(words[0], words[1] ^ flip)


@pytest.mark.parametrize("pattern", [0x00000000, 0xFFFFFFFF, 0x55555555, 0x33333333])
def test_dead_streams_never_hold(pattern):
    assert not logic_cases.predictions_hold(pattern, pattern)


@pytest.mark.parametrize("word", [None, -1, 1 << 32, 3.0])
def test_predictions_refuse_a_garbled_word(word):
    with pytest.raises(ValueError):
        logic_cases.predictions_hold(0x12345678, word)


def test_drop_edge_in_one_block():
    counts = [(10, 4), (11, 0), (12, 0), (13, 4), (14, 0)]
    assert logic_cases.drop_edge(counts) == 13 + LATENCY["prbs_drop"]


def test_drop_edge_holds_across_five_words():
    assert logic_cases.drop_edge([(10, 4), (11, 0), (12, 0), (13, 0), (14, 4), (15, 0)]) is None
    assert logic_cases.drop_edge([(10, 3), (11, 4)]) is None


@pytest.mark.parametrize("counts", [[(20, 7), (21, 1)], [(20, 1), (21, 7)]])
def test_drop_edge_takes_the_word_that_completes_the_block(counts):
    assert logic_cases.drop_edge(counts) == 21 + LATENCY["prbs_drop"]


def test_drop_edge_refuses_impossible_counts():
    with pytest.raises(ValueError):
        logic_cases.drop_edge([(10, 33)])
    with pytest.raises(ValueError):
        logic_cases.drop_edge([(10, -1)])
