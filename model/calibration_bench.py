#!/usr/bin/env python3
"""Calibration of one mismatched transistor column, its corrected reads and the model's."""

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
BLACK_LEVEL = 256
# least agreement of the corrected words' slope with the column beside the switch
SLOPE_TOLERANCE = 0.25

# reads of each transistor row, as many as the engine takes in a calibration pass, and of the dark
# row, enough that the spread over columns is their fixed pattern and not the reads' own noise
READS = 8
DARK_READS = 64
# column-referred read noise at gain 8 from the noise bench's .noise run at each corner, in V rms
READ_NOISE = {"tt": 110.3e-6, "ss_cold": 101.3e-6, "ff_hot": 120.2e-6}
CORNER_SEEDS = {"tt": 1, "ss_cold": 2, "ff_hot": 3}

# pixel rows 5 to 8 of the column deck, 2.5 mV either side of the decision at forced gain 8 and
# then at forced gain 1, and a dark row
PIXEL_OFFSETS = [-0.0025, 0.0025]
PIXEL_ROWS = [(5 + index, 8, offset) for index, offset in enumerate(PIXEL_OFFSETS)] + \
             [(7 + index, 1, offset) for index, offset in enumerate(PIXEL_OFFSETS)]
DARK_ROWS = [9]


def sweep_steps(threshold):
    """Column steps of the model's normal rows: across the switch, then small dark-end steps."""
    across = threshold + np.arange(-SWEEP_HALF, SWEEP_HALF + SWEEP_POINT / 2, SWEEP_POINT)
    steps = np.concatenate([across, DARK_STEPS])
    rows = -(-len(steps) // COLUMNS)
    padded = np.concatenate([steps, np.full(rows * COLUMNS - len(steps), DARK_STEPS[0])])
    return padded.reshape(rows, COLUMNS)


def line_jump(step, word, gain8, threshold, near):
    """Gain-1 line less gain-8 line at the threshold, in words, from samples within near of it."""
    below = gain8 & (np.abs(step - threshold) <= near)
    above = ~gain8 & (np.abs(step - threshold) <= near)
    if below.sum() < 2 or above.sum() < 2 or np.ptp(step[below]) <= 0 or np.ptp(step[above]) <= 0:
        raise fit.FitError(f"{below.sum()} gain-8 and {above.sum()} gain-1 samples beside the "
                           "switch do not make two lines")
    line8 = np.polyfit(step[below], word[below], 1)
    line1 = np.polyfit(step[above], word[above], 1)
    # corrected words must follow the column at one word a WORD, so that a stuck or mis-scaled
    # engine cannot show a small jump
    for gain, line in ((8, line8), (1, line1)):
        if abs(line[0] * WORD - 1.0) > SLOPE_TOLERANCE:
            raise fit.FitError(f"the corrected gain-{gain} words follow the column at "
                               f"{line[0] * WORD:.3f} of a word a word")
    return np.polyval(line1, threshold) - np.polyval(line8, threshold)


def corrected_figures(words, threshold):
    """Jump at the switch and offset at the dark end of the model's sweep, both in volts at the
    column. words: (step, word, gain8) of every corrected sample, black level removed."""
    words = np.asarray(words, dtype=float)
    if len(words) == 0:
        raise fit.FitError("the engine gave no corrected samples")
    if words.ndim != 2 or words.shape[1] != 3:
        raise fit.FitError("corrected samples are not (step, word, gain8)")
    step, word, gain8 = words[:, 0], words[:, 1], words[:, 2] > 0.5
    if np.any(~gain8 & (step < threshold - 0.001)) or np.any(gain8 & (step > threshold + 0.001)):
        raise fit.FitError("the gain switched more than 1 mV away from the threshold")
    near = (np.abs(step - threshold) <= SWEEP_HALF)
    if (near & gain8).sum() < 20 or (near & ~gain8).sum() < 20:
        raise fit.FitError(f"only {(near & gain8).sum()} gain-8 and {(near & ~gain8).sum()} "
                           "gain-1 samples beside the switch")
    jump = line_jump(step, word, gain8, threshold, SWEEP_HALF) * WORD
    dark = gain8 & (step >= DARK_STEPS[0] - 1e-9) & (step <= DARK_STEPS[-1] + 1e-9)
    if dark.sum() < 10:
        raise fit.FitError(f"only {dark.sum()} dark-end samples")
    if np.any(word[dark] <= -BLACK_LEVEL):
        raise fit.FitError("a dark-end sample saturated at 0, so its offset is not seen")
    line_dark = np.polyfit(step[dark], word[dark], 1)
    offset = np.polyval(line_dark, 0.0) * WORD
    return jump, offset


def transistor_figures(reads, threshold):
    """Jump at the decision and dark level of the transistor column's corrected reads, in volts
    at the column. reads: (kind, step, forced gain, word) with kind "pixel" or "dark" and the word
    less the black level."""
    pixel = [read for read in reads if read[0] == "pixel"]
    dark = [read for read in reads if read[0] == "dark"]
    if len(pixel) < 4 or len(dark) < 1:
        raise fit.FitError(f"{len(pixel)} pixel and {len(dark)} dark reads are too few")
    step = np.array([read[1] for read in pixel])
    gain8 = np.array([read[2] == 8 for read in pixel])
    word = np.array([read[3] for read in pixel], dtype=float)
    for forced in (True, False):
        side = step[gain8 == forced] - threshold
        if not (np.any(side < -0.001) and np.any(side > 0.001)):
            raise fit.FitError(f"the gain-{8 if forced else 1} reads do not lie on both sides "
                               "of the decision")
    if np.any(np.abs(step - threshold) > 0.0045) or np.any(np.abs(step - threshold) < 0.0005):
        raise fit.FitError("a pixel row lies outside 0.5 to 4.5 mV of the decision")
    jump = line_jump(step, word, gain8, threshold, 0.0045) * WORD
    dark_words = np.array([read[3] for read in dark], dtype=float)
    if np.any(dark_words <= -BLACK_LEVEL):
        raise fit.FitError("a dark read saturated at 0, so its level is not seen")
    return jump, float(dark_words.mean()) * WORD


def check_coefficients(flag8, flag1):
    """A flagged gain leaves k at 1, and since the S/H scales both gains alike the jump at the
    switch can still look small, so a flag fails the column outright."""
    flagged = [gain for gain, flag in ((8, flag8), (1, flag1)) if flag]
    if flagged:
        raise fit.FitError("the engine flagged the measured step at gain "
                           + " and ".join(str(gain) for gain in flagged))


def noisy_codes(held, slope, noise, rng, count=READS):
    """ADC codes of count reads of one level, each with its own read noise referred to the column
    and carried to the output by the column's own slope."""
    return [fit.adc_code(held + slope * value) for value in rng.normal(0.0, noise, count)]


def column_reads(waves, vdd, threshold):
    """Column step, forced gain and held output of every pixel and dark row."""
    rows = []
    for row, gain, offset in PIXEL_ROWS:
        rows.append(("pixel", row, gain, threshold + offset))
    rows += [("dark", row, 8, 0.0) for row in DARK_ROWS]
    result = []
    for kind, row, gain, target in rows:
        start = row * fit.ROW
        step = fit.at(waves, "col", start + fit.T_RESET) - fit.at(waves, "col", start + fit.T_SIGNAL)
        held = fit.at(waves, "out_ref", start + fit.T_CONVERT) - \
            fit.at(waves, "out", start + fit.T_CONVERT)
        bit = fit.at(waves, "gain8", start + fit.T_CONVERT) > vdd / 2
        if bit != (gain == 8):
            raise fit.FitError(f"row {row} held gain {8 if bit else 1}, not {gain}")
        if kind == "pixel" and abs(step - target) > 0.001:
            raise fit.FitError(f"row {row} stepped the column by {1000 * step:.2f} mV, not "
                               f"{1000 * target:.2f} mV")
        result.append({"kind": kind, "row": row, "gain": gain, "step": step, "held": held})
    return result


def run_engine(env, parameters, cal_codes, direct, steps):
    folder = env["SIGNOFF_DIR"]
    with open(os.path.join(folder, "column_parameters.svh"), "w") as handle:
        handle.write(f"`define COLUMN_PARAMETERS {model_bench.sv_parameters(parameters)}\n")
    with open(os.path.join(folder, "cal_codes.txt"), "w") as handle:
        for codes in cal_codes:
            handle.write(" ".join(str(code) for code in codes) + "\n")
    with open(os.path.join(folder, "direct_rows.txt"), "w") as handle:
        for line in direct:
            handle.write(" ".join(f"{code} {gain8}" for code, gain8 in line) + "\n")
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
    result = subprocess.run(["vvp", "-n", binary, f"+sweep_rows={len(steps)}",
                             f"+direct_rows={len(direct)}", f"+black_level={BLACK_LEVEL}"],
                            cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, "calibration_engine.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in result.stdout:
        raise fit.FitError(f"the engine run failed: {result.stdout[-400:]}")
    found = fit.figures(result.stdout, ["coefficients", "corrected", "direct", "normal_rows"],
                        "engine")
    if fit.one(found, "normal_rows", "engine") != len(steps) + len(direct) + 2:
        raise fit.FitError("the engine run stopped before the end of its rows")
    return found


def main():
    env = model_bench.environment()
    vdd = float(env["SIGNOFF_VDD"])
    corner = env["SIGNOFF_CORNER"]
    if corner not in READ_NOISE:
        raise fit.FitError(f"no read noise for the corner {corner}")
    seed = int(os.environ.get("SIGNOFF_SEED") or 0)

    # run at reltol 1e-4, where the discontinuity moved by under a tenth of its limit from 1e-5
    model_bench.OPTIONS = ".options reltol=1e-4"
    with open(os.path.join(env["SIGNOFF_DIR"], ".spiceinit"), "w") as handle:
        handle.write(model_bench.SPICEINIT.format(root=ROOT))

    # block runs of this mismatched column
    parameters = model_bench.fit_blocks(env)
    threshold = parameters["threshold"]

    # calibration, pixel and dark rows of the same column on transistors
    currents = fit.photocurrents(corner, [threshold + offset for _, _, offset in PIXEL_ROWS])
    fit.write_currents(os.path.join(env["SIGNOFF_DIR"], "column_rows_charges.spice"),
                       [f"q{row}" for row, _, _ in PIXEL_ROWS], currents)
    model_bench.run_deck(env, "column_rows", os.path.join(model_bench.DECKS, "column_rows.spice"),
                         [])
    waves = load(os.path.join(env["SIGNOFF_DIR"], "column_rows.dat"),
                 ["col", "out_cds", "vref", "out", "out_ref", "gain8"])
    rows = fit.calibration_rows(waves, vdd)
    reads = column_reads(waves, vdd, threshold)

    # reads of every level with seeded read noise
    rng = np.random.default_rng([CORNER_SEEDS[corner], seed])
    slope = {gain: (rows[f"step{gain}"]["held"] - rows[f"zero{gain}"]["held"]) /
             (rows[f"step{gain}"]["step"] - rows[f"zero{gain}"]["step"]) for gain in (8, 1)}
    noise = READ_NOISE[corner]
    cal_codes = [noisy_codes(rows[name]["held"], slope[gain], noise, rng)
                 for name, gain, _ in fit.PASSES]
    tagged = []
    for read in reads:
        count = DARK_READS if read["kind"] == "dark" else READS
        for code in noisy_codes(read["held"], slope[read["gain"]], noise, rng, count):
            tagged.append((read, code))
    # fill the last line of sixteen with the last read again, left out of the figures
    while len(tagged) % COLUMNS:
        tagged.append(({"kind": "fill", "gain": 8}, tagged[-1][1]))
    direct = [[(code, int(read["gain"] == 8)) for read, code in tagged[start:start + COLUMNS]]
              for start in range(0, len(tagged), COLUMNS)]
    for name, gain, _ in fit.PASSES:
        row = rows[name]
        print(f"{name}: column step {1000 * row['step']:.3f} mV, held {1000 * row['held']:.3f} mV")
    for read in reads:
        print(f"{read['kind']} row {read['row']}: gain {read['gain']}, column step "
              f"{1000 * read['step']:.3f} mV, held {1000 * read['held']:.3f} mV")

    # engine on those codes, the model across the switch and the transistor reads
    found = run_engine(env, parameters, cal_codes, direct, sweep_steps(threshold))
    coefficients = found.get("coefficients", [])
    if len(coefficients) != COLUMNS or len({tuple(c[1:]) for c in coefficients}) != 1:
        raise fit.FitError("the sixteen columns, calibrated alike, hold unlike coefficients")
    _, offset8, offset1, k8, k1, flag8, flag1 = coefficients[0]
    check_coefficients(flag8, flag1)
    words = [(values[1], values[2] - BLACK_LEVEL, values[3])
             for values in found.get("corrected", [])]
    jump, offset = corrected_figures(words, threshold)
    corrected_reads = []
    for line, column, word, _ in found.get("direct", []):
        read, _ = tagged[int(line) * COLUMNS + int(column)]
        if read["kind"] != "fill":
            corrected_reads.append((read["kind"], read["step"], read["gain"], word - BLACK_LEVEL))
    expected = sum(1 for read, _ in tagged if read["kind"] != "fill")
    if len(corrected_reads) != expected or len(found.get("direct", [])) != len(tagged):
        raise fit.FitError(f"the engine corrected {len(found.get('direct', []))} of {len(tagged)} "
                           "reads")
    jump_transistor, dark = transistor_figures(corrected_reads, threshold)

    print(f"offset8_codes = {offset8 / 8:.3f}")
    print(f"offset1_codes = {offset1 / 8:.3f}")
    print(f"k8 = {k8 / 16384:.5f}")
    print(f"k1 = {k1 / 16384:.5f}")
    print(f"flagged = {int(flag8 + flag1)}")
    print(f"gain8_model = {fit.closed_loop_gain(parameters, 8):.5f}")
    print(f"gain1_model = {fit.closed_loop_gain(parameters, 1):.5f}")
    print(f"threshold_mv = {1000 * threshold:.3f}")
    print(f"jump_mv = {1000 * jump:.4f}")
    print(f"discontinuity_mv = {abs(1000 * jump):.4f}")
    print(f"residual_offset_uv = {1e6 * offset:.2f}")
    print(f"jump_transistor_mv = {1000 * jump_transistor:.4f}")
    print(f"discontinuity_transistor_mv = {abs(1000 * jump_transistor):.4f}")
    print(f"dark_offset_transistor_uv = {1e6 * dark:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (fit.FitError, ReadoutError, subprocess.CalledProcessError, OSError) as error:
        print(f"calibration: {error}", file=sys.stderr)
        sys.exit(1)
