# ==============================================================================
# flow_figures.py
# Slacks and violations of the routed controller
# ==============================================================================

import argparse
import json
import math
import os
import re
import sys
import xml.etree.ElementTree as ElementTree

CORNERS = ("slow", "fast")
SLACK_LIMIT_NS = 100.0

# Flow outputs, relative to the flow's work folder
STA_LOG = "sta_{corner}.log"
KLAYOUT_REPORT = "drc.lyrdb"
ROUTE_METRICS = "logs/ihp-sg13g2/kearam_ctrl/base/5_2_route.json"
ROUTE_REPORT = "reports/ihp-sg13g2/kearam_ctrl/base/5_route_drc.rpt"

ROUTE_ERRORS = "detailedroute__route__drc_errors"
ANTENNA_NETS = "detailedroute__antenna__violating__nets"
ANTENNA_PINS = "detailedroute__antenna__violating__pins"


class FlowError(Exception):
    pass


# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------

def read_slacks(path):
    """Worst setup and hold slack, in ns, from one corner's STA log."""
    if not os.path.isfile(path):
        raise FlowError(f"missing STA log {path}")
    found = {}
    with open(path, errors="replace") as handle:
        for number, line in enumerate(handle, 1):
            match = re.match(r"^(setup|hold)_ns = (\S+)\s*$", line)
            if not match:
                if re.match(r"^(setup|hold)_ns\b", line):
                    raise FlowError(f"{path}:{number}: garbled line {line.strip()!r}")
                continue
            name, text = match.groups()
            if name in found:
                raise FlowError(f"{path}:{number}: second {name}_ns line")
            try:
                value = float(text)
            except ValueError:
                raise FlowError(f"{path}:{number}: garbled slack {text!r}") from None

            # OpenSTA gives an endless slack when no path is timed.
            if not math.isfinite(value) or abs(value) >= SLACK_LIMIT_NS:
                raise FlowError(f"{path}:{number}: {name} slack {text} means no timed path")
            found[name] = value
    for name in ("setup", "hold"):
        if name not in found:
            raise FlowError(f"{path}: no {name}_ns line")
    return found["setup"], found["hold"]


# ------------------------------------------------------------------------------
# Violations
# ------------------------------------------------------------------------------

def count_from(value, name, path):
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowError(f"{path}: {name} is {value!r}, not a count")
    return value


def unique_pairs(pairs):
    """The metrics file repeats some keys; a repeat must agree."""
    table = {}
    for key, value in pairs:
        if key in table and table[key] != value:
            raise FlowError(f"metrics give {key} as {table[key]!r} and {value!r}")
        table[key] = value
    return table


def read_route_metrics(path):
    if not os.path.isfile(path):
        raise FlowError(f"missing route metrics {path}")
    try:
        with open(path) as handle:
            metrics = json.load(handle, object_pairs_hook=unique_pairs)
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: unreadable metrics ({error})") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"{path}: metrics are not a table")
    counts = {}
    for name in (ROUTE_ERRORS, ANTENNA_NETS, ANTENNA_PINS):
        if name not in metrics:
            raise FlowError(f"{path}: no {name}")
        counts[name] = count_from(metrics[name], name, path)
    return counts


def count_route_report(path):
    """Violations listed by the detailed router; an empty file lists none."""
    if not os.path.isfile(path):
        raise FlowError(f"missing detailed routing report {path}")
    count = 0
    with open(path, errors="replace") as handle:
        for line in handle:
            if re.match(r"^\s*violation type:", line):
                count += 1
    return count


def count_klayout_items(path):
    if not os.path.isfile(path):
        raise FlowError(f"missing KLayout report {path}")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise FlowError(f"{path}: unreadable report ({error})") from None
    if root.tag != "report-database" or root.find("categories") is None or root.find("items") is None:
        raise FlowError(f"{path}: not a finished KLayout report")
    return len(root.find("items").findall("item"))


def count_violations(folder):
    metrics = read_route_metrics(os.path.join(folder, ROUTE_METRICS))
    listed = count_route_report(os.path.join(folder, ROUTE_REPORT))
    if listed != metrics[ROUTE_ERRORS]:
        raise FlowError(f"the router's report lists {listed} violations, its metrics {metrics[ROUTE_ERRORS]}")
    if (metrics[ANTENNA_NETS] == 0) != (metrics[ANTENNA_PINS] == 0):
        raise FlowError(f"antenna metrics disagree: {metrics[ANTENNA_NETS]} nets, {metrics[ANTENNA_PINS]} pins")
    drc = count_klayout_items(os.path.join(folder, KLAYOUT_REPORT))
    return metrics[ROUTE_ERRORS] + metrics[ANTENNA_PINS] + drc


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def evaluate(folder):
    figures = {}
    for corner in CORNERS:
        setup, hold = read_slacks(os.path.join(folder, STA_LOG.format(corner=corner)))
        figures[f"setup_{corner}_ns"] = setup
        figures[f"hold_{corner}_ns"] = hold
    figures["violations"] = count_violations(folder)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the controller's flow run")
    parser.add_argument("folder", help="the flow's work folder")
    args = parser.parse_args(argv)
    try:
        figures = evaluate(args.folder)
    except FlowError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1
    for corner in CORNERS:
        print(f"setup_{corner}_ns = {figures[f'setup_{corner}_ns']:.4f}")
        print(f"hold_{corner}_ns = {figures[f'hold_{corner}_ns']:.4f}")
    print(f"violations = {figures['violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
