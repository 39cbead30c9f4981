# ============================================================================
# figures.py    Violations and slack of the cal_ctrl flow
# ============================================================================

import argparse
import math
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

SECTIONS = ["slack", "constraints", "electrical", "antennas", "paths", "end"]


class ReportError(Exception):
    pass


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text(errors="replace")


# ----------------------------------------------------------------------------
# Routing and layout checks
# ----------------------------------------------------------------------------

def route_violations(text):
    """Violations left by the detailed router, from its DRC report."""
    count = 0
    for line in text.splitlines():
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            count += 1
        elif not line.startswith(("\tsrcs:", "\tbbox", "  srcs:", "  bbox")):
            raise ReportError(f"unexpected line in the router's DRC report: {line!r}")
    return count


def layout_violations(text):
    """Items of a KLayout report database."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise ReportError(f"KLayout report does not parse: {error}") from None
    if root.tag != "report-database":
        raise ReportError(f"KLayout report has the root {root.tag!r}")
    items = root.find("items")
    if items is None:
        raise ReportError("KLayout report has no items section")
    return len(items.findall("item"))


# ----------------------------------------------------------------------------
# One-corner timing session
# ----------------------------------------------------------------------------

def split_sections(text):
    sections = {}
    current = None
    for line in text.splitlines():
        match = re.fullmatch(r"== (\w+)", line.strip())
        if match:
            name = match[1]
            if name not in SECTIONS or name in sections:
                raise ReportError(f"unexpected section marker {line.strip()!r}")
            expected = SECTIONS[len(sections)]
            if name != expected:
                raise ReportError(f"section {name!r} where {expected!r} was expected")
            sections[name] = []
            current = name
        elif current is not None:
            sections[current].append(line)
    if list(sections) != SECTIONS:
        missing = [name for name in SECTIONS if name not in sections]
        raise ReportError(f"timing log ends before the sections {missing}")
    return sections


def worst_slack(lines, kind):
    values = []
    for line in lines:
        match = re.fullmatch(r"worst slack (max|min) (\S+)", line.strip())
        if match and match[1] == kind:
            values.append(match[2])
    if len(values) != 1:
        raise ReportError(f"expected one 'worst slack {kind}' line, found {len(values)}")
    try:
        value = float(values[0])
    except ValueError:
        raise ReportError(f"worst slack {kind} is not a number: {values[0]!r}") from None
    if not math.isfinite(value):
        raise ReportError(f"worst slack {kind} is {values[0]}, so no path is constrained")
    return value


def constraint_warnings(lines):
    count = 0
    for line in lines:
        if not line.strip():
            continue
        match = re.fullmatch(r"Warning: There (?:are|is) (\d+) .+\.", line.strip())
        if not match:
            raise ReportError(f"unexpected line from check_setup: {line!r}")
        count += int(match[1])
    return count


def electrical_violations(lines):
    return sum(1 for line in lines if line.rstrip().endswith("(VIOLATED)"))


def antenna_violations(lines):
    counts = [int(match[1]) for line in lines
              if (match := re.search(r"Found (\d+) net violations", line))]
    if len(counts) != 1:
        raise ReportError(f"expected one antenna net count, found {len(counts)}")
    return counts[0]


def corner_figures(text):
    sections = split_sections(text)
    return {
        "setup":       worst_slack(sections["slack"], "max"),
        "hold":        worst_slack(sections["slack"], "min"),
        "constraints": constraint_warnings(sections["constraints"]),
        "electrical":  electrical_violations(sections["electrical"]),
        "antennas":    antenna_violations(sections["antennas"]),
    }


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def flow_figures(route_text, layout_text, slow_text, fast_text):
    """The bench's figures and the counts that make up the violations."""
    slow = corner_figures(slow_text)
    fast = corner_figures(fast_text)

    # Antennas do not depend on the corner, so the larger of the two
    # sessions' counts is kept. Constraint and electrical counts add up.
    parts = {
        "route DRC":              route_violations(route_text),
        "KLayout DRC":            layout_violations(layout_text),
        "antenna nets":           max(slow["antennas"], fast["antennas"]),
        "constraint warnings":    slow["constraints"] + fast["constraints"],
        "slew, cap and fanout":   slow["electrical"] + fast["electrical"],
    }
    figures = {
        "violations":          sum(parts.values()),
        "setup_slack_slow_ns": slow["setup"],
        "hold_slack_slow_ns":  slow["hold"],
        "setup_slack_fast_ns": fast["setup"],
        "hold_slack_fast_ns":  fast["hold"],
    }
    return figures, parts


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--route", required=True, help="detailed router's DRC report")
    parser.add_argument("--layout", required=True, help="KLayout DRC report database")
    parser.add_argument("--slow", required=True, help="log of the slow timing session")
    parser.add_argument("--fast", required=True, help="log of the fast timing session")
    args = parser.parse_args(argv)

    try:
        figures, parts = flow_figures(read_text(args.route), read_text(args.layout),
                                      read_text(args.slow), read_text(args.fast))
    except ReportError as error:
        print(f"flow figures: {error}", file=sys.stderr)
        return 1

    for name, count in parts.items():
        print(f"flow: {count} {name}", file=sys.stderr)
    print(f"violations = {figures['violations']}")
    for name in ["setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns",
                 "hold_slack_fast_ns"]:
        print(f"{name} = {figures[name]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
