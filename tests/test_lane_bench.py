"""Lane bench on calibrated codes"""

import json
import os

import pytest

import lane_bench as bench

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "lane_bench")
FAKE_LANE = os.path.join(CASES, "fake_lane.py")
FAKE_CALIBRATE = os.path.join(CASES, "fake_calibrate.py")

PREPARED = {
    "eye_mv": 180.0,
    "slice_eye_mv": [180.0, 190.0, 200.0, 210.0],
    "gain_mv_per_ua": [6.0, 10.0, 8.0, 8.0],
    "offset_ua": [2.0, 2.0, -1.0, 0.5],
    "noise_ua": 1.5,
    "noise_mv": 9.0,
    "skew_ps": 70.0,
    "cmfb_lines": [1.3525, 1.2875],
    "slice_start": [2.47, 2.21, 2.2, 2.468],
    "dark_offset_ua": [-2.0, 1.0, 0.5, -0.5],
    "dac_ua": [0.5 + 0.95 * code for code in range(256)],
    "slice_trims": [{"zero": [0.0, 0.01], "bits": [[0.8 * (1 << b) for b in range(6)],
                                                   [-0.7 * (1 << b) for b in range(6)]]}] * 4,
    "trim_step_ua": [0.75] * 4,
    "reset_ohm": 140.0,
    "front": {"lit_mv": 14.0, "dark_mv": 1.0, "slope_mv_per_ua": 3.5, "tia_input_v": 0.77},
}


@pytest.fixture
def fakes(monkeypatch, tmp_path):
    """Bench wired to the stand-in scripts, the model replaced by PREPARED."""
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_DIR", "LANE_BENCH_FAKE_LANE", "LANE_BENCH_FAKE_CALIBRATE"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setattr(bench, "LANE", FAKE_LANE)
    monkeypatch.setattr(bench, "CALIBRATE", FAKE_CALIBRATE)
    monkeypatch.setattr(bench.kit, "COUNTS", {"iterations": 0, "timepoints": 0, "runs": 0, "uncounted": 0})
    calls = []

    def prepare(folder, header, netlists, corner, skew_ps):
        calls.append(skew_ps)
        return dict(PREPARED)

    monkeypatch.setattr(bench, "prepare_model", prepare)
    monkeypatch.setenv("LANE_BENCH_RECORD", str(tmp_path / "lane_record.json"))
    monkeypatch.setenv("LANE_BENCH_PARAMS_RECORD", str(tmp_path / "params_record.json"))
    return tmp_path, calls


def run(tmp_path, capsys):
    code = bench.main(["--dir", str(tmp_path / "run"), "--corner", "tt"])
    out = capsys.readouterr().out
    return code, out


# Eye error
def test_eye_error_on_known_eyes():
    assert bench.eye_error_pct(180.0, 200.0) == pytest.approx(10.0)
    assert bench.eye_error_pct(220.0, 200.0) == pytest.approx(10.0)
    assert bench.eye_error_pct(200.0, 180.0) == pytest.approx(11.111, abs=1e-3)
    assert bench.eye_error_pct(400.0, 200.0) == pytest.approx(100.0)
    assert bench.eye_error_pct(100.0, 200.0) == pytest.approx(50.0)


def test_eye_error_refuses_a_closed_or_missing_eye():
    for model, lane in ((180.0, 0.0), (180.0, -20.0), (float("nan"), 200.0), (180.0, float("inf"))):
        with pytest.raises(bench.BenchError):
            bench.eye_error_pct(model, lane)


# Parameter mapping
def test_parameters_referred_through_the_mean_gain():
    params = bench.stream_params(PREPARED)
    assert params["iavg_ua"] == 75.0
    assert params["oma_uapp"] == 50.0
    assert params["slice_gain"] == pytest.approx([0.75, 1.25, 1.0, 1.0])
    assert params["slice_offset_ua"] == pytest.approx([-1.5, 1.25, 0.5, -0.5])
    assert params["noise_ua_rms"] == pytest.approx(9.0 / 8.0)
    assert params["dac_ua"][80] == pytest.approx(76.5)

    # each slice's trim through its own gain, like its offset
    assert params["slice_trims"][0]["bits"][0][0] == pytest.approx(0.6)
    assert params["slice_trims"][1]["bits"][1][5] == pytest.approx(-0.7 * 32 * 1.25)
    assert params["slice_trims"][1]["zero"] == pytest.approx([0.0, 0.0125])


