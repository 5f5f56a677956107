"""Datasheet plot data on known inputs."""

import math
import os
import shutil
import sys
import tempfile
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import datasheet_plots as plots  # noqa: E402
from test_inl_post import GAIN1, GAIN8  # noqa: E402
from test_readout_post import PEDESTAL, SH_GAIN, synthetic  # noqa: E402

CASES = os.path.join(HERE, "cases")
ROW = plots.readout.ROW
BUMP = 0.0009
WORD_UV = plots.calibration_bench.WORD * 1e6


def case(name):
    return os.path.join(CASES, name)


def case_text(name):
    with open(case(name)) as handle:
        return handle.read()


def bumped_sweep(row):
    """The forced-gain sweep with 0.9 mV more held output on one row."""
    waves = synthetic(steps=GAIN8 + GAIN1, gains=[True] * 10 + [False] * 9)
    window = ((waves["time"] >= row * ROW + 5.65e-6)
              & (waves["time"] < (row + 1) * ROW + 5.65e-6))
    waves["out"][window] -= BUMP
    return waves


def settling_wave(tau, final=1.35, step=0.6, kick=None):
    """out_cds rising exponentially to final from 12.2 us, 1 ns points."""
    time = np.arange(11.0e-6, 13.6e-6 + 0.5e-9, 1e-9)
    elapsed = np.maximum(time - plots.SETTLE_START, 0.0)
    out = np.where(time < plots.SETTLE_START, final - step,
                   final - step * np.exp(-elapsed / tau))
    if kick is not None:
        at, size = kick
        out = out + size * np.exp(-((time - at) / 5e-9) ** 2)
    return {"time": time, "col": np.full_like(time, 1.4), "out_cds": out}


def write_wrdata(path, waves):
    with open(path, "w") as handle:
        for time, col, out in zip(waves["time"], waves["col"], waves["out_cds"]):
            handle.write(f" {time:.10e} {col:.10e} {time:.10e} {out:.10e}\n")


class Transfer(unittest.TestCase):

    def test_straight_sweep(self):
        print("datasheet_plots: an ideal sweep has no residual and the S/H slopes")
        curves = plots.transfer(synthetic(steps=GAIN8 + GAIN1, gains=[True] * 10 + [False] * 9))
        self.assertAlmostEqual(curves[8]["slope"], 8 * SH_GAIN, places=3)
        self.assertAlmostEqual(curves[1]["slope"], SH_GAIN, places=3)
        self.assertAlmostEqual(curves[1]["intercept"], PEDESTAL, places=5)
        self.assertLess(np.max(np.abs(curves[8]["residual"])), 0.01)
        self.assertLess(np.max(np.abs(curves[1]["residual"])), 0.01)
        np.testing.assert_allclose(curves[1]["step"], GAIN1, atol=1e-9)

    def test_bump_on_gain1_row(self):
        print("datasheet_plots: a 0.9 mV bump on a gain-1 row lands there, 8/9 of it, positive")
        curves = plots.transfer(bumped_sweep(14))
        residual = curves[1]["residual"]
        self.assertAlmostEqual(residual[4], BUMP * 8 / 9 / 0.6 * 100, places=4)
        self.assertAlmostEqual(residual[0], -BUMP / 9 / 0.6 * 100, places=4)
        self.assertAlmostEqual(curves[1]["inl"], residual[4], places=9)
        self.assertLess(np.max(np.abs(curves[8]["residual"])), 0.01)

    def test_bump_on_gain8_row(self):
        print("datasheet_plots: a 0.9 mV bump on a gain-8 row leaves gain 1 straight")
        curves = plots.transfer(bumped_sweep(5))
        self.assertAlmostEqual(curves[8]["residual"][4], BUMP * 8 / 9 / 0.6 * 100, places=4)
        self.assertLess(np.max(np.abs(curves[1]["residual"])), 0.01)

    def test_wrong_forced_gain_fails(self):
        print("datasheet_plots: a row off its forced gain is refused")
        gains = [True] * 10 + [False] * 9
        gains[12] = True
        with self.assertRaises(plots.PlotError):
            plots.transfer(synthetic(steps=GAIN8 + GAIN1, gains=gains))

    def test_short_run_fails(self):
        print("datasheet_plots: a sweep without its gain-1 rows is refused")
        with self.assertRaises(plots.PlotError):
            plots.transfer(synthetic(steps=GAIN8, gains=[True] * 10))


