#!/usr/bin/env python3
"""Calibration engine flow figures"""

import json
import math
import os
import re
import sys

CORNERS = ("slow", "fast")
STAGE_DIR = os.path.join("sky130hd", "cal_engine", "base")

TIMING_LINES = {
    "corner": re.compile(r"corner (\S+)"),
    "missing": re.compile(r"loaded drivers without parasitics: (\d+)"),
    "partial": re.compile(r"Found (\d+) partially unannotated drivers\."),
    "slack": re.compile(r"worst slack (max|min) (\S+)"),
}


class FlowError(Exception):
    pass


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise FlowError(f"{path}: {error.strerror}") from None


def number(text, path):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{path}: not a number: {text!r}") from None
    if not math.isfinite(value):
        raise FlowError(f"{path}: not a finite number: {text!r}")
    return value


def timing_line(line):
    if line.startswith("corner "):
        return "corner"
    if line.startswith("loaded drivers"):
        return "missing"
    if "partially unannotated" in line:
        return "partial"
    if line.startswith("worst slack"):
        return "slack"
    return None


def corner_slacks(path, corner):
    """Worst setup and hold slack (ns) of one corner's timing report."""
    found = {}
    for line in read_text(path).splitlines():
        line = line.strip()
        kind = timing_line(line)
        if kind is None:
            continue
        match = TIMING_LINES[kind].fullmatch(line)
        if not match:
            raise FlowError(f"{path}: unparsed line: {line!r}")
        key = match.group(1) if kind == "slack" else kind
        if key in found:
            raise FlowError(f"{path}: line given twice: {line!r}")
        found[key] = match.group(2) if kind == "slack" else match.group(1)

    # check the session before its figures
    if found.get("corner") != corner:
        raise FlowError(f"{path}: report of corner {found.get('corner', 'none')}, expected {corner}")
    for key, what in (("missing", "loaded drivers without parasitics"), ("partial", "partially annotated drivers")):
        if key not in found:
            raise FlowError(f"{path}: no count of {what}")
        if int(found[key]):
            raise FlowError(f"{path}: {found[key]} {what}")
    for side in ("max", "min"):
        if side not in found:
            raise FlowError(f"{path}: no worst {side} slack")
    return number(found["max"], path), number(found["min"], path)


def worst_slacks(reports):
    """Worst setup and hold slack over every corner, from a report for each."""
    missing = [corner for corner in CORNERS if corner not in reports]
    if missing:
        raise FlowError(f"no timing report of corner {', '.join(missing)}")
    setups, holds = [], []
    for corner in CORNERS:
        setup, hold = corner_slacks(reports[corner], corner)
        print(f"corner {corner}: setup {setup:.4f} ns, hold {hold:.4f} ns", file=sys.stderr)
        setups.append(setup)
        holds.append(hold)
    return min(setups), min(holds)


def read_metrics(path):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"{path}: not a metrics object")
    return metrics


def metric_count(metrics, key, path):
    if key not in metrics:
        raise FlowError(f"{path}: no metric {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowError(f"{path}: metric {key} is not a count: {value!r}")
    return value


def drc_violations(report_path, metrics_path):
    """Violations left by the detailed router, from its report and its metric, which must agree."""
    listed = 0
    for line in read_text(report_path).splitlines():
        if line.startswith("violation type: "):
            listed += 1
        elif line.strip() and not line.startswith(("\t", " ")):
            raise FlowError(f"{report_path}: unparsed line: {line!r}")
    counted = metric_count(read_metrics(metrics_path), "detailedroute__route__drc_errors", metrics_path)
    if listed != counted:
        raise FlowError(f"{report_path} lists {listed} violations, {metrics_path} counts {counted}")
    return counted


def antenna_violations(report_path, metrics_path):
    """Violating nets and pins of the routed design's antenna check."""
    metrics = read_metrics(metrics_path)
    nets = metric_count(metrics, "detailedroute__antenna__violating__nets", metrics_path)
    pins = metric_count(metrics, "detailedroute__antenna__violating__pins", metrics_path)

    # count the nets that the report lists
    listed = 0
    for line in read_text(report_path).splitlines():
        if line.startswith("Net: "):
            listed += 1
        elif line.strip() and not line.startswith(" "):
            raise FlowError(f"{report_path}: unparsed line: {line!r}")
    if listed != nets:
        raise FlowError(f"{report_path} lists {listed} nets, {metrics_path} counts {nets}")
    return nets + pins


def figures(work):
    reports = os.path.join(work, "reports", STAGE_DIR)
    route_metrics = os.path.join(work, "logs", STAGE_DIR, "5_2_route.json")
    setup, hold = worst_slacks({corner: os.path.join(work, "sta", f"{corner}.rpt") for corner in CORNERS})
    return {
        "setup_slack_ns": f"{setup:.4f}",
        "hold_slack_ns": f"{hold:.4f}",
        "drc_violations": drc_violations(os.path.join(reports, "5_route_drc.rpt"), route_metrics),
        "antenna_violations": antenna_violations(os.path.join(reports, "drt_antennas.log"), route_metrics),
    }


def main(argv):
    if len(argv) != 2:
        print("usage: flow_post.py WORK_HOME", file=sys.stderr)
        return 2
    try:
        values = figures(argv[1])
    except FlowError as error:
        print(f"flow_post: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
