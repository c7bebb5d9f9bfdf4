"""Tests of the flow script's report reading."""

import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "flow" / "flow.py"
spec = importlib.util.spec_from_file_location("flow_script", SCRIPT)
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

CASES = Path(__file__).resolve().parent / "cases" / "flow"


# routing report

def test_empty_route_report_is_clean():
    assert flow.count_route_violations(CASES / "drc_clean.rpt") == 0


def test_route_violations_are_counted():
    assert flow.count_route_violations(CASES / "drc_violations.rpt") == 3


def test_missing_route_report_fails():
    with pytest.raises(flow.FlowError):
        flow.count_route_violations(CASES / "no_such_report.rpt")


def test_route_report_without_boxes_fails():
    with pytest.raises(flow.FlowError):
        flow.count_route_violations(CASES / "drc_garbled.rpt")


def test_route_report_of_other_text_fails(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("[ERROR DRT-0305] Net clk has unrouted pins.\n")
    with pytest.raises(flow.FlowError):
        flow.count_route_violations(report)


# slack

def test_slack_at_each_corner_is_read():
    text = (CASES / "slack_good.log").read_text()
    assert flow.worst_slack(text, "max", "slow") == pytest.approx(0.3315, abs=1e-4)
    assert flow.worst_slack(text, "min", "slow") == pytest.approx(0.3047, abs=1e-4)
    assert flow.worst_slack(text, "max", "fast") == pytest.approx(1.4796, abs=1e-4)
    assert flow.worst_slack(text, "min", "fast") == pytest.approx(-0.0129, abs=1e-4)


def test_garbled_slack_line_fails_that_figure_only():
    text = (CASES / "slack_garbled.log").read_text()
    with pytest.raises(flow.FlowError):
        flow.worst_slack(text, "max", "fast")
    assert flow.worst_slack(text, "min", "fast") == pytest.approx(0.1286, abs=1e-4)


def test_missing_corner_fails():
    text = (CASES / "slack_good.log").read_text()
    without_hold_fast = "\n".join(line for line in text.splitlines()
                                   if not line.startswith("worst_slack min fast"))
    with pytest.raises(flow.FlowError):
        flow.worst_slack(without_hold_fast, "min", "fast")
    assert flow.worst_slack(without_hold_fast, "min", "slow") == pytest.approx(0.3047, abs=1e-4)


def test_untimed_slack_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_slack("worst_slack max slow 1e+30\n", "max", "slow")
    with pytest.raises(flow.FlowError):
        flow.worst_slack("worst_slack max slow nan\n", "max", "slow")


def test_repeated_slack_line_fails():
    text = "worst_slack min fast 0.12\nworst_slack min fast 0.30\n"
    with pytest.raises(flow.FlowError):
        flow.worst_slack(text, "min", "fast")


def test_slack_line_with_extra_words_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_slack("worst_slack max slow 0.33 ns\n", "max", "slow")


# constraints

def test_unconstrained_ports_are_found():
    gaps = flow.constraint_gaps((CASES / "slack_unconstrained.log").read_text())
    assert len(gaps) == 2
    assert "missing set_input_delay" in gaps[0]


def test_clean_session_has_no_gaps():
    assert flow.constraint_gaps((CASES / "slack_good.log").read_text()) == []