class SettleDeck(unittest.TestCase):

    def test_wrdata_before_endc(self):
        print("datasheet_plots: the settle deck gets its wrdata just before .endc")
        with open(os.path.join(HERE, "..", "benches", "settle.spice")) as handle:
            original = handle.read().splitlines()
        edited = plots.settle_deck("\n".join(original)).splitlines()
        self.assertEqual(len(edited), len(original) + 1)
        index = edited.index(".endc")
        self.assertEqual(edited[index - 1], "wrdata settle.dat v(col) v(out_cds)")
        self.assertEqual(edited[:index - 1] + edited[index:], original)

    def test_no_control_block_fails(self):
        print("datasheet_plots: a deck without .endc is refused")
        with self.assertRaises(plots.PlotError):
            plots.settle_deck("* title\ntran 1n 1u\n.end\n")

    def test_two_control_blocks_fail(self):
        print("datasheet_plots: a deck with two .endc lines is refused")
        with self.assertRaises(plots.PlotError):
            plots.settle_deck(".control\n.endc\n.control\n.endc\n")


class Settling(unittest.TestCase):

    def test_exponential(self):
        print("datasheet_plots: an 80 ns exponential settles to 0.6 mV in 80 ns x ln 1000")
        run = plots.settling(settling_wave(80e-9))
        self.assertAlmostEqual(run["settle_ns"], 80 * math.log(1000), delta=0.5)
        self.assertAlmostEqual(run["final"], 1.35 - 0.6 * math.exp(-1390 / 80), places=9)

    def test_twice_the_time_constant(self):
        print("datasheet_plots: a 160 ns exponential, judged against its value at the sample")
        run = plots.settling(settling_wave(160e-9))
        # The band is taken about the value at 13.59 us, which is still 0.1 mV short.
        expected = -160 * math.log(1e-3 + math.exp(-1390 / 160))
        self.assertAlmostEqual(run["settle_ns"], expected, delta=0.5)
        self.assertGreater(run["settle_ns"], 1.9 * 80 * math.log(1000))

    def test_falling_step(self):
        print("datasheet_plots: a falling step settles in the same time")
        run = plots.settling(settling_wave(80e-9, final=0.75, step=-0.6))
        self.assertAlmostEqual(run["settle_ns"], 80 * math.log(1000), delta=0.5)

    def test_late_kick_counts(self):
        print("datasheet_plots: a 2 mV kick at 13.0 us is the last exit")
        run = plots.settling(settling_wave(80e-9, kick=(13.0e-6, 2e-3)))
        self.assertGreater(run["settle_ns"], 800)
        self.assertLess(run["settle_ns"], 820)

    def test_no_step_fails(self):
        print("datasheet_plots: a flat out_cds is refused")
        with self.assertRaises(plots.PlotError):
            plots.settling(settling_wave(80e-9, step=0.0))

    def test_slow_step_reads_late(self):
        print("datasheet_plots: a 2 us time constant reads near the end of the window")
        run = plots.settling(settling_wave(2e-6))
        self.assertGreater(run["settle_ns"], 1350)
        self.assertLess(run["settle_ns"], 1390)

    def test_short_run_fails(self):
        print("datasheet_plots: a run that ends before the sample is refused")
        waves = settling_wave(80e-9)
        kept = waves["time"] < 13.0e-6
        with self.assertRaises(plots.PlotError):
            plots.settling({name: values[kept] for name, values in waves.items()})


