import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("ctrl_flow", ROOT / "flow" / "run.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


# ROUTE VIOLATIONS
def test_route_violations_counted():
    assert flow.count_route_violations(CASES / "ctrl_route_drc.rpt", CASES / "ctrl_route_metrics.json") == 2


def test_clean_route(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("")
    metrics = tmp_path / "5_2_route.json"
    metrics.write_text('{"detailedroute__route__drc_errors": 0}')
    assert flow.count_route_violations(report, metrics) == 0


def test_missing_route_report(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.count_route_violations(tmp_path / "5_route_drc.rpt", CASES / "ctrl_route_metrics.json")


def test_garbled_route_report(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("Short on met1 near the clock pin\n")
    with pytest.raises(flow.FlowError):
        flow.count_route_violations(report, CASES / "ctrl_route_metrics.json")


def test_route_counts_disagree(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("")
    with pytest.raises(flow.FlowError):
        flow.count_route_violations(report, CASES / "ctrl_route_metrics.json")


def test_missing_route_metrics(tmp_path):
    shutil.copy(CASES / "ctrl_route_drc.rpt", tmp_path / "5_route_drc.rpt")
    metrics = tmp_path / "5_2_route.json"
    metrics.write_text('{"detailedroute__route__drc_errors__iter:0": 2}')
    with pytest.raises(flow.FlowError):
        flow.count_route_violations(tmp_path / "5_route_drc.rpt", metrics)


# SLACK
def test_sta_figures_read():
    figures = flow.read_sta_figures((CASES / "ctrl_sta.log").read_text(), "case")
    assert figures == {"setup_slack_ns": pytest.approx(1.794), "hold_slack_ns": pytest.approx(0.4134),
                       "endpoints": 54}


def test_negative_slack_read():
    text = "worst slack max -0.0210\nworst slack min -1.5000\nendpoints 54\n"
    figures = flow.read_sta_figures(text, "case")
    assert figures["setup_slack_ns"] == pytest.approx(-0.021)
    assert figures["hold_slack_ns"] == pytest.approx(-1.5)


@pytest.mark.parametrize("text", [
    "worst slack max 1.7940\nendpoints 54\n",
    "worst slack max 1.7940\nworst slack min INF\nendpoints 54\n",
    "worst slack max 1.7940\nworst slack max 1.5\nworst slack min 0.4\nendpoints 54\n",
    "worst slack max 1.7940\nworst slack min 0.4134\nendpoints 0\n",
    "",
])
def test_bad_sta_log(text):
    with pytest.raises(flow.FlowError):
        flow.read_sta_figures(text, "case")


@pytest.mark.parametrize("slow, fast", [((1.2, 0.9), (3.0, 0.2)), ((3.0, 0.2), (1.2, 0.9))])
def test_worst_of_both_corners(slow, fast):
    slack = {"slow": {"setup_slack_ns": slow[0], "hold_slack_ns": slow[1]},
             "fast": {"setup_slack_ns": fast[0], "hold_slack_ns": fast[1]}}
    assert flow.worst_slack(slack) == {"setup_slack_ns": 1.2, "hold_slack_ns": 0.2}


# POWER AT TYPICAL
def test_power_read():
    assert flow.read_power((CASES / "ctrl_power.log").read_text(), "case") == pytest.approx(204.1821e-6)


def test_power_total_not_a_column_sum():
    # Only the Total line counts, not the largest or the first group.
    text = (CASES / "ctrl_power.log").read_text()
    assert flow.read_power(text, "case") != pytest.approx(126.9724e-6)


@pytest.mark.parametrize("text", [
    "",
    "Group Internal Switching Leakage Total\nSequential 1e-4 1e-7 3e-10 1.001003e-4\n",
    "Total 1.6e-04 4.2e-05 7.4e-10 2.0e-04 100.0%\nTotal 1.6e-04 4.2e-05 7.4e-10 2.0e-04 100.0%\n",
    "Total 1.6e-04 4.2e-05 n/a 2.0e-04 100.0%\n",
    "Total 1.6e-04 4.2e-05 7.4e-10 4.0e-04 100.0%\n",
    "Total 0.0 0.0 0.0 0.0 100.0%\n",
])
def test_bad_power_report(text):
    with pytest.raises(flow.FlowError):
        flow.read_power(text, "case")
