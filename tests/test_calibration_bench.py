"""Calibration bench figures on inputs with known answers."""

import os
import sys
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "model"))

import calibration_bench as bench  # noqa: E402
import fit  # noqa: E402

THRESHOLD = 0.063


def corrected(jump_mv=0.0, offset_uv=0.0, threshold=THRESHOLD, switch=None):
    """Ideal corrected words of the sweep, gain 1 lifted by the jump, every word offset."""
    switch = threshold if switch is None else switch
    words = []
    for step in bench.sweep_steps(threshold).ravel():
        gain8 = step < switch
        volts = step + offset_uv * 1e-6 + (0 if gain8 else jump_mv * 1e-3)
        words.append((step, max(round(volts / bench.WORD), -bench.BLACK_LEVEL), int(gain8)))
    return words


class Figures(unittest.TestCase):
    def test_no_jump(self):
        jump, offset = bench.corrected_figures(corrected(), THRESHOLD)
        self.assertLess(abs(jump), 10e-6)
        self.assertLess(abs(offset), 10e-6)

    def test_known_jump_both_signs(self):
        jump, _ = bench.corrected_figures(corrected(jump_mv=0.8), THRESHOLD)
        self.assertAlmostEqual(jump, 0.8e-3, delta=10e-6)
        jump, _ = bench.corrected_figures(corrected(jump_mv=-0.4), THRESHOLD)
        self.assertAlmostEqual(jump, -0.4e-3, delta=10e-6)

    def test_known_offset(self):
        _, offset = bench.corrected_figures(corrected(offset_uv=250), THRESHOLD)
        self.assertAlmostEqual(offset, 250e-6, delta=10e-6)
        _, offset = bench.corrected_figures(corrected(offset_uv=-100), THRESHOLD)
        self.assertAlmostEqual(offset, -100e-6, delta=10e-6)

    def test_flush_rows_at_zero_are_passed_over(self):
        words = corrected(offset_uv=50) + [(0.0, 0, 1)] * 16
        _, offset = bench.corrected_figures(words, THRESHOLD)
        self.assertAlmostEqual(offset, 50e-6, delta=10e-6)

    def test_switch_far_from_threshold_fails(self):
        with self.assertRaises(fit.FitError):
            bench.corrected_figures(corrected(switch=THRESHOLD - 0.003), THRESHOLD)

    def test_black_level_keeps_negative_dark_words(self):
        _, offset = bench.corrected_figures(corrected(offset_uv=-2000), THRESHOLD)
        self.assertAlmostEqual(offset, -2000e-6, delta=10e-6)

    def test_saturated_dark_end_fails(self):
        with self.assertRaises(fit.FitError):
            bench.corrected_figures(corrected(offset_uv=-6000), THRESHOLD)

    def test_missing_or_short_input_fails(self):
        with self.assertRaises(fit.FitError):
            bench.corrected_figures([], THRESHOLD)
        with self.assertRaises(fit.FitError):
            bench.corrected_figures([(0.06, 3000)], THRESHOLD)
        with self.assertRaises(fit.FitError):
            bench.corrected_figures(corrected()[:30], THRESHOLD)


class Coefficients(unittest.TestCase):
    def test_unflagged_passes(self):
        bench.check_coefficients(0, 0)

    def test_either_flag_fails(self):
        with self.assertRaises(fit.FitError):
            bench.check_coefficients(1, 0)
        with self.assertRaises(fit.FitError):
            bench.check_coefficients(0, 1)


class Rows(unittest.TestCase):
    OFFSET = {8: 0.0086, 1: 0.0013}
    GAIN = {8: 7.97, 1: 0.999}
    SH = {"pedestal": 0.028, "sh_gain": 0.8, "sh_c2": 0.04, "sh_c3": -0.05}

    def waves(self, step60=fit.CAL_STEP, forced=(8, 8, 1, 1)):
        time = np.arange(0, 5 * fit.ROW + 4.3e-6, 10e-9)
        vdd = 1.8
        col = np.full_like(time, 1.6)
        out_cds = np.full_like(time, 0.75)
        out = np.full_like(time, 1.0)
        gain8 = np.zeros_like(time)
        for (name, gain, row), forced_gain in zip(fit.PASSES, forced):
            start = row * fit.ROW
            step = step60 if name.startswith("step") else 0.0
            inside = (time >= start + 2.8e-6) & (time < start + fit.ROW)
            col[inside] = 1.6 - step
            x = self.OFFSET[gain] + self.GAIN[gain] * step
            out_cds[(time >= start + 4.2e-6) & (time < start + fit.ROW)] = 0.75 + x
            held = (time >= start + 5.6e-6) & (time < start + fit.ROW + 5.6e-6)
            out[held] = 1.0 - fit.held(self.SH, x)
            gain8[held] = vdd if forced_gain == 8 else 0.0
        return {"time": time, "col": col, "out_cds": out_cds, "vref": np.full_like(time, 0.75),
                "out": out, "out_ref": np.full_like(time, 1.0), "gain8": gain8}

    def test_known_column(self):
        rows = fit.calibration_rows(self.waves(), 1.8)
        self.assertAlmostEqual(rows["step8"]["step"], 0.06, places=9)
        self.assertAlmostEqual(rows["zero1"]["x"], self.OFFSET[1], places=9)
        x = self.OFFSET[8] + self.GAIN[8] * 0.06
        self.assertAlmostEqual(rows["step8"]["x"], x, places=9)
        self.assertEqual(rows["step8"]["code"], int(fit.held(self.SH, x) / 0.6 * 4096))

    def test_wrong_forced_gain_fails(self):
        with self.assertRaises(fit.FitError):
            fit.calibration_rows(self.waves(forced=(8, 8, 8, 1)), 1.8)

    def test_wrong_step_fails(self):
        with self.assertRaises(fit.FitError):
            fit.calibration_rows(self.waves(step60=0.03), 1.8)


