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
ADC_SPAN = 0.6
ADC_CODES = 4096

# Nominal held transfer: out_ref - out = PEDESTAL + SH_GAIN * G * step.
PEDESTAL = 0.028
SH_GAIN = 0.87
TOLERANCE = 0.030
DECISION_LOW = 0.055
DECISION_HIGH = 0.072
OVERRANGE = 0.65
ZERO_STEP = 0.010

COLUMNS = ["col", "out_cds", "out", "out_ref", "gain8", "cmp_in",
           "vdd", "i_vdd", "vpix", "i_vpix"]


class ReadoutError(Exception):
    pass


def load(path):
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
            if len(values) != 2 * len(COLUMNS):
                raise ReadoutError(
                    f"{path}:{number}: {len(values)} fields, expected {2 * len(COLUMNS)}")
            rows.append(values)
    if len(rows) < 10:
        raise ReadoutError(f"{path}: only {len(rows)} time points")
    data = np.array(rows)
    waves = {"time": data[:, 0]}
    for index, name in enumerate(COLUMNS):
        waves[name] = data[:, 2 * index + 1]
    if np.any(np.diff(waves["time"]) <= 0):
        raise ReadoutError(f"{path}: time does not increase")
    if not np.all(np.isfinite(data)):
        raise ReadoutError(f"{path}: non-finite value")
    return waves


def at(waves, name, time):
    if time < waves["time"][0] or time > waves["time"][-1]:
        raise ReadoutError(f"{name} asked at {time * 1e6:.3f} us, outside the run")
    return float(np.interp(time, waves["time"], waves[name]))


def adc_code(volts):
    """Ideal 12-bit quantizer of out_ref - out over 0.6 V."""
    code = math.floor(volts / ADC_SPAN * ADC_CODES)
    return min(max(code, 0), ADC_CODES - 1)


def rows_of(waves):
    """Row records for every row whose read point lies inside the run."""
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


def judge(record, previous):
    """Reasons why one row reads in error; empty when it reads right."""
    # round to 1 uV so that a step on a window edge is judged as inside it
    step = round(record["step"], 6)
    reasons = []
    if step > OVERRANGE:
        if record["gain8"]:
            reasons.append("overrange row at gain 8")
        if record["held"] < PEDESTAL + SH_GAIN * 0.6 - TOLERANCE:
            reasons.append("overrange row does not clip high")
        return reasons
    if step < DECISION_LOW and not record["gain8"]:
        reasons.append("gain 1 below the decision window")
    if step > DECISION_HIGH and record["gain8"]:
        reasons.append("gain 8 above the decision window")
    gain = 8.0 if record["gain8"] else 1.0
    expected = PEDESTAL + SH_GAIN * gain * step
    if abs(record["held"] - expected) > TOLERANCE:
        reasons.append(f"held {record['held'] * 1e3:.1f} mV, expected {expected * 1e3:.1f} mV")
    if previous is not None and previous["step"] > OVERRANGE and reasons:
        reasons.append("no recovery after overrange")
    return reasons


def power_uw(waves, first_row, rows):
    """Mean power from both supplies over whole rows."""
    start, stop = first_row * ROW, (first_row + rows) * ROW
    if rows < 1 or stop > waves["time"][-1]:
        raise ReadoutError("power window outside the run")
    time = waves["time"]
    power = -(waves["vdd"] * waves["i_vdd"] + waves["vpix"] * waves["i_vpix"])
    grid = np.linspace(start, stop, 20001)
    return float(np.trapezoid(np.interp(grid, time, power), grid) / (stop - start) * 1e6)


def figures(waves, warmup=1):
    records = rows_of(waves)
    judged = records[warmup:]
    if len(judged) < 10:
        raise ReadoutError(f"only {len(judged)} rows to judge, at least 10 needed")
    errors = 0
    lines = []
    for index, record in enumerate(judged):
        previous = judged[index - 1] if index else None
        reasons = judge(record, previous)
        errors += bool(reasons)
        lines.append("row {row:2d} step {step_mv:8.2f} mV gain8 {g} held {held_mv:7.2f} mV "
                     "code {code:4d} {verdict}".format(
                         row=record["row"], step_mv=record["step"] * 1e3,
                         g=int(record["gain8"]), held_mv=record["held"] * 1e3,
                         code=record["code"],
                         verdict="; ".join(reasons) if reasons else "ok"))
    zero = [r["code"] for r in judged if abs(r["step"]) < ZERO_STEP]
    top = [r["code"] for r in judged if r["gain8"] and r["step"] <= OVERRANGE]
    if not zero or not top:
        raise ReadoutError("the sequence needs zero-step rows and gain-8 rows")
    start = warmup * ROW
    window = waves["time"] >= start
    return lines, {
        "errors": errors,
        "power_uw": power_uw(waves, warmup, len(judged)),
        "zero_code_min": min(zero),
        "top_code_max": max(top),
        "col_min_v": float(np.min(waves["col"][window])),
        "cmp_in_min_v": float(np.min(waves["cmp_in"][window])),
        "reset_level_v": min(r["reset"] for r in judged),
    }


def report(name, default_file, compute, argv):
    """Print the rows and figures of one waveform file; 1 when it cannot be judged."""
    path = argv[1] if len(argv) > 1 else os.path.join(
        os.environ.get("SIGNOFF_DIR", "."), default_file)
    try:
        lines, values = compute(load(path))
    except ReadoutError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    for key, value in values.items():
        print(f"{key} = {value:.6g}")
    return 0


def main(argv):
    return report("readout", "readout.dat", figures, argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
