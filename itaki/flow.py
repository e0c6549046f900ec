"""Figures of the routed trim decoder from the reports of OpenROAD and ORFS."""

import re
from pathlib import Path


class FlowReportError(ValueError):
    """A flow report that is missing, unreadable or empty where it must hold something."""


# report_checks -format end: one section per path group and check
GROUP_HEADERS = {"max": "max_delay/setup group ", "min": "min_delay/hold group "}
TABLE_HEADERS = (
    re.compile(r"^\s*Required\s+Actual\s*$"),
    re.compile(r"^\s*Endpoint\s+Delay\s+Delay\s+Slack\s*$"),
    re.compile(r"^-+$"),
)
NUMBER = r"(-?\d+(?:\.(\d+))?)"
ENDPOINT_ROW = re.compile(
    rf"^(\S+) \(([^)]+)\)\s+{NUMBER}\s+{NUMBER}\s+{NUMBER} \((MET|VIOLATED)\)\s*$")

OUTPUT_PORT = re.compile(r"^output port: (\S+)\s*$")
NET_ANTENNAS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
UNANNOTATED = re.compile(r"^Found (\d+) (unannotated|partially unannotated) drivers\.\s*$")

# detailed_route -output_drc: a type line, then indented sources and one box
DRC_TYPE = re.compile(r"^violation type: (\S.*)$")
DRC_SOURCES = re.compile(r"^\s+srcs: .*$")
DRC_COMMENT = re.compile(r"^\s+comment: .*$")
DRC_BOX = re.compile(
    r"^\s+bbox = \((-?\d+(?:\.\d+)?), (-?\d+(?:\.\d+)?)\) - "
    r"\((-?\d+(?:\.\d+)?), (-?\d+(?:\.\d+)?)\) on Layer (\S+)\s*$")

MAKE_VARIABLE = re.compile(r"^([A-Z_][A-Z0-9_]*): (.*)$")


def require_file(path, what):
    """Path of a report or result the flow must have left."""
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"no {what} at {path}")
    return path


def _last_digit(decimals):
    return 10.0 ** -len(decimals or "")


def _parse_row(line, check):
    match = ENDPOINT_ROW.match(line)
    if not match:
        raise FlowReportError(f"unreadable endpoint line {line.strip()[:80]!r}")
    endpoint = match.group(1)
    required, required_digits = float(match.group(3)), match.group(4)
    actual, actual_digits = float(match.group(5)), match.group(6)
    slack, slack_digits = float(match.group(7)), match.group(8)
    state = match.group(9)

    # The three columns are rounded apart, so the slack may miss their difference by a unit or two.
    expected = required - actual if check == "max" else actual - required
    tolerance = 2 * max(_last_digit(required_digits), _last_digit(actual_digits), _last_digit(slack_digits))
    if abs(slack - expected) > tolerance:
        raise FlowReportError(
            f"{endpoint}: slack {slack} is not the difference of required {required} and arrival {actual}")
    if slack != 0 and (state == "MET") != (slack > 0):
        raise FlowReportError(f"{endpoint}: slack {slack} marked {state}")

    # a violation that rounds to zero is kept below zero
    if slack == 0 and state == "VIOLATED":
        slack = -_last_digit(slack_digits)
    return endpoint, slack


def endpoint_slacks(text, check):
    """Slack of every endpoint in the -format end tables of one check, "max" (setup) or "min" (hold)."""
    if check not in GROUP_HEADERS:
        raise ValueError(f"check must be max or min, not {check!r}")
    if "No paths found." in text:
        raise FlowReportError("the timer found no path")

    lines = text.splitlines()
    slacks = {}
    groups = 0
    index = 0
    while index < len(lines):
        if not lines[index].startswith(GROUP_HEADERS[check]):
            index += 1
            continue
        groups += 1
        index += 1

        # blank line and the column headings
        while index < len(lines) and not lines[index].strip():
            index += 1
        for header in TABLE_HEADERS:
            if index >= len(lines) or not header.match(lines[index]):
                found = lines[index].strip()[:80] if index < len(lines) else "the end of the report"
                raise FlowReportError(f"endpoint table heading expected, found {found!r}")
            index += 1

        rows = 0
        while index < len(lines) and lines[index].strip():
            endpoint, slack = _parse_row(lines[index], check)
            slacks[endpoint] = min(slack, slacks.get(endpoint, slack))
            rows += 1
            index += 1
        if rows == 0:
            raise FlowReportError(f"path group {groups} of the {check} check has no endpoint")

    if groups == 0:
        raise FlowReportError(f"no {GROUP_HEADERS[check].strip()} table in the report")
    return slacks


def worst_slack(slacks):
    """Least slack over the endpoints, with its endpoint."""
    if not slacks:
        raise FlowReportError("no endpoint slack to judge")
    endpoint = min(slacks, key=slacks.get)
    return slacks[endpoint], endpoint


def output_ports(text):
    """Output ports listed by the timing script."""
    ports = [match.group(1) for match in map(OUTPUT_PORT.match, text.splitlines()) if match]
    if not ports:
        raise FlowReportError("the timing log lists no output port")
    if len(set(ports)) != len(ports):
        raise FlowReportError("the timing log lists an output port twice")
    return ports


def check_coverage(slacks, ports):
    """Every output port must end a timed path."""
    missing = [port for port in ports if port not in slacks]
    if missing:
        raise FlowReportError(f"{len(missing)} output ports are not timed: {', '.join(missing[:8])}")


def unannotated_drivers(text):
    """Drivers that the SPEF left wholly or partly without parasitics."""
    counts = {}
    for line in text.splitlines():
        match = UNANNOTATED.match(line)
        if match:
            if match.group(2) in counts:
                raise FlowReportError(f"two counts of {match.group(2)} drivers")
            counts[match.group(2)] = int(match.group(1))
    if set(counts) != {"unannotated", "partially unannotated"}:
        raise FlowReportError("no parasitic annotation report in the timing log")
    return counts["unannotated"] + counts["partially unannotated"]


def antenna_violations(text):
    """Nets that break the antenna rule, from check_antennas."""
    counts = NET_ANTENNAS.findall(text)
    if len(counts) != 1:
        raise FlowReportError(f"expected one antenna check in the log, found {len(counts)}")
    return int(counts[0])


def route_drc_count(text):
    """Violations in the detailed router's DRC report. An empty report means none."""
    count = 0
    open_entry = None
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if DRC_TYPE.match(line):
            if open_entry is not None:
                raise FlowReportError(f"line {open_entry}: violation without a box")
            open_entry = number
        elif DRC_BOX.match(line):
            if open_entry is None:
                raise FlowReportError(f"line {number}: box outside a violation")
            count += 1
            open_entry = None
        elif DRC_SOURCES.match(line) or DRC_COMMENT.match(line):
            if open_entry is None:
                raise FlowReportError(f"line {number}: detail outside a violation")
        else:
            raise FlowReportError(f"line {number}: unreadable DRC line {line.strip()[:80]!r}")
    if open_entry is not None:
        raise FlowReportError(f"line {open_entry}: violation without a box")
    return count


def make_variables(text, names):
    """Values printed by ORFS's print-NAME targets, each name exactly once."""
    values = {}
    for line in text.splitlines():
        match = MAKE_VARIABLE.match(line)
        if match and match.group(1) in names:
            if match.group(1) in values:
                raise FlowReportError(f"{match.group(1)} printed twice")
            values[match.group(1)] = match.group(2).split()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise FlowReportError(f"the flow gave no value for {', '.join(missing)}")
    return values
