#!/usr/bin/env python3
import json
import math
import re
import sys
from pathlib import Path

# Figures of one run of flow/run.sh, read from its build folder. The violation count of the
# final detailed-route iteration must agree with the entries of the router's DRC report, and
# each corner's log must hold each slack exactly once.
DESIGN = "sky130hd/mrss_ctrl/base"
ROUTE_METRIC = "detailedroute__route__drc_errors"
CORNERS = ("slow", "fast")
SLACKS = ("setup_slack_ns", "hold_slack_ns")


def route_violations(metrics_text, report_text):
    metrics = json.loads(metrics_text)
    count = metrics.get(ROUTE_METRIC)
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise ValueError(f"{ROUTE_METRIC} is missing or not a count: {count!r}")
    listed = sum(1 for line in report_text.splitlines() if line.startswith("violation type"))
    if listed != count:
        raise ValueError(f"the route metric gives {count} violations, the DRC report lists {listed}")
    return count


def slacks(log_text):
    found = {}
    for line in log_text.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if not match or match[1] not in SLACKS:
            continue
        if match[1] in found:
            raise ValueError(f"{match[1]} is printed twice")
        value = float(match[2])
        if not math.isfinite(value) or abs(value) > 1e6:
            raise ValueError(f"{match[1]} is no slack: {match[2]}")
        found[match[1]] = value
    missing = [name for name in SLACKS if name not in found]
    if missing:
        raise ValueError(f"no {', '.join(missing)} in the timing log")
    return found


def figures(build):
    build = Path(build)
    values = {"route_violations": route_violations(
        (build / "logs" / DESIGN / "5_2_route.json").read_text(),
        (build / "reports" / DESIGN / "5_route_drc.rpt").read_text())}
    for corner in CORNERS:
        corner_slacks = slacks((build / f"slack_{corner}.log").read_text())
        for name in SLACKS:
            values[name.replace("_ns", f"_{corner}_ns")] = corner_slacks[name]
    return values


def main(arguments):
    if len(arguments) != 1:
        raise ValueError("usage: figures.py BUILD_FOLDER")
    for name, value in figures(arguments[0]).items():
        print(f"{name} = {value}" if name == "route_violations" else f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (OSError, ValueError) as error:
        print(f"flow figures: {error}", file=sys.stderr)
        sys.exit(1)
