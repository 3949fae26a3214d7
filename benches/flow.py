# ---------------------------------------------------------------------------
# flow.py  sequencer slack, routing and area from the OpenROAD flow
# ---------------------------------------------------------------------------
"""Runs flow/run.sh with its WORK_HOME in $SIGNOFF_DIR and reads its reports."""

import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
AREA_METRIC = "finish__design__instance__area__stdcell"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowReportError(Exception):
    pass


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"{path}: no such file")
    return path.read_text()


def to_number(text, where):
    if not re.fullmatch(NUMBER, text):
        raise FlowReportError(f"{where}: {text!r} is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise FlowReportError(f"{where}: {text!r} is not finite")
    return value


# ---------------------------------------------------------------------------
# report parsers
# ---------------------------------------------------------------------------
def parse_corner_slack(text):
    """{(corner, check): worst slack over the path groups} from the corner report.

    Each section is a line 'corner NAME CHECK' and the table that
    report_checks -format slack_only prints below it.
    """
    slacks = {}
    key = None
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        where = f"corner report line {number}"
        if not line or re.fullmatch(r"-+", line) or re.fullmatch(r"Group\s+Slack", line):
            continue
        header = re.fullmatch(r"corner\s+(\S+)\s+(\S+)", line)
        if header:
            key = (header.group(1), header.group(2))
            if key[1] not in CHECKS:
                raise FlowReportError(f"{where}: unknown check {key[1]!r}")
            if key in slacks:
                raise FlowReportError(f"{where}: {key[0]} {key[1]} appears twice")
            slacks[key] = []
            continue
        row = re.fullmatch(r"(\S+)\s+(\S+)", line)
        if not row or key is None:
            raise FlowReportError(f"{where}: unparsed line {line!r}")
        slacks[key].append(to_number(row.group(2), where))
    for key, values in slacks.items():
        if not values:
            raise FlowReportError(f"corner report: no path group under {key[0]} {key[1]}")
    return {key: min(values) for key, values in slacks.items()}


def worst_of_corners(slacks, check):
    """The worse slack of the slow and fast corners for one check."""
    missing = [corner for corner in CORNERS if (corner, check) not in slacks]
    if missing:
        raise FlowReportError(f"corner report: no {check} slack at {', '.join(missing)}")
    return min(slacks[(corner, check)] for corner in CORNERS)


def parse_route_report(text):
    """Violations listed in the detailed router's report (empty when clean)."""
    count = 0
    for number, raw in enumerate(text.splitlines(), 1):
        if not raw.strip():
            continue
        if raw.startswith("violation type:"):
            count += 1
        elif raw[0] in " \t" and count > 0:
            continue
        else:
            raise FlowReportError(f"route report line {number}: unparsed line {raw.strip()!r}")
    return count


def parse_route_log(text):
    """The router's last violation count, from a log that reached its end."""
    if "Complete detail routing" not in text:
        raise FlowReportError("route log: detail routing did not complete")
    counts = re.findall(r"Number of violations = (\d+)\.", text)
    if not counts:
        raise FlowReportError("route log: no violation count")
    return int(counts[-1])


def parse_area(text):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as err:
        raise FlowReportError(f"final metrics: not JSON ({err})") from err
    if not isinstance(metrics, dict) or AREA_METRIC not in metrics:
        raise FlowReportError(f"final metrics: no {AREA_METRIC}")
    area = metrics[AREA_METRIC]
    if isinstance(area, bool) or not isinstance(area, (int, float)) or not area > 0:
        raise FlowReportError(f"final metrics: {AREA_METRIC} is {area!r}")
    return float(area)


def parse_period(text):
    """The one clock's period from the SDC that the final report read."""
    clocks = [line for line in text.splitlines() if line.strip().startswith("create_clock")]
    if len(clocks) != 1:
        raise FlowReportError(f"SDC: expected one create_clock, found {len(clocks)}")
    match = re.search(rf"-period\s+({NUMBER})(\s|$)", clocks[0])
    if not match:
        raise FlowReportError(f"SDC: unparsed clock {clocks[0].strip()!r}")
    period = to_number(match.group(1), "final SDC")
    if not period > 0:
        raise FlowReportError(f"SDC: period {period} is not positive")
    return period


# ---------------------------------------------------------------------------
# figures
# ---------------------------------------------------------------------------
def figures(work):
    """Every figure of one flow run in the WORK_HOME folder work."""
    design = Path("sky130hd") / "sequencer" / "base"
    logs = work / "logs" / design
    reports = work / "reports" / design
    results = work / "results" / design

    slacks = parse_corner_slack(read_text(reports / "6_corner_slack.rpt"))
    violations = parse_route_report(read_text(reports / "5_route_drc.rpt"))
    logged = parse_route_log(read_text(logs / "5_2_route.log"))
    if violations != logged:
        raise FlowReportError(f"the route report lists {violations} violations, "
                              f"its log counts {logged}")
    found = {
        "setup_slack_ns": worst_of_corners(slacks, "setup"),
        "hold_slack_ns": worst_of_corners(slacks, "hold"),
        "route_violations": violations,
        "area_um2": parse_area(read_text(logs / "6_report.json")),
        "clock_period_ns": parse_period(read_text(results / "6_1_fill.sdc")),
    }
    return found, slacks


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")) / "orfs"

    # The flow is make-based and would keep an earlier run's results, so
    # every run starts from an empty folder.
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    start = time.monotonic()
    result = subprocess.run([str(ROOT / "flow" / "run.sh"), str(work)], cwd=ROOT,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (work / "flow.log").write_text(result.stdout)
    if result.returncode != 0:
        sys.stdout.write("\n".join(result.stdout.splitlines()[-30:]) + "\n")
        raise FlowReportError(f"flow/run.sh exited with {result.returncode}")
    wall = time.monotonic() - start

    found, slacks = figures(work)
    for corner in CORNERS:
        print(f"corner {corner}: setup slack {slacks[(corner, 'setup')]:.3f} ns, "
              f"hold slack {slacks[(corner, 'hold')]:.3f} ns")
    print(f"flow wall time {wall:.0f} s")
    print(f"setup_slack_ns = {found['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {found['hold_slack_ns']:.3f}")
    print(f"route_violations = {found['route_violations']}")
    print(f"area_um2 = {found['area_um2']:.1f}")
    print(f"clock_period_ns = {found['clock_period_ns']:g}")


if __name__ == "__main__":
    try:
        main()
    except (FlowReportError, OSError) as err:
        print(f"flow bench: {err}", file=sys.stderr)
        sys.exit(1)
