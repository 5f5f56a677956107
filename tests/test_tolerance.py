"""Tolerance study: signoff output, tolerance settings and the table."""

import os
import shutil
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import tolerance  # noqa: E402

CASES = os.path.join(HERE, "cases")
HOLD_FLAT = {"row": "hold_flat", "bench": "readout", "figure": "hold_flat_uv",
             "limit": "at most 73 uV", "magnitude": 73.0, "unit": "uV", "samples": 0}
OFFSET_STEP = {"row": "gain_offset_step", "bench": "gain_offset_step",
               "figure": "offset_step_change_mv", "limit": "-0.5 to 0.5 mV",
               "magnitude": 0.5, "unit": "mV", "samples": 0}


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


class Output(unittest.TestCase):

    def test_figure_of_a_run(self):
        print("tolerance: reads hold_flat_uv from a signoff summary line")
        text = case("tolerance_sim.log")
        self.assertEqual(tolerance.figure_of(text, "readout", "hold_flat_uv"), 5.8898)
        self.assertEqual(tolerance.figure_of(text, "readout", "gate_min_v"), -0.026275)

    def test_figure_of_several_values_fails(self):
        print("tolerance: a figure printed with a range of values is refused")
        with self.assertRaises(tolerance.StudyError):
            tolerance.figure_of(case("tolerance_sim.log"), "readout", "fit_col_reset")

    def test_missing_figure_fails(self):
        print("tolerance: a figure the bench did not print fails")
        with self.assertRaises(tolerance.StudyError):
            tolerance.figure_of(case("tolerance_sim.log"), "readout", "settle_ns")

    def test_other_bench_or_corner_fails(self):
        print("tolerance: no summary line of the bench or corner fails")
        with self.assertRaises(tolerance.StudyError):
            tolerance.figure_of(case("tolerance_sim.log"), "model", "error_mv")
        with self.assertRaises(tolerance.StudyError):
            tolerance.figure_of(case("tolerance_sim.log"), "readout", "hold_flat_uv", "ss_cold")

    def test_failed_run_fails(self):
        print("tolerance: a failed run's summary gives no figure")
        with self.assertRaises(tolerance.StudyError):
            tolerance.figure_of(case("tolerance_sim_fault.log"), "readout", "hold_flat_uv")

    def test_garbled_or_empty_figure_fails(self):
        print("tolerance: garbled and empty figures fail")
        for name in ("tolerance_sim_garbled.log", "tolerance_sim_none.log"):
            with self.assertRaises(tolerance.StudyError):
                tolerance.figure_of(case(name), "readout", "hold_flat_uv")

    def test_empty_output_fails(self):
        with self.assertRaises(tolerance.StudyError):
            tolerance.figure_of("", "readout", "hold_flat_uv")


class Verdict(unittest.TestCase):

    def test_small_change_converged(self):
        print("tolerance: 5 uV of 73 uV is converged")
        change, share, verdict = tolerance.compare(HOLD_FLAT, 31.0, 36.0)
        self.assertAlmostEqual(change, 5.0)
        self.assertAlmostEqual(share, 5.0 / 73.0)
        self.assertEqual(verdict, "converged")

    def test_large_change_needs_tighter_both_ways(self):
        print("tolerance: 7.5 uV of 73 uV up or down needs the tighter tolerance")
        for loose, tight in ((31.0, 38.5), (38.5, 31.0)):
            change, share, verdict = tolerance.compare(HOLD_FLAT, loose, tight)
            self.assertAlmostEqual(abs(change), 7.5)
            self.assertAlmostEqual(share, 7.5 / 73.0)
            self.assertEqual(verdict, "needs tighter")

    def test_two_sided_limit(self):
        print("tolerance: a -0.5 to 0.5 mV row is judged against 0.5 mV")
        _, share, verdict = tolerance.compare(OFFSET_STEP, -0.0047, 0.0403)
        self.assertAlmostEqual(share, 0.045 / 0.5)
        self.assertEqual(verdict, "converged")
        _, share, verdict = tolerance.compare(OFFSET_STEP, 0.0403, -0.0197)
        self.assertAlmostEqual(share, 0.06 / 0.5)
        self.assertEqual(verdict, "needs tighter")

    def test_limits(self):
        self.assertEqual(tolerance.limit_of({"name": "a", "max": 73, "unit": "uV"}),
                         ("at most 73 uV", 73))
        self.assertEqual(tolerance.limit_of({"name": "b", "min": -0.5, "max": 0.5, "unit": "mV"}),
                         ("-0.5 to 0.5 mV", 0.5))
        with self.assertRaises(tolerance.StudyError):
            tolerance.limit_of({"name": "c", "max": 0})

    def test_tolerance_label(self):
        self.assertEqual(tolerance.short(1e-4), "1e-4")
        self.assertEqual(tolerance.short(2.5e-6), "2.5e-6")

    def test_table(self):
        print("tolerance: the table carries both values, the change and the verdict")
        results = {"hold_flat": {1e-4: {"value": 31.0, "cpu": 100.4},
                                 1e-5: {"value": 38.5, "cpu": 150.6}}}
        text = tolerance.table([HOLD_FLAT], results, 1e-4, 1e-5)
        line = [row for row in text.splitlines() if row.startswith("hold_flat")][0]
        self.assertEqual(line.split()[-2:], ["needs", "1e-5"])
        self.assertIn("+7.5", line)
        self.assertIn("0.103", line)
        self.assertIn(" 100 ", line)
        self.assertIn(" 151 ", line)


