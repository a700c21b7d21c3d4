from pathlib import Path

import pytest

from bagwick import flow

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def test_slacks_of_each_corner():
    slacks = flow.parse_slacks(case("flow_slack.rpt"))
    assert slacks == {"slow": {"setup": 5.2148, "hold": 0.3060}, "fast": {"setup": 6.9662, "hold": 0.0777}}


def test_worst_is_taken_over_both_corners():
    # slow bounds setup and fast bounds hold in one report, the other way round in the other
    slacks = flow.parse_slacks(case("flow_slack.rpt"))
    assert flow.worst(slacks, "setup") == pytest.approx(5.2148)
    assert flow.worst(slacks, "hold") == pytest.approx(0.0777)
    swapped = flow.parse_slacks(case("flow_slack_swapped.rpt"))
    assert flow.worst(swapped, "setup") == pytest.approx(-1.25)
    assert flow.worst(swapped, "hold") == pytest.approx(-0.042)


def test_garbled_slack_report_fails():
    with pytest.raises(flow.FlowError, match="line 9"):
        flow.parse_slacks(case("flow_slack_garbled.rpt"))


def test_unconstrained_slack_fails():
    with pytest.raises(flow.FlowError, match="no constrained path"):
        flow.parse_slacks(case("flow_slack_unconstrained.rpt"))


def test_missing_corner_fails():
    text = case("flow_slack.rpt").split("corner fast")[0]
    with pytest.raises(flow.FlowError, match="fast corner"):
        flow.parse_slacks(text)
    with pytest.raises(flow.FlowError):
        flow.parse_slacks("")


def test_unclocked_registers_fail():
    text = case("flow_slack.rpt").replace("clocked_registers 24", "clocked_registers 2")
    with pytest.raises(flow.FlowError, match="2 of 24"):
        flow.parse_slacks(text)


def test_other_clock_gate_cell_fails():
    text = case("flow_slack.rpt").replace("sky130_fd_sc_hd__and2b_1", "sky130_fd_sc_hd__nor2b_1")
    with pytest.raises(flow.FlowError, match="and2b"):
        flow.parse_slacks(text)


def test_route_count_is_the_last_one():
    assert flow.parse_route_log(case("flow_route.log")) == 0
    assert flow.parse_route_log(case("flow_route_left.log")) == 6


def test_unfinished_or_garbled_route_log_fails():
    with pytest.raises(flow.FlowError, match="did not complete"):
        flow.parse_route_log(case("flow_route_unfinished.log"))
    with pytest.raises(flow.FlowError, match="no violation count"):
        flow.parse_route_log(case("flow_route_garbled.log"))
    with pytest.raises(flow.FlowError):
        flow.parse_route_log("")


def test_make_variables():
    text = "RESULTS_DIR: /work/results/sky130hd/sequencer/base\nLOG_DIR: /work/logs/sky130hd/sequencer/base\n"
    values = flow.parse_make_variables(text, ("RESULTS_DIR", "LOG_DIR"))
    assert values["LOG_DIR"] == "/work/logs/sky130hd/sequencer/base"
    with pytest.raises(flow.FlowError, match="SLOW_LIB_FILES"):
        flow.parse_make_variables(text + "SLOW_LIB_FILES: \n", ("RESULTS_DIR", "SLOW_LIB_FILES"))


def test_unset_flow_home_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    assert flow.main(["--work", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "FLOW_HOME is not set" in captured.err
    assert captured.out == ""
