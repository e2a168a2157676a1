# ==============================================================================
# test_flow.py    known answers for the flow figures
# ==============================================================================

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

VIOLATION = ("violation type: Metal Spacing\n"
             "\tsrcs: net:_30_ net:clknet_0_clk\n"
             "\tbbox = (66.1400, 37.0600) - (66.3400, 37.2800) on Layer Metal2\n")


def route_files(folder, report, counts):
    (folder / "drc.rpt").write_text(report)
    log = "".join(f"[INFO DRT-0199]   Number of violations = {count}.\n" for count in counts)
    (folder / "route.log").write_text("[INFO DRT-0198] Complete detail routing.\n" + log)
    return folder / "drc.rpt", folder / "route.log"


# ------------------------------------------------------------------------------
# Route violations
# ------------------------------------------------------------------------------

def test_three_violations_in_the_report(tmp_path):
    report = VIOLATION * 2 + VIOLATION.replace("\tsrcs", "\tcomment: width 0.2\n\tsrcs")
    assert flow.route_violations(*route_files(tmp_path, report, [30, 3])) == 3


def test_an_empty_report_is_clean_when_the_log_agrees(tmp_path):
    assert flow.route_violations(*route_files(tmp_path, "", [30, 3, 0])) == 0


def test_the_last_count_of_the_log_must_match(tmp_path):
    with pytest.raises(flow.FlowError, match="counts 0"):
        flow.route_violations(*route_files(tmp_path, VIOLATION, [1, 0]))


def test_a_garbled_report_line_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="unparsed"):
        flow.route_violations(*route_files(tmp_path, VIOLATION + "Total 1\n", [1]))


def test_a_missing_report_or_count_fails(tmp_path):
    report, log = route_files(tmp_path, "", [])
    with pytest.raises(flow.FlowError, match="no violation count"):
        flow.route_violations(report, log)
    with pytest.raises(flow.FlowError, match="missing"):
        flow.route_violations(tmp_path / "none.rpt", log)


# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------

def test_worst_slack_in_both_orders():
    assert flow.worst_slack("setup_slack_ns = 0.6500\nhold_slack_ns = 0.0900\n") == pytest.approx(0.09)
    assert flow.worst_slack("setup_slack_ns = -0.2000\nhold_slack_ns = 0.3500\n") == pytest.approx(-0.2)


def test_a_missing_or_repeated_or_garbled_slack_fails():
    with pytest.raises(flow.FlowError, match="hold_slack_ns printed 0"):
        flow.worst_slack("setup_slack_ns = 0.65\n")
    with pytest.raises(flow.FlowError, match="printed 2"):
        flow.worst_slack("setup_slack_ns = 0.65\nsetup_slack_ns = 0.6\nhold_slack_ns = 0.1\n")
    with pytest.raises(flow.FlowError, match="not a number"):
        flow.worst_slack("setup_slack_ns = 0.6x\nhold_slack_ns = 0.1\n")
    with pytest.raises(flow.FlowError, match="no timed path"):
        flow.worst_slack("setup_slack_ns = 0.65\nhold_slack_ns = 1000000000000000019884624838656.0000\n")
    with pytest.raises(flow.FlowError, match="no timed path"):
        flow.worst_slack("setup_slack_ns = inf\nhold_slack_ns = 0.1\n")


# ------------------------------------------------------------------------------
# Parasitic annotation
# ------------------------------------------------------------------------------

ANNOTATION = ("Found 2 unannotated drivers.\n clkload0/Y\n _47_/Y\n"
              "Found 0 partially unannotated drivers.\n")


def test_only_drivers_on_a_net_count_as_unannotated():
    assert flow.unannotated_drivers(ANNOTATION + "unconnected_driver = clkload0/Y\n") == ["_47_/Y"]
    assert flow.unannotated_drivers(ANNOTATION + "unconnected_driver = clkload0/Y\nunconnected_driver = _47_/Y\n") == []


def test_a_missing_or_garbled_annotation_report_fails():
    with pytest.raises(flow.FlowError, match="no parasitic annotation"):
        flow.unannotated_drivers("setup_slack_ns = 0.65\n")
    with pytest.raises(flow.FlowError, match="counts 3"):
        flow.unannotated_drivers(ANNOTATION.replace("Found 2", "Found 3"))
    with pytest.raises(flow.FlowError, match="partially"):
        flow.unannotated_drivers(ANNOTATION.replace("Found 0 partially", "Found 1 partially") + " _12_/X\n")
