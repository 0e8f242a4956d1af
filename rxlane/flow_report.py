"""Reports of the logic's OpenROAD flow"""

import re

SECTION = re.compile(r"^== (.+?)\s*$")
UNITS = re.compile(r"^\s*time\s+([0-9.]+)?\s*(fs|ps|ns|us|ms|s)\s*$")
GROUP = re.compile(r"^(max_delay/setup|min_delay/hold) group (\S+)\s*$")
ENDPOINT = re.compile(r"^(\S+)(?:\s+\([^)]*\))?\s+(-?[0-9]+\.[0-9]+)\s+(-?[0-9]+\.[0-9]+)\s+"
                      r"(-?[0-9]+\.[0-9]+)\s+\((MET|VIOLATED)\)\s*$")
TABLE_HEAD = re.compile(r"^\s*(Required\s+Actual|Endpoint\s+Delay\s+Delay\s+Slack|-+)\s*$")
POWER_TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+[0-9.]+%\s*$")
CELLS = re.compile(r"^(cells|unmapped)\s+([0-9]+)\s*$")
VIOLATIONS = re.compile(r"Number of violations = ([0-9]+)\.")
ITERATION = re.compile(r"DRT-0195\] Start .* iteration")
ROUTED = "DRT-0198] Complete detail routing."
SECONDS = {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9, "us": 1e-6, "ms": 1e-3, "s": 1.0}
CHECKS = {"setup": "max_delay/setup", "hold": "min_delay/hold"}


class ReportError(RuntimeError):
    """A flow report that is missing, garbled or short of a section."""


def sections(text, names):
    """Split a corner report at its '== name' lines and return the named sections' lines."""
    found = {}
    current = None
    for line in text.splitlines():
        match = SECTION.match(line)
        if match:
            current = match.group(1)
            if current in found:
                raise ReportError(f"section {current} appears twice")
            found[current] = []
        elif current is not None:
            found[current].append(line)
    missing = [name for name in names if name not in found]
    if missing:
        raise ReportError(f"report lacks section {', '.join(missing)}")
    return found


def time_unit_ns(lines):
    """Return the report's time unit in ns from the report_units lines."""
    for line in lines:
        match = UNITS.match(line)
        if match:
            return float(match.group(1) or 1.0) * SECONDS[match.group(2)] / 1e-9
    raise ReportError("units section gives no time unit")


def endpoint_slacks(lines, check):
    """Return (group, endpoint, slack) for every endpoint row of a setup or hold section.

    Each row must agree with itself: its slack is the required minus the actual delay for
    setup and the reverse for hold, and its MET or VIOLATED follows the slack's sign.
    """
    heading = CHECKS[check]
    rows = []
    group = None
    counts = {}
    for line in lines:
        if not line.strip() or TABLE_HEAD.match(line):
            continue
        match = GROUP.match(line)
        if match:
            if match.group(1) != heading:
                raise ReportError(f"{check} section holds a {match.group(1)} group")
            group = match.group(2)
            counts[group] = 0
            continue
        match = ENDPOINT.match(line)
        if not match or group is None:
            raise ReportError(f"{check} section has a line that is not an endpoint: {line.strip()}")
        endpoint, required, actual, slack, verdict = match.groups()
        required, actual, slack = float(required), float(actual), float(slack)
        expected = required - actual if check == "setup" else actual - required
        if abs(expected - slack) > 0.015:
            raise ReportError(f"{check} slack {slack} of {endpoint} is not its required and actual delays'")
        if (slack < 0) != (verdict == "VIOLATED"):
            raise ReportError(f"{check} slack {slack} of {endpoint} is marked {verdict}")
        rows.append((group, endpoint, slack))
        counts[group] += 1
    empty = [name for name, count in counts.items() if count == 0]
    if empty:
        raise ReportError(f"{check} group {', '.join(empty)} has no endpoint")
    if not rows:
        raise ReportError(f"{check} section has no endpoint")
    return rows


def worst_slack_ns(report, check):
    """Return the worst slack in ns of a corner report's setup or hold section."""
    found = sections(report, ["units", check])
    unit = time_unit_ns(found["units"])
    return min(slack for _, _, slack in endpoint_slacks(found[check], check)) * unit


def unconstrained(report):
    """Return the lines of the check_setup section, which a clean design leaves empty."""
    return [line.strip() for line in sections(report, ["unconstrained"])["unconstrained"] if line.strip()]


def total_power_mw(report):
    """Return the total power in mW from the report_power table."""
    lines = sections(report, ["power"])["power"]
    if not any("(Watts)" in line for line in lines):
        raise ReportError("power table is not in watts")
    totals = [POWER_TOTAL.match(line) for line in lines]
    totals = [match for match in totals if match]
    if len(totals) != 1:
        raise ReportError(f"power section has {len(totals)} total rows")
    try:
        internal, switching, leakage, total = (float(value) for value in totals[0].groups())
    except ValueError as error:
        raise ReportError(f"power total is not a number: {error}") from error
    if abs(internal + switching + leakage - total) > 0.02 * abs(total) + 1e-9 or total <= 0:
        raise ReportError("power total is not the sum of its parts")
    return total * 1e3


def cell_count(report):
    """Return the count of logic cells, every one of which must have a timing model."""
    counts = {}
    for line in sections(report, ["cells"])["cells"]:
        match = CELLS.match(line)
        if match:
            if match.group(1) in counts:
                raise ReportError(f"cells section gives {match.group(1)} twice")
            counts[match.group(1)] = int(match.group(2))
    if counts.get("cells", 0) <= 0 or "unmapped" not in counts:
        raise ReportError("cells section gives no cell count")
    if counts["unmapped"]:
        raise ReportError(f"{counts['unmapped']} logic cells have no Liberty cell")
    return counts["cells"]


def route_violations(log):
    """Return the violations after the last detailed-routing iteration of a route log."""
    starts = [match.end() for match in ITERATION.finditer(log)]
    if not starts:
        raise ReportError("route log has no detailed-routing iteration")
    counts = VIOLATIONS.findall(log, starts[-1])
    if not counts:
        raise ReportError("route log gives no violation count after its last iteration")
    if ROUTED not in log[starts[-1]:]:
        raise ReportError("route log does not complete detailed routing")
    return int(counts[0])
