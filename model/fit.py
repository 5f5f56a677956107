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

MIM = "sky130_fd_pr__cap_mim_m3_1"
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}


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


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)", text)
    if not match:
        raise FitError(f"'{text}' is not a SPICE number")
    value, suffix = match.groups()
    scale = 1.0
    if suffix:
        key = suffix.lower()
        if key.startswith("meg"):
            scale = 1e6
        elif key[0] in UNITS:
            scale = UNITS[key[0]]
        else:
            raise FitError(f"'{text}' has an unknown scale")
    return float(value) * scale


def array_network(netlist, unit_farad, cell="cds_array"):
    """Capacitance of the array's nets seen from the summing node, from a schematic or extracted
    netlist: MIM devices by their area relative to one 10 x 10 um unit, other capacitors by value."""
    if not os.path.isfile(netlist):
        raise FitError(f"no netlist {netlist}")
    lines = []
    inside = False
    with open(netlist) as handle:
        for raw in handle:
            line = raw.strip()
            if line.startswith("+") and lines and inside:
                lines[-1] += " " + line[1:].strip()
                continue
            words = line.split()
            if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
                inside = True
                continue
            if inside and words and words[0].lower() == ".ends":
                break
            if inside and words:
                lines.append(line)
    if not lines:
        raise FitError(f"{netlist}: no subcircuit {cell}")

    between = {}
    for line in lines:
        words = line.split()
        name = words[0].lower()
        if name.startswith("x") and MIM in words:
            index = words.index(MIM)
            if index != 3:
                raise FitError(f"{netlist}: MIM line '{line}' does not have two plates")
            size = dict(word.split("=", 1) for word in words[index + 1:] if "=" in word)
            try:
                area = spice_number(size["w"]) * spice_number(size["l"])
            except KeyError:
                raise FitError(f"{netlist}: MIM line '{line}' has no w or l")
            value = area / 100.0 * unit_farad
        elif name.startswith("c"):
            if len(words) < 4:
                raise FitError(f"{netlist}: capacitor line '{line}' is short")
            value = spice_number(words[3])
        else:
            continue
        plates = frozenset(words[1:3])
        between[plates] = between.get(plates, 0.0) + value

    def cap(a, b):
        return between.get(frozenset((a, b)), 0.0)

    cin = cap("sum", "top")
    cf = cap("sum", "out")
    c7 = cap("sum", "p7")
    if cin <= 0 or cf <= 0 or c7 <= 0:
        raise FitError(f"{netlist}: the summing node lacks Cin, C or 7C")
    others = sum(value for plates, value in between.items()
                 if "sum" in plates and not plates & {"top", "out", "p7"} and len(plates) == 2)
    return {"cin": cin, "cf8": cf + cap("p7", "out"), "cf1": cf + c7, "cp": others}


def ideal_gain(network, cf, a0):
    beta = cf / (network["cin"] + cf + network["cp"])
    return network["cin"] / cf / (1.0 + 1.0 / (a0 * beta))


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


def column_parameters(rows, network, a0):
    """Offsets and gains of this column from its own calibration rows."""
    result = {}
    for gain, cf in ((8, "cf8"), (1, "cf1")):
        zero, step = rows[f"zero{gain}"], rows[f"step{gain}"]
        measured = (step["x"] - zero["x"]) / (step["step"] - zero["step"])
        result[f"gain{gain}"] = measured
        result[f"vos{gain}"] = zero["x"] - measured * zero["step"]
        result[f"loss{gain}"] = 1.0 - measured / ideal_gain(network, network[cf], a0)
    return result
