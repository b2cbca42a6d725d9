import json
import os
import shutil
import subprocess
import sys

import pytest

from measure import flow

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def case(name):
    return os.path.join(CASES, name)


def write_json(path, table):
    with open(path, "w", encoding="utf-8") as stream:
        json.dump(table, stream)
    return str(path)


# slack

def test_corner_slacks_take_the_least_group():
    slacks = flow.corner_slacks(case("flow_corners.rpt"))
    assert slacks["slow"]["setup"] == pytest.approx(18.53)
    assert slacks["slow"]["hold"] == pytest.approx(0.2823)
    assert slacks["fast"]["setup"] == pytest.approx(79.2226)
    assert slacks["fast"]["hold"] == pytest.approx(-0.0909)


def test_worst_slacks_over_corners_keep_the_sign():
    setup, hold = flow.worst_slacks(flow.corner_slacks(case("flow_corners.rpt")))
    assert setup == pytest.approx(18.53)
    assert hold == pytest.approx(-0.0909)


@pytest.mark.parametrize("slow, fast", [((5.0, 0.3), (7.0, 0.1)), ((7.0, 0.1), (5.0, 0.3))])
def test_worst_slacks_in_both_orders(slow, fast):
    slacks = {"slow": {"setup": slow[0], "hold": slow[1]}, "fast": {"setup": fast[0], "hold": fast[1]}}
    assert flow.worst_slacks(slacks) == (5.0, 0.1)


def test_corner_missing_fails():
    with pytest.raises(flow.FlowError, match="fast"):
        flow.corner_slacks(case("flow_corners_no_fast.rpt"))


def test_garbled_slack_fails():
    with pytest.raises(flow.FlowError, match="not a number"):
        flow.corner_slacks(case("flow_corners_garbled.rpt"))


def test_missing_slack_report_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(str(tmp_path / "6_corners.rpt"))


# routing

def test_route_violations_add_drc_and_antenna():
    assert flow.drc_count(case("flow_route_drc.rpt")) == 3
    assert flow.route_violations(case("flow_route_drc.rpt"), case("flow_route.json")) == 5


def test_clean_route(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("")
    table = write_json(tmp_path / "route.json", {"detailedroute__route__drc_errors": 0,
                                                 "detailedroute__antenna__violating__nets": 0})
    assert flow.route_violations(str(report), table) == 0


def test_report_and_metric_disagree_fails(tmp_path):
    table = write_json(tmp_path / "route.json", {"detailedroute__route__drc_errors": 4,
                                                 "detailedroute__antenna__violating__nets": 0})
    with pytest.raises(flow.FlowError, match="3 markers"):
        flow.route_violations(case("flow_route_drc.rpt"), table)


def test_antenna_count_missing_fails():
    with pytest.raises(flow.FlowError, match="antenna"):
        flow.route_violations(case("flow_route_drc.rpt"), case("flow_route_no_antenna.json"))


def test_garbled_drc_report_fails(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("segmentation fault\n")
    with pytest.raises(flow.FlowError, match="violation type"):
        flow.drc_count(str(report))


def test_missing_drc_report_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.drc_count(str(tmp_path / "5_route_drc.rpt"))


# power

def test_power_at_each_corner():
    assert flow.total_power(case("flow_finish_power.rpt"), "slow") == pytest.approx(3.03e-5)
    assert flow.total_power(case("flow_finish_power.rpt"), "fast") == pytest.approx(3.92e-5)


def test_power_corner_missing_fails():
    with pytest.raises(flow.FlowError, match="typical"):
        flow.total_power(case("flow_finish_power.rpt"), "typical")


def test_power_total_cut_fails(tmp_path):
    text = open(case("flow_finish_power.rpt"), encoding="utf-8").read()
    report = tmp_path / "6_finish.rpt"
    report.write_text(text.replace("3.92e-05 100.0%", ""))
    with pytest.raises(flow.FlowError, match="fast"):
        flow.total_power(str(report), "fast")


def test_power_section_missing_fails(tmp_path):
    text = open(case("flow_finish_power.rpt"), encoding="utf-8").read()
    report = tmp_path / "6_finish.rpt"
    report.write_text(text.replace("finish report_power", "finish report_clock_skew"))
    with pytest.raises(flow.FlowError, match="report_power"):
        flow.total_power(str(report), "fast")


# whole work folder

def work_folder(tmp_path):
    reports = tmp_path / "reports" / flow.SUBFOLDER
    logs = tmp_path / "logs" / flow.SUBFOLDER
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    shutil.copy(case("flow_corners.rpt"), reports / "6_corners.rpt")
    shutil.copy(case("flow_route_drc.rpt"), reports / "5_route_drc.rpt")
    shutil.copy(case("flow_finish_power.rpt"), reports / "6_finish.rpt")
    shutil.copy(case("flow_route.json"), logs / "5_2_route.json")
    return tmp_path


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "measure.flow", *arguments], cwd=ROOT,
                          capture_output=True, text=True, timeout=30)


def test_figures_printed(tmp_path):
    done = run(str(work_folder(tmp_path)))
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == ["setup_slack_ns = 18.5300", "hold_slack_ns = -0.0909",
                                        "route_violations = 5", "power_uw = 39.20"]


def test_report_missing_exits_nonzero(tmp_path):
    work = work_folder(tmp_path)
    os.remove(work / "reports" / flow.SUBFOLDER / "6_finish.rpt")
    done = run(str(work))
    assert done.returncode != 0
    assert "6_finish.rpt" in done.stderr
    assert done.stdout == ""

