"""Flow bench report parsers"""

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "flow")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import flow  # noqa: E402


def case(name):
    return os.path.join(CASES, name)


# Per-corner slack
def test_corners_give_the_worst_group_of_each_corner():
    slacks = flow.parse_corners(case("corners.rpt"))
    print(slacks)
    assert slacks["setup"] == {"slow": -2.6713, "fast": 0.8271}
    assert slacks["hold"] == {"slow": 0.1585, "fast": 0.0521}


@pytest.mark.parametrize("name", ["corners.rpt", "corners_fast_first.rpt"])
def test_worst_corner_in_either_order(name):
    slacks = flow.parse_corners(case(name))
    setup = flow.worst(slacks["setup"])
    hold = flow.worst(slacks["hold"])
    print(name, setup, hold)
    assert setup == (-2.6713, "slow")
    assert hold == (0.0521, "fast")


@pytest.mark.parametrize("name", ["corners_no_fast_hold.rpt", "corners_garbled.rpt", "no_such_file.rpt"])
def test_bad_corner_reports_fail(name):
    with pytest.raises(flow.FlowError) as error:
        flow.parse_corners(case(name))
    print(error.value)


# Cell count and area
def test_metrics_give_cells_and_area():
    path = case("6_report.json")
    metrics = flow.parse_metrics(path)
    cells = flow.metric(metrics, "finish__design__instance__count__stdcell", path)
    area = flow.metric(metrics, "finish__design__instance__area__stdcell", path)
    print(cells, area)
    assert cells == 3512
    assert area == pytest.approx(58123.4)


@pytest.mark.parametrize("name, key", [
    ("6_report.json", "finish__design__instance__count__macros"),
    ("6_report_text_value.json", "finish__design__instance__area__stdcell"),
])
def test_missing_or_wrong_metric_fails(name, key):
    path = case(name)
    with pytest.raises(flow.FlowError) as error:
        flow.metric(flow.parse_metrics(path), key, path)
    print(error.value)


@pytest.mark.parametrize("name", ["6_report_garbled.json", "no_such_file.json"])
def test_bad_metrics_file_fails(name):
    with pytest.raises(flow.FlowError) as error:
        flow.parse_metrics(case(name))
    print(error.value)


# Worst paths
def test_paths_pair_start_end_and_slack():
    paths = flow.worst_paths(case("slow_paths.rpt"))
    print(paths)
    assert paths == [
        ("u_reset_sync.rst_n_sync$_DFF_PN0_", "sense_q$_DFF_PN0_", -4.074),
        ("u_prbs.state[5]$_DFFE_PN0P_", "u_prbs.errors[13]$_DFFE_PN0P_", -2.378),
    ]


def test_paths_without_slack_fail():
    with pytest.raises(flow.FlowError) as error:
        flow.worst_paths(case("slow_paths_cut.rpt"))
    print(error.value)


# Antennas after routing
def test_antennas_take_the_last_check():
    count = flow.parse_antennas(case("route_antennas.log"), case("drt_antennas.log"))
    print(count)
    assert count == 1


@pytest.mark.parametrize("log, report", [
    ("route_no_antenna_summary.log", "drt_antennas.log"),
    ("route_antennas.log", "no_such_file.log"),
    ("no_such_file.log", "drt_antennas.log"),
])
def test_missing_antenna_summary_or_report_fails(log, report):
    with pytest.raises(flow.FlowError) as error:
        flow.parse_antennas(case(log), case(report))
    print(error.value)


# Routing violations
@pytest.mark.parametrize("report, log, count", [
    ("route_drc_clean.rpt", "route_clean.log", 0),
    ("route_drc.rpt", "route_two.log", 2),
    ("route_drc.rpt", "route_clean.log", 2),
])
def test_drc_counts_the_listed_violations(report, log, count):
    found = flow.parse_drc(case(report), case(log))
    print(report, log, found)
    assert found == count


@pytest.mark.parametrize("report, log", [
    ("route_drc_clean.rpt", "route_two.log"),
    ("route_drc_garbled.rpt", "route_two.log"),
    ("route_drc.rpt", "route_no_antenna_summary.log"),
    ("no_such_file.rpt", "route_clean.log"),
])
def test_bad_drc_report_fails(report, log):
    with pytest.raises(flow.FlowError) as error:
        flow.parse_drc(case(report), case(log))
    print(error.value)


# Worst corner against the flow's own worst
def test_slack_that_disagrees_with_the_flow_fails():
    slacks = flow.parse_corners(case("corners.rpt"))
    flow.agree(slacks["setup"], -2.6713, "setup")
    with pytest.raises(flow.FlowError) as error:
        flow.agree(slacks["setup"], -1.3356, "setup")
    print(error.value)


# RTL list and bench exit
def test_rtl_list_is_the_logic_benchs():
    import logic_env

    files = flow.rtl_files(None)
    print(files)
    assert [os.path.relpath(path, ROOT) for path in files] == logic_env.RTL


def test_rtl_folder_without_a_file_fails(tmp_path):
    (tmp_path / "lane_pkg.sv").write_text("package lane_pkg; endpackage\n")
    with pytest.raises(flow.FlowError) as error:
        flow.rtl_files(str(tmp_path))
    print(error.value)


def test_bench_without_reports_exits_with_a_message(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "flow.py"), "--dir", str(tmp_path),
                             "--report-only"], capture_output=True, text=True)
    print(result.stderr)
    assert result.returncode == 2
    assert "flow bench error" in result.stderr
    assert "setup_slack_ns" not in result.stdout
