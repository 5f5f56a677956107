#!/usr/bin/env python3
"""Readout figures from the whole-column transient."""

import math
import os
import sys

import numpy as np

ROW = 8e-6
# column at the opening of phi_r, and when the S/H takes its sample
T_RESET = 2.39e-6
T_SIGNAL = 5.59e-6
T_READ = ROW + 4.15e-6
# held sample from the end of the S/H's settling to the next row's tracking
WINDOW_START = 5.8e-6
WINDOW_STOP = ROW + 4.2e-6
ADC_SPAN = 0.6
ADC_CODES = 4096

CAL_STEP = 0.060
# A calibration step outside this share of G x 0.80 x 60 mV means a broken gain path, which the
# fit would otherwise carry into every expectation.
SH_GAIN_NOMINAL = 0.80
STEP_RANGE = (0.75, 1.25)
TOLERANCE = 0.002
DECISION_LOW = 0.055
DECISION_HIGH = 0.072
LEAST_PIXEL_ROWS = 10

COLUMNS = ["col", "out_cds", "out", "out_ref", "gain8", "cmp_in",
           "vdd", "i_vdd", "vpix", "i_vpix"]
READOUT_COLUMNS = COLUMNS + ["gate"]
PLAN_COLUMNS = ["kind", "gain", "named", "current"]

WARMUP, CALIBRATION, PIXEL, OVERRANGE = 0, 1, 2, 3
KIND_NAMES = {WARMUP: "warm-up", CALIBRATION: "calibration", PIXEL: "pixel",
              OVERRANGE: "overrange"}


class ReadoutError(Exception):
    pass


def load(path, columns=COLUMNS, least_points=10):
    """Read ngspice wrdata output: a scale column before each vector."""
    if not os.path.isfile(path):
        raise ReadoutError(f"no waveform file {path}")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise ReadoutError(f"{path}:{number}: not a number row")
            if len(values) != 2 * len(columns):
                raise ReadoutError(
                    f"{path}:{number}: {len(values)} fields, expected {2 * len(columns)}")
            rows.append(values)
    if len(rows) < least_points:
        raise ReadoutError(f"{path}: only {len(rows)} points")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ReadoutError(f"{path}: non-finite value")
    scale = data[:, 0]
    if np.any(data[:, 0::2] != scale[:, None]):
        raise ReadoutError(f"{path}: the vectors do not share one scale")
    if np.any(np.diff(scale) <= 0):
        raise ReadoutError(f"{path}: the scale does not increase")
    waves = {"time": scale}
    for index, name in enumerate(columns):
        waves[name] = data[:, 2 * index + 1]
    return waves


def load_plan(path):
    """Row plan that the deck wrote: kind, forced gain, named step and photocurrent a row."""
    table = load(path, PLAN_COLUMNS, least_points=2)
    if not np.array_equal(table["time"], np.arange(len(table["time"]))):
        raise ReadoutError(f"{path}: rows are not numbered 0, 1, 2, ...")
    plan = []
    for row, kind, gain, named, current in zip(
            range(len(table["time"])), table["kind"], table["gain"], table["named"],
            table["current"]):
        if kind not in KIND_NAMES:
            raise ReadoutError(f"{path}: row {row} has no kind {kind:g}")
        if kind == CALIBRATION and (gain not in (1, 8) or named not in (0, CAL_STEP)):
            raise ReadoutError(f"{path}: calibration row {row} is not 0 or 60 mV at gain 1 or 8")
        if kind != CALIBRATION and gain != 0:
            raise ReadoutError(f"{path}: row {row} forces a gain outside calibration")
        if named < 0 or current < 0:
            raise ReadoutError(f"{path}: row {row} has a negative step or photocurrent")
        plan.append({"row": row, "kind": int(kind), "gain": int(gain), "named": float(named),
                     "current": float(current)})
    if plan[0]["kind"] != WARMUP:
        raise ReadoutError(f"{path}: the first row is not the warm-up row")
    return plan


def at(waves, name, time):
    if time < waves["time"][0] or time > waves["time"][-1]:
        raise ReadoutError(f"{name} asked at {time * 1e6:.3f} us, outside the run")
    return float(np.interp(time, waves["time"], waves[name]))


def span(waves, name, start, stop):
    """Samples of one vector from start to stop, both ends interpolated."""
    first, last = at(waves, name, start), at(waves, name, stop)
    time = waves["time"]
    inside = (time > start) & (time < stop)
    times = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([first], waves[name][inside], [last]))
    return times, values


def adc_code(volts):
    """Ideal 12-bit quantizer of out_ref - out over 0.6 V."""
    code = math.floor(volts / ADC_SPAN * ADC_CODES)
    return min(max(code, 0), ADC_CODES - 1)


