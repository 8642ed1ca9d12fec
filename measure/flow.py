import json
import math
import re
import sys
from pathlib import Path

_SLACK_ROW = re.compile(r"^(\S+)\s+(\S+)$")

# detailed router metrics summed into route_violations
ROUTE_METRICS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")


def parse_slack_report(text):
    """Worst slack of each path group in an OpenSTA 'report_checks -format slack_only' report.

    A report without the table header, without any group, or with a row
    that is not 'GROUP NUMBER' raises ValueError.
    """
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if len(lines) < 3 or lines[0].split() != ["Group", "Slack"] or set(lines[1]) != {"-"}:
        raise ValueError("no slack table in the report")
    slacks = {}
    for line in lines[2:]:
        match = _SLACK_ROW.match(line)
        if not match:
            raise ValueError(f"unparsed slack row: {line!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise ValueError(f"slack of {match.group(1)} is not a number: {match.group(2)!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"slack of {match.group(1)} is not finite")
        slacks[match.group(1)] = value
    return slacks


def worst_slack(reports):
    """Smallest slack over several reports' texts (one for each corner)."""
    if not reports:
        raise ValueError("no slack report")
    return min(min(parse_slack_report(text).values()) for text in reports)


def route_violations(text):
    """Routing violations from the detailed router's metrics file (JSON text)."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ValueError(f"route metrics are not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise ValueError("route metrics are not a JSON object")
    total = 0
    for name in ROUTE_METRICS:
        if name not in metrics:
            raise ValueError(f"no {name} in the route metrics")
        value = metrics[name]
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise ValueError(f"{name} is not a count: {value!r}")
        total += value
    return total


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error.strerror}") from None


def figures(reports_dir, logs_dir, corners):
    reports_dir, logs_dir = Path(reports_dir), Path(logs_dir)
    setup = worst_slack([read(reports_dir / f"6_slack_{corner}_max.rpt") for corner in corners])
    hold = worst_slack([read(reports_dir / f"6_slack_{corner}_min.rpt") for corner in corners])
    violations = route_violations(read(logs_dir / "5_2_route.json"))
    return {"setup_slack_ns": setup, "hold_slack_ns": hold, "route_violations": violations}


def main(argv):
    if len(argv) < 4:
        print("usage: flow.py REPORTS_DIR LOGS_DIR CORNER...", file=sys.stderr)
        return 2
    try:
        values = figures(argv[1], argv[2], argv[3:])
    except ValueError as error:
        print(f"flow figures: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {values['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.4f}")
    print(f"route_violations = {values['route_violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
