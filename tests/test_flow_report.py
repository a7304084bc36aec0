# ==============================================================================
# test_flow_report.py: route and slack figures of the stock flow
# ==============================================================================

import json

import pytest

from frafuse import flow_report
from frafuse.center import ROOT

CASES = ROOT / "tests" / "cases" / "flow_report"
ROUTE = CASES / "5_2_route.json"
TIMING = CASES / "final_timing.txt"
TESTBENCH = CASES / "sequencer_final.txt"


def slack_lines(slow_setup, slow_hold, fast_setup, fast_hold):
    return (f"slack slow setup {slow_setup}\nslack slow hold {slow_hold}\n"
            f"slack fast setup {fast_setup}\nslack fast hold {fast_hold}\n")


# ------------------------------------------------------------------------------
# Route violations
# ------------------------------------------------------------------------------

def test_known_route():
    assert flow_report.route_violations(ROUTE.read_text()) == 5


def test_clean_route():
    metrics = json.loads(ROUTE.read_text())
    metrics["detailedroute__route__drc_errors"] = 0
    metrics["detailedroute__antenna__violating__nets"] = 0
    assert flow_report.route_violations(json.dumps(metrics)) == 0


@pytest.mark.parametrize("key", flow_report.ROUTE_KEYS)
def test_route_missing_key_fails(key):
    metrics = json.loads(ROUTE.read_text())
    del metrics[key]
    with pytest.raises(ValueError, match="no detailedroute"):
        flow_report.route_violations(json.dumps(metrics))


@pytest.mark.parametrize("count", [-1, 2.5, "0", None, True])
def test_route_bad_count_fails(count):
    metrics = json.loads(ROUTE.read_text())
    metrics["detailedroute__route__drc_errors"] = count
    with pytest.raises(ValueError, match="not a count"):
        flow_report.route_violations(json.dumps(metrics))


@pytest.mark.parametrize("text", ["", ROUTE.read_text()[:60], "[3]"])
def test_route_garbled_fails(text):
    with pytest.raises(ValueError, match="route metrics"):
        flow_report.route_violations(text)


# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------

def test_known_timing():
    slacks = flow_report.corner_slacks(TIMING.read_text())
    assert slacks == {("slow", "setup"): 4.1427, ("slow", "hold"): 0.6323,
                      ("fast", "setup"): 5.1709, ("fast", "hold"): -0.0125}
    assert flow_report.worst_slacks(slacks) == (4.1427, -0.0125)


@pytest.mark.parametrize("slow, fast", [(1.25, 2.5), (2.5, 1.25), (-0.5, 0.75), (0.75, -0.5)])
def test_worst_setup_either_corner(slow, fast):
    slacks = flow_report.corner_slacks(slack_lines(slow, 3.0, fast, 4.0))
    assert flow_report.worst_slacks(slacks) == (min(slow, fast), 3.0)


@pytest.mark.parametrize("slow, fast", [(0.125, 0.25), (0.25, 0.125), (-0.03, 0.02), (0.02, -0.03)])
def test_worst_hold_either_corner(slow, fast):
    slacks = flow_report.corner_slacks(slack_lines(6.0, slow, 7.0, fast))
    assert flow_report.worst_slacks(slacks) == (6.0, min(slow, fast))


def test_missing_corner_fails():
    text = TIMING.read_text().replace("slack fast hold -0.0125\n", "")
    with pytest.raises(ValueError, match="no slack for fast hold"):
        flow_report.corner_slacks(text)


def test_empty_timing_fails():
    with pytest.raises(ValueError, match="no slack for slow setup, slow hold, fast setup, fast hold"):
        flow_report.corner_slacks("")


def test_repeated_slack_fails():
    with pytest.raises(ValueError, match="twice"):
        flow_report.corner_slacks(TIMING.read_text() + "slack slow setup 9.0\n")


@pytest.mark.parametrize("line", ["slack slow setup 4.1x", "slack slow setup", "slack slow setup nan",
                                  "slack typical setup 4.0", "slack slow recovery 4.0"])
def test_garbled_slack_fails(line):
    text = TIMING.read_text().replace("slack slow setup 4.1427", line)
    with pytest.raises(ValueError):
        flow_report.corner_slacks(text)


@pytest.mark.parametrize("value", ["1e+30", "-1e+30", "inf"])
def test_untimed_design_fails(value):
    text = TIMING.read_text().replace("slack fast setup 5.1709", f"slack fast setup {value}")
    with pytest.raises(ValueError, match="no timed path"):
        flow_report.corner_slacks(text)


# ------------------------------------------------------------------------------
# Testbench counts
# ------------------------------------------------------------------------------

def test_known_testbench():
    assert flow_report.testbench_counts(TESTBENCH.read_text()) == (3, 1)


@pytest.mark.parametrize("line", ["failures = 3", "unknown_outputs = 1"])
def test_missing_count_fails(line):
    text = TESTBENCH.read_text().replace(line + "\n", "")
    with pytest.raises(ValueError, match="printed no"):
        flow_report.testbench_counts(text)


def test_garbled_count_fails():
    text = TESTBENCH.read_text().replace("failures = 3", "failures = -3")
    with pytest.raises(ValueError, match="not a count"):
        flow_report.testbench_counts(text)


def test_repeated_count_fails():
    with pytest.raises(ValueError, match="twice"):
        flow_report.testbench_counts(TESTBENCH.read_text() + "failures = 0\n")


# ------------------------------------------------------------------------------
# Printed figures
# ------------------------------------------------------------------------------

def test_printed_figures(capsys):
    status = flow_report.main(["--route", str(ROUTE), "--timing", str(TIMING),
                               "--final-testbench", str(TESTBENCH)])
    assert status == 0
    printed = [line.split(" = ") for line in capsys.readouterr().out.strip().split("\n")]
    assert [name for name, _ in printed] == ["route_violations", "setup_slack_ns", "hold_slack_ns",
                                             "final_failures", "final_unknown_outputs"]
    values = dict(printed)
    assert int(values["route_violations"]) == 5
    assert float(values["setup_slack_ns"]) == pytest.approx(4.1427)
    assert float(values["hold_slack_ns"]) == pytest.approx(-0.0125)
    assert int(values["final_failures"]) == 3
    assert int(values["final_unknown_outputs"]) == 1


def test_unreadable_input_prints_nothing(tmp_path, capsys):
    broken = tmp_path / "final_timing.log"
    broken.write_text("slack slow setup 4.0\n")
    status = flow_report.main(["--route", str(ROUTE), "--timing", str(broken)])
    output = capsys.readouterr()
    assert status == 1
    assert output.out == ""
    assert "no slack for slow hold" in output.err


def test_missing_file_fails(tmp_path, capsys):
    status = flow_report.main(["--route", str(tmp_path / "5_2_route.json")])
    assert status == 1
    assert capsys.readouterr().out == ""
