# ------------------------------------------------------------------------------
# reports.py  violations and corner slack from a flow run
# ------------------------------------------------------------------------------

import json
import math
import re
import sys
from pathlib import Path

PLATFORM = "ihp-sg13g2"
DESIGN   = "tetrarange_ctrl"
VARIANT  = "base"
CORNERS  = ("slow", "fast")

# The flow's own worst slack is over every corner in one session, so it must
# equal the worst of the per-corner report to within a rounding step.
AGREEMENT_NS = 0.001

SLACK_LINE = re.compile(
    r"^(?P<corner>\w+)\s+(?P<check>setup|hold)_slack_ns\s*=\s*(?P<value>\S+)$")


class ReportError(Exception):
    pass


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------

def number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise ReportError(f"{where}: '{text}' is not a number")
    if not math.isfinite(value):
        raise ReportError(f"{where}: {text} is not finite")
    return value


def read_metrics(path, keys):
    try:
        metrics = json.loads(path.read_text())
    except FileNotFoundError:
        raise ReportError(f"{path}: missing")
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: not JSON ({error})")
    if not isinstance(metrics, dict):
        raise ReportError(f"{path}: not a table of metrics")

    values = {}
    for key in keys:
        if key not in metrics:
            raise ReportError(f"{path}: no {key}")
        values[key] = number(metrics[key], f"{path}: {key}")
    return values


def read_corner_slack(path):
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise ReportError(f"{path}: missing")

    slack = {}
    for count, line in enumerate(lines, 1):
        if not line.strip():
            continue
        match = SLACK_LINE.match(line.strip())
        if not match:
            raise ReportError(f"{path}:{count}: unparsed line '{line}'")
        key = (match["corner"], match["check"])
        if key in slack:
            raise ReportError(f"{path}:{count}: {key[0]} {key[1]} given twice")
        slack[key] = number(match["value"], f"{path}:{count}")

    for corner in CORNERS:
        for check in ("setup", "hold"):
            if (corner, check) not in slack:
                raise ReportError(f"{path}: no {check} slack at {corner}")
    return slack


# ------------------------------------------------------------------------------
# Figures of one run
# ------------------------------------------------------------------------------

def read_run(work):
    work = Path(work)
    logs = work / "logs" / PLATFORM / DESIGN / VARIANT
    reports = work / "reports" / PLATFORM / DESIGN / VARIANT

    route = read_metrics(logs / "5_2_route.json", [
        "detailedroute__route__drc_errors",
        "detailedroute__antenna__violating__nets",
    ])
    finish = read_metrics(logs / "6_report.json", [
        "finish__timing__setup__ws",
        "finish__timing__hold__ws",
        "finish__design__instance__count__stdcell",
        "finish__design__instance__area__stdcell",
    ])
    slack = read_corner_slack(reports / "6_corner_slack.rpt")

    figures = {
        "drc_violations":     route["detailedroute__route__drc_errors"],
        "antenna_violations": route["detailedroute__antenna__violating__nets"],
    }
    figures["violations"] = figures["drc_violations"] + figures["antenna_violations"]

    for check in ("setup", "hold"):
        worst = min(slack[(corner, check)] for corner in CORNERS)
        flow_worst = finish[f"finish__timing__{check}__ws"]
        if abs(worst - flow_worst) > AGREEMENT_NS:
            raise ReportError(f"{check} slack {worst} at the corners but {flow_worst} "
                              "in the flow's own report")
        figures[f"{check}_slack_ns"] = worst
        for corner in CORNERS:
            figures[f"{corner}_{check}_slack_ns"] = slack[(corner, check)]

    figures["cell_count"] = finish["finish__design__instance__count__stdcell"]
    figures["area_um2"]   = finish["finish__design__instance__area__stdcell"]
    return figures


def main(argv):
    if len(argv) != 2:
        print("usage: reports.py WORK_DIR", file=sys.stderr)
        return 2
    try:
        figures = read_run(argv[1])
    except ReportError as error:
        print(f"flow reports: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
