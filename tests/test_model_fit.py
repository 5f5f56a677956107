"""Model parameter fits on inputs with known answers."""

import os
import sys
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "model"))

import fit  # noqa: E402

CASES = os.path.join(HERE, "cases")
UNIT = 200e-15


class Figures(unittest.TestCase):
    def test_wanted_lines_only(self):
        text = "held = 2.8e-02 from= 5e-06 to= 1e-05\nsh_point = 0.1 0.108\nota_a0 = 1e4\n"
        found = fit.figures(text, ["sh_point", "ota_a0"])
        self.assertEqual(found, {"sh_point": [[0.1, 0.108]], "ota_a0": [[1e4]]})

    def test_garbled_wanted_line_fails(self):
        with self.assertRaises(fit.FitError):
            fit.figures("ota_a0 = 1e4 from= 3\n", ["ota_a0"])

    def test_non_finite_fails(self):
        with self.assertRaises(fit.FitError):
            fit.figures("ota_a0 = nan\n", ["ota_a0"])

    def test_one_missing_or_repeated_fails(self):
        with self.assertRaises(fit.FitError):
            fit.one({}, "ota_a0")
        with self.assertRaises(fit.FitError):
            fit.one({"ota_a0": [[1.0], [2.0]]}, "ota_a0")


class Network(unittest.TestCase):
    def figures(self, **changes):
        values = {"array_cin8": 1.75e-12, "array_cf8": 0.22e-12, "array_ctotal8": 2.1e-12,
                  "array_cin1": 1.73e-12, "array_cf1": 1.73e-12, "array_ctotal1": 3.5e-12}
        values.update(changes)
        return {name: [[value]] for name, value in values.items() if value is not None}

    def test_known_network(self):
        result = fit.network(self.figures())
        self.assertAlmostEqual(result["cin8"], 1.75e-12)
        self.assertAlmostEqual(result["cf8"], 0.22e-12)
        self.assertAlmostEqual(result["cp8"], 0.13e-12)
        self.assertAlmostEqual(result["cp1"], 0.04e-12)

    def test_missing_or_broken_run_fails(self):
        with self.assertRaises(fit.FitError):
            fit.network(self.figures(array_cf1=None))
        with self.assertRaises(fit.FitError):
            fit.network(self.figures(array_cin8=0.0))
        with self.assertRaises(fit.FitError):
            fit.network(self.figures(array_ctotal8=1.9e-12))

    def test_closed_loop_gain(self):
        # beta_8 = 1/9, so A0 = 900 takes 1% off the ideal gain of 8
        parameters = {"cin8": 8.0, "cf8": 1.0, "cp8": 0.0, "a0": 900.0, "cota": 0.0}
        self.assertAlmostEqual(fit.closed_loop_gain(parameters, 8), 8 / 1.01, places=9)
        # the OTA's own coupling adds to the feedback: 0.1 units take 10% off at high A0
        parameters.update(a0=1e15, cota=0.1)
        self.assertAlmostEqual(fit.closed_loop_gain(parameters, 8), 8 / 1.1, places=9)

    def test_offsets_take_out_the_column_step(self):
        parameters = {"cin8": 8.0, "cf8": 1.0, "cp8": 0.0, "cin1": 8.0, "cf1": 8.0, "cp1": 0.0,
                      "a0": 1e15, "cota": 0.0}
        result = fit.cds_offsets([[1, 0.0090, 0.0001], [2, 0.0012, -0.0002]], parameters)
        self.assertAlmostEqual(result["vos8"], 0.0090 - 8 * 0.0001, places=12)
        self.assertAlmostEqual(result["vos1"], 0.0012 + 0.0002, places=12)
        result = fit.cds_offsets([[2, 0.0012, 0.0], [1, 0.0090, 0.0]], parameters)
        self.assertAlmostEqual(result["vos8"], 0.0090, places=12)

    def test_offsets_missing_row_or_moving_column_fail(self):
        parameters = {"cin8": 8.0, "cf8": 1.0, "cp8": 0.0, "cin1": 8.0, "cf1": 8.0, "cp1": 0.0,
                      "a0": 1e15, "cota": 0.0}
        with self.assertRaises(fit.FitError):
            fit.cds_offsets([[1, 0.009, 0.0]], parameters)
        with self.assertRaises(fit.FitError):
            fit.cds_offsets([[1, 0.009, 0.0], [1, 0.009, 0.0]], parameters)
        with self.assertRaises(fit.FitError):
            fit.cds_offsets([[1, 0.009, 0.002], [2, 0.001, 0.0]], parameters)


