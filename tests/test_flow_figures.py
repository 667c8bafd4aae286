"""Tests of the trim logic flow figures."""

import json
import subprocess
import sys
from pathlib import Path

import pytest

FLOW = Path(__file__).resolve().parent.parent / "flow"
sys.path.insert(0, str(FLOW))
import figures  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def timing_log(slow, fast):
    return "\n".join([
        "OpenROAD 26Q2",
        f"timing: slow setup_slack_ns {slow[0]} hold_slack_ns {slow[1]}",
        "Startpoint: start (input port clocked by clk_ref)",
        f"timing: fast setup_slack_ns {fast[0]} hold_slack_ns {fast[1]}",
        "",
    ])


def drc_report(count):
    entry = ("violation type: Short\n\tsrcs: net12 net40\n"
             "\tbbox = ( 10.2, 3.4 ) - ( 10.6, 3.5 ) on Layer Metal2\n")
    return entry * count


def test_known_log_from_file():
    slacks = figures.corner_slacks((CASES / "flow_timing.log").read_text())
    assert slacks == {"slow": (16664.123, 0.270), "fast": (16665.629, 0.122)}
    assert figures.worst(slacks) == (16664.123, 0.122)


def test_worst_picks_each_corner_in_both_orders():
    first = figures.corner_slacks(timing_log((1.5, 0.3), (2.5, -0.2)))
    second = figures.corner_slacks(timing_log((2.5, -0.2), (1.5, 0.3)))
    assert figures.worst(first) == (1.5, -0.2)
    assert figures.worst(second) == (1.5, -0.2)


def test_negative_setup_slack_is_kept():
    slacks = figures.corner_slacks(timing_log((-3.25, 0.1), (4.0, 0.2)))
    assert figures.worst(slacks) == (-3.25, 0.1)


def test_missing_corner_fails():
    text = "timing: slow setup_slack_ns 1.0 hold_slack_ns 0.1\n"
    with pytest.raises(figures.FigureError, match="fast"):
        figures.corner_slacks(text)


def test_garbled_slack_fails():
    with pytest.raises(figures.FigureError):
        figures.corner_slacks(timing_log(("1.0", "INF"), ("2.0", "0.1")))
    with pytest.raises(figures.FigureError):
        figures.corner_slacks(timing_log(("abc", "0.1"), ("2.0", "0.1")))


def test_corner_twice_fails():
    text = timing_log((1.0, 0.1), (2.0, 0.2)) + "timing: slow setup_slack_ns 5 hold_slack_ns 5\n"
    with pytest.raises(figures.FigureError, match="twice"):
        figures.corner_slacks(text)


def test_route_violations_agree_with_report():
    metrics = json.dumps({"detailedroute__route__drc_errors": 3})
    assert figures.route_violations(metrics, drc_report(3)) == 3
    assert figures.route_violations(json.dumps({"detailedroute__route__drc_errors": 0}), "") == 0


def test_route_violations_disagreeing_fails():
    metrics = json.dumps({"detailedroute__route__drc_errors": 0})
    with pytest.raises(figures.FigureError, match="lists 2"):
        figures.route_violations(metrics, drc_report(2))


def test_route_metrics_missing_or_garbled_fail():
    with pytest.raises(figures.FigureError):
        figures.route_violations(json.dumps({"detailedroute__design__violations": 0}), "")
    with pytest.raises(figures.FigureError):
        figures.route_violations('{"detailedroute__route__drc_errors": ', "")
    with pytest.raises(figures.FigureError):
        figures.route_violations(json.dumps({"detailedroute__route__drc_errors": "0"}), "")


def test_script_fails_without_flow_results(tmp_path):
    log = tmp_path / "timing.log"
    log.write_text(timing_log((1.0, 0.1), (2.0, 0.2)))
    done = subprocess.run([sys.executable, str(FLOW / "figures.py"), str(log), str(tmp_path)],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "= " not in done.stdout
