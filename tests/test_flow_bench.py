# ============================================================================
# tests/test_flow_bench.py    Flow figures from known reports
# ============================================================================

from pathlib import Path

import pytest

from piaq.flow_bench import flow_home, read_route_violations, read_slacks, run_sta, worst
from piaq.waveform import MeasurementError

CASES = Path(__file__).resolve().parent / "cases"


def log(name):
    return (CASES / name).read_text()


# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------

def test_slacks_of_each_corner():
    slacks = read_slacks(log("flow_sta_good.log"))
    assert slacks == {("slow", "setup"): 18.5221, ("slow", "hold"): 0.3857,
                      ("fast", "setup"): 19.3120, ("fast", "hold"): 0.1295}
    assert worst(slacks, "setup") == 18.5221
    assert worst(slacks, "hold") == 0.1295


def test_negative_slacks_keep_their_sign():
    slacks = read_slacks(log("flow_sta_negative.log"))
    assert worst(slacks, "setup") == -0.25
    assert worst(slacks, "hold") == -0.015


@pytest.mark.parametrize("slow, fast", [(0.2, 0.7), (0.7, 0.2), (-0.3, 0.1), (0.1, -0.3)])
def test_worst_is_the_lower_corner_in_either_order(slow, fast):
    slacks = {("slow", "setup"): slow, ("fast", "setup"): fast,
              ("slow", "hold"): fast, ("fast", "hold"): slow}
    assert worst(slacks, "setup") == min(slow, fast)
    assert worst(slacks, "hold") == min(slow, fast)


def test_missing_corner_fails():
    with pytest.raises(MeasurementError, match="no slack for fast hold"):
        read_slacks(log("flow_sta_missing.log"))


def test_garbled_slack_fails():
    with pytest.raises(MeasurementError, match="garbled slack line"):
        read_slacks(log("flow_sta_garbled.log"))


def test_untimed_design_fails():
    with pytest.raises(MeasurementError, match="no timed path"):
        read_slacks(log("flow_sta_untimed.log"))


def test_unconstrained_endpoints_fail():
    with pytest.raises(MeasurementError, match="unconstrained"):
        read_slacks(log("flow_sta_unconstrained.log"))


def test_empty_timing_log_fails():
    with pytest.raises(MeasurementError, match="no endpoints"):
        read_slacks("")


def test_timing_without_a_design_fails(tmp_path):
    with pytest.raises(MeasurementError, match="wrote no"):
        run_sta({}, tmp_path / "6_final.odb", tmp_path / "6_final.spef", tmp_path)


# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------

def test_clean_route():
    assert read_route_violations(CASES / "flow_route_good.json") == 0


def test_route_violations_add_drc_markers_and_antenna_nets():
    assert read_route_violations(CASES / "flow_route_violations.json") == 4


def test_missing_route_metric_fails():
    with pytest.raises(MeasurementError, match="has no detailedroute__route__drc_errors"):
        read_route_violations(CASES / "flow_route_missing.json")


def test_garbled_route_metrics_fail():
    with pytest.raises(MeasurementError, match="garbled routing metrics"):
        read_route_violations(CASES / "flow_route_garbled.json")


def test_route_metric_that_is_no_count_fails():
    with pytest.raises(MeasurementError, match="not a count"):
        read_route_violations(CASES / "flow_route_not_count.json")


def test_missing_route_metrics_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no routing metrics"):
        read_route_violations(tmp_path / "5_2_route.json")


# ----------------------------------------------------------------------------
# Flow folder
# ----------------------------------------------------------------------------

def test_flow_folder_unset_fails(monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(MeasurementError, match="FLOW_HOME"):
        flow_home()


def test_flow_folder_without_makefile_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(MeasurementError, match="FLOW_HOME"):
        flow_home()
