"""Figures of the routed logic from the flow's final reports: slack, router violations, power."""

import math
import re
from pathlib import Path

WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$")
POWER_TOTAL = re.compile(r"^Total((?:\s+\S+){4})\s+\S+%\s*$")
VIOLATION = re.compile(r"^\s*violation type:\s*\S")


class ReportError(Exception):
    pass


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text()


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{what}: {text!r} is not finite")
    return value


def worst_slacks(text):
    """Setup and hold worst slack (ns) from report_worst_slack -max and -min, each exactly once."""
    found = {}
    for line in text.splitlines():
        match = WORST_SLACK.match(line)
        if not match:
            if line.strip():
                raise ReportError(f"unparsed line in the slack report: {line!r}")
            continue
        kind = match.group(1)
        if kind in found:
            raise ReportError(f"worst slack {kind} reported twice")
        found[kind] = number(match.group(2), f"worst slack {kind}")
    for kind in ("max", "min"):
        if kind not in found:
            raise ReportError(f"no worst slack {kind} in the slack report")
    return found["max"], found["min"]


def worst_over_corners(slacks):
    """Worst setup and worst hold slack over corners, from {corner: (setup, hold)}."""
    if not slacks:
        raise ReportError("no corner was timed")
    setup = min(pair[0] for pair in slacks.values())
    hold = min(pair[1] for pair in slacks.values())
    return setup, hold


def total_power_mw(text):
    """Total power (mW) from report_power, whose Total row is internal, switching, leakage, total (W)."""
    if "(Watts)" not in text:
        raise ReportError("the power report has no column in watts")
    rows = [POWER_TOTAL.match(line) for line in text.splitlines()]
    rows = [row for row in rows if row]
    if len(rows) != 1:
        raise ReportError(f"expected one Total row in the power report, found {len(rows)}")
    internal, switching, leakage, total = (number(field, "power") for field in rows[0].group(1).split())
    if total <= 0 or abs(internal + switching + leakage - total) > 1e-3 * total:
        raise ReportError(f"the power report's total {total} W is not the sum of its parts")
    return total * 1e3


def router_violations(text):
    """Number of violations in a detailed-route DRC report; an empty report is a clean route."""
    count = sum(1 for line in text.splitlines() if VIOLATION.match(line))
    if count == 0 and text.strip():
        raise ReportError("the DRC report has text but no violation entry")
    return count
