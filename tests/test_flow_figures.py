# ============================================================================
# test_flow_figures.py    Violations and slack read from the flow
# ============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
SCRIPT = ROOT / "flow" / "figures.py"

sys.path.insert(0, str(ROOT / "flow"))

import figures  # noqa: E402
from figures import ReportError  # noqa: E402


def case(name):
    return (CASES / name).read_text()


def run(route="route_clean.rpt", layout="drc_clean.lyrdb", slow="timing_slow.log",
        fast="timing_fast.log"):
    return figures.flow_figures(case(route), case(layout), case(slow), case(fast))


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_clean_run():
    values, parts = run()
    assert values == {
        "violations":          0,
        "setup_slack_slow_ns": 131.8954,
        "hold_slack_slow_ns":  0.3752,
        "setup_slack_fast_ns": 133.8300,
        "hold_slack_fast_ns":  0.1274,
    }
    assert set(parts.values()) == {0}


def test_corners_follow_their_logs():
    values, _ = run(slow="timing_fast.log", fast="timing_slow.log")
    assert values["setup_slack_slow_ns"] == 133.8300
    assert values["hold_slack_slow_ns"] == 0.1274
    assert values["setup_slack_fast_ns"] == 131.8954
    assert values["hold_slack_fast_ns"] == 0.3752


def test_counts_add_up():
    values, parts = run(route="route_two.rpt", layout="drc_three.lyrdb",
                        slow="timing_violations.log", fast="timing_antenna.log")
    assert parts == {
        "route DRC":            2,
        "KLayout DRC":          3,
        "antenna nets":         2,
        "constraint warnings":  6,
        "slew, cap and fanout": 3,
    }
    assert values["violations"] == 16


@pytest.mark.parametrize("slow, fast", [("timing_antenna.log", "timing_slow.log"),
                                        ("timing_slow.log", "timing_antenna.log")])
def test_antennas_worst_of_both_sessions(slow, fast):
    _, parts = run(slow=slow, fast=fast)
    assert parts["antenna nets"] == 2


@pytest.mark.parametrize("slow, fast", [("timing_violations.log", "timing_slow.log"),
                                        ("timing_slow.log", "timing_violations.log")])
def test_electrical_and_constraints_from_either_corner(slow, fast):
    values, parts = run(slow=slow, fast=fast)
    assert parts["slew, cap and fanout"] == 3
    assert parts["constraint warnings"] == 6
    assert values["violations"] == 9


def test_route_report():
    assert figures.route_violations(case("route_clean.rpt")) == 0
    assert figures.route_violations(case("route_two.rpt")) == 2


def test_layout_report():
    assert figures.layout_violations(case("drc_clean.lyrdb")) == 0
    assert figures.layout_violations(case("drc_three.lyrdb")) == 3


# ----------------------------------------------------------------------------
# Reports that must fail
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("arguments", [
    {"route": "route_garbled.rpt"},
    {"layout": "drc_truncated.lyrdb"},
    {"layout": "drc_no_items.lyrdb"},
    {"slow": "timing_truncated.log"},
    {"fast": "timing_truncated.log"},
    {"slow": "timing_garbled.log"},
    {"fast": "timing_two_slacks.log"},
    {"slow": "timing_unclocked.log"},
    {"layout": "route_two.rpt"},
])
def test_bad_report_fails(arguments):
    with pytest.raises(ReportError):
        run(**arguments)


def test_empty_timing_log_fails():
    with pytest.raises(ReportError):
        figures.corner_figures("")


def test_command_prints_figures():
    result = subprocess.run([sys.executable, str(SCRIPT), "--route", str(CASES / "route_two.rpt"),
                             "--layout", str(CASES / "drc_clean.lyrdb"),
                             "--slow", str(CASES / "timing_slow.log"),
                             "--fast", str(CASES / "timing_fast.log")],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "violations = 2",
        "setup_slack_slow_ns = 131.8954",
        "hold_slack_slow_ns = 0.3752",
        "setup_slack_fast_ns = 133.8300",
        "hold_slack_fast_ns = 0.1274",
    ]


def test_command_fails_on_missing_report(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), "--route", str(tmp_path / "none.rpt"),
                             "--layout", str(CASES / "drc_clean.lyrdb"),
                             "--slow", str(CASES / "timing_slow.log"),
                             "--fast", str(CASES / "timing_fast.log")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_flow_fails_without_platform(tmp_path):
    result = subprocess.run(["make", "-s", "flow", f"FLOW_HOME={tmp_path}"], cwd=ROOT,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "violations = " not in result.stdout