class SettleRun(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.mkdtemp()
        write_wrdata(os.path.join(self.folder, plots.SETTLE_DATA), settling_wave(80e-9))

    def tearDown(self):
        shutil.rmtree(self.folder)

    def write_log(self, settle_ns):
        with open(os.path.join(self.folder, "run.log"), "w") as handle:
            handle.write("No. of Data Rows : 2601\nfinal               =  1.35e+00\n"
                         f"settle_ns = {settle_ns}\nout_step_v = 0.6\n")

    def test_agrees_with_the_run(self):
        print("datasheet_plots: the data file agrees with the run's settle_ns")
        self.write_log(552.62)
        run = plots.settle_run(self.folder)
        self.assertAlmostEqual(run["settle_ns"], 552.6, delta=0.5)

    def test_disagreeing_run_fails(self):
        print("datasheet_plots: a run that printed twice the time is refused")
        self.write_log(1105.2)
        with self.assertRaises(plots.PlotError):
            plots.settle_run(self.folder)

    def test_missing_log_fails(self):
        print("datasheet_plots: a run without its log is refused")
        with self.assertRaises(plots.PlotError):
            plots.settle_run(self.folder)

    def test_log_without_figure_fails(self):
        print("datasheet_plots: a run log without settle_ns is refused")
        with open(os.path.join(self.folder, "run.log"), "w") as handle:
            handle.write("out_step_v = 0.6\n")
        with self.assertRaises(plots.PlotError):
            plots.settle_run(self.folder)

    def test_missing_data_fails(self):
        print("datasheet_plots: a run without its data file is refused")
        self.write_log(552.62)
        os.remove(os.path.join(self.folder, plots.SETTLE_DATA))
        with self.assertRaises(plots.PlotError):
            plots.settle_run(self.folder)

    def test_garbled_data_fails(self):
        print("datasheet_plots: a garbled data file is refused")
        self.write_log(552.62)
        shutil.copy(case("plot_settle_garbled.dat"), os.path.join(self.folder, plots.SETTLE_DATA))
        with self.assertRaises(plots.PlotError):
            plots.settle_run(self.folder)


class Noise(unittest.TestCase):

    def test_groups_of_a_run(self):
        print("datasheet_plots: the noise groups of a run add in power to its total")
        groups, total = plots.noise_groups(plots.values_of(case("plot_noise_post.log")), "case")
        self.assertEqual(groups, [78.34, 69.86, 12.58, 22.93])
        self.assertEqual(total, 108.2)

    def test_group_doubled_fails(self):
        print("datasheet_plots: a group at twice its value no longer adds up")
        values = plots.values_of(case("plot_noise_post.log"))
        values["vn_hold_ktc_uv"] *= 2
        with self.assertRaises(plots.PlotError):
            plots.noise_groups(values, "case")

    def test_amplifier_doubled_fails(self):
        print("datasheet_plots: a large group at twice its value no longer adds up")
        values = plots.values_of(case("plot_noise_post.log"))
        values["vn_amplifier_uv"] *= 2
        with self.assertRaises(plots.PlotError):
            plots.noise_groups(values, "case")

    def test_missing_group_fails(self):
        print("datasheet_plots: a log without a group is refused")
        values = plots.values_of(case("plot_noise_post.log"))
        del values["vn_follower_uv"]
        with self.assertRaises(plots.PlotError):
            plots.noise_groups(values, "case")

    def test_missing_log_fails(self):
        print("datasheet_plots: a missing noise log is refused")
        with self.assertRaises(plots.PlotError):
            plots.values_of(case("plot_noise_absent.log"))


class Corrected(unittest.TestCase):

    def samples(self):
        return plots.corrected_samples(case_text("plot_corrected.log"), "case")

    def test_residuals(self):
        print("datasheet_plots: gain-8 words on the step, gain-1 words 10 words high")
        step, residual, gain8 = self.samples()
        self.assertEqual(len(step), 47)
        self.assertEqual(int(np.sum(gain8)), 31)
        self.assertLessEqual(np.max(np.abs(residual[gain8])), WORD_UV / 2 + 1e-6)
        self.assertGreater(np.min(residual[~gain8]), 10 * WORD_UV - WORD_UV / 2 - 1e-6)
        self.assertLess(np.max(residual[~gain8]), 10 * WORD_UV + WORD_UV / 2 + 1e-6)

    def test_window_beside_the_switch(self):
        print("datasheet_plots: the dark-end samples stay out of the switch window")
        step, residual, gain8 = plots.switch_window(*self.samples(), 0.063)
        self.assertEqual(len(step), 32)
        self.assertEqual(int(np.sum(gain8)), 16)
        self.assertTrue(np.all(step[gain8] < 0.063))
        self.assertTrue(np.all(step[~gain8] > 0.063))

    def test_window_off_the_sweep_fails(self):
        print("datasheet_plots: a threshold away from the sweep leaves one gain short")
        with self.assertRaises(plots.PlotError):
            plots.switch_window(*self.samples(), 0.058)
        with self.assertRaises(plots.PlotError):
            plots.switch_window(*self.samples(), 0.068)

    def test_threshold(self):
        print("datasheet_plots: the threshold comes from the command log in volts")
        self.assertAlmostEqual(
            plots.threshold_of(case_text("plot_corrected_command.log"), "case"), 0.063)

    def test_missing_threshold_fails(self):
        print("datasheet_plots: a command log without the threshold is refused")
        with self.assertRaises(plots.PlotError):
            plots.threshold_of(case_text("plot_corrected.log"), "case")

    def test_garbled_word_fails(self):
        print("datasheet_plots: a corrected line that is not numbers is refused")
        with self.assertRaises(plots.PlotError):
            plots.corrected_samples(case_text("plot_corrected_garbled.log"), "case")

    def test_short_line_fails(self):
        print("datasheet_plots: a corrected line of three values is refused")
        text = case_text("plot_corrected.log").replace("corrected = 1 0.059375000 3499 1",
                                                       "corrected = 1 0.059375000 3499")
        with self.assertRaises(plots.PlotError):
            plots.corrected_samples(text, "case")

    def test_bad_gain_bit_fails(self):
        print("datasheet_plots: a gain bit of 2 is refused")
        text = case_text("plot_corrected.log").replace("corrected = 1 0.059375000 3499 1",
                                                       "corrected = 1 0.059375000 3499 2")
        with self.assertRaises(plots.PlotError):
            plots.corrected_samples(text, "case")

    def test_missing_black_level_fails(self):
        print("datasheet_plots: an engine log without its black level is refused")
        text = case_text("plot_corrected.log").replace("black_level = 256\n", "")
        with self.assertRaises(plots.PlotError):
            plots.corrected_samples(text, "case")

    def test_no_samples_fail(self):
        print("datasheet_plots: an engine log without corrected words is refused")
        with self.assertRaises(plots.PlotError):
            plots.corrected_samples(case_text("plot_corrected_command.log"), "case")


class CalibrationFolder(unittest.TestCase):

    def folder(self, corner):
        base = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, base)
        folder = os.path.join(base, corner)
        os.mkdir(folder)
        shutil.copy(case("plot_corrected.log"), os.path.join(folder, plots.CALIBRATION_LOG))
        shutil.copy(case("plot_corrected_command.log"),
                    os.path.join(folder, plots.CALIBRATION_FIGURES))
        shutil.copy(case("plot_cells.spice"), os.path.join(folder, "cells.spice"))
        return folder

    def test_run_folder(self):
        print("datasheet_plots: a calibration run folder at tt gives its samples and threshold")
        run = plots.corrected_run(self.folder("tt"))
        self.assertEqual(run["corner"], "tt")
        self.assertEqual(run["view"], plots.VIEW)
        self.assertAlmostEqual(run["threshold"], 0.063)
        self.assertEqual(len(run["samples"][0]), 32)

    def test_folder_not_named_after_a_corner_fails(self):
        print("datasheet_plots: a folder not named after a corner is refused")
        with self.assertRaises(plots.PlotError):
            plots.corrected_run(self.folder("spare"))

    def test_missing_engine_log_fails(self):
        print("datasheet_plots: a folder without the engine log is refused")
        folder = self.folder("ss_cold")
        os.remove(os.path.join(folder, plots.CALIBRATION_LOG))
        with self.assertRaises(plots.PlotError):
            plots.corrected_run(folder)


class View(unittest.TestCase):

    def folder(self, text):
        folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, folder)
        if text is not None:
            with open(os.path.join(folder, "cells.spice"), "w") as handle:
                handle.write(text)
        return folder

    def test_both_cells_extracted(self):
        print("datasheet_plots: a run with the OTA and the array extracted is labelled so")
        self.assertEqual(plots.check_view(self.folder(case_text("plot_cells.spice"))),
                         "OTA and array extracted")

    def test_schematic_array_fails(self):
        print("datasheet_plots: a run with the array on its schematic is refused")
        text = case_text("plot_cells.spice").replace("* cds_array, extracted by Magic\n", "")
        with self.assertRaises(plots.PlotError):
            plots.check_view(self.folder(text))

    def test_schematic_ota_fails(self):
        print("datasheet_plots: a run with the OTA on its schematic is refused")
        text = case_text("plot_cells.spice").replace("* ota, extracted by Magic\n", "* ota\n")
        with self.assertRaises(plots.PlotError):
            plots.check_view(self.folder(text))

    def test_missing_cells_fail(self):
        print("datasheet_plots: a run without cells.spice is refused")
        with self.assertRaises(plots.PlotError):
            plots.check_view(self.folder(None))


if __name__ == "__main__":
    unittest.main()
