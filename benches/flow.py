#!/usr/bin/env python3
import argparse
import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUN_SCRIPT = ROOT / "flow" / "run.sh"
STAGE_DIR = Path("ihp-sg13g2") / "svf_ctrl" / "base"

# REPORTS
# Slack: reports/.../6_finish_corners.rpt, written by flow/corner_report.tcl after the stock final
# report on the routed and extracted design. Its section "finish report_checks -path_delay max
# -corner slow" holds the worst path of each path group at the slow corner, and the section
# "... -path_delay min -corner fast" those at the fast corner. Each path ends in a line
# "   6.961   slack (MET)".
# Violations: logs/.../5_2_route.log, the last "[INFO DRT-0199]   Number of violations = N." line
# (after the last pass of the detailed router), checked against the entries of its own DRC report,
# reports/.../5_route_drc.rpt, one "violation type:" line each.
CORNER_REPORT = "6_finish_corners.rpt"
SETUP_SECTION = "finish report_checks -path_delay max -corner slow"
HOLD_SECTION = "finish report_checks -path_delay min -corner fast"
ROUTE_LOG = "5_2_route.log"
DRC_REPORT = "5_route_drc.rpt"
METRICS = "6_report.json"

SLACK_LINE = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$")
VIOLATION_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$")
DRC_ENTRY = re.compile(r"^\s*violation type:")


class ReportError(Exception):
    pass


def section(text, title):
    """Body of the report section titled exactly title, between its rules and the next section."""
    lines = text.splitlines()
    starts = [i for i, line in enumerate(lines) if line.strip() == title]
    if len(starts) != 1:
        raise ReportError(f"{len(starts)} sections titled '{title}', expected one")
    start = starts[0]
    if start == 0 or not lines[start - 1].startswith("=====") or start + 1 >= len(lines) \
            or not lines[start + 1].startswith("-----"):
        raise ReportError(f"section '{title}' is not framed by the report's rules")
    body = []
    for line in lines[start + 2:]:
        if line.startswith("====="):
            break
        body.append(line)
    return "\n".join(body)


def worst_slack(body, corner):
    """Worst slack in ns over the paths of a report_checks section, all of which must be at corner."""
    slacks = []
    path_corner = None
    for line in body.splitlines():
        if line.startswith("Startpoint:"):
            path_corner = None
        elif line.startswith("Corner:"):
            path_corner = line.split(":", 1)[1].strip()
        elif "slack (" in line:
            match = SLACK_LINE.match(line)
            if not match:
                raise ReportError(f"unreadable slack line '{line.strip()}'")
            try:
                value = float(match.group(1))
            except ValueError:
                raise ReportError(f"unreadable slack line '{line.strip()}'") from None
            if (value < 0) != (match.group(2) == "VIOLATED"):
                raise ReportError(f"slack {value} marked {match.group(2)}")
            if path_corner != corner:
                raise ReportError(f"path at corner '{path_corner}' where only {corner} was asked for")
            slacks.append(value)
    if not slacks:
        raise ReportError(f"no timed path at corner {corner}")
    return min(slacks)


def route_violations(route_log, drc_report):
    """Violations left by the detailed router's last pass, as its log and its DRC report give them."""
    counts = [int(match.group(1)) for match in map(VIOLATION_COUNT.search, route_log.splitlines()) if match]
    if not counts:
        raise ReportError("no violation count in the detailed routing log")
    listed = sum(1 for line in drc_report.splitlines() if DRC_ENTRY.match(line))
    if listed != counts[-1]:
        raise ReportError(f"the router's log ends on {counts[-1]} violations but its DRC report lists {listed}")
    return counts[-1]


def read(path):
    try:
        return path.read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def figures(work):
    reports = work / "reports" / STAGE_DIR
    logs = work / "logs" / STAGE_DIR
    corners = read(reports / CORNER_REPORT)
    result = {
        "setup_slack_ns": worst_slack(section(corners, SETUP_SECTION), "slow"),
        "hold_slack_ns": worst_slack(section(corners, HOLD_SECTION), "fast"),
        "route_violations": route_violations(read(logs / ROUTE_LOG), read(reports / DRC_REPORT)),
    }
    try:
        metrics = json.loads(read(logs / METRICS))
        cells = int(metrics["finish__design__instance__count__stdcell"])
        area = float(metrics["finish__design__instance__area__stdcell"])
    except (ValueError, KeyError, TypeError) as error:
        raise ReportError(f"no cell count or area in {logs / METRICS}: {error}") from None
    return result, cells, area


def run_flow(work, rtl):
    log = work / "flow.log"
    work.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as output:
        status = subprocess.run([str(RUN_SCRIPT), str(work), str(rtl)], stdout=output,
                                stderr=subprocess.STDOUT).returncode
    if status != 0:
        tail = log.read_text(errors="replace").splitlines()[-15:]
        print("\n".join(tail), file=sys.stderr)
        raise ReportError(f"the flow stopped with exit status {status} (log: {log})")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("work", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--rtl", default=str(ROOT / "rtl" / "svf_ctrl.sv"))
    parser.add_argument("--reports-only", action="store_true", help="read an earlier run's reports")
    args = parser.parse_args()
    if not args.work:
        print("Error: no run folder given and SIGNOFF_DIR is not set")
        return 1
    work = Path(args.work).resolve()

    try:
        start = time.monotonic()
        if not args.reports_only:
            run_flow(work, Path(args.rtl).resolve())
        minutes = (time.monotonic() - start) / 60
        result, cells, area = figures(work)
    except ReportError as error:
        print(f"Error: {error}")
        return 1

    for name, value in result.items():
        print(f"{name} = {value}")
    if args.reports_only:
        print(f"flow: {cells} cells, {area:.0f} um2 of cells (reports of {work})")
    else:
        print(f"flow: {cells} cells, {area:.0f} um2 of cells, {minutes:.1f} min on 2 cores ({work})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
