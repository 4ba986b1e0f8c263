import json
import math
import os
import re
import sys

STAGE_PATH = os.path.join("ihp-sg13g2", "dawpa_logic", "base")
CORNERS = ("slow", "fast")
DERATE = {"early": 0.95, "late": 1.05}

# a slack this large means that no path was constrained
NO_PATH_NS = 1e6


class ReportError(Exception):
    pass


def read_text(path):
    if not os.path.isfile(path):
        raise ReportError(f"no report at {path}")
    with open(path) as handle:
        return handle.read()


def route_drc_count(text, name="route DRC report"):
    # each violation is a type line, a srcs line and a bbox line
    count = 0
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped:
            continue
        if stripped.startswith("violation type:"):
            count += 1
        elif count == 0 or not re.match(r"(srcs:|bbox = |congestion information:)", stripped):
            raise ReportError(f"{name} line {number} is not a violation entry: {stripped[:60]!r}")
    return count


def read_metrics(text, name="metrics"):
    # the flow writes some keys twice (once for each corner or check), so keep every value
    def pairs(items):
        values = {}
        for key, value in items:
            values.setdefault(key, []).append(value)
        return values

    try:
        metrics = json.loads(text, object_pairs_hook=pairs)
    except ValueError as error:
        raise ReportError(f"{name} is not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise ReportError(f"{name} holds no metrics")
    return metrics


def metric_values(metrics, key, name="metrics"):
    if key not in metrics:
        raise ReportError(f"{name} has no {key}")
    values = []
    for value in metrics[key]:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ReportError(f"{name}: {key} is {value!r}, not a number")
        values.append(value)
    return values


def worst_count(metrics, key, name="metrics"):
    values = metric_values(metrics, key, name)
    if any(value < 0 or value != int(value) for value in values):
        raise ReportError(f"{name}: {key} is {values}, not a count")
    return int(max(values))


def worst_slack(metrics, key, name="metrics"):
    slack = min(metric_values(metrics, key, name))
    if abs(slack) >= NO_PATH_NS:
        raise ReportError(f"{name}: {key} is {slack:g}, so no path was timed")
    return slack


def check_corners(text, name="final report"):
    for corner in CORNERS:
        if not re.search(rf"^Corner: {corner}\s*$", text, re.MULTILINE):
            raise ReportError(f"{name} names no {corner} corner, so the flow did not time it")


def check_derate(text, name="final SDC"):
    for side, factor in DERATE.items():
        found = re.findall(rf"^set_timing_derate -{side} (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise ReportError(f"{name} has {len(found)} plain -{side} derates, not one")
        try:
            value = float(found[0])
        except ValueError:
            raise ReportError(f"{name}: -{side} derate {found[0]!r} is no number") from None
        if abs(value - factor) > 1e-6:
            raise ReportError(f"{name}: -{side} derate is {value:g}, not {factor:g}")


def figures(work):
    reports = os.path.join(work, "reports", STAGE_PATH)
    logs = os.path.join(work, "logs", STAGE_PATH)
    results = os.path.join(work, "results", STAGE_PATH)

    drc = route_drc_count(read_text(os.path.join(reports, "5_route_drc.rpt")))
    route_name = "5_2_route.json"
    route = read_metrics(read_text(os.path.join(logs, route_name)), route_name)
    antenna = worst_count(route, "detailedroute__antenna__violating__nets", route_name)

    finish_name = "6_report.json"
    finish = read_metrics(read_text(os.path.join(logs, finish_name)), finish_name)
    rules = sum(worst_count(finish, f"finish__timing__drv__{rule}", finish_name)
                for rule in ("max_slew", "max_cap", "max_fanout"))
    check_corners(read_text(os.path.join(reports, "6_finish.rpt")))
    check_derate(read_text(os.path.join(results, "6_final.sdc")))

    return {
        "violations": drc + antenna + rules,
        "setup_slack_ns": worst_slack(finish, "finish__timing__setup__ws", finish_name),
        "hold_slack_ns": worst_slack(finish, "finish__timing__hold__ws", finish_name),
    }


def main(argv):
    if len(argv) != 2:
        print("usage: report.py WORK_HOME", file=sys.stderr)
        return 2
    try:
        found = figures(argv[1])
    except ReportError as error:
        print(f"error: {error}")
        return 1
    # routing DRC, antenna nets after routing, and max slew, cap and fanout at the finish
    print(f"violations = {found['violations']}")
    print(f"setup_slack_ns = {found['setup_slack_ns']:.6g}")
    print(f"hold_slack_ns = {found['hold_slack_ns']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