def reads(jump_mv=0.0, dark_uv=0.0, threshold=THRESHOLD, offsets=(-0.0035, -0.0015, 0.0015, 0.0035)):
    """Corrected transistor reads on the ideal line, gain 1 lifted by the jump."""
    result = []
    for gain in (8, 1):
        for offset in offsets:
            step = threshold + offset
            volts = step + (jump_mv * 1e-3 if gain == 1 else 0.0)
            for _ in range(bench.READS):
                result.append(("pixel", step, gain, round(volts / bench.WORD)))
    for _ in range(2 * bench.READS):
        result.append(("dark", 0.0001, 8, max(round(dark_uv * 1e-6 / bench.WORD),
                                             -bench.BLACK_LEVEL)))
    return result


class Transistor(unittest.TestCase):
    def test_no_jump(self):
        jump, dark = bench.transistor_figures(reads(), THRESHOLD)
        self.assertLess(abs(jump), 20e-6)
        self.assertLess(abs(dark), 10e-6)

    def test_known_jump_both_signs_and_dark_level(self):
        jump, dark = bench.transistor_figures(reads(jump_mv=0.7, dark_uv=80), THRESHOLD)
        self.assertAlmostEqual(jump, 0.7e-3, delta=20e-6)
        self.assertAlmostEqual(dark, 80e-6, delta=10e-6)
        jump, dark = bench.transistor_figures(reads(jump_mv=-0.3, dark_uv=-150), THRESHOLD)
        self.assertAlmostEqual(jump, -0.3e-3, delta=20e-6)
        self.assertAlmostEqual(dark, -150e-6, delta=10e-6)

    def test_rows_away_from_the_decision_or_one_sided_fail(self):
        with self.assertRaises(fit.FitError):
            bench.transistor_figures(reads(offsets=(-0.006, -0.0015, 0.0015, 0.0035)), THRESHOLD)
        with self.assertRaises(fit.FitError):
            bench.transistor_figures(reads(offsets=(0.001, 0.0015, 0.0025, 0.0035)), THRESHOLD)

    def test_stuck_or_halved_words_fail(self):
        stuck = [(kind, step, gain, 3440 if kind == "pixel" else word)
                 for kind, step, gain, word in reads()]
        with self.assertRaises(fit.FitError):
            bench.transistor_figures(stuck, THRESHOLD)
        halved = [(kind, step, gain, word // 2 if kind == "pixel" and gain == 1 else word)
                  for kind, step, gain, word in reads()]
        with self.assertRaises(fit.FitError):
            bench.transistor_figures(halved, THRESHOLD)

    def test_saturated_dark_or_too_few_reads_fail(self):
        with self.assertRaises(fit.FitError):
            bench.transistor_figures(reads(dark_uv=-6000), THRESHOLD)
        with self.assertRaises(fit.FitError):
            bench.transistor_figures(reads()[:3], THRESHOLD)
        with self.assertRaises(fit.FitError):
            bench.transistor_figures([read for read in reads() if read[0] == "pixel"], THRESHOLD)


class Noise(unittest.TestCase):
    def test_seeded_and_sized(self):
        first = bench.noisy_codes(0.3, 6.4, 110e-6, np.random.default_rng([1, 3]))
        again = bench.noisy_codes(0.3, 6.4, 110e-6, np.random.default_rng([1, 3]))
        self.assertEqual(first, again)
        self.assertEqual(len(first), bench.READS)
        quiet = bench.noisy_codes(0.3, 6.4, 0.0, np.random.default_rng(1))
        self.assertEqual(quiet, [fit.adc_code(0.3)] * bench.READS)
        # 110 uV at the column is 4.8 codes rms at the output through a slope of 6.4
        rng = np.random.default_rng(5)
        codes = np.concatenate([bench.noisy_codes(0.3, 6.4, 110e-6, rng) for _ in range(50)])
        self.assertGreater(np.std(codes), 4.0)
        self.assertLess(np.std(codes), 5.6)


class Sweep(unittest.TestCase):
    def test_rows_of_sixteen_across_the_switch(self):
        steps = bench.sweep_steps(THRESHOLD)
        self.assertEqual(steps.shape[1], bench.COLUMNS)
        flat = steps.ravel()
        self.assertAlmostEqual(flat.min(), bench.DARK_STEPS[0])
        self.assertAlmostEqual(flat.max(), THRESHOLD + bench.SWEEP_HALF)
        self.assertGreater(np.sum(np.abs(flat - THRESHOLD) < 0.001), 30)


if __name__ == "__main__":
    unittest.main()
