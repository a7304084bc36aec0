# ==============================================================================
# flow_report.py: route and slack figures of the stock flow
# ==============================================================================

import argparse
import json
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

# route metrics that count as violations
ROUTE_KEYS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")

# OpenSTA reports an unconstrained design as a slack of about 1e30
LARGEST_SLACK_NS = 1e4

SLACK_LINE = re.compile(r"slack (\S+) (\S+) (\S+)")
COUNT_LINE = re.compile(r"(failures|unknown_outputs) = (\S+)")


def route_violations(text):
    """Violations left by the detailed router, from its metrics file."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ValueError(f"route metrics are not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise ValueError("route metrics are not a JSON object")
    total = 0
    for key in ROUTE_KEYS:
        if key not in metrics:
            raise ValueError(f"route metrics have no {key}")
        count = metrics[key]
        if isinstance(count, bool) or not isinstance(count, int) or count < 0:
            raise ValueError(f"route metric {key} is not a count: {count!r}")
        total += count
    return total


def corner_slacks(text):
    """Slack in ns for each corner and check, from the lines of final_timing.tcl."""
    slacks = {}
    for line in text.splitlines():
        if not line.startswith("slack "):
            continue
        match = SLACK_LINE.fullmatch(line.strip())
        if not match or match[1] not in CORNERS or match[2] not in CHECKS:
            raise ValueError(f"unreadable slack line: {line}")
        corner, check, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise ValueError(f"not a slack: {line}") from None
        if not math.isfinite(value) or abs(value) >= LARGEST_SLACK_NS:
            raise ValueError(f"no timed path behind: {line}")
        if (corner, check) in slacks:
            raise ValueError(f"slack given twice: {corner} {check}")
        slacks[corner, check] = value
    if missing := [f"{corner} {check}" for corner in CORNERS for check in CHECKS
                   if (corner, check) not in slacks]:
        raise ValueError(f"no slack for {', '.join(missing)}")
    return slacks


def worst_slacks(slacks):
    """Worst setup and worst hold slack over the corners."""
    return tuple(min(slacks[corner, check] for corner in CORNERS) for check in CHECKS)


def testbench_counts(text):
    """The failures and unknown_outputs that the testbench prints at its end."""
    counts = {}
    for line in text.splitlines():
        match = COUNT_LINE.fullmatch(line.strip())
        if not match:
            continue
        name, word = match.groups()
        if name in counts:
            raise ValueError(f"{name} printed twice")
        if not word.isdigit():
            raise ValueError(f"not a count: {line}")
        counts[name] = int(word)
    if missing := [name for name in ("failures", "unknown_outputs") if name not in counts]:
        raise ValueError(f"the testbench printed no {', '.join(missing)}")
    return counts["failures"], counts["unknown_outputs"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m frafuse.flow_report")
    parser.add_argument("--route", type=Path, help="metrics JSON of the route stage")
    parser.add_argument("--timing", type=Path, help="log of flow/final_timing.tcl")
    parser.add_argument("--final-testbench", type=Path, help="testbench log on the final netlist")
    args = parser.parse_args(argv)
    if not (args.route or args.timing or args.final_testbench):
        parser.error("name at least one of --route, --timing, --final-testbench")

    lines = []
    try:
        if args.route:
            lines.append(f"route_violations = {route_violations(args.route.read_text())}")
        if args.timing:
            setup, hold = worst_slacks(corner_slacks(args.timing.read_text()))
            lines.append(f"setup_slack_ns = {setup:.4f}")
            lines.append(f"hold_slack_ns = {hold:.4f}")
        if args.final_testbench:
            failures, unknown = testbench_counts(args.final_testbench.read_text())
            lines.append(f"final_failures = {failures}")
            lines.append(f"final_unknown_outputs = {unknown}")
    except (OSError, ValueError) as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
