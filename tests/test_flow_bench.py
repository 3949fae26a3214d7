# ---------------------------------------------------------------------------
# test_flow_bench.py  known answers for the flow bench's report parsers
# ---------------------------------------------------------------------------
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import flow  # noqa: E402
from flow import FlowReportError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
DESIGN = Path("sky130hd") / "sequencer" / "base"


def text(name):
    return (CASES / name).read_text()


# ---------------------------------------------------------------------------
# corner slack
# ---------------------------------------------------------------------------
def test_corner_slack_takes_worst_group():
    slacks = flow.parse_corner_slack(text("flow_corner_slack.rpt"))
    assert slacks == {
        ("slow", "setup"): pytest.approx(9.875),
        ("slow", "hold"): pytest.approx(0.210),
        ("fast", "setup"): pytest.approx(13.125),
        ("fast", "hold"): pytest.approx(0.140),
    }


@pytest.mark.parametrize("name", ["flow_corner_slack.rpt", "flow_corner_slack_swapped.rpt"])
def test_worse_corner_in_both_orders(name):
    slacks = flow.parse_corner_slack(text(name))
    assert flow.worst_of_corners(slacks, "setup") == pytest.approx(9.875)
    assert flow.worst_of_corners(slacks, "hold") == pytest.approx(0.140)


def test_swapped_report_moves_the_worst_corner():
    slacks = flow.parse_corner_slack(text("flow_corner_slack_swapped.rpt"))
    assert slacks[("fast", "setup")] == pytest.approx(9.875)
    assert slacks[("slow", "hold")] == pytest.approx(0.140)


def test_negative_slack_keeps_its_sign():
    slacks = flow.parse_corner_slack(text("flow_corner_slack_negative.rpt"))
    assert flow.worst_of_corners(slacks, "setup") == pytest.approx(-0.325)
    assert flow.worst_of_corners(slacks, "hold") == pytest.approx(-0.045)


def test_missing_corner_fails():
    slacks = flow.parse_corner_slack(text("flow_corner_slack_no_fast.rpt"))
    with pytest.raises(FlowReportError, match="fast"):
        flow.worst_of_corners(slacks, "setup")


@pytest.mark.parametrize("name", [
    "flow_corner_slack_garbled.rpt",
    "flow_corner_slack_empty_section.rpt",
    "flow_corner_slack_stray_line.rpt",
    "flow_corner_slack_twice.rpt",
])
def test_bad_corner_report_fails(name):
    with pytest.raises(FlowReportError):
        flow.parse_corner_slack(text(name))


def test_empty_corner_report_gives_no_corner():
    with pytest.raises(FlowReportError):
        flow.worst_of_corners(flow.parse_corner_slack(""), "hold")


# ---------------------------------------------------------------------------
# routing, area and period
# ---------------------------------------------------------------------------
def test_route_report_counts_violations():
    assert flow.parse_route_report(text("flow_route_drc_two.rpt")) == 2
    assert flow.parse_route_report(text("flow_route_drc_clean.rpt")) == 0


def test_garbled_route_report_fails():
    with pytest.raises(FlowReportError):
        flow.parse_route_report(text("flow_route_drc_garbled.rpt"))


def test_route_log_takes_last_iteration():
    assert flow.parse_route_log(text("flow_route_clean.log")) == 0
    assert flow.parse_route_log(text("flow_route_two.log")) == 2


def test_unfinished_route_log_fails():
    with pytest.raises(FlowReportError):
        flow.parse_route_log(text("flow_route_unfinished.log"))


def test_area():
    assert flow.parse_area(text("flow_metrics.json")) == pytest.approx(2650.25)


@pytest.mark.parametrize("name", [
    "flow_metrics_no_area.json",
    "flow_metrics_text_area.json",
    "flow_metrics_truncated.json",
])
def test_bad_metrics_fail(name):
    with pytest.raises(FlowReportError):
        flow.parse_area(text(name))


def test_period():
    assert flow.parse_period(text("flow_fill.sdc")) == pytest.approx(20.0)


@pytest.mark.parametrize("name", ["flow_fill_no_clock.sdc", "flow_fill_bad_period.sdc"])
def test_bad_sdc_fails(name):
    with pytest.raises(FlowReportError):
        flow.parse_period(text(name))


# ---------------------------------------------------------------------------
# one run's folder
# ---------------------------------------------------------------------------
def run_folder(root, drc="flow_route_drc_clean.rpt", log="flow_route_clean.log"):
    files = {
        ("reports", "6_corner_slack.rpt"): "flow_corner_slack.rpt",
        ("reports", "5_route_drc.rpt"): drc,
        ("logs", "5_2_route.log"): log,
        ("logs", "6_report.json"): "flow_metrics.json",
        ("results", "6_1_fill.sdc"): "flow_fill.sdc",
    }
    for (kind, name), case in files.items():
        folder = root / kind / DESIGN
        folder.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / case, folder / name)
    return root


def test_figures_of_a_run(tmp_path):
    found, _ = flow.figures(run_folder(tmp_path))
    assert found == {
        "setup_slack_ns": pytest.approx(9.875),
        "hold_slack_ns": pytest.approx(0.140),
        "route_violations": 0,
        "area_um2": pytest.approx(2650.25),
        "clock_period_ns": pytest.approx(20.0),
    }


def test_route_report_and_log_must_agree(tmp_path):
    with pytest.raises(FlowReportError, match="violations"):
        flow.figures(run_folder(tmp_path, drc="flow_route_drc_two.rpt"))


def test_two_violations_are_counted(tmp_path):
    found, _ = flow.figures(run_folder(tmp_path, drc="flow_route_drc_two.rpt",
                                       log="flow_route_two.log"))
    assert found["route_violations"] == 2


def test_missing_report_fails(tmp_path):
    run_folder(tmp_path)
    (tmp_path / "reports" / DESIGN / "6_corner_slack.rpt").unlink()
    with pytest.raises(FlowReportError, match="no such file"):
        flow.figures(tmp_path)
