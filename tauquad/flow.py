"""Decoder flow figures"""

import argparse
import json
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

# Folders of the flow's results below its work folder
PLATFORM = "ihp-sg13g2"
DESIGN = "tauquad_decoder"
VARIANT = "base"
CORNERS = ("slow", "fast")

# Violation counts in the flow's metrics, by file
ROUTE_METRICS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
FINISH_METRICS = ("finish__timing__drv__max_slew", "finish__timing__drv__max_cap",
                  "finish__timing__drv__max_fanout")

# Global density rules of the kit's minimal deck
# Leave them out of the count, because they are judged on the whole chip after fill and a block this small fails every one.
DENSITY_RULES = frozenset({
    "AFil.g/g1", "AFil.g2/g3", "GFil.g",
    "M1.j/k", "M2.j/k", "M3.j/k", "M4.j/k", "M5.j/k",
    "M1Fil.h/k", "M2Fil.h/k", "M3Fil.h/k", "M4Fil.h/k", "M5Fil.h/k",
    "TM1.c/d", "TM2.c/d",
})

TITLE = re.compile(r"^finish report_checks -path_delay (max|min) -scenes (\S+) -format slack_only$")
GROUP = re.compile(r"^(\S+)\s+(-?\d+\.\d+)$")


class FlowError(Exception):
    """A flow report that is missing, empty or not understood."""


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    text = path.read_text()
    if not text.strip():
        raise FlowError(f"{path} is empty")
    return text


def corner_slack(text, corners=CORNERS):
    """Worst slack of each path group, by corner and by max (setup) or min (hold) delay."""
    sections, current = {}, None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or set(line) <= {"=", "-"} or re.fullmatch(r"Group\s+Slack", line):
            continue

        # Open a section at its title
        title = TITLE.match(line)
        if title:
            key = (title.group(2), title.group(1))
            if key in sections:
                raise FlowError(f"line {number}: second report for {key[0]} {key[1]}")
            current = sections[key] = {}
            continue

        # Read one group's slack
        group = GROUP.match(line)
        if not group or current is None:
            raise FlowError(f"line {number} not understood: {line!r}")
        current[group.group(1)] = float(group.group(2))

    # Require every corner at both delays
    for corner in corners:
        for delay in ("max", "min"):
            if not sections.get((corner, delay)):
                raise FlowError(f"no {delay} slack at corner {corner}")
    return sections


def worst_slack(sections, corner):
    """Worst setup, hold, recovery or removal slack at one corner."""
    return min(slack for delay in ("max", "min") for slack in sections[(corner, delay)].values())


def metric_counts(path, names):
    """Counts of the named metrics in one of the flow's JSON metric files."""
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not JSON: {error}") from None
    counts = {}
    for name in names:
        value = metrics.get(name) if isinstance(metrics, dict) else None
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise FlowError(f"{path} has no count {name}")
        counts[name] = value
    return counts


def drc_items(path):
    """Items of a KLayout report database by rule, the global density rules left out."""
    try:
        root = ElementTree.fromstring(read_text(path))
    except ElementTree.ParseError as error:
        raise FlowError(f"{path} is not a report database: {error}") from None
    if root.tag != "report-database" or root.find("items") is None:
        raise FlowError(f"{path} has no items")
    counts = {}
    for item in root.find("items").iter("item"):
        category = item.findtext("category")
        if not category:
            raise FlowError(f"{path} has an item without a rule")
        multiplicity = item.findtext("multiplicity") or "1"
        if not multiplicity.isdigit():
            raise FlowError(f"{path} has an item of multiplicity {multiplicity!r}")
        rule = category.strip("'")
        if rule not in DENSITY_RULES:
            counts[rule] = counts.get(rule, 0) + int(multiplicity)
    return counts


def flow_figures(work):
    """Worst slack at each corner and the violation counts of one flow run."""
    work = Path(work)
    logs = work / "logs" / PLATFORM / DESIGN / VARIANT
    reports = work / "reports" / PLATFORM / DESIGN / VARIANT

    sections = corner_slack(read_text(reports / "6_corner_slack.rpt"))
    counts = metric_counts(logs / "5_2_route.json", ROUTE_METRICS)
    counts.update(metric_counts(logs / "6_report.json", FINISH_METRICS))
    rules = drc_items(reports / "6_drc.lyrdb")
    counts["klayout_drc"] = sum(rules.values())
    return {
        "slack_slow_ns": worst_slack(sections, "slow"),
        "slack_fast_ns": worst_slack(sections, "fast"),
        "violations": sum(counts.values()),
    }, counts, rules


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", help="the flow's work folder (WORK_HOME)")
    arguments = parser.parse_args(argv)

    # Read every report before printing any figure
    try:
        figures, counts, rules = flow_figures(arguments.work)
    except FlowError as error:
        print(f"flow figures: {error}", file=sys.stderr)
        return 1

    # Print the counts behind the violations, then the figures
    for name, count in counts.items():
        print(f"flow figures: {name} {count}")
    for rule, count in sorted(rules.items()):
        print(f"flow figures: KLayout rule {rule} {count}")
    print(f"slack_slow_ns = {figures['slack_slow_ns']:.4f}")
    print(f"slack_fast_ns = {figures['slack_fast_ns']:.4f}")
    print(f"violations = {figures['violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
