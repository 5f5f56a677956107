"""Readout figures on synthetic waveforms with known answers."""

import os
import sys
import tempfile
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import readout_post as post  # noqa: E402

STEPS = [0.0, 0.0, 0.020, 0.050, 0.090, 0.300, 0.580, 1.0, 0.150, 0.055, 0.072, 0.0]
RESET = 1.6


def synthetic(steps=STEPS, gains=None, scale=1.0, vdd_current=-100e-6, vpix_current=-10e-6):
    """Waveforms of an ideal column: each row's sample is held from 5.65 us to the next 5.65 us."""
    if gains is None:
        gains = [step < 0.0635 for step in steps]
    rows = len(steps)
    time = np.arange(0, rows * post.ROW + 4.3e-6, 10e-9)
    col = np.full_like(time, RESET)
    held = np.full_like(time, post.PEDESTAL)
    gain8 = np.zeros_like(time)
    for row, (step, g8) in enumerate(zip(steps, gains)):
        start = row * post.ROW
        col[(time >= start + 3.0e-6) & (time < start + 7.9e-6)] = RESET - step
        value = post.PEDESTAL + scale * post.SH_GAIN * (8 if g8 else 1) * min(step, 0.7)
        window = (time >= start + 5.65e-6) & (time < start + post.ROW + 5.65e-6)
        held[window] = value
        gain8[window] = 1.8 if g8 else 0.0
    waves = {"time": time, "col": col, "out_cds": np.full_like(time, 0.75),
             "out": 1.0 - held, "out_ref": np.full_like(time, 1.0), "gain8": gain8,
             "cmp_in": col - 1.0, "vdd": np.full_like(time, 1.8),
             "i_vdd": np.full_like(time, vdd_current), "vpix": np.full_like(time, 3.3),
             "i_vpix": np.full_like(time, vpix_current)}
    return waves


def write(waves, path):
    columns = []
    for name in post.COLUMNS:
        columns += [waves["time"], waves[name]]
    np.savetxt(path, np.column_stack(columns), fmt="%.9e")


class KnownAnswer(unittest.TestCase):

    def test_ideal_column_reads_without_error(self):
        lines, values = post.figures(synthetic())
        self.assertEqual(values["errors"], 0, lines)
        self.assertEqual(values["zero_code_min"], post.adc_code(post.PEDESTAL))
        top = post.adc_code(post.PEDESTAL + post.SH_GAIN * 8 * 0.055)
        self.assertEqual(values["top_code_max"], top)
        self.assertAlmostEqual(values["power_uw"], 180 + 33, places=3)
        self.assertAlmostEqual(values["reset_level_v"], RESET, places=6)
        self.assertAlmostEqual(values["col_min_v"], RESET - 1.0, places=6)

    def test_quantizer_ends(self):
        self.assertEqual(post.adc_code(-0.01), 0)
        self.assertEqual(post.adc_code(0.0), 0)
        self.assertEqual(post.adc_code(0.6), 4095)
        self.assertEqual(post.adc_code(0.3), 2048)

    def test_wrong_gain_bit_counts(self):
        gains = [step < 0.0635 for step in STEPS]
        gains[2] = False
        _, values = post.figures(synthetic(gains=gains))
        self.assertEqual(values["errors"], 1)
        gains = [step < 0.0635 for step in STEPS]
        gains[4] = True
        _, values = post.figures(synthetic(gains=gains))
        self.assertGreaterEqual(values["errors"], 1)

    def test_boundary_rows_take_either_gain(self):
        gains = [step < 0.0635 for step in STEPS]
        gains[9], gains[10] = False, True
        _, values = post.figures(synthetic(gains=gains))
        self.assertEqual(values["errors"], 0)

    def test_gain_factor_of_two_is_caught(self):
        _, values = post.figures(synthetic(scale=2.0))
        self.assertGreater(values["errors"], 3)
        _, values = post.figures(synthetic(scale=0.5))
        self.assertGreater(values["errors"], 3)

    def test_falling_column_is_a_positive_step(self):
        waves = synthetic()
        waves["col"] = 2 * RESET - waves["col"]
        _, values = post.figures(waves)
        self.assertGreater(values["errors"], 3)

    def test_overrange_at_gain_8_is_an_error(self):
        gains = [step < 0.0635 for step in STEPS]
        gains[7] = True
        _, values = post.figures(synthetic(gains=gains))
        self.assertGreaterEqual(values["errors"], 1)

    def test_power_sign(self):
        _, values = post.figures(synthetic(vdd_current=100e-6, vpix_current=10e-6))
        self.assertLess(values["power_uw"], 0)

    def test_worst_picks_in_both_orders(self):
        forward = [0.0, 0.0, 0.020, 0.0, 0.040, 0.300, 0.580, 1.0, 0.150, 0.030, 0.072, 0.010]
        for steps in (forward, forward[:1] + forward[1:][::-1]):
            _, values = post.figures(synthetic(steps=steps))
            self.assertEqual(values["errors"], 0)
            self.assertEqual(values["top_code_max"],
                             post.adc_code(post.PEDESTAL + post.SH_GAIN * 8 * 0.040))
            self.assertEqual(values["zero_code_min"], post.adc_code(post.PEDESTAL))

    def test_too_few_rows_fail(self):
        with self.assertRaises(post.ReadoutError):
            post.figures(synthetic(steps=STEPS[:6]))


class FileInput(unittest.TestCase):

    def test_round_trip(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "readout.dat")
            write(synthetic(), path)
            _, values = post.figures(post.load(path))
            self.assertEqual(values["errors"], 0)

    def test_missing_file_fails(self):
        with self.assertRaises(post.ReadoutError):
            post.load("/nonexistent/readout.dat")

    def test_garbled_file_fails(self):
        path = os.path.join(HERE, "cases", "readout_garbled.dat")
        with self.assertRaises(post.ReadoutError):
            post.load(path)

    def test_short_row_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "readout.dat")
            write(synthetic(), path)
            with open(path, "a") as handle:
                handle.write("1.0 2.0 3.0\n")
            with self.assertRaises(post.ReadoutError):
                post.load(path)

    def test_main_exits_nonzero_on_missing_file(self):
        self.assertEqual(post.main(["readout_post.py", "/nonexistent/readout.dat"]), 1)


if __name__ == "__main__":
    unittest.main()