class Settings(unittest.TestCase):

    def setUp(self):
        self.root = tempfile.mkdtemp()
        for folder in ("signoff", "benches", "model"):
            os.makedirs(os.path.join(self.root, folder))
        shutil.copy(os.path.join(CASES, "tolerance_config.toml"),
                    os.path.join(self.root, "signoff", "column.toml"))
        shutil.copy(os.path.join(CASES, "tolerance_limits.toml"),
                    os.path.join(self.root, "signoff", "column.limits.toml"))
        for path in ("benches/readout.spice", "benches/readout_post.py",
                     "benches/gain_offset_step.spice", "model/calibration_bench.py"):
            with open(os.path.join(self.root, path), "w") as handle:
                handle.write("* bench\n.option method=gear reltol=1e-4\n")

    def tearDown(self):
        shutil.rmtree(self.root)

    def test_plan(self):
        print("tolerance: rows, limits and the base tolerance from the configuration")
        rows, base = tolerance.plan(self.root, ["hold_flat", "gain_offset_step", "discontinuity"])
        self.assertEqual(base, 1e-4)
        self.assertEqual([row["bench"] for row in rows],
                         ["readout", "gain_offset_step", "calibration"])
        self.assertEqual([row["magnitude"] for row in rows], [73, 0.5, 1.0])
        self.assertEqual(rows[2]["samples"], 10)

    def test_missing_bench_fails(self):
        print("tolerance: a listed bench that is missing fails, not skipped")
        os.remove(os.path.join(self.root, "benches", "readout.spice"))
        with self.assertRaises(tolerance.StudyError):
            tolerance.plan(self.root, ["hold_flat"])
        with self.assertRaises(tolerance.StudyError):
            tolerance.plan(self.root, [])

    def test_unknown_row_fails(self):
        with self.assertRaises(tolerance.StudyError):
            tolerance.plan(self.root, ["model_match"])
        with self.assertRaises(tolerance.StudyError):
            tolerance.plan(self.root, ["noise"])

    def test_tighten(self):
        print("tolerance: every setting of the copy moves to 1e-5")
        count, changed = tolerance.set_tolerance(self.root, 1e-5)
        self.assertEqual(count, 5)
        self.assertEqual(len(changed), 5)
        self.assertIn(("benches/readout.spice", 1e-4), changed)
        tolerance.check_settings(self.root, 1e-5)
        with self.assertRaises(tolerance.StudyError):
            tolerance.check_settings(self.root, 1e-4)

    def test_own_tighter_setting_runs_at_the_base(self):
        print("tolerance: a bench already at 1e-5 is set back to 1e-4 in the first copy")
        with open(os.path.join(self.root, "benches", "bus_settle.spice"), "w") as handle:
            handle.write("* bus\n.option reltol=1e-5\n")
        count, changed = tolerance.set_tolerance(self.root, 1e-4)
        self.assertEqual(count, 6)
        self.assertEqual(changed, [("benches/bus_settle.spice", 1e-5)])
        tolerance.check_settings(self.root, 1e-4)

    def test_stray_setting_fails(self):
        with open(os.path.join(self.root, "model", "deck.spice"), "w") as handle:
            handle.write(".options reltol=1e-3\n")
        with self.assertRaises(tolerance.StudyError):
            tolerance.check_settings(self.root, 1e-4)


class Runs(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.run = os.path.join(self.folder, "spec", "readout", "tt")
        os.makedirs(self.run)
        for name in ("tolerance_deck.spice", "tolerance_cells.spice"):
            shutil.copy(os.path.join(CASES, name), self.run)

    def tearDown(self):
        shutil.rmtree(self.folder)

    def header(self, name):
        shutil.copy(os.path.join(CASES, name), os.path.join(self.run, "tolerance_header.spice"))

    def test_tight_run(self):
        print("tolerance: a deck and its header both at 1e-5 pass")
        self.header("tolerance_header.spice")
        self.assertEqual(tolerance.check_run(self.folder, self.folder, 1e-5), 1)

    def test_loose_include_fails(self):
        print("tolerance: an included header left at 1e-4 fails")
        self.header("tolerance_header_loose.spice")
        with self.assertRaises(tolerance.StudyError):
            tolerance.check_run(self.folder, self.folder, 1e-5)

    def test_missing_include_fails(self):
        with self.assertRaises(tolerance.StudyError):
            tolerance.check_run(self.folder, self.folder, 1e-5)

    def test_no_deck_fails(self):
        os.remove(os.path.join(self.run, "tolerance_deck.spice"))
        with self.assertRaises(tolerance.StudyError):
            tolerance.check_run(self.folder, self.folder, 1e-5)

    def test_deck_without_setting_fails(self):
        self.header("tolerance_header.spice")
        with open(os.path.join(self.run, "bare.spice"), "w") as handle:
            handle.write("* bare deck\n.include tolerance_cells.spice\n.end\n")
        with self.assertRaises(tolerance.StudyError):
            tolerance.check_run(self.folder, self.folder, 1e-5)


if __name__ == "__main__":
    unittest.main()
