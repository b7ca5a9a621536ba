"""Figures of the sequencer's ORFS run: slack, routing violations and size."""

import json
import math
import re

from .measure import RecordError

# OpenSTA gives a corner with no timed path a slack of about 1e30.
UNTIMED_NS = 1e6

SLACK_LINE = re.compile(r"corner (\S+) setup (\S+) hold (\S+)")


def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise RecordError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise RecordError(f"{what} is {value}")
    return value


def worst_slacks(text, corners):
    """Worst setup and hold slack (ns) over the corners of timing.txt."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines or lines[-1] != "end":
        raise RecordError("slack report is truncated (no end line)")

    setup = {}
    hold = {}
    for line in lines[:-1]:
        match = SLACK_LINE.fullmatch(line)
        if not match:
            raise RecordError(f"unparsed line in slack report: '{line}'")
        corner = match.group(1)
        if corner in setup:
            raise RecordError(f"corner {corner} appears twice in slack report")
        setup[corner] = _number(match.group(2), f"setup slack at {corner}")
        hold[corner] = _number(match.group(3), f"hold slack at {corner}")

    if sorted(setup) != sorted(corners):
        raise RecordError(f"slack report has corners {sorted(setup)}, expected {sorted(corners)}")
    for name, slacks in (("setup", setup), ("hold", hold)):
        for corner, value in slacks.items():
            if abs(value) >= UNTIMED_NS:
                raise RecordError(f"no {name} path is timed at {corner}")
    return min(setup.values()), min(hold.values())


def count_violations(text):
    """Violations listed in the detailed router's DRC report (empty when clean)."""
    count = 0
    open_record = False
    for line in text.splitlines():
        if line.startswith("violation type: "):
            if open_record:
                raise RecordError(f"DRC report violation {count} has no bbox line")
            count += 1
            open_record = True
        elif line.startswith("\tsrcs: ") and open_record:
            pass
        elif line.startswith("\tbbox = ") and open_record:
            open_record = False
        elif line.strip():
            raise RecordError(f"unparsed line in DRC report: '{line}'")
    if open_record:
        raise RecordError("DRC report is truncated inside its last violation")
    return count


def metric(text, key):
    """One figure of an ORFS metrics JSON file."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise RecordError(f"metrics file is not JSON: {error}") from None
    if not isinstance(metrics, dict) or key not in metrics:
        raise RecordError(f"metrics file has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise RecordError(f"{key} is not a number: {value!r}")
    return _number(str(value), key)


def route_violations(drc_report, route_metrics):
    """Violations after detailed routing, which the report and the metrics must agree on."""
    listed = count_violations(drc_report)
    counted = metric(route_metrics, "detailedroute__route__drc_errors")
    if counted != listed:
        raise RecordError(f"router counted {counted:g} violations, its report lists {listed}")
    return listed
