#!/usr/bin/env python3
"""Calibration engine flow figures"""

import json
import math
import os
import re
import sys

CORNERS = ("slow", "fast")
STAGE_DIR = os.path.join("sky130hd", "cal_engine", "base")
COLUMNS = 16
POWER_GROUPS = ("Sequential", "Combinational", "Clock", "Macro", "Pad")

# Every cell pin of the netlist is in the dump, so a lower share means that the VCD's names missed the design.
ANNOTATED_SHARE_MIN = 0.95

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


def gate_bench_failures(path):
    """Failure count that the bench printed at the end of its run on the netlist."""
    counts = []
    for line in read_text(path).splitlines():
        if line.startswith("failures"):
            match = re.fullmatch(r"failures = (\d+)", line.strip())
            if not match:
                raise FlowError(f"{path}: unparsed line: {line!r}")
            counts.append(int(match.group(1)))
    if len(counts) != 1:
        raise FlowError(f"{path}: {len(counts)} failure lines, expected one")
    return counts[0]


def power_report(path, window):
    """Total power (W), its share by group and the cell area (um2) of one window's power session."""
    lines = [line.strip() for line in read_text(path).splitlines()]
    if f"window {window}" not in lines:
        raise FlowError(f"{path}: no report of window {window}")

    # activity annotation
    counts = {}
    for line in lines:
        match = re.fullmatch(r"(vcd|saif|input|unannotated) +(\d+)", line)
        if match:
            if match.group(1) in counts:
                raise FlowError(f"{path}: line given twice: {line!r}")
            counts[match.group(1)] = int(match.group(2))
    if "vcd" not in counts or "unannotated" not in counts:
        raise FlowError(f"{path}: no count of annotated and unannotated pins")
    pins = sum(counts.values())
    share = counts["vcd"] / pins if pins else 0.0
    if share < ANNOTATED_SHARE_MIN:
        raise FlowError(f"{path}: {counts['vcd']} of {pins} pins annotated from the VCD, "
                        f"below {ANNOTATED_SHARE_MIN:.0%}")

    # power by group and in total
    groups = {}
    for line in lines:
        words = line.split()
        if not words or words[0] not in POWER_GROUPS + ("Total",):
            continue
        if len(words) != 6 or not words[5].endswith("%"):
            raise FlowError(f"{path}: unparsed line: {line!r}")
        if words[0] in groups:
            raise FlowError(f"{path}: line given twice: {line!r}")
        internal, switching, leakage, total = (number(word, path) for word in words[1:5])
        if min(internal, switching, leakage, total) < 0.0:
            raise FlowError(f"{path}: negative power: {line!r}")
        groups[words[0]] = total
    missing = [group for group in POWER_GROUPS + ("Total",) if group not in groups]
    if missing:
        raise FlowError(f"{path}: no power of {', '.join(missing)}")
    total = groups.pop("Total")
    if total <= 0.0 or abs(sum(groups.values()) - total) > 0.01 * total:
        raise FlowError(f"{path}: groups sum to {sum(groups.values()):.4g} W, total {total:.4g} W")

    # cell area
    areas = [re.fullmatch(r"cell area (\S+) um2 in (\d+) cells", line) for line in lines if line.startswith("cell area")]
    if len(areas) != 1 or not areas[0]:
        raise FlowError(f"{path}: no single cell area line")
    area = number(areas[0].group(1), path)
    if area <= 0.0:
        raise FlowError(f"{path}: cell area {area}")

    print(f"window {window}: {counts['vcd']} of {pins} pins annotated ({share:.2%}), total {total * 1e6:.1f} uW, "
          + ", ".join(f"{group.lower()} {power / total:.0%}" for group, power in groups.items()), file=sys.stderr)
    return total, {group: power / total for group, power in groups.items()}, area


def figures(work):
    reports = os.path.join(work, "reports", STAGE_DIR)
    route_metrics = os.path.join(work, "logs", STAGE_DIR, "5_2_route.json")
    setup, hold = worst_slacks({corner: os.path.join(work, "sta", f"{corner}.rpt") for corner in CORNERS})
    normal, _, area = power_report(os.path.join(work, "power", "normal.rpt"), "normal")
    calibration, _, _ = power_report(os.path.join(work, "power", "calibration.rpt"), "calibration")
    return {
        "setup_slack_ns": f"{setup:.4f}",
        "hold_slack_ns": f"{hold:.4f}",
        "drc_violations": drc_violations(os.path.join(reports, "5_route_drc.rpt"), route_metrics),
        "antenna_violations": antenna_violations(os.path.join(reports, "drt_antennas.log"), route_metrics),
        "gate_bench_failures": gate_bench_failures(os.path.join(work, "gate", "run.log")),
        "engine_power_per_column_uw": f"{normal * 1e6 / COLUMNS:.2f}",
        "engine_calibration_power_per_column_uw": f"{calibration * 1e6 / COLUMNS:.2f}",
        "engine_area_per_column_um2": f"{area / COLUMNS:.1f}",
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
