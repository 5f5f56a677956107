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
        words.append((step, round(volts / bench.WORD), int(gain8)))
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

    def test_saturated_dark_end_fails(self):
        with self.assertRaises(fit.FitError):
            bench.corrected_figures(corrected(offset_uv=-2000), THRESHOLD)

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
        network = {"cin": 8.0, "cf8": 1.0, "cf1": 8.0, "cp": 0.0}
        result = fit.column_parameters(rows, network, 1e12)
        for gain in (8, 1):
            self.assertAlmostEqual(result[f"gain{gain}"], self.GAIN[gain], places=6)
            self.assertAlmostEqual(result[f"vos{gain}"], self.OFFSET[gain], places=9)
        sh = bench.sh_column(rows, self.SH)
        self.assertAlmostEqual(sh["pedestal"], 0.028, places=6)
        self.assertAlmostEqual(sh["sh_gain"], 0.8, places=6)
        x = self.OFFSET[8] + self.GAIN[8] * 0.06
        self.assertEqual(rows["step8"]["code"], int(fit.held(self.SH, x) / 0.6 * 4096))

    def test_finite_gain_enters_the_loss(self):
        # beta_8 = 1/9, so A0 = 900 takes 1% off the ideal gain of 8
        self.GAIN = {8: 8 / 1.01, 1: 1.0}
        rows = fit.calibration_rows(self.waves(), 1.8)
        network = {"cin": 8.0, "cf8": 1.0, "cf1": 8.0, "cp": 0.0}
        result = fit.column_parameters(rows, network, 900)
        self.assertAlmostEqual(result["loss8"], 0.0, places=9)
        result = fit.column_parameters(rows, network, 1e12)
        self.assertAlmostEqual(result["loss8"], 1 - 1 / 1.01, places=9)

    def test_wrong_forced_gain_fails(self):
        with self.assertRaises(fit.FitError):
            fit.calibration_rows(self.waves(forced=(8, 8, 8, 1)), 1.8)

    def test_wrong_step_fails(self):
        with self.assertRaises(fit.FitError):
            fit.calibration_rows(self.waves(step60=0.03), 1.8)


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