def test_parameters_load_into_the_word_level_model():
    from model.stream import Lane
    lane = Lane(bench.stream_params(PREPARED))
    assert list(lane.slice_offset_ua) == pytest.approx([-1.5, 1.25, 0.5, -0.5])
    assert lane.dac_current_ua(80) == pytest.approx(76.5)
    assert lane.slice_trim_ua(0, 0, 3) == pytest.approx(0.6 * 3)
    assert lane.slice_trim_ua(1, 1, 2) == pytest.approx(0.0125 - 1.4 * 1.25)


def test_parameters_refuse_a_bad_model_result():
    for change in ({"gain_mv_per_ua": [8.0, 8.0, 0.0, 8.0]}, {"gain_mv_per_ua": [8.0, 8.0, 8.0]},
                   {"dark_offset_ua": [1.0, float("nan"), 0.0, 0.0]}, {"noise_mv": 0.0}, {"noise_mv": None},
                   {"dark_offset_ua": None}, {"dac_ua": [1.0] * 255}, {"dac_ua": [100.0 - c for c in range(256)]},
                   {"slice_trims": PREPARED["slice_trims"][:3]}, {"slice_trims": [{"zero": [0, 0]}] * 4},
                   {"slice_trims": [{"zero": [0, 0], "bits": [[1.0] * 6, [-1.0] * 5]}] * 4}):
        with pytest.raises(bench.BenchError):
            bench.stream_params({**PREPARED, **change})


# Lane bench's skew
def test_start_levels_from_the_model():
    start = bench.start_levels({"cmfb_lines": [1.41, 1.12], "slice_start": [2.47, 2.21, 2.2, 2.46]})
    assert start == {"cmfb": [1.41, 1.12], "slices": [2.47, 2.21, 2.2, 2.46]}
    start = bench.start_levels({"cmfb_lines": [1.12, 1.41], "slice_start": [2.46, 2.2, 2.21, 2.47]})
    assert start == {"cmfb": [1.12, 1.41], "slices": [2.46, 2.2, 2.21, 2.47]}
    good = {"cmfb_lines": [1.4, 1.3], "slice_start": [2.47, 2.21, 2.2, 2.46]}
    for key, value in (("cmfb_lines", None), ("cmfb_lines", [1.4]), ("cmfb_lines", [1.4, float("nan")]),
                       ("cmfb_lines", [0.0, 1.4]), ("cmfb_lines", ["high", 1.4]), ("slice_start", [2.4] * 3),
                       ("slice_start", [2.4, 2.4, 2.4, 3.5])):
        broken = dict(good)
        if value is None:
            del broken[key]
        else:
            broken[key] = value
        with pytest.raises(bench.BenchError):
            bench.start_levels(broken)


def test_skew_comes_from_the_lane_parser(tmp_path):
    assert bench.lane_skew(FAKE_LANE) == 70.0
    script = tmp_path / "named.py"
    script.write_text('SKEW_PS = 85\nparser.add_argument("--skew", type=float, default=SKEW_PS)\n')
    assert bench.lane_skew(str(script)) == 85.0
    script.write_text('parser.add_argument("--bits", type=int, default=508)\n')
    with pytest.raises(bench.BenchError):
        bench.lane_skew(str(script))


# Lane figures
def test_lane_figures_kept_as_printed():
    text = ("errors = 0\nbits = 508\neye_mv = 201.3\nenergy_pj = 1.5\nsoa_margin_mv = 99\nsettle_ns = 4\n"
            "front_offset_mv = -2.5\ncpu_s = 12\nnewton_iterations = 10\ntimepoints = 5\nngspice_runs = 1\n"
            "uncounted_runs = 0\n")
    figures = bench.parse_figures(text)
    assert figures["eye_mv"] == (201.3, "eye_mv = 201.3")
    assert figures["front_offset_mv"] == (-2.5, "front_offset_mv = -2.5")
    for broken in (text.replace("eye_mv = 201.3\n", ""), text + "lane finished\n", text.replace("4", "nan"),
                   text.replace("front_offset_mv = -2.5\n", ""), text.replace("timepoints = 5\n", "")):
        with pytest.raises(bench.BenchError):
            bench.parse_figures(broken)