def rows_of(waves):
    """Row records read at one instant, for every row whose read point lies inside the run."""
    end = waves["time"][-1]
    count = int((end - T_READ) // ROW) + 1
    records = []
    for row in range(count):
        start = row * ROW
        reset = at(waves, "col", start + T_RESET)
        signal = at(waves, "col", start + T_SIGNAL)
        held = at(waves, "out_ref", start + T_READ) - at(waves, "out", start + T_READ)
        vdd = at(waves, "vdd", start + T_READ)
        gain8 = at(waves, "gain8", start + T_READ) > vdd / 2
        records.append({"row": row, "reset": reset, "step": reset - signal,
                        "held": held, "code": adc_code(held), "gain8": gain8})
    return records


def read_row(waves, entry):
    """Held value and gain bit of one planned row over its read window."""
    row = entry["row"]
    start, stop = row * ROW + WINDOW_START, row * ROW + WINDOW_STOP
    if stop > waves["time"][-1]:
        raise ReadoutError(f"row {row} read window ends after the run")
    times, out = span(waves, "out", start, stop)
    _, out_ref = span(waves, "out_ref", start, stop)
    held = out_ref - out
    _, bit = span(waves, "gain8", start, stop)
    _, vdd = span(waves, "vdd", start, stop)
    if np.all(bit > vdd / 2):
        gain = 8
    elif np.all(bit < vdd / 2):
        gain = 1
    else:
        gain = None
    reset = at(waves, "col", row * ROW + T_RESET)
    signal = at(waves, "col", row * ROW + T_SIGNAL)
    mean = float(np.trapezoid(held, times) / (stop - start))
    return dict(entry, least=float(np.min(held)), greatest=float(np.max(held)), mean=mean,
                taken=gain, reset=reset, step=reset - signal)


def calibrate(records):
    """Offset and 60 mV step of each gain from the calibration rows."""
    fit = {}
    for gain in (8, 1):
        means = {}
        for record in records:
            if record["kind"] == CALIBRATION and record["gain"] == gain:
                if record["named"] in means:
                    raise ReadoutError(f"two {record['named'] * 1e3:g} mV calibration rows "
                                       f"at gain {gain}")
                means[record["named"]] = record["mean"]
        if set(means) != {0.0, CAL_STEP}:
            raise ReadoutError(f"gain {gain} needs a zero and a 60 mV calibration row")
        fit[gain] = (means[0.0], means[CAL_STEP] - means[0.0])
    return fit


def expected(record, fit, gain):
    offset, step = fit[gain]
    return offset + step * record["named"] / CAL_STEP


def judge(record, previous, fit):
    """Reasons why one row reads in error; empty when it reads right."""
    reasons = []
    gain = record["taken"]
    if gain is None:
        return ["gain bit changes inside the read window"]
    if record["kind"] == OVERRANGE:
        if gain != 1:
            reasons.append("overrange row at gain 8")
        if adc_code(record["least"]) != ADC_CODES - 1:
            reasons.append("overrange row does not clip high")
        return reasons
    if record["kind"] == CALIBRATION and gain != record["gain"]:
        reasons.append(f"gain {gain}, forced {record['gain']}")
    if record["kind"] == CALIBRATION and record["named"] == CAL_STEP:
        nominal = record["gain"] * SH_GAIN_NOMINAL * CAL_STEP
        share = fit[record["gain"]][1] / nominal
        if not STEP_RANGE[0] <= share <= STEP_RANGE[1]:
            reasons.append(f"calibration step {share:.2f} of nominal")
    if record["kind"] == PIXEL:
        # round to 1 uV so that a step on a window edge is judged as inside it
        named = round(record["named"], 6)
        if named < DECISION_LOW and gain != 8:
            reasons.append("gain 1 below the decision window")
        if named > DECISION_HIGH and gain != 1:
            reasons.append("gain 8 above the decision window")
    value = expected(record, fit, gain)
    if (round(record["greatest"] - value, 7) > TOLERANCE
            or round(value - record["least"], 7) > TOLERANCE):
        reasons.append(f"held {record['least'] * 1e3:.2f} to {record['greatest'] * 1e3:.2f} mV, "
                       f"expected {value * 1e3:.2f} mV")
    if previous is not None and previous["kind"] == OVERRANGE and reasons:
        reasons.append("no recovery after overrange")
    return reasons


def power_uw(waves, rows):
    """Mean power from both supplies over the given whole rows."""
    if not rows:
        raise ReadoutError("no rows for the power figure")
    time = waves["time"]
    power = -(waves["vdd"] * waves["i_vdd"] + waves["vpix"] * waves["i_vpix"])
    energy = 0.0
    for row in rows:
        start, stop = row * ROW, (row + 1) * ROW
        if stop > time[-1]:
            raise ReadoutError("power window outside the run")
        grid = np.linspace(start, stop, 2001)
        energy += np.trapezoid(np.interp(grid, time, power), grid)
    return float(energy / (len(rows) * ROW) * 1e6)


def least_over_rows(waves, name, first, rows):
    """Least value of one vector over whole rows."""
    _, values = span(waves, name, first * ROW, (first + rows) * ROW)
    return float(np.min(values))


def line(record, value, reasons):
    """One printed row: named step, gain, expected and held values, verdict."""
    if record["kind"] == OVERRANGE:
        named = "overrange"
    else:
        named = f"{record['named'] * 1e3:6.2f} mV"
    if value is not None:
        expected_text = f"{value * 1e3:7.2f} mV"
    elif record["kind"] == OVERRANGE:
        expected_text = "   clipped"
    else:
        expected_text = "    no bit"
    taken = "-" if record["taken"] is None else record["taken"]
    return ("row {row:2d} {kind:<11s} {named:>9s} {current:7.2f} nA gain {taken} expected "
            "{expected} held {least:7.2f} to {greatest:7.2f} mV move {move:5.0f} uV "
            "code {code:4d} {verdict}").format(
                row=record["row"], kind=KIND_NAMES[record["kind"]], named=named,
                current=record["current"] * 1e9, taken=taken, expected=expected_text,
                least=record["least"] * 1e3, greatest=record["greatest"] * 1e3,
                move=(record["greatest"] - record["least"]) * 1e6, code=adc_code(record["least"]),
                verdict="; ".join(reasons) if reasons else "ok")


def figures(waves, plan):
    # read every row and fit both gains
    records = [read_row(waves, entry) for entry in plan]
    pixel = [r for r in records if r["kind"] in (PIXEL, OVERRANGE)]
    if len(pixel) < LEAST_PIXEL_ROWS:
        raise ReadoutError(f"only {len(pixel)} pixel rows to judge, at least "
                           f"{LEAST_PIXEL_ROWS} needed")
    fit = calibrate(records)

    # judge every row after the warm-up
    errors = 0
    lines = []
    flat = []
    for index, record in enumerate(records):
        if record["kind"] == WARMUP:
            continue
        reasons = judge(record, records[index - 1], fit)
        errors += bool(reasons)
        value = None
        if record["kind"] != OVERRANGE and record["taken"] is not None:
            value = expected(record, fit, record["taken"])
            # A clipped row's code cannot move, so only rows in range count for flatness.
            flat.append(record["greatest"] - record["least"])
        lines.append(line(record, value, reasons))

    if not flat:
        raise ReadoutError("no row in range to judge for flatness")

    # collect the ADC window and column levels of the pixel rows
    zero = [adc_code(r["least"]) for r in pixel if r["kind"] == PIXEL and r["named"] == 0]
    top = [adc_code(r["greatest"]) for r in pixel if r["kind"] == PIXEL and r["taken"] == 8]
    if not zero or not top:
        raise ReadoutError("the sequence needs dark rows and gain-8 rows")
    overrange = [r["row"] for r in pixel if r["kind"] == OVERRANGE]
    if not overrange or overrange[-1] + 1 >= len(records):
        raise ReadoutError("the sequence needs an overrange row with a row after it")

    # take the column and overrange figures after the warm-up
    first = next(r["row"] for r in records if r["kind"] != WARMUP)
    _, col = span(waves, "col", first * ROW, waves["time"][-1])
    values = {
        "errors": errors,
        "power_uw": power_uw(waves, [r["row"] for r in pixel]),
        "zero_code_min": min(zero),
        "top_code_max": max(top),
        "col_min_v": float(np.min(col)),
        "reset_level_v": min(r["reset"] for r in pixel),
        "hold_flat_uv": max(flat) * 1e6,
        "gate_min_v": min(least_over_rows(waves, "gate", row, 2) for row in overrange),
        "cmp_in_min_v": min(least_over_rows(waves, "cmp_in", row, 2) for row in overrange),
    }
    for gain in (8, 1):
        values[f"offset_g{gain}_mv"] = fit[gain][0] * 1e3
        values[f"step_g{gain}_mv"] = fit[gain][1] * 1e3
    return lines, values


def report(name, default_file, compute, argv, columns=COLUMNS):
    """Print the rows and figures of one waveform file; 1 when it cannot be judged."""
    path = argv[1] if len(argv) > 1 else os.path.join(
        os.environ.get("SIGNOFF_DIR", "."), default_file)
    try:
        lines, values = compute(load(path, columns))
    except ReadoutError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for text in lines:
        print(text)
    for key, value in values.items():
        print(f"{key} = {value:.6g}")
    return 0


def main(argv):
    plan_path = argv[2] if len(argv) > 2 else os.path.join(
        os.environ.get("SIGNOFF_DIR", "."), "readout_plan.dat")

    def compute(waves):
        return figures(waves, load_plan(plan_path))

    return report("readout", "readout.dat", compute, argv, READOUT_COLUMNS)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
