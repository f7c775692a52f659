#!/usr/bin/env python3
# Correction logic flow figures

import argparse
import json
import math
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RUN_PATH = os.path.join("sky130hd", "correction", "base")
POWER_CORNER = "slow"


class ReportError(Exception):
    pass


def read_report(path):
    if not os.path.isfile(path):
        raise ReportError(f"no report {path}")
    with open(path, errors="replace") as handle:
        text = handle.read()
    if not text.strip():
        raise ReportError(f"{path} is empty")
    return text.splitlines()


def number(field, path, line_number):
    try:
        value = float(field)
    except ValueError:
        raise ReportError(f"{path} line {line_number}: {field!r} is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{path} line {line_number}: {field!r} is not finite")
    return value


def corner_slack(path, corner, path_delay):
    """Worst slack over the path groups of one corner and one path delay, from the table that
    report_checks -format slack_only writes under the hook's own header."""
    lines = read_report(path)
    header = f"Corner: {corner}, path delay: {path_delay}"
    starts = [index for index, line in enumerate(lines) if line.strip() == header]
    if len(starts) != 1:
        raise ReportError(f"{path} has {len(starts)} sections '{header}', not one")

    # Skip the column titles and the rule
    index = starts[0] + 1
    if index + 1 >= len(lines) or lines[index].split() != ["Group", "Slack"] \
            or set(lines[index + 1].strip()) != {"-"}:
        raise ReportError(f"{path}: '{header}' is not followed by a slack table")

    # Read groups up to the next blank line or section
    slacks = []
    for line_number, line in enumerate(lines[index + 2:], start=index + 3):
        if not line.strip() or line.startswith("Corner:"):
            break
        fields = line.split()
        if len(fields) != 2:
            raise ReportError(f"{path} line {line_number} is not a group and a slack")
        slacks.append(number(fields[1], path, line_number))
    if not slacks:
        raise ReportError(f"{path}: '{header}' lists no path group")
    return min(slacks)


def total_power(path, corner):
    """Total power in W of one corner from the report_power tables of the final report."""
    lines = read_report(path)
    titles = [index for index, line in enumerate(lines) if line.strip() == "finish report_power"]
    if len(titles) != 1:
        raise ReportError(f"{path} has {len(titles)} report_power sections, not one")

    # Find the corner's table; path reports above also carry corner lines
    start = None
    for index in range(titles[0] + 1, len(lines)):
        if lines[index].startswith("====="):
            break
        if lines[index].strip() == f"Corner: {corner}":
            start = index
            break
    if start is None:
        raise ReportError(f"{path} has no power of corner {corner}")

    # Read the total line of that table
    watts = False
    for line_number, line in enumerate(lines[start + 1:], start=start + 2):
        if line.startswith("Corner:") or line.startswith("====="):
            break
        watts = watts or "(Watts)" in line
        fields = line.split()
        if fields and fields[0] == "Total":
            if not watts:
                raise ReportError(f"{path}: the power of corner {corner} is not in watts")
            if len(fields) != 6 or not fields[5].endswith("%"):
                raise ReportError(f"{path} line {line_number} is not a total power line")
            internal, switching, leakage, total = (number(field, path, line_number)
                                                   for field in fields[1:5])

            # Check the sum, which the rounding to three digits keeps within 2 %
            if min(internal, switching, leakage, total) < 0 \
                    or abs(internal + switching + leakage - total) > 0.02 * total:
                raise ReportError(f"{path} line {line_number} does not add up")
            return total
    raise ReportError(f"{path} has no total power of corner {corner}")


def metric(path, key, integer=False):
    if not os.path.isfile(path):
        raise ReportError(f"no report {path}")
    try:
        with open(path) as handle:
            metrics = json.load(handle)
    except (ValueError, UnicodeDecodeError):
        raise ReportError(f"{path} is not valid JSON") from None
    if not isinstance(metrics, dict) or key not in metrics:
        raise ReportError(f"{path} has no metric {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) \
            or not math.isfinite(value) or value < 0:
        raise ReportError(f"{path}: {key} is {value!r}, not a count or an area")
    if integer and value != int(value):
        raise ReportError(f"{path}: {key} is {value!r}, not a count")
    return int(value) if integer else float(value)


def figures(folder):
    logs = os.path.join(folder, "logs", RUN_PATH)
    reports = os.path.join(folder, "reports", RUN_PATH)
    corner_report = os.path.join(reports, "6_corner_slack.rpt")

    # Slack with the derate, recovery and removal included
    setup = corner_slack(corner_report, "slow", "max")
    hold = corner_slack(corner_report, "fast", "min")

    # Route violations
    # The routing step's metrics hold the detailed router's final DRC count (5_route_drc.rpt) and
    # the nets that the last check_antennas after routing flagged (drt_antennas.log).
    route_metrics = os.path.join(logs, "5_2_route.json")
    violations = (metric(route_metrics, "detailedroute__route__drc_errors", integer=True)
                  + metric(route_metrics, "detailedroute__antenna__violating__nets", integer=True))

    # Area and power
    # The flow reports power only at its own corners, so the figure is the slow corner's. No
    # activity file is read: OpenSTA toggles every input at 0.1 of the clock rate with a duty of
    # 0.5, propagates that through the logic, and toggles the clock at every edge.
    area = metric(os.path.join(logs, "6_report.json"), "finish__design__instance__area__stdcell")
    if area <= 0:
        raise ReportError(f"the final design has a cell area of {area}")
    power = total_power(os.path.join(reports, "6_finish.rpt"), POWER_CORNER)

    return [("setup_slack_ns", setup), ("hold_slack_ns", hold), ("route_violations", violations),
            ("logic_area_um2", area), ("logic_power_uw", 1e6 * power)]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the figures of a correction logic run")
    parser.add_argument("folder", nargs="?",
                        default=os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "flow"))
    args = parser.parse_args(argv)

    print(f"flow_figures: reading {args.folder}", flush=True)
    try:
        results = figures(args.folder)
    except ReportError as error:
        sys.exit(f"flow_figures: {error}")
    for name, value in results:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