# Whole bench on stand-ins
def test_bench_prints_lane_figures_and_eye_error(fakes, capsys):
    tmp_path, calls = fakes
    code, out = run(tmp_path, capsys)
    assert code == 0
    lines = out.splitlines()
    assert lines[:7] == ["errors = 0", "bits = 508", "eye_mv = 200", "energy_pj = 1.532", "soa_margin_mv = 121.5",
                         "settle_ns = 4.25", "front_offset_mv = 1.9"]
    assert lines[7] == "eye_error_pct = 10"

    # 1.9 mV lane against 1.0 mV dark on 3.5 mV/uA
    assert lines[8] == "front_offset_ua = 0.2571"
    assert lines[9].startswith("front_offset_limit_ua = ")
    assert lines[10].startswith("cpu_s = ") and lines[10] != "cpu_s = 900"
    assert lines[11:13] == ["newton_iterations = 5000", "timepoints = 700"]
    assert lines[13:] == ["ngspice_runs = 2", "uncounted_runs = 0"]

    # skew and codes reach the lane
    assert calls == [70.0]
    record = json.loads((tmp_path / "lane_record.json").read_text())
    argv = record["argv"]
    assert argv[argv.index("--skew") + 1] == "70"
    assert argv[argv.index("--dir") + 1] == str(tmp_path / "run" / "lane")
    assert record["codes"] == {"dac": 76, "trim": [[0, 1], [1, 2], [0, 0], [1, 5]], "sense": [1, 3]}
    assert argv[argv.index("--cmfb") + 1:argv.index("--cmfb") + 3] == ["1.3525", "1.2875"]
    assert argv[argv.index("--slices") + 1:argv.index("--slices") + 5] == ["2.4700", "2.2100", "2.2000", "2.4680"]
    params = json.loads((tmp_path / "params_record.json").read_text())
    assert params["slice_gain"] == pytest.approx([0.75, 1.25, 1.0, 1.0])


def test_bench_passes_the_signoff_environment(fakes, capsys, monkeypatch):
    tmp_path, _ = fakes
    folder = tmp_path / "signoff"
    folder.mkdir()
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    for name, value in (("SIGNOFF_NETLIST", str(tmp_path / "cells.spice")), ("SIGNOFF_DIR", str(folder)),
                        ("SIGNOFF_HEADER", str(tmp_path / "header.spice")), ("SIGNOFF_CORNER", "ss_cold"),
                        ("SIGNOFF_TEMP", "0"), ("SIGNOFF_VDD", "1.14"), ("SIGNOFF_VCC", "2.375")):
        monkeypatch.setenv(name, value)
    assert bench.main([]) == 0
    record = json.loads((tmp_path / "lane_record.json").read_text())
    assert record["signoff_dir"] == str(folder / "lane")
    assert "--dir" not in record["argv"]
    assert (folder / "lane" / ".spiceinit").exists()
    assert "eye_error_pct = 10" in capsys.readouterr().out


@pytest.mark.parametrize("mode", ["fail", "cannot-run", "missing", "garbled", "partial"])
def test_bench_fails_without_good_codes(fakes, capsys, monkeypatch, mode):
    tmp_path, _ = fakes
    monkeypatch.setenv("LANE_BENCH_FAKE_CALIBRATE", mode)
    code, out = run(tmp_path, capsys)
    assert code != 0
    assert out == ""
    assert not (tmp_path / "lane_record.json").exists()


@pytest.mark.parametrize("mode", ["fail", "garbled", "no-codes", "no-counts"])
def test_bench_fails_when_the_lane_does(fakes, capsys, monkeypatch, mode):
    tmp_path, _ = fakes
    monkeypatch.setenv("LANE_BENCH_FAKE_LANE", mode)
    code, out = run(tmp_path, capsys)
    assert code != 0
    assert out == ""


# Hot start on the lane's codes
def run_hot(fakes, capsys, monkeypatch, found):
    tmp_path, _ = fakes
    calls = []

    def trimmed(folder, corner, codes, lines, report):
        calls.append((os.path.basename(folder), corner["temp"], codes["trim"], list(lines)))
        if isinstance(found, Exception):
            raise found
        return found

    from model import runs
    monkeypatch.setattr(runs, "trimmed_start", trimmed)
    code = bench.main(["--dir", str(tmp_path / "run"), "--corner", "ss_hot"])
    return code, capsys.readouterr().out, calls


