"""Flow report readers"""

import math
import re
import xml.etree.ElementTree as ElementTree
from collections import Counter
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
SLACK_LINE = re.compile(r"^(\w+) (setup|hold) (-?\d+\.\d+)$")
# OpenSTA answers with a huge slack when no path is constrained
UNCONSTRAINED_NS = 1e6
ROUTE_TYPE = re.compile(r"^ *violation type: (.+)$")
ROUTE_BOX = re.compile(r"^ *bbox = \( ([^,]+), ([^)]+) \) - \( ([^,]+), ([^)]+) \) on Layer .+$")


class ReportError(Exception):
    pass


def _read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text()


def read_slack(path):
    """Worst setup and hold slack in ns for each corner, from the flow's slack report."""
    slack = {}
    for number, line in enumerate(_read(path).splitlines(), 1):
        if not line.strip():
            continue
        match = SLACK_LINE.match(line.strip())
        if not match:
            raise ReportError(f"{path}:{number}: unread line {line!r}")
        corner, check, value = match.group(1), match.group(2), float(match.group(3))
        if not math.isfinite(value) or abs(value) >= UNCONSTRAINED_NS:
            raise ReportError(f"{path}:{number}: no constrained {check} path at {corner}")
        if (corner, check) in slack:
            raise ReportError(f"{path}:{number}: {corner} {check} given twice")
        slack[corner, check] = value
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in slack]
    if missing:
        raise ReportError(f"{path}: no slack for {', '.join(missing)}")
    return {corner: {check: slack[corner, check] for check in CHECKS} for corner in CORNERS}


def worst_slack(slack, corner):
    return min(slack[corner].values())


def count_route_violations(path):
    """Violations left by the detailed router, by type. An empty report means none."""
    lines = [line for line in _read(path).splitlines() if line.strip()]
    if len(lines) % 3:
        raise ReportError(f"{path}: {len(lines)} lines do not make whole violations")
    counts = Counter()
    for start in range(0, len(lines), 3):
        kind = ROUTE_TYPE.match(lines[start])
        if not kind or "srcs:" not in lines[start + 1] or not ROUTE_BOX.match(lines[start + 2]):
            raise ReportError(f"{path}: unread violation at line {start + 1}")
        counts[kind.group(1).strip()] += 1
    return counts


def count_drc_markers(path):
    """KLayout DRC markers, by rule."""
    text = _read(path)
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise ReportError(f"{path}: not a marker database ({error})") from None
    items = root.find("items")
    if root.tag != "report-database" or root.find("categories") is None or items is None:
        raise ReportError(f"{path}: no categories or items in the marker database")
    counts = Counter()
    for item in items.findall("item"):
        rule = (item.findtext("category") or "").strip().strip("'")
        if not rule:
            raise ReportError(f"{path}: a marker without a rule")
        counts[rule] += 1
    return counts
