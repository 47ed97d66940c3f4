# ==============================================================================
# test_counter_flow.py  Known-answer tests of the counter flow's reports
# ==============================================================================

import sys
from pathlib import Path

import pytest

REPOSITORY = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPOSITORY / "flow"))

import counter_flow  # noqa: E402

CASES = REPOSITORY / "tests" / "cases" / "counter_flow"


def figures(name):
    return counter_flow.sta_figures((CASES / name).read_text())


# ------------------------------------------------------------------------------
# Timing report
# ------------------------------------------------------------------------------

def test_slack_is_read_in_seconds():
    read = figures("sta_slow_worse.log")
    assert read["slow setup"] == pytest.approx(1.25e-9)
    assert read["fast hold"] == pytest.approx(1.5e-10)
    assert read["capacitance"] == 2


@pytest.mark.parametrize("name", ["sta_slow_worse.log", "sta_fast_worse.log"])
def test_worst_corner_in_either_order(name):
    read = figures(name)
    assert counter_flow.worst(read, "setup") == pytest.approx(1.25e-9)
    assert counter_flow.worst(read, "hold") == pytest.approx(1.5e-10)


@pytest.mark.parametrize("name", ["sta_no_fast_hold.log", "sta_unconstrained.log", "sta_garbled.log"])
def test_incomplete_timing_report_fails(name):
    with pytest.raises(counter_flow.FlowError):
        figures(name)


def test_empty_timing_report_fails():
    with pytest.raises(counter_flow.FlowError):
        counter_flow.sta_figures("")


# ------------------------------------------------------------------------------
# Routing report
# ------------------------------------------------------------------------------

def test_route_metric_is_read():
    assert counter_flow.route_metric(CASES / "route_clean.json", "detailedroute__route__drc_errors") == 0


def test_route_metric_missing_key_fails():
    with pytest.raises(counter_flow.FlowError):
        counter_flow.route_metric(CASES / "route_no_drc.json", "detailedroute__route__drc_errors")


def test_route_report_missing_fails():
    with pytest.raises(counter_flow.FlowError):
        counter_flow.route_metric(CASES / "absent.json", "detailedroute__route__drc_errors")
