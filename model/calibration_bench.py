#!/usr/bin/env python3
"""Calibration of one mismatched transistor column, corrected transfer on the model."""

import glob
import os
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import fit  # noqa: E402
import model_bench  # noqa: E402
from readout_post import load, ReadoutError  # noqa: E402

COLUMNS = 16
IDEAL_WORDS = 3276.8
# gain-8 word in volts at the column
WORD = fit.CAL_STEP / IDEAL_WORDS
SWEEP_HALF = 0.004
SWEEP_POINT = 50e-6
DARK_STEPS = np.arange(1, 16) * 0.2e-3


def sh_column(rows, curvature):
    """Pedestal and gain of this column's S/H from its four rows, curvature from the sweep."""
    x = np.array([row["x"] for row in rows.values()])
    y = np.array([row["held"] for row in rows.values()])
    c2, c3 = curvature["sh_c2"], curvature["sh_c3"]
    gain = np.polyfit(x, y, 1)[0]
    for _ in range(20):
        bend = c2 * (gain * x) ** 2 + c3 * (gain * x) ** 3
        gain, pedestal = np.polyfit(x, y - bend, 1)
    return {"pedestal": pedestal, "sh_gain": gain, "sh_c2": c2, "sh_c3": c3}


def sweep_steps(threshold):
    """Column steps of the normal rows: across the switch, then small dark-end steps."""
    across = threshold + np.arange(-SWEEP_HALF, SWEEP_HALF + SWEEP_POINT / 2, SWEEP_POINT)
    steps = np.concatenate([across, DARK_STEPS])
    rows = -(-len(steps) // COLUMNS)
    padded = np.concatenate([steps, np.full(rows * COLUMNS - len(steps), DARK_STEPS[0])])
    return padded.reshape(rows, COLUMNS)


def corrected_figures(words, threshold):
    """Jump at the switch and offset at the dark end, both in volts at the column.
    words: (step, word, gain8) of every corrected sample."""
    words = np.asarray(words, dtype=float)
    if len(words) == 0:
        raise fit.FitError("the engine gave no corrected samples")
    if words.ndim != 2 or words.shape[1] != 3:
        raise fit.FitError("corrected samples are not (step, word, gain8)")
    step, word, gain8 = words[:, 0], words[:, 1], words[:, 2] > 0.5
    below = gain8 & (step >= threshold - SWEEP_HALF) & (step < threshold)
    above = ~gain8 & (step > threshold) & (step <= threshold + SWEEP_HALF)
    if np.any(~gain8 & (step < threshold - 0.001)) or np.any(gain8 & (step > threshold + 0.001)):
        raise fit.FitError("the gain switched more than 1 mV away from the threshold")
    if below.sum() < 20 or above.sum() < 20:
        raise fit.FitError(f"only {below.sum()} gain-8 and {above.sum()} gain-1 samples "
                           "beside the switch")
    line8 = np.polyfit(step[below], word[below], 1)
    line1 = np.polyfit(step[above], word[above], 1)
    jump = (np.polyval(line1, threshold) - np.polyval(line8, threshold)) * WORD
    dark = gain8 & (step >= DARK_STEPS[0] - 1e-9) & (step <= DARK_STEPS[-1] + 1e-9)
    if dark.sum() < 10:
        raise fit.FitError(f"only {dark.sum()} dark-end samples")
    if np.any(word[dark] <= 0):
        raise fit.FitError("a dark-end sample saturated at 0, so its offset is not seen")
    line_dark = np.polyfit(step[dark], word[dark], 1)
    offset = np.polyval(line_dark, 0.0) * WORD
    return jump, offset


def check_coefficients(flag8, flag1):
    """A flagged gain leaves k at 1, and since the S/H scales both gains alike the jump at the
    switch can still look small, so a flag fails the column outright."""
    flagged = [gain for gain, flag in ((8, flag8), (1, flag1)) if flag]
    if flagged:
        raise fit.FitError("the engine flagged the measured step at gain "
                           + " and ".join(str(gain) for gain in flagged))


def run_engine(env, parameters, rows, steps):
    folder = env["SIGNOFF_DIR"]
    with open(os.path.join(folder, "column_parameters.svh"), "w") as handle:
        handle.write(f"`define COLUMN_PARAMETERS {model_bench.sv_parameters(parameters)}\n")
    with open(os.path.join(folder, "sweep_rows.txt"), "w") as handle:
        for line in steps:
            handle.write(" ".join(f"{value:.9f}" for value in line) + "\n")
    binary = os.path.join(folder, "calibration")
    sources = sorted(glob.glob(os.path.join(ROOT, "rtl", "*.sv")))
    if not sources:
        raise fit.FitError("no RTL in rtl/")
    print("calibration: compiling the engine and the model in Icarus", flush=True)
    subprocess.run(["iverilog", "-g2012", "-I", folder, "-o", binary] + sources +
                   [os.path.join(HERE, "column_model.sv"), os.path.join(HERE, "adc_model.sv"),
                    os.path.join(HERE, "calibration_tb.sv")], check=True)
    plusargs = [f"+{name}={rows[name]['code']}" for name, _, _ in fit.PASSES]
    result = subprocess.run(["vvp", "-n", binary] + plusargs + [f"+sweep_rows={len(steps)}"],
                            cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, "calibration_engine.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in result.stdout:
        raise fit.FitError(f"the engine run failed: {result.stdout[-400:]}")
    found = fit.figures(result.stdout, ["coefficients", "corrected", "normal_rows"], "engine")
    if fit.one(found, "normal_rows", "engine") != len(steps) + 2:
        raise fit.FitError("the engine run stopped before the end of the sweep")
    return found


def main():
    env = model_bench.environment()

    # run at reltol 1e-4, where the discontinuity moved by under a tenth of its limit from 1e-5
    model_bench.OPTIONS = ".options reltol=1e-4"
    with open(os.path.join(env["SIGNOFF_DIR"], ".spiceinit"), "w") as handle:
        handle.write(model_bench.SPICEINIT.format(root=ROOT))

    # block fits that the column's own rows do not give
    parameters = model_bench.fit_blocks(env)

    # calibration rows on transistors
    rows = model_bench.column_rows(env, parameters)
    parameters.update(sh_column(rows, parameters))
    for name, _, _ in fit.PASSES:
        row = rows[name]
        print(f"{name}: column step {1000 * row['step']:.3f} mV, held "
              f"{1000 * row['held']:.3f} mV, code {row['code']}")

    # engine on those codes, then the model across the switch
    threshold = parameters["threshold"]
    found = run_engine(env, parameters, rows, sweep_steps(threshold))
    coefficients = found.get("coefficients", [])
    if len(coefficients) != COLUMNS or len({tuple(c[1:]) for c in coefficients}) != 1:
        raise fit.FitError("the sixteen columns, calibrated alike, hold unlike coefficients")
    _, offset8, offset1, k8, k1, flag8, flag1 = coefficients[0]
    check_coefficients(flag8, flag1)
    words = [values[1:] for values in found.get("corrected", [])]
    jump, offset = corrected_figures(words, threshold)

    print(f"offset8_codes = {offset8 / 8:.3f}")
    print(f"offset1_codes = {offset1 / 8:.3f}")
    print(f"k8 = {k8 / 16384:.5f}")
    print(f"k1 = {k1 / 16384:.5f}")
    print(f"flagged = {int(flag8 + flag1)}")
    print(f"gain8_column = {parameters['gain8']:.5f}")
    print(f"gain1_column = {parameters['gain1']:.5f}")
    print(f"threshold_mv = {1000 * threshold:.3f}")
    print(f"jump_mv = {1000 * jump:.4f}")
    print(f"discontinuity_mv = {abs(1000 * jump):.4f}")
    print(f"residual_offset_uv = {1e6 * offset:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (fit.FitError, ReadoutError, subprocess.CalledProcessError, OSError) as error:
        print(f"calibration: {error}", file=sys.stderr)
        sys.exit(1)
