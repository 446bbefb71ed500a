# ============================================================================
# test_flow.py   Violation and slack figures of the flow script
# ============================================================================

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow/run.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

REPORT = (CASES / "route_drc.rpt").read_text()


def route_log(summaries, antennas):
    lines = [f"[INFO DRT-0199]   Number of violations = {count}." for count in summaries]
    lines += [f"[INFO ANT-0002] Found {count} net violations." for count in antennas]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Violations
# ----------------------------------------------------------------------------

def test_markers_and_antennas_add_up():
    assert flow.count_violations(REPORT, route_log([33, 3], [0, 2])) == 5


def test_clean_route_is_zero():
    assert flow.count_violations("", route_log([12, 0], [0, 0])) == 0


@pytest.mark.parametrize("summaries", [[3, 11], [1, 2]])
def test_last_summary_must_match_the_report(summaries):
    with pytest.raises(flow.FlowError, match="lists 3"):
        flow.count_violations(REPORT, route_log(summaries, [0]))


def test_garbled_report_fails():
    with pytest.raises(flow.FlowError, match="no violation could be read"):
        flow.count_violations("Metal Spacing at (18.33, 28.52)\n", route_log([1], [0]))


def test_missing_antenna_check_fails():
    with pytest.raises(flow.FlowError, match="antenna"):
        flow.count_violations(REPORT, route_log([3], []))


def test_missing_report_fails(tmp_path):
    (tmp_path / "logs").mkdir()
    (tmp_path / "logs/5_2_route.log").write_text(route_log([0], [0]))
    with pytest.raises(flow.FlowError, match="5_route_drc.rpt is missing"):
        flow.violations(tmp_path, {"REPORTS_DIR": "reports", "LOG_DIR": "logs"})


# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("setup, hold", [(4.1105, -0.0213), (-0.25, 0.815)])
def test_setup_and_hold_are_not_swapped(setup, hold):
    text = f"Found 0 partially unannotated drivers.\nworst slack max {setup}\nworst slack min {hold}\n"
    assert flow.worst_slack(text, "max") == setup
    assert flow.worst_slack(text, "min") == hold


@pytest.mark.parametrize("value", ["INF", "1e+30", "-"])
def test_unreadable_or_untimed_slack_fails(value):
    with pytest.raises(flow.FlowError):
        flow.worst_slack(f"worst slack max {value}\n", "max")


def test_missing_slack_fails():
    with pytest.raises(flow.FlowError, match="no min slack"):
        flow.worst_slack("worst slack max 4.1\n", "min")