class Photocurrents(unittest.TestCase):
    def test_known_currents(self):
        offset, slope = fit.PIXEL_STEP["tt"]
        currents = fit.photocurrents("tt", [0.0, 0.060])
        self.assertEqual(currents[0], 0.0)
        self.assertAlmostEqual(offset + slope * currents[1] * 1e9, 60.0, places=9)
        self.assertGreater(fit.photocurrents("ss_cold", [0.06])[0],
                           fit.photocurrents("ff_hot", [0.06])[0])

    def test_unknown_corner_or_step_fails(self):
        with self.assertRaises(fit.FitError):
            fit.photocurrents("nokit_corner", [0.06])
        with self.assertRaises(fit.FitError):
            fit.photocurrents("tt", [0.2])
        with self.assertRaises(fit.FitError):
            fit.photocurrents("tt", [-0.001])

class SampleHold(unittest.TestCase):
    def test_known_cubic(self):
        known = {"pedestal": 0.028, "sh_gain": 0.8, "sh_c2": 0.05, "sh_c3": -0.1}
        x = np.linspace(-0.02, 0.65, 11)
        points = np.column_stack([x, fit.held(known, x)])
        result = fit.sh_parameters(points)
        for name, value in known.items():
            self.assertAlmostEqual(result[name], value, places=9)

    def test_too_few_or_narrow_points_fail(self):
        with self.assertRaises(fit.FitError):
            fit.sh_parameters([[0, 0.03], [0.6, 0.5]])
        x = np.linspace(0, 0.1, 8)
        with self.assertRaises(fit.FitError):
            fit.sh_parameters(np.column_stack([x, 0.03 + 0.8 * x]))


class Transfer(unittest.TestCase):
    def waves(self, levels, spike_row=None, spike=0.0, gain8=1.8):
        time = np.arange(0, (len(levels) + 1) * fit.ROW + 4.3e-6, 10e-9)
        col = np.full_like(time, 1.7)
        out = np.full_like(time, 1.0)
        for row, (step, held) in enumerate(levels, 1):
            start = row * fit.ROW
            col[(time >= start + 3.0e-6) & (time < start + fit.ROW)] = 1.7 - step
            window = (time >= start + fit.WINDOW_START) & (time <= start + fit.WINDOW_STOP)
            out[window] = 1.0 - held
            if row == spike_row:
                out[window & (time > start + 7e-6) & (time < start + 7.1e-6)] -= spike
        return {"time": time, "col": col, "out": out, "out_ref": np.full_like(time, 1.0),
                "gain8": np.full_like(time, gain8)}

    def test_rows_and_worst(self):
        levels = [(0.01, 0.10), (0.02, 0.17)]
        records = fit.transfer_rows(self.waves(levels, spike_row=2, spike=0.002), 2, 1.8)
        self.assertAlmostEqual(records[0]["reset"] - records[0]["signal"], 0.01)
        error, row = fit.transfer_error(records, [(0.1005, True), (0.17, True)])
        self.assertAlmostEqual(error, 0.002, places=9)
        self.assertEqual(row, 2)

    def test_worst_in_the_other_order(self):
        levels = [(0.01, 0.10), (0.02, 0.17)]
        records = fit.transfer_rows(self.waves(levels, spike_row=1, spike=0.002), 2, 1.8)
        error, row = fit.transfer_error(records, [(0.1, True), (0.1705, True)])
        self.assertAlmostEqual(error, 0.002, places=9)
        self.assertEqual(row, 1)

    def test_gain_one_fails(self):
        records = fit.transfer_rows(self.waves([(0.01, 0.1)], gain8=0.0), 1, 1.8)
        with self.assertRaises(fit.FitError):
            fit.transfer_error(records, [(0.1, True)])
        records = fit.transfer_rows(self.waves([(0.01, 0.1)]), 1, 1.8)
        with self.assertRaises(fit.FitError):
            fit.transfer_error(records, [(0.1, False)])

    def test_short_run_or_row_count_fails(self):
        waves = self.waves([(0.01, 0.1)])
        with self.assertRaises(fit.FitError):
            fit.transfer_rows(waves, 2, 1.8)
        records = fit.transfer_rows(waves, 1, 1.8)
        with self.assertRaises(fit.FitError):
            fit.transfer_error(records, [(0.1, True), (0.2, True)])


if __name__ == "__main__":
    unittest.main()
