import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "flow"))
import figures  # noqa: E402
from figures import FlowError  # noqa: E402

HERE = os.path.dirname(__file__)
CASES = os.path.join(HERE, "cases", "flow")
SCRIPT = os.path.join(HERE, "..", "flow", "figures.py")
SLOW = os.path.join(CASES, "timing_slow.log")
FAST = os.path.join(CASES, "timing_fast.log")
DRC_SEVEN = os.path.join(CASES, "drc_seven.rpt")
DRC_CLEAN = os.path.join(CASES, "drc_clean.rpt")
ROUTE_STOPPED = os.path.join(CASES, "route_stopped.log")
ROUTE_CLEAN = os.path.join(CASES, "route_clean.log")


def edited(tmp_path, source, old, new, name="edited.log"):
    with open(source) as handle:
        text = handle.read()
    assert old in text
    path = tmp_path / name
    path.write_text(text.replace(old, new))
    return str(path)


# one corner
def test_corner_slacks_known_answer():
    assert figures.corner_slacks(SLOW) == pytest.approx((0.1569033, 0.2509311), abs=1e-6)
    assert figures.corner_slacks(FAST) == pytest.approx((0.6116431, 0.0767259), abs=1e-6)


def test_negative_slack_keeps_its_sign(tmp_path):
    log = edited(tmp_path, SLOW, "setup_slack 0.1569032725934", "setup_slack -0.0312")
    assert figures.corner_slacks(log)[0] == pytest.approx(-0.0312)


# worst of the corners
def test_worst_takes_each_check_from_its_own_corner():
    assert figures.worst_slacks([SLOW, FAST]) == pytest.approx((0.1569033, 0.0767259), abs=1e-6)


def test_worst_is_the_same_in_either_order():
    assert figures.worst_slacks([FAST, SLOW]) == figures.worst_slacks([SLOW, FAST])


def test_worst_follows_the_corner_that_misses(tmp_path):
    fast = edited(tmp_path, FAST, "setup_slack 0.611643086824217", "setup_slack 0.05", "fast.log")
    slow = edited(tmp_path, SLOW, "hold_slack 0.2509310885659349", "hold_slack 0.01", "slow.log")
    assert figures.worst_slacks([slow, fast]) == pytest.approx((0.05, 0.01))
    assert figures.worst_slacks([fast, slow]) == pytest.approx((0.05, 0.01))


# timing logs that must fail
@pytest.mark.parametrize("old, new", [
    ("setup_slack 0.1569032725934", "setup_slack abc"),
    ("setup_slack 0.1569032725934", "setup_slack nan"),
    ("setup_slack 0.1569032725934", "setup_slack 1.0000000433293989e+39"),
    ("hold_slack 0.2509310885659349\n", ""),
    ("hold_slack 0.2509310885659349", "hold_slack 0.25\nhold_slack 0.25"),
    ("unannotated_drivers 0", "unannotated_drivers 2"),
    ("Path Type: max", "Warning: There is 1 unconstrained endpoint.\nPath Type: max"),
    ("Path Type: max", "Error: flow/constraint.sdc, 4 unknown port\nPath Type: max"),
])
def test_garbled_timing_log_fails(tmp_path, old, new):
    with pytest.raises(FlowError):
        figures.corner_slacks(edited(tmp_path, SLOW, old, new))


def test_missing_timing_log_fails(tmp_path):
    with pytest.raises(FlowError):
        figures.worst_slacks([SLOW, str(tmp_path / "timing_fast.log")])


def test_no_timing_log_fails():
    with pytest.raises(FlowError):
        figures.worst_slacks([])


# route violations
def test_route_violations_known_answer():
    assert figures.route_violations(DRC_SEVEN, ROUTE_STOPPED) == 7
    assert figures.route_violations(DRC_CLEAN, ROUTE_CLEAN) == 0


def test_report_and_log_that_disagree_fail():
    with pytest.raises(FlowError):
        figures.route_violations(DRC_CLEAN, ROUTE_STOPPED)
    with pytest.raises(FlowError):
        figures.route_violations(DRC_SEVEN, ROUTE_CLEAN)


def test_unread_report_line_fails(tmp_path):
    report = edited(tmp_path, DRC_SEVEN, "violation type: Recheck", "violations: Recheck", "drc.rpt")
    with pytest.raises(FlowError):
        figures.route_violations(report, ROUTE_STOPPED)


def test_log_without_count_fails(tmp_path):
    log = edited(tmp_path, ROUTE_CLEAN, "Number of violations", "Number of shapes")
    with pytest.raises(FlowError):
        figures.route_violations(DRC_CLEAN, log)


def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError):
        figures.route_violations(str(tmp_path / "5_route_drc.rpt"), ROUTE_CLEAN)


# command line
def run(*arguments):
    return subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True)


def test_prints_three_figures():
    done = run("--drc", DRC_CLEAN, "--route-log", ROUTE_CLEAN, "--timing", SLOW, FAST)
    assert done.returncode == 0
    assert done.stdout.splitlines() == ["setup_slack_ns = 0.1569", "hold_slack_ns = 0.0767", "route_violations = 0"]


def test_fails_without_printing_a_figure(tmp_path):
    done = run("--drc", DRC_CLEAN, "--route-log", ROUTE_CLEAN, "--timing", SLOW, str(tmp_path / "none.log"))
    assert done.returncode != 0
    assert done.stdout == ""
