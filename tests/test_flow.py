import importlib.util
import os

import pytest

HERE = os.path.dirname(__file__)
CASES = os.path.join(HERE, "cases")

spec = importlib.util.spec_from_file_location("flow_run", os.path.join(HERE, "..", "flow", "run.py"))
flow_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_run)


def case(name):
    return os.path.join(CASES, name)


# ROUTE VIOLATIONS

def test_violations_counted():
    assert flow_run.read_route_violations(case("flow_drc_three.rpt"), case("flow_route_three.json")) == 3


def test_clean_route_is_zero():
    assert flow_run.read_route_violations(case("flow_drc_clean.rpt"), case("flow_route_clean.json")) == 0


@pytest.mark.parametrize("report, metrics", [
    ("flow_drc_three.rpt", "flow_route_clean.json"),
    ("flow_drc_clean.rpt", "flow_route_three.json"),
])
def test_report_and_metric_must_agree(report, metrics):
    with pytest.raises(flow_run.FlowError):
        flow_run.read_route_violations(case(report), case(metrics))


@pytest.mark.parametrize("report, metrics", [
    ("flow_drc_missing.rpt", "flow_route_clean.json"),
    ("flow_drc_garbled.rpt", "flow_route_three.json"),
    ("flow_drc_clean.rpt", "flow_route_nokey.json"),
    ("flow_drc_clean.rpt", "flow_route_missing.json"),
])
def test_bad_route_report_fails(report, metrics):
    with pytest.raises(flow_run.FlowError):
        flow_run.read_route_violations(case(report), case(metrics))


# SLACK

def test_hold_worse_than_setup():
    setup, hold, worst = flow_run.read_worst_slack(case("flow_sta_hold_worse.log"))
    assert setup == pytest.approx(18.6585, abs=1e-9)
    assert hold == pytest.approx(0.2958, abs=1e-9)
    assert worst == pytest.approx(0.2958, abs=1e-9)


def test_negative_setup_is_worst():
    setup, hold, worst = flow_run.read_worst_slack(case("flow_sta_setup_negative.log"))
    assert (setup, hold) == (pytest.approx(-0.4210, abs=1e-9), pytest.approx(0.0870, abs=1e-9))
    assert worst == pytest.approx(-0.4210, abs=1e-9)


def test_negative_hold_printed_first():
    setup, hold, worst = flow_run.read_worst_slack(case("flow_sta_hold_negative.log"))
    assert (setup, hold) == (pytest.approx(2.5, abs=1e-9), pytest.approx(-0.0520, abs=1e-9))
    assert worst == pytest.approx(-0.0520, abs=1e-9)


@pytest.mark.parametrize("name", ["flow_sta_untimed.log", "flow_sta_no_hold.log", "flow_drc_three.rpt",
                                  "flow_sta_missing.log"])
def test_bad_timing_log_fails(name):
    with pytest.raises(flow_run.FlowError):
        flow_run.read_worst_slack(case(name))


def test_slack_given_twice_fails(tmp_path):
    log = tmp_path / "twice.log"
    log.write_text("worst slack max 1.0\nworst slack min 0.5\nworst slack min 0.7\n")
    with pytest.raises(flow_run.FlowError):
        flow_run.read_worst_slack(log)


# AREA AND CELLS

def test_cells_without_fill():
    area, cells = flow_run.read_cells(case("flow_final_metrics.json"))
    assert area == pytest.approx(733.018, abs=1e-6)
    assert cells == 43


@pytest.mark.parametrize("name", ["flow_final_garbled.json", "flow_route_three.json", "flow_final_missing.json"])
def test_bad_metrics_fail(name):
    with pytest.raises(flow_run.FlowError):
        flow_run.read_cells(case(name))
