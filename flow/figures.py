"""Figures of the routed sequencer from the flow's reports, printed as name = number."""

import json
import re
import sys
from pathlib import Path

SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((?:MET|VIOLATED)\)\s*$")
PATH_TYPE = re.compile(r"^Path Type: (\w+)\s*$")
NAMED = re.compile(r"^(\w+) = (-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)$")
LAYOUT_NAMES = ("area_um2", "antenna_violations", "unrouted_nets", "die_width_um", "die_height_um",
                "core_width_um", "core_height_um")
DRC_METRIC = "detailedroute__route__drc_errors"


class ReportError(Exception):
    pass


def worst_slack(text, path_type):
    """Least slack over every path of an OpenSTA report_checks report of one path type (max or min)."""
    slacks = []
    starts = 0
    for line in text.splitlines():
        if line.startswith("Startpoint:"):
            starts += 1
        kind = PATH_TYPE.match(line)
        if kind and kind.group(1) != path_type:
            raise ReportError(f"a {kind.group(1)} path in a report of {path_type} paths")
        slack = SLACK.match(line)
        if slack:
            slacks.append(float(slack.group(1)))
    if not slacks:
        raise ReportError(f"no {path_type} path with a slack")
    if len(slacks) != starts:
        raise ReportError(f"{starts} paths but {len(slacks)} slacks")
    return min(slacks)


def total_power_uw(text):
    """Total power of an OpenSTA report_power report, in microwatts."""
    if "(Watts)" not in text:
        raise ReportError("power report without its unit")
    totals = [line.split() for line in text.splitlines() if line.startswith("Total ")]
    if len(totals) != 1:
        raise ReportError(f"{len(totals)} Total rows in the power report")
    fields = totals[0]
    if len(fields) != 6 or not fields[5].endswith("%"):
        raise ReportError("garbled Total row in the power report")
    return float(fields[4]) * 1e6


def named_values(text, names):
    """The name = number lines of a report, each expected name exactly once and nothing else."""
    values = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = NAMED.match(line.strip())
        if not match:
            raise ReportError(f"unparsed line: {line.strip()}")
        name, value = match.groups()
        if name not in names or name in values:
            raise ReportError(f"unexpected or repeated {name}")
        values[name] = float(value)
    missing = [name for name in names if name not in values]
    if missing:
        raise ReportError(f"missing {', '.join(missing)}")
    return values


def drc_count(metrics):
    """Routing DRC violations after the final iteration, from the detailed route's metrics."""
    count = metrics.get(DRC_METRIC)
    if not isinstance(count, int) or count < 0:
        raise ReportError(f"no {DRC_METRIC} in the route metrics")
    return count


def figures(out, route_metrics):
    def read(name):
        path = Path(out) / name
        if not path.is_file():
            raise ReportError(f"{path} is missing")
        return path.read_text()

    layout = named_values(read("typical_layout.rpt"), LAYOUT_NAMES)
    metrics_path = Path(route_metrics)
    if not metrics_path.is_file():
        raise ReportError(f"{metrics_path} is missing")
    drc = drc_count(json.loads(metrics_path.read_text()))
    antenna = int(layout["antenna_violations"])
    unrouted = int(layout["unrouted_nets"])

    return [
        ("drc_violations", drc),
        ("antenna_violations", antenna),
        ("unrouted_nets", unrouted),
        ("violations", drc + antenna + unrouted),
        ("setup_slack_ns", round(worst_slack(read("slow_setup.rpt"), "max"), 4)),
        ("hold_slack_ns", round(worst_slack(read("fast_hold.rpt"), "min"), 4)),
        ("area_um2", layout["area_um2"]),
        ("die_width_um", layout["die_width_um"]),
        ("die_height_um", layout["die_height_um"]),
        ("core_width_um", layout["core_width_um"]),
        ("core_height_um", layout["core_height_um"]),
        ("power_uw", round(total_power_uw(read("typical_power.rpt")), 2)),
    ]


def main(argv):
    if len(argv) != 3:
        print("usage: figures.py RUN_FOLDER ROUTE_METRICS_JSON", file=sys.stderr)
        return 2
    try:
        found = figures(argv[1], argv[2])
    except (ReportError, ValueError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in found:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
