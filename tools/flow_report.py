#!/usr/bin/env python3
"""Figures of the sequencer's ORFS run, from the final reports in its work folder."""

import json
import math
import pathlib
import re
import sys
import xml.etree.ElementTree

PLATFORM = "sky130hd"
DESIGN = "hinread_screen"
CORNERS = ("slow", "fast")
DERATE_EARLY = 0.95
DERATE_LATE = 1.05

# The text reports print slack to 10 ps, the metrics in full
AGREEMENT_NS = 0.006


class FlowReportError(RuntimeError):
    pass


class Run:
    def __init__(self, work):
        work = pathlib.Path(work)
        if not work.is_dir():
            raise FlowReportError(f"{work}: no such work folder")
        tail = pathlib.Path(PLATFORM, DESIGN, "base")
        self.reports = work / "reports" / tail
        self.logs = work / "logs" / tail
        self.results = work / "results" / tail

    def text(self, path):
        if not path.is_file():
            raise FlowReportError(f"{path}: missing report")
        return path.read_text(errors="replace")

    def metrics(self, path, *keys):
        try:
            found = json.loads(self.text(path))
        except json.JSONDecodeError as error:
            raise FlowReportError(f"{path}: not JSON ({error})") from None
        values = []
        for key in keys:
            value = found.get(key) if isinstance(found, dict) else None
            if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
                raise FlowReportError(f"{path}: no number under {key}")
            values.append(float(value))
        return values


def section(text, title, path):
    """Body of one 'finish TITLE' section of an ORFS stage report."""
    match = re.search(rf"(?m)^finish {re.escape(title)}\n-+\n(.*?)(?=^=+$|\Z)", text, re.S)
    if not match:
        raise FlowReportError(f"{path}: no section 'finish {title}'")
    return match[1]


def count_line(text, title, phrase, path):
    body = section(text, title, path).strip()
    match = re.fullmatch(rf"{phrase} (\d+)", body)
    if not match:
        raise FlowReportError(f"{path}: section 'finish {title}' reads {body[:80]!r}, not '{phrase} N'")
    return int(match[1])


def slack(run):
    """Worst setup and hold slack over both corners, after routing."""
    path = run.reports / "6_finish.rpt"
    finish = run.text(path)

    power = section(finish, "report_power", path)
    for corner in CORNERS:
        if not re.search(rf"(?m)^Corner: {corner}$", power):
            raise FlowReportError(f"{path}: the final session did not load the {corner} corner")

    body = section(finish, "report_worst_slack", path).strip()
    match = re.fullmatch(r"worst slack max (-?\d+\.\d+)", body)
    if not match:
        raise FlowReportError(f"{path}: report_worst_slack reads {body[:80]!r}")
    setup_text = float(match[1])

    body = section(finish, "report_checks -path_delay min", path)
    hold_paths = [float(value) for value in re.findall(r"(?m)^\s+(-?\d+\.\d+)\s+slack \((?:MET|VIOLATED)\)$", body)]
    if not hold_paths:
        raise FlowReportError(f"{path}: no slack line under report_checks -path_delay min")
    hold_text = min(hold_paths)

    metrics = run.logs / "6_report.json"
    setup, hold = run.metrics(metrics, "finish__timing__setup__ws", "finish__timing__hold__ws")
    for name, printed, full in (("setup", setup_text, setup), ("hold", hold_text, hold)):
        if abs(printed - full) > AGREEMENT_NS:
            raise FlowReportError(f"the flow's reports disagree on {name} slack: {printed} ns in {path.name}, {full} ns in {metrics.name}")
    return setup, hold


def derate(run):
    """The routed design's SDC must still carry the 5% derate."""
    path = run.results / "6_final.sdc"
    sdc = run.text(path)
    early = re.findall(r"(?m)^set_timing_derate\s+-early\s+(\S+)\s*$", sdc)
    late = re.findall(r"(?m)^set_timing_derate\s+-late\s+(\S+)\s*$", sdc)
    if not early or not late:
        raise FlowReportError(f"{path}: no global early and late set_timing_derate")
    if float(early[-1]) > DERATE_EARLY or float(late[-1]) < DERATE_LATE:
        raise FlowReportError(f"{path}: derate {early[-1]} / {late[-1]} is under 5%")


def route_drc(run):
    """Violations left by the detailed router, checked against its own metric."""
    path = run.reports / "5_route_drc.rpt"
    count = 0
    for number, line in enumerate(run.text(path).splitlines(), 1):
        if re.match(r"\s*violation type:\s*\S", line):
            count += 1
        elif line.strip() and not (count and line[:1].isspace()):
            raise FlowReportError(f"{path}:{number}: unexpected line {line.strip()[:80]!r}")
    (metric,) = run.metrics(run.logs / "5_2_route.json", "detailedroute__route__drc_errors")
    if metric != count:
        raise FlowReportError(f"the flow's reports disagree on routing DRC: {count} in {path.name}, {metric:g} in 5_2_route.json")
    return count


def antennas(run):
    """Nets that break the antenna rule at the last check after routing."""
    run.text(run.reports / "drt_antennas.log")
    path = run.logs / "5_2_route.log"
    found = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations", run.text(path))
    if not found:
        raise FlowReportError(f"{path}: no antenna check (ANT-0002) after routing")
    return int(found[-1])


def klayout_drc(run):
    """Markers of the kit's KLayout DRC deck on the final GDS."""
    path = run.reports / "6_drc.lyrdb"
    try:
        root = xml.etree.ElementTree.fromstring(run.text(path))
    except xml.etree.ElementTree.ParseError as error:
        raise FlowReportError(f"{path}: not a report database ({error})") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise FlowReportError(f"{path}: no <items> in the report database")
    return len(items.findall("item"))


def electrical(run):
    """Max slew, capacitance and fanout violators after routing."""
    path = run.reports / "6_finish.rpt"
    finish = run.text(path)
    return sum(count_line(finish, f"max_{kind}_violation_count", f"max {kind} violation count", path)
               for kind in ("slew", "cap", "fanout"))


def figures(work):
    run = Run(work)
    derate(run)
    setup, hold = slack(run)
    # Counted: 5_route_drc.rpt, the antenna check after routing in 5_2_route.log (drt_antennas.log),
    # the KLayout deck's 6_drc.lyrdb, and the max slew, cap and fanout counts of 6_finish.rpt.
    violations = route_drc(run) + antennas(run) + klayout_drc(run) + electrical(run)
    return {"setup_slack_ns": setup, "hold_slack_ns": hold, "violations": violations}


def main(argv):
    if len(argv) != 2:
        print("usage: flow_report.py WORK_FOLDER", file=sys.stderr)
        return 2
    try:
        found = figures(argv[1])
    except FlowReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {found['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {found['hold_slack_ns']:.3f}")
    print(f"violations = {found['violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
