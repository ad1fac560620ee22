"""Flow bench figure tests"""

from pathlib import Path

import pytest

from lapwing import flow

CASES = Path(__file__).parent / "cases"


def figures(report="flow_report.json", slack="flow_slack.txt", route="flow_route"):
    return flow.read_figures(CASES / report, CASES / f"{route}.json", CASES / f"{route}.txt",
                             CASES / slack)


# Slack

def test_figures_of_a_clean_run():
    print("reading a run whose setup is worst at slow and hold at fast")
    assert figures() == {
        "setup_slack_ns": 12.5,
        "hold_slack_ns": 0.25,
        "route_violations": 0,
        "setup_slack_ns_slow": 12.5,
        "setup_slack_ns_fast": 14.0,
        "hold_slack_ns_slow": 0.9,
        "hold_slack_ns_fast": 0.25,
    }


def test_corners_keep_their_names():
    print("reading a run whose setup is worst at fast and hold at slow")
    result = figures(slack="flow_slack_swapped.txt")
    assert (result["setup_slack_ns_slow"], result["setup_slack_ns_fast"]) == (14.0, 12.5)
    assert (result["hold_slack_ns_slow"], result["hold_slack_ns_fast"]) == (0.25, 0.9)


@pytest.mark.parametrize("slow, fast", [(12.5, 14.0), (14.0, 12.5), (-3.2, 0.5), (0.5, -3.2)])
def test_worst_slack_is_the_lower_corner(slow, fast):
    print(f"picking the worst of slow {slow} and fast {fast} ns")
    slacks = {"setup_slack_ns_slow": slow, "setup_slack_ns_fast": fast,
              "hold_slack_ns_slow": fast, "hold_slack_ns_fast": slow}
    assert flow.worst_slacks(slacks) == (min(slow, fast), min(slow, fast))


def test_negative_slack_keeps_its_sign():
    print("reading a run with negative setup slack at slow")
    result = figures(report="flow_report_negative.json", slack="flow_slack_negative.txt")
    assert result["setup_slack_ns"] == -3.2
    assert result["setup_slack_ns_slow"] == -3.2


@pytest.mark.parametrize("report, script", [(12.5, 12.508), (12.508, 12.5)])
def test_agreement_within_ten_picoseconds(report, script):
    print(f"comparing {report} and {script} ns")
    flow.check_agreement("setup slack", report, script)


@pytest.mark.parametrize("report, script", [(12.5, 12.52), (12.52, 12.5), (0.25, -0.25)])
def test_disagreement_fails(report, script):
    print(f"comparing {report} and {script} ns")
    with pytest.raises(flow.FlowError, match="slack script"):
        flow.check_agreement("hold slack", report, script)


def test_report_and_script_must_agree():
    print("reading a report whose worst setup is not the script's")
    with pytest.raises(flow.FlowError, match="setup slack"):
        figures(report="flow_report_negative.json")


# Routing

def test_route_violations_from_the_last_iteration():
    print("reading a route that ends with 3 violations")
    assert flow.route_violations(CASES / "flow_route_dirty.json", CASES / "flow_route_dirty.txt") == 3


def test_route_counts_must_agree():
    print("reading a route whose metrics and log disagree")
    with pytest.raises(flow.FlowError, match="violations"):
        flow.route_violations(CASES / "flow_route.json", CASES / "flow_route_dirty.txt")


# Missing and garbled inputs

@pytest.mark.parametrize("report, message", [
    ("flow_report_no_hold.json", "no key"),
    ("flow_report_text_slack.json", "not a number"),
    ("flow_report_garbled.json", "not JSON"),
    ("flow_report_absent.json", "missing"),
])
def test_bad_report_fails(report, message):
    print(f"reading {report}")
    with pytest.raises(flow.FlowError, match=message):
        figures(report=report)


@pytest.mark.parametrize("slack, message", [
    ("flow_slack_missing.txt", "no hold_slack_ns_fast"),
    ("flow_slack_text.txt", "not a number"),
    ("flow_slack_untimed.txt", "timed path"),
    ("flow_slack_twice.txt", "twice"),
    ("flow_slack_absent.txt", "missing"),
])
def test_bad_slack_log_fails(slack, message):
    print(f"reading {slack}")
    with pytest.raises(flow.FlowError, match=message):
        figures(slack=slack)


@pytest.mark.parametrize("json_case, log_case, message", [
    ("flow_route_no_key.json", "flow_route.txt", "no key"),
    ("flow_route.json", "flow_route_no_count.txt", "DRT-0199"),
    ("flow_route.json", "flow_route_absent.txt", "missing"),
])
def test_bad_route_report_fails(json_case, log_case, message):
    print(f"reading {json_case} and {log_case}")
    with pytest.raises(flow.FlowError, match=message):
        flow.route_violations(CASES / json_case, CASES / log_case)


# Printed lines

def test_printed_lines():
    print("formatting the figures of a clean run")
    assert flow.format_figures(figures()) == [
        "setup_slack_ns = 12.5000",
        "hold_slack_ns = 0.2500",
        "route_violations = 0",
        "setup_slack_ns_slow = 12.5000",
        "setup_slack_ns_fast = 14.0000",
        "hold_slack_ns_slow = 0.9000",
        "hold_slack_ns_fast = 0.2500",
    ]
