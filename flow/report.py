"""Violations and worst slacks of a finished nakiva_dec flow run, from the flow's own reports."""

import json
import math
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

STEP = Path("ihp-sg13g2/nakiva_dec/base")
CORNERS = ("slow", "fast")

# The kit deck's density group (its densityRules switch). These rules hold for a whole chip
# after the kit's filler, and the 800 um windows are larger than the die, so a block of its
# own breaks them whatever it holds. Their markers are counted apart as density_markers.
DENSITY_RULES = {
    "AFil.g/g1", "AFil.g2/g3", "GFil.g",
    "M1.j/k", "M2.j/k", "M3.j/k", "M4.j/k", "M5.j/k",
    "M1Fil.h/k", "M2Fil.h/k", "M3Fil.h/k", "M4Fil.h/k", "M5Fil.h/k",
    "TM1.c/d", "TM2.c/d",
}

# the corner report rounds to 0.1 ps, the metrics keep full precision
METRIC_TOLERANCE_NS = 0.001


class FlowReportError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"{path} is missing")
    return path.read_text(errors="replace")


def route_violations(log_text, report_text):
    """Violations left by the detailed router: its last count in the log, which must match its report."""
    if "DRT-0198" not in log_text:
        raise FlowReportError("the route log never reaches 'Complete detail routing' (DRT-0198)")
    counts = re.findall(r"DRT-0199\]\s+Number of violations = (\d+)\.", log_text)
    if not counts:
        raise FlowReportError("the route log has no 'Number of violations' line (DRT-0199)")
    logged = int(counts[-1])

    listed = 0
    for line in report_text.splitlines():
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            listed += 1
        elif not re.match(r"\s+(srcs:|bbox = )", line):
            raise FlowReportError(f"route DRC report: unexpected line {line[:60]!r}")
    if listed != logged:
        raise FlowReportError(f"the route log counts {logged} violations, its report lists {listed}")
    return logged


def antenna_violations(log_text):
    """Nets that the last antenna check after detailed routing found."""
    counts = re.findall(r"ANT-0002\] Found (\d+) net violations\.", log_text)
    if not counts:
        raise FlowReportError("the route log has no antenna check (ANT-0002)")
    return int(counts[-1])


def drc_markers(lyrdb_text):
    """Markers of the flow's KLayout DRC, as (counted, density), each a dict of rule to count."""
    try:
        database = ElementTree.fromstring(lyrdb_text)
    except ElementTree.ParseError as error:
        raise FlowReportError(f"DRC report is not readable XML: {error}") from None
    if database.tag != "report-database" or database.find("categories") is None or database.find("items") is None:
        raise FlowReportError("DRC report has no categories or items")
    rules = {element.findtext("name") for element in database.iter("category") if element.findtext("name")}
    if not rules:
        raise FlowReportError("DRC report names no rule")

    counted, density = {}, {}
    for item in database.find("items").iter("item"):
        rule = (item.findtext("category") or "").strip().strip("'")
        if rule not in rules:
            raise FlowReportError(f"DRC marker of an unknown rule {rule!r}")
        multiplicity = (item.findtext("multiplicity") or "1").strip()
        if not multiplicity.isdigit() or int(multiplicity) < 1:
            raise FlowReportError(f"DRC marker of {rule} with multiplicity {multiplicity!r}")
        share = density if rule in DENSITY_RULES else counted
        share[rule] = share.get(rule, 0) + int(multiplicity)
    return counted, density


def corner_slacks(text):
    """Each corner's worst setup and hold slack in ns, from the report that flow/corner_slack.tcl writes."""
    slacks = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        found = re.fullmatch(r"(\S+)\s+setup\s+(\S+)\s+hold\s+(\S+)", line.strip())
        if not found:
            raise FlowReportError(f"corner slack report: unexpected line {line[:60]!r}")
        corner = found.group(1)
        try:
            setup, hold = float(found.group(2)), float(found.group(3))
        except ValueError:
            raise FlowReportError(f"corner slack report: no number in {line[:60]!r}") from None
        if not (math.isfinite(setup) and math.isfinite(hold)):
            raise FlowReportError(f"corner slack report: {corner} has no finite slack")
        if corner in slacks:
            raise FlowReportError(f"corner slack report: {corner} twice")
        slacks[corner] = (setup, hold)
    if sorted(slacks) != sorted(CORNERS):
        raise FlowReportError(f"corner slack report holds {sorted(slacks)}, expected {sorted(CORNERS)}")
    return slacks


def worst_slacks(slacks, metrics_text):
    """Worst setup and hold over the corners, which must agree with the flow's final metrics."""
    setup = min(value[0] for value in slacks.values())
    hold = min(value[1] for value in slacks.values())
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise FlowReportError(f"final metrics are not JSON: {error}") from None
    for name, value in (("finish__timing__setup__ws", setup), ("finish__timing__hold__ws", hold)):
        metric = metrics.get(name) if isinstance(metrics, dict) else None
        if not isinstance(metric, (int, float)) or not math.isfinite(metric):
            raise FlowReportError(f"final metrics have no number {name}")
        if abs(metric - value) > METRIC_TOLERANCE_NS:
            raise FlowReportError(f"{name} is {metric:g} but the corners give {value:g}")
    return setup, hold


def main(work):
    logs, reports = Path(work) / "logs" / STEP, Path(work) / "reports" / STEP
    route_log = read(logs / "5_2_route.log")
    routed = route_violations(route_log, read(reports / "5_route_drc.rpt"))
    antenna = antenna_violations(route_log)
    counted, density = drc_markers(read(reports / "6_drc.lyrdb"))
    slacks = corner_slacks(read(reports / "6_corner_slack.rpt"))
    setup, hold = worst_slacks(slacks, read(logs / "6_report.json"))

    for rule, count in sorted({**counted, **density}.items()):
        print(f"drc: {rule} {count}{' (density)' if rule in density else ''}", file=sys.stderr)
    print(f"violations = {routed + antenna + sum(counted.values())}")
    print(f"density_markers = {sum(density.values())}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {slacks[corner][0]:.4f}")
        print(f"hold_slack_{corner}_ns = {slacks[corner][1]:.4f}")


if __name__ == "__main__":
    try:
        main(Path(sys.argv[1]))
    except (FlowReportError, IndexError) as error:
        sys.exit(f"flow/report.py: {error}")
