"""Column model parameters from block runs."""

import math
import os
import re

import numpy as np

ROW = 8e-6
# column at the opening of phi_r and at the S/H sample, the read window of the held output
T_RESET = 2.398e-6
T_SIGNAL = 5.59e-6
WINDOW_START = 5.8e-6
WINDOW_STOP = ROW + 4.2e-6
# ADC conversion inside the read window, 4.15 us into the next row
T_CONVERT = ROW + 4.15e-6
ADC_SPAN = 0.6
ADC_CODES = 4096

# calibration rows after the warm-up row: zero and 60 mV at gain 8, then at gain 1
CAL_STEP = 0.060
PASSES = [("zero8", 8, 1), ("step8", 8, 2), ("zero1", 1, 3), ("step1", 1, 4)]

# column step of the bench pixel near 60 mV against its photocurrent, a + b I in mV and mV/nA,
# from transfer runs of 0 to 72 nA at each corner (reltol 1e-4, slope of the top two rows)
PIXEL_STEP = {"tt": (-0.34, 0.6562), "ss_cold": (-0.444, 0.575), "ff_hot": (-0.406, 0.7477)}


class FitError(Exception):
    pass


def figures(text, wanted, source="output"):
    """Lines of 'name = value ...' for the wanted names, as a dict of lists of floats. Other lines,
    such as ngspice's own measure echoes, are passed over; a wanted line that is not numbers is an
    error."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = re.match(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*)$", line)
        if not match or match.group(1) not in wanted:
            continue
        name, rest = match.groups()
        try:
            values = [float(field) for field in rest.split()]
        except ValueError:
            raise FitError(f"{source}:{number}: '{line.strip()}' is not a number line")
        if not values or not all(math.isfinite(value) for value in values):
            raise FitError(f"{source}:{number}: '{line.strip()}' has no finite value")
        found.setdefault(name, []).append(values)
    return found


def one(found, name, source="output"):
    """The single value printed under name."""
    if name not in found:
        raise FitError(f"{source}: no figure {name}")
    if len(found[name]) != 1 or len(found[name][0]) != 1:
        raise FitError(f"{source}: {name} printed more than once or with several values")
    return found[name][0][0]


def network(found, source="blocks_static"):
    """Summing-node capacitance at each gain from the array's AC run: to the input plates, to the
    output, and to every fixed net."""
    result = {}
    for gain in (8, 1):
        cin = one(found, f"array_cin{gain}", source)
        cf = one(found, f"array_cf{gain}", source)
        total = one(found, f"array_ctotal{gain}", source)
        if cin <= 0 or cf <= 0:
            raise FitError(f"{source}: the summing node lacks its input or feedback at gain {gain}")
        # a total under the sum of its parts by more than 1 fF is a broken run, not a parasitic
        if total < cin + cf - 1e-15:
            raise FitError(f"{source}: the summing node's total at gain {gain} is less than its parts")
        result.update({f"cin{gain}": cin, f"cf{gain}": cf, f"cp{gain}": max(total - cin - cf, 0.0)})
    return result


def closed_loop_gain(parameters, gain):
    """CDS gain at one feedback setting with the OTA's finite gain and its own output-to-input
    coupling in the feedback."""
    cin, cf, cp = (parameters[f"{name}{gain}"] for name in ("cin", "cf", "cp"))
    cf += parameters["cota"]
    beta = cf / (cin + cf + cp)
    return cin / cf / (1.0 + 1.0 / (parameters["a0"] * beta))


def cds_offsets(points, parameters):
    """out_cds - vref at zero input for each gain, from the CDS amplifier's zero-input cycles:
    row 1 at gain 8 and row 2 at gain 1, each less its gain times any column step."""
    rows = {int(row): (x, step) for row, x, step in points}
    if sorted(rows) != [1, 2] or len(points) != 2:
        raise FitError("the zero-input cycles are not rows 1 and 2")
    result = {}
    for row, gain in ((1, 8), (2, 1)):
        x, step = rows[row]
        if abs(step) > 0.001:
            raise FitError(f"the column moved {1000 * step:.2f} mV in the gain-{gain} zero cycle")
        result[f"vos{gain}"] = x - closed_loop_gain(parameters, gain) * step
    return result


def sh_parameters(points):
    """Cubic fit of the held output against out_cds - vref: pedestal, gain, c2, c3 of
    pedestal + u + c2 u^2 + c3 u^3 with u = gain x."""
    points = np.asarray(points, dtype=float)
    if points.ndim != 2 or points.shape[1] != 2 or len(points) < 6:
        raise FitError("the S/H sweep needs six or more (x, y) points")
    x, y = points[:, 0], points[:, 1]
    if np.ptp(x) < 0.3:
        raise FitError("the S/H sweep spans less than 0.3 V")
    p3, p2, p1, p0 = np.polyfit(x, y, 3)
    if p1 <= 0:
        raise FitError(f"the S/H gain fits as {p1:.4f}")
    return {"pedestal": p0, "sh_gain": p1, "sh_c2": p2 / p1 ** 2, "sh_c3": p3 / p1 ** 3}


def held(parameters, x):
    u = parameters["sh_gain"] * x
    return parameters["pedestal"] + u + parameters["sh_c2"] * u * u + parameters["sh_c3"] * u ** 3


def at(waves, name, time):
    if time < waves["time"][0] or time > waves["time"][-1]:
        raise FitError(f"{name} asked at {time * 1e6:.3f} us, outside the run")
    return float(np.interp(time, waves["time"], waves[name]))


def transfer_rows(waves, rows, vdd):
    """Column step inputs and held-output windows of pixel rows 1 to rows."""
    records = []
    for row in range(1, rows + 1):
        start = row * ROW
        reset = at(waves, "col", start + T_RESET)
        signal = at(waves, "col", start + T_SIGNAL)
        stop = start + WINDOW_STOP
        at(waves, "out", stop)
        inside = (waves["time"] >= start + WINDOW_START) & (waves["time"] <= stop)
        held_wave = waves["out_ref"][inside] - waves["out"][inside]
        if len(held_wave) < 10:
            raise FitError(f"row {row}: fewer than 10 points in the read window")
        gain8 = waves["gain8"][inside]
        records.append({"row": row, "reset": reset, "signal": signal, "held": held_wave,
                        "gain8_low": bool(np.any(gain8 < vdd / 2))})
    return records


def transfer_error(records, model_outputs):
    """Largest difference over every read window between the transistors and the model, in V,
    and the row where it falls."""
    if len(records) != len(model_outputs):
        raise FitError(f"{len(records)} transistor rows against {len(model_outputs)} model rows")
    worst, where = -1.0, None
    for record, (v_out, gain8) in zip(records, model_outputs):
        if record["gain8_low"] or not gain8:
            raise FitError(f"row {record['row']} left gain 8")
        error = float(np.max(np.abs(record["held"] - v_out)))
        if error > worst:
            worst, where = error, record["row"]
    return worst, where


def adc_code(volts):
    """Ideal 12-bit quantizer of out_ref - out over 0.6 V."""
    code = math.floor(volts / ADC_SPAN * ADC_CODES)
    return min(max(code, 0), ADC_CODES - 1)


def calibration_rows(waves, vdd):
    """Column step, out_cds - vref, held output and code of each calibration row."""
    rows = {}
    for name, gain, row in PASSES:
        start = row * ROW
        reset = at(waves, "col", start + T_RESET)
        signal = at(waves, "col", start + T_SIGNAL)
        x = at(waves, "out_cds", start + T_SIGNAL) - at(waves, "vref", start + T_SIGNAL)
        held = at(waves, "out_ref", start + T_CONVERT) - at(waves, "out", start + T_CONVERT)
        bit = at(waves, "gain8", start + T_CONVERT) > vdd / 2
        if bit != (gain == 8):
            raise FitError(f"calibration row {row} held gain {8 if bit else 1}, forced {gain}")
        rows[name] = {"step": reset - signal, "x": x, "held": held, "code": adc_code(held)}
    for gain in (8, 1):
        moved = rows[f"step{gain}"]["step"] - rows[f"zero{gain}"]["step"]
        if abs(moved - CAL_STEP) > 0.005:
            raise FitError(f"the gain-{gain} calibration step moved the column by "
                           f"{1000 * moved:.2f} mV")
    return rows


def photocurrents(corner, steps):
    """Photocurrents (A) of the bench pixel for column steps (V) at a corner."""
    if corner not in PIXEL_STEP:
        raise FitError(f"no pixel conversion for the corner {corner}")
    offset, slope = PIXEL_STEP[corner]
    currents = []
    for step in steps:
        if step < 0 or step > 0.1:
            raise FitError(f"a column step of {1000 * step:.1f} mV is outside the pixel table")
        currents.append(0.0 if step == 0 else max(1000 * step - offset, 0.0) / slope * 1e-9)
    return currents


def write_currents(path, names, currents):
    """.param lines of the photocurrents for a deck to include."""
    with open(path, "w") as handle:
        for name, current in zip(names, currents):
            handle.write(f".param {name}={current:.6e}\n")
