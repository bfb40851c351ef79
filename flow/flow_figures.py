#!/usr/bin/env python3
# ============================================================================
# flow_figures.py  Slack, violations and area from the flow's reports
# ============================================================================

import json
import math
import pathlib
import re
import sys

CORNERS = {"slow", "fast"}


class FlowError(Exception):
    pass


def read_json(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return json.loads(path.read_text())


def metric(metrics, key, path):
    if key not in metrics:
        raise FlowError(f"{path} has no {key}")
    return float(metrics[key])


def corner_slack(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    slack = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"(\w+) +setup (\S+) hold (\S+)", line.strip())
        if not match:
            raise FlowError(f"unread line in {path}: {line!r}")
        try:
            setup, hold = float(match[2]), float(match[3])
        except ValueError:
            raise FlowError(f"unread slack in {path}: {line!r}")

        # an unconstrained corner reads as infinite slack
        if not all(math.isfinite(value) and abs(value) < 1e6 for value in (setup, hold)):
            raise FlowError(f"corner {match[1]} has no timed path")
        slack[match[1]] = (setup, hold)
    if set(slack) != CORNERS:
        raise FlowError(f"corners in {path} are {sorted(slack)}, not slow and fast")
    return slack


def figures(work):
    reports = work / "reports/sky130hd/hailux_ctrl/base"
    logs = work / "logs/sky130hd/hailux_ctrl/base"

    # slack of each corner, and the flow's own worst over both
    slack = corner_slack(reports / "corner_slack.rpt")
    setup = min(value for value, _ in slack.values())
    hold = min(value for _, value in slack.values())
    final_path = logs / "6_report.json"
    final = read_json(final_path)
    for name, worst, key in (("setup", setup, "finish__timing__setup__ws"),
                             ("hold", hold, "finish__timing__hold__ws")):
        if abs(worst - metric(final, key, final_path)) > 0.001:
            raise FlowError(f"worst {name} slack {worst} disagrees with {key} in {final_path}")

    # detailed-route violations, counted in the router's report as well
    route_path = logs / "5_2_route.json"
    violations = int(metric(read_json(route_path), "detailedroute__route__drc_errors", route_path))
    report = reports / "5_route_drc.rpt"
    if not report.is_file():
        raise FlowError(f"missing {report}")
    listed = sum(line.startswith("violation type") for line in report.read_text().splitlines())
    if listed != violations:
        raise FlowError(f"{report} lists {listed} violations, {route_path} counts {violations}")

    return {
        "corners": slack,
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "route_violations": violations,
        "cell_count": int(metric(final, "finish__design__instance__count__stdcell", final_path)),
        "cell_area_um2": metric(final, "finish__design__instance__area__stdcell", final_path),
    }


def main():
    try:
        result = figures(pathlib.Path(sys.argv[1]))
    except FlowError as error:
        sys.exit(f"flow_figures: {error}")

    for corner, (setup, hold) in sorted(result["corners"].items()):
        print(f"{corner} corner: setup {setup:.3f} ns, hold {hold:.3f} ns")
    print(f"setup_slack_ns = {result['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.4f}")
    print(f"route_violations = {result['route_violations']}")
    print(f"cell_count = {result['cell_count']}")
    print(f"cell_area_um2 = {result['cell_area_um2']:.1f}")


if __name__ == "__main__":
    main()
