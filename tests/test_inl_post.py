"""INL figures on levels with known bows."""

import os
import sys
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import inl_post as inl  # noqa: E402
import readout_post as readout  # noqa: E402
from test_readout_post import SH_GAIN, synthetic  # noqa: E402

GAIN8 = [0.0] + list(np.linspace(0, 0.070, 9))
GAIN1 = list(np.linspace(0, 0.600, 9))


class BestFit(unittest.TestCase):

    def test_straight_line_has_no_inl(self):
        steps = np.linspace(0, 0.6, 9)
        value, slope = inl.best_fit_inl(steps, 0.03 + 0.87 * steps)
        self.assertLess(value, 1e-9)
        self.assertAlmostEqual(slope, 0.87)

    def test_one_high_point(self):
        steps = np.linspace(0, 0.6, 9)
        held = 0.87 * steps
        held[4] += 0.0009
        value, _ = inl.best_fit_inl(steps, held)
        # a lone 0.9 mV bump leaves 8/9 of it at that point against the fitted line
        self.assertAlmostEqual(value, 0.0009 * 8 / 9 / 0.6 * 100, places=6)

    def test_bow_is_a_quarter_of_its_depth(self):
        steps = np.linspace(0, 0.6, 9)
        held = steps + 0.004 * (1 - ((steps - 0.3) / 0.3) ** 2)
        value, _ = inl.best_fit_inl(steps, held)
        self.assertGreater(value, 0.4 * 0.004 / 0.6 * 100)
        self.assertLess(value, 0.7 * 0.004 / 0.6 * 100)

    def test_too_few_levels_fail(self):
        with self.assertRaises(readout.ReadoutError):
            inl.best_fit_inl([0, 0.1, 0.2], [0, 0.1, 0.2])

    def test_flat_levels_fail(self):
        with self.assertRaises(readout.ReadoutError):
            inl.best_fit_inl([0.1] * 9, np.linspace(0, 0.5, 9))


class Sweep(unittest.TestCase):

    def gains(self):
        return [True] * 10 + [False] * 9

    def test_ideal_sweep(self):
        waves = synthetic(steps=GAIN8 + GAIN1, gains=self.gains())
        _, values = inl.figures(waves, range(1, 10), range(10, 19))
        self.assertLess(values["inl_g8_pct"], 0.01)
        self.assertLess(values["inl_g1_pct"], 0.01)
        self.assertAlmostEqual(values["slope_g8"], 8 * SH_GAIN, places=3)
        self.assertAlmostEqual(values["slope_g1"], SH_GAIN, places=3)

    def test_wrong_forced_gain_fails(self):
        gains = self.gains()
        gains[12] = True
        waves = synthetic(steps=GAIN8 + GAIN1, gains=gains)
        with self.assertRaises(readout.ReadoutError):
            inl.figures(waves, range(1, 10), range(10, 19))

    def test_reached_ends(self):
        waves = synthetic(steps=GAIN8 + GAIN1, gains=self.gains())
        _, values = inl.figures(waves, range(1, 10), range(10, 19))
        self.assertAlmostEqual(values["inl_g8_top_mv"], 70.0, places=3)
        self.assertAlmostEqual(values["inl_g1_top_mv"], 600.0, places=3)

    def test_top_is_the_largest_level_in_either_order(self):
        waves = synthetic(steps=[0.0] + GAIN8[::-1] + GAIN1[::-1], gains=self.gains())
        _, values = inl.figures(waves, range(1, 10), range(10, 19))
        self.assertAlmostEqual(values["inl_g8_top_mv"], 70.0, places=3)
        self.assertAlmostEqual(values["inl_g1_top_mv"], 600.0, places=3)

    def test_gain8_short_of_the_decision_fails(self):
        # 59 mV stops 4 mV under the 63 mV decision
        short = [0.0] + list(np.linspace(0, 0.059, 9))
        waves = synthetic(steps=short + GAIN1, gains=self.gains())
        with self.assertRaises(readout.ReadoutError):
            inl.figures(waves, range(1, 10), range(10, 19))

    def test_gain1_short_of_full_scale_fails(self):
        # 574 mV, where fixed photocharges stopped at ss_cold
        short = list(np.linspace(0, 0.574, 9))
        waves = synthetic(steps=GAIN8 + short, gains=self.gains())
        with self.assertRaises(readout.ReadoutError):
            inl.figures(waves, range(1, 10), range(10, 19))

    def test_ends_just_reached(self):
        waves = synthetic(steps=[0.0] + list(np.linspace(0, 0.060, 9))
                          + list(np.linspace(0, 0.590, 9)), gains=self.gains())
        _, values = inl.figures(waves, range(1, 10), range(10, 19))
        self.assertAlmostEqual(values["inl_g8_top_mv"], 60.0, places=3)
        self.assertAlmostEqual(values["inl_g1_top_mv"], 590.0, places=3)

    def test_short_run_fails(self):
        waves = synthetic(steps=GAIN8, gains=[True] * 10)
        with self.assertRaises(readout.ReadoutError):
            inl.figures(waves, range(1, 10), range(10, 19))


class Command(unittest.TestCase):

    def test_missing_file_exits_nonzero(self):
        self.assertEqual(inl.main(["inl_post.py", "/nonexistent/inl.dat"]), 1)


if __name__ == "__main__":
    unittest.main()
