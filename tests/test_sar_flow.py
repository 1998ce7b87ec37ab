"""Tests of the SAR flow's report readers"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "sar_flow"
sys.path.insert(0, str(ROOT / "flow"))
import sar_flow  # noqa: E402
from sar_flow import FlowError  # noqa: E402


def case(name):
    return (CASES / name).read_text()


def swap_paths(text, check):
    """The same log with the two paths of one section in the other order."""
    begin, end = f"{check} path begin\n", f"{check} path end\n"
    head, rest = text.split(begin)
    body, tail = rest.split(end)
    first, second = body.split("\nStartpoint: ")
    return head + begin + "Startpoint: " + second.rstrip("\n") + "\n\n" + first + "\n" + end + tail


# DRC count
def test_drc_count_is_the_last_iteration():
    assert sar_flow.drc_violations(case("route.log"), case("drc.rpt")) == 13


def test_clean_route_counts_zero():
    log = "[INFO DRT-0199]   Number of violations = 4.\n[INFO DRT-0199]   Number of violations = 0.\n"
    assert sar_flow.drc_violations(log, "") == 0


def test_report_and_log_that_disagree_fail():
    report = case("drc.rpt")
    shorter = report[:report.rindex("violation type:")]
    with pytest.raises(FlowError, match="lists 12"):
        sar_flow.drc_violations(case("route.log"), shorter)


def test_route_log_without_a_count_fails():
    log = case("route.log").replace("Number of violations", "Number of errors")
    with pytest.raises(FlowError):
        sar_flow.drc_violations(log, case("drc.rpt"))


def test_garbled_drc_report_fails():
    report = case("drc.rpt").replace("violation type: Short", "violation tpye: Short", 1)
    with pytest.raises(FlowError, match="unreadable"):
        sar_flow.drc_violations(case("route.log"), report)


def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError, match="missing"):
        sar_flow.read_text(tmp_path / "5_route_drc.rpt")


# Antenna count
def test_antenna_counts():
    text = "[INFO ANT-0002] Found 3 net violations.\n[INFO ANT-0001] Found 5 pin violations.\n"
    assert sar_flow.antenna_violations(text) == (3, 5)


@pytest.mark.parametrize("text", [
    "",
    "[INFO ANT-0002] Found 3 net violations.\n",
    "[INFO ANT-0002] Found many net violations.\n[INFO ANT-0001] Found 5 pin violations.\n",
    "[INFO ANT-0002] Found 0 net violations.\n[INFO ANT-0001] Found 0 pin violations.\n" * 2,
])
def test_missing_or_garbled_antenna_count_fails(text):
    with pytest.raises(FlowError):
        sar_flow.antenna_violations(text)


# Slack of one corner
def test_setup_slack_and_its_path():
    slack = sar_flow.worst_slack(case("sta_slow.log"), "setup")
    assert slack.text == "12.0266"
    assert slack.value == pytest.approx(12.0266)
    assert slack.path.startswith("Startpoint: chop$_DFFE_NN0P_")
    assert slack.path.endswith("12.027   slack (MET)")


def test_hold_slack_and_its_path():
    slack = sar_flow.worst_slack(case("sta_fast.log"), "hold")
    assert slack.value == pytest.approx(0.1785)
    assert "Endpoint: state[2]$_DFF_PN0_" in slack.path


@pytest.mark.parametrize("check, expected", [("setup", 12.0266), ("hold", 0.8193)])
def test_worst_path_is_found_in_either_order(check, expected):
    text = swap_paths(case("sta_slow.log"), check)
    assert text != case("sta_slow.log")
    assert sar_flow.worst_slack(text, check).value == pytest.approx(expected)


def test_negative_slack_is_read_with_its_sign():
    text = case("sta_fast.log").replace("0.179   slack (MET)", "-0.179   slack (VIOLATED)")
    text = text.replace("worst slack min 0.1785", "worst slack min -0.1785")
    assert sar_flow.worst_slack(text, "hold").value == pytest.approx(-0.1785)


def test_worst_slack_that_disagrees_with_the_paths_fails():
    text = case("sta_fast.log").replace("worst slack min 0.1785", "worst slack min 0.3570")
    with pytest.raises(FlowError, match="differs"):
        sar_flow.worst_slack(text, "hold")


@pytest.mark.parametrize("old, new", [
    ("worst slack max 12.0266", ""),
    ("worst slack max 12.0266", "worst slack max INF"),
    ("12.027   slack (MET)", "slack (MET)"),
    ("setup path end", ""),
])
def test_garbled_timing_log_fails(old, new):
    with pytest.raises(FlowError):
        sar_flow.worst_slack(case("sta_slow.log").replace(old, new), "setup")


def test_section_without_paths_fails():
    text = "setup path begin\nNo paths found.\nsetup path end\nworst slack max INF\n"
    with pytest.raises(FlowError, match="no setup path"):
        sar_flow.worst_slack(text, "setup")


def test_check_setup_must_be_clean():
    sar_flow.check_setup_clean(case("sta_slow.log"))
    text = case("sta_slow.log").replace(
        "check_setup begin\n", "check_setup begin\nWarning: There is 1 unconstrained endpoint.\n")
    with pytest.raises(FlowError, match="unconstrained"):
        sar_flow.check_setup_clean(text)


# Worst of the corners
@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_corner_in_either_order(order):
    logs = {"slow": case("sta_slow.log"), "fast": case("sta_fast.log")}
    setup = {corner: sar_flow.worst_slack(logs[corner], "setup") for corner in order}
    hold = {corner: sar_flow.worst_slack(logs[corner], "hold") for corner in order}
    assert sar_flow.worst_corner(setup)[0] == "slow"
    assert sar_flow.worst_corner(setup)[1].text == "12.0266"
    assert sar_flow.worst_corner(hold)[0] == "fast"
    assert sar_flow.worst_corner(hold)[1].text == "0.1785"


def test_no_corner_fails():
    with pytest.raises(FlowError):
        sar_flow.worst_corner({})


# Whole script
def test_script_fails_without_the_flow():
    env = {key: value for key, value in os.environ.items() if key != "FLOW_HOME"}
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "sar_flow.py")], env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "FLOW_HOME" in result.stderr
    assert " = " not in result.stdout
