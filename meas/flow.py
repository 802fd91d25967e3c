"""Slack and violations of the routed logic, from the OpenROAD flow's own reports."""

import argparse
import json
import re
from pathlib import Path

from meas.sampling import MeasurementError, report, run

PLATFORM = "ihp-sg13g2"
DESIGN = "richold_ctrl"
VARIANT = "base"
CORNERS = ("slow", "fast")
DELAYS = ("max", "min")

ROUTE_COUNTS = ["detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"]
ELECTRICAL_COUNTS = ["finish__timing__drv__max_slew", "finish__timing__drv__max_cap", "finish__timing__drv__max_fanout"]
SETUP_METRIC = "finish__timing__setup__ws"
HOLD_METRIC = "finish__timing__hold__ws"

# the corner report prints four decimals, the metrics more
AGREEMENT_NS = 1e-3

HEADER = re.compile(r"^corner (\S+) (max|min)$")
GROUP = re.compile(r"^(\S.*?)\s+(-?\d+(?:\.\d+)?)$")
TABLE_HEAD = re.compile(r"^(Group\s+Slack|-+)$")


def report_paths(work):
    """The corner report and the two metrics files of a flow run in work."""
    work = Path(work)
    reports = work / "reports" / PLATFORM / DESIGN / VARIANT
    logs = work / "logs" / PLATFORM / DESIGN / VARIANT
    return reports / "6_corners.rpt", logs / "5_2_route.json", logs / "6_report.json"


def read(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: flow report is missing")
    return path.read_text()


def corner_slacks(path):
    """Worst slack over every path group, by (corner, max or min)."""
    sections = {}
    current = None
    for number, line in enumerate(read(path).splitlines(), 1):
        text = line.strip()
        if not text or TABLE_HEAD.match(text):
            continue
        header = HEADER.match(text)
        if header:
            current = (header[1], header[2])
            if current in sections:
                raise MeasurementError(f"{path}:{number}: corner {current[0]} {current[1]} appears twice")
            sections[current] = []
            continue
        group = GROUP.match(text)
        if group is None or current is None:
            raise MeasurementError(f"{path}:{number}: unreadable line: {text}")
        sections[current].append(float(group[2]))

    slacks = {}
    for corner in CORNERS:
        for delay in DELAYS:
            values = sections.get((corner, delay))
            if not values:
                raise MeasurementError(f"{path}: no {delay} slack for corner {corner}")
            slacks[corner, delay] = min(values)
    return slacks


def metrics(path, names):
    try:
        data = json.loads(read(path))
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{path}: not a metrics file ({error})") from None
    values = {}
    for name in names:
        value = data.get(name) if isinstance(data, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise MeasurementError(f"{path}: no number for {name}")
        values[name] = value
    return values


def count(values, path):
    for name, value in values.items():
        if value < 0 or value != int(value):
            raise MeasurementError(f"{path}: {name} is {value}, not a count")
    return int(sum(values.values()))


def flow_figures(corner_report, route_metrics, final_metrics):
    slacks = corner_slacks(corner_report)
    route = metrics(route_metrics, ROUTE_COUNTS)
    final = metrics(final_metrics, ELECTRICAL_COUNTS + [SETUP_METRIC, HOLD_METRIC])

    setup = min(slacks[corner, "max"] for corner in CORNERS)
    hold = min(slacks[corner, "min"] for corner in CORNERS)
    for name, worst in ((SETUP_METRIC, setup), (HOLD_METRIC, hold)):
        if abs(final[name] - worst) > AGREEMENT_NS:
            raise MeasurementError(
                f"{final_metrics}: {name} is {final[name]:.4f} ns, the corner report gives {worst:.4f} ns")

    routing = count(route, route_metrics)
    electrical = count({name: final[name] for name in ELECTRICAL_COUNTS}, final_metrics)
    figures = {
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "violations": float(routing + electrical),
        "routing_violations": float(routing),
        "electrical_violations": float(electrical),
    }
    for corner in CORNERS:
        figures[f"setup_slack_{corner}_ns"] = slacks[corner, "max"]
        figures[f"hold_slack_{corner}_ns"] = slacks[corner, "min"]
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", help="the flow's WORK_HOME")
    args = parser.parse_args()
    report(flow_figures(*report_paths(args.work)))


if __name__ == "__main__":
    run(main)