def test_lane_bench_starts_the_hot_lane_on_the_trimmed_levels(fakes, capsys, monkeypatch):
    tmp_path, _ = fakes
    found = {"cmfb": [1.2006, 1.2249], "slices": [2.346, 2.095, 2.083, 2.336], "currents_ua": []}
    code, out, calls = run_hot(fakes, capsys, monkeypatch, found)
    assert code == 0 and "eye_error_pct = 10" in out
    assert calls == [("trimmed", 105, [[0, 1], [1, 2], [0, 0], [1, 5]], [1.3525, 1.2875])]
    argv = json.loads((tmp_path / "lane_record.json").read_text())["argv"]
    assert argv[argv.index("--cmfb") + 1:argv.index("--cmfb") + 3] == ["1.2006", "1.2249"]
    assert argv[argv.index("--slices") + 1:argv.index("--slices") + 5] == ["2.3460", "2.0950", "2.0830", "2.3360"]


def test_lane_bench_fails_when_the_trimmed_levels_do(fakes, capsys, monkeypatch):
    from model import pulse
    tmp_path, _ = fakes
    code, out, _ = run_hot(fakes, capsys, monkeypatch, pulse.PulseError("the held current never passes through zero"))
    assert code != 0 and out == ""
    assert not (tmp_path / "lane_record.json").exists()
    code, out, _ = run_hot(fakes, capsys, monkeypatch, {"cmfb": [1.2, 3.5], "slices": [2.3] * 4})
    assert code != 0 and out == ""


# Cherry-Hooper offset against the dark offset
def test_dead_band_read_from_the_package(tmp_path):
    assert bench.dead_band_counts() == 4
    package = tmp_path / "lane_pkg.sv"
    package.write_text("  localparam logic [6:0]  DEAD_BAND_RESET     = 7'd9;\n")
    assert bench.dead_band_counts(str(package)) == 9
    for text in ("  localparam logic [6:0]  DEAD_BAND = 7'd9;\n", "DEAD_BAND_RESET = seven;\n"):
        package.write_text(text)
        with pytest.raises(bench.BenchError):
            bench.dead_band_counts(str(package))
    with pytest.raises(bench.BenchError):
        bench.dead_band_counts(str(tmp_path / "missing.sv"))


def test_dead_band_through_the_density_slope():
    # 4 of 256 on a 1 uA spread: 4 / 256 x sqrt(2 pi)
    assert bench.dead_band_ua(4, 1.0) == pytest.approx(0.039166, abs=1e-6)
    assert bench.dead_band_ua(8, 0.5) == pytest.approx(0.039166, abs=1e-6)
    for counts, spread in ((-1, 1.0), (4, 0.0), (4, float("nan"))):
        with pytest.raises(bench.BenchError):
            bench.dead_band_ua(counts, spread)


def test_front_offset_against_the_dark_offset():
    front = {"lit_mv": 14.0, "dark_mv": 1.0, "slope_mv_per_ua": 4.0}
    check = bench.front_offset_check(3.0, front, 0.93, 0.25, 0.05)
    assert check["lane_ua"] == pytest.approx(0.75) and check["dark_ua"] == pytest.approx(0.25)
    assert check["difference_ua"] == pytest.approx(0.5)
    assert check["limit_ua"] == pytest.approx(1.23)
    check = bench.front_offset_check(-1.0, front, 0.93, 0.25, 0.05)
    assert check["difference_ua"] == pytest.approx(-0.5)
    with pytest.raises(bench.BenchError):
        bench.front_offset_check(3.0, {**front, "slope_mv_per_ua": 0.0}, 0.93, 0.25, 0.05)


def test_front_offset_limit_printed_from_the_steps(fakes, capsys):
    from model.stream import Lane
    tmp_path, _ = fakes
    code, out = run(tmp_path, capsys)
    assert code == 0
    spread = Lane(bench.stream_params(PREPARED)).sense_spread_ua()
    limit = 0.95 + 0.254 + 4 / 256 * (2 * 3.141592653589793) ** 0.5 * spread
    printed = [line for line in out.splitlines() if line.startswith("front_offset_limit_ua = ")]
    assert printed and float(printed[0].split("=")[1]) == pytest.approx(limit, rel=1e-3)


@pytest.mark.parametrize("change", [{"front": None}, {"front": {"lit_mv": 14.0, "dark_mv": 1.0}},
                                    {"trim_step_ua": [0.7] * 3}, {"dark_offset_ua": None}, {"dac_ua": None}])
def test_bench_fails_on_missing_steps(fakes, capsys, monkeypatch, change):
    tmp_path, _ = fakes
    broken = {key: value for key, value in {**PREPARED, **change}.items() if value is not None}
    monkeypatch.setattr(bench, "prepare_model", lambda *args: dict(broken))
    code, out = run(tmp_path, capsys)
    assert code != 0 and out == ""
    assert not (tmp_path / "lane_record.json").exists()
