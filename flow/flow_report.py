#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# flow_report.py  Figures of the trim_search flow run
# ----------------------------------------------------------------------------

import argparse
import json
import math
import re
import sys

BUILD = "build/flow"

SLACK_LINE = re.compile(r"^(setup_slack|hold_slack)\s*=\s*(\S+)\s*$")


class ReportError(Exception):
    pass


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------

def read_metrics(path):
    try:
        with open(path) as handle:
            metrics = json.load(handle)
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: not JSON ({error.msg}, line {error.lineno})") from None
    if not isinstance(metrics, dict):
        raise ReportError(f"{path}: not a table of metrics")
    return metrics


def metric(metrics, key, path):
    if key not in metrics:
        raise ReportError(f"{path}: no metric {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"{path}: metric {key} is {value!r}, not a number")
    return value


def read_slacks(path):
    """Setup and hold slack in ns from one corner's STA summary."""
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle if line.strip()]
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from None
    slacks = {}
    for number, line in enumerate(lines, start=1):
        match = SLACK_LINE.match(line)
        if not match:
            raise ReportError(f"{path}: line {number} unread: {line!r}")
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise ReportError(f"{path}: line {number}: {word!r} is not a number") from None
        if not math.isfinite(value):
            raise ReportError(f"{path}: line {number}: {name} is {word}, so nothing was timed")
        if name in slacks:
            raise ReportError(f"{path}: {name} given twice")
        slacks[name] = value
    for name in ("setup_slack", "hold_slack"):
        if name not in slacks:
            raise ReportError(f"{path}: no {name} line")
    return slacks


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def figures(route_path, final_path, corner_paths):
    route = read_metrics(route_path)
    final = read_metrics(final_path)

    errors = metric(final, "finish__flow__errors__count", final_path)
    if errors:
        raise ReportError(f"{final_path}: the flow logged {errors:g} errors")

    drc = metric(route, "detailedroute__route__drc_errors", route_path)
    antenna = metric(route, "detailedroute__antenna__violating__nets", route_path)

    corners = {corner: read_slacks(path) for corner, path in corner_paths.items()}

    return {
        "route_violations": int(drc + antenna),
        "setup_slack_ns": min(slacks["setup_slack"] for slacks in corners.values()),
        "hold_slack_ns": min(slacks["hold_slack"] for slacks in corners.values()),
        "cell_count": int(metric(final, "finish__design__instance__count__stdcell", final_path)),
        "area_um2": metric(final, "finish__design__instance__area__stdcell", final_path),
    }


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Routing, slack and area of the trim_search flow")
    parser.add_argument("--route", default=f"{BUILD}/route.json", help="metrics of the detailed route")
    parser.add_argument("--final", default=f"{BUILD}/final.json", help="metrics of the final report")
    parser.add_argument("--slow", default=f"{BUILD}/sta_slow.txt", help="STA summary at the slow corner")
    parser.add_argument("--fast", default=f"{BUILD}/sta_fast.txt", help="STA summary at the fast corner")
    options = parser.parse_args(arguments)

    try:
        result = figures(options.route, options.final, {"slow": options.slow, "fast": options.fast})
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 2

    print(f"route_violations = {result['route_violations']}")
    print(f"setup_slack_ns = {result['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.4f}")
    print(f"cell_count = {result['cell_count']}")
    print(f"area_um2 = {result['area_um2']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
