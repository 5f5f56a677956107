"""Readout figures on synthetic waveforms with known answers."""

import io
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import readout_post as post  # noqa: E402

RESET = 1.6
PEDESTAL = 0.028
SH_GAIN = 0.80
OFFSET = {8: 0.036, 1: 0.031}
STEP = {8: SH_GAIN * 8 * post.CAL_STEP, 1: SH_GAIN * post.CAL_STEP}
CLIPPED = 0.83
OVER = "overrange"

# warm-up, four calibration rows, then the pixel rows by their named steps
SEQUENCE = [0.0, 0.020, 0.050, 0.061, 0.065, 0.090, 0.150, 0.300, 0.580, OVER, 0.030, 0.0]


def make_plan(sequence=SEQUENCE):
    plan = [{"row": 0, "kind": post.WARMUP, "gain": 0, "named": 0.0, "current": 0.0}]
    for gain, named in ((8, 0.0), (8, post.CAL_STEP), (1, 0.0), (1, post.CAL_STEP)):
        plan.append({"row": len(plan), "kind": post.CALIBRATION, "gain": gain, "named": named,
                     "current": 0.0})
    for named in sequence:
        if named == OVER:
            entry = {"kind": post.OVERRANGE, "gain": 0, "named": 0.0, "current": 800e-9}
        else:
            entry = {"kind": post.PIXEL, "gain": 0, "named": named, "current": named * 1e-6}
        plan.append(dict(entry, row=len(plan)))
    return plan


def natural_gain(entry):
    if entry["kind"] == post.CALIBRATION:
        return entry["gain"]
    if entry["kind"] == post.OVERRANGE:
        return 1
    return 8 if entry["named"] < 0.063 else 1


def ideal_held(entry, gain):
    if entry["kind"] == post.OVERRANGE:
        return CLIPPED
    return OFFSET[gain] + STEP[gain] * entry["named"] / post.CAL_STEP


def column_waves(plan, gains=None, shifts=None, vdd_current=-100e-6, vpix_current=-10e-6):
    """Ideal column: each row's sample is held from 5.65 us of its row to 5.65 us of the next."""
    gains = gains or {}
    shifts = shifts or {}
    time = np.arange(0, len(plan) * post.ROW + 4.3e-6, 10e-9)
    col = np.full_like(time, RESET)
    held = np.full_like(time, OFFSET[8])
    bit = np.zeros_like(time)
    for entry in plan:
        row = entry["row"]
        start = row * post.ROW
        gain = gains.get(row, natural_gain(entry))
        drop = 1.0 if entry["kind"] == post.OVERRANGE else entry["named"]
        col[(time >= start + 3.0e-6) & (time < start + 7.9e-6)] = RESET - drop
        window = (time >= start + 5.65e-6) & (time < start + post.ROW + 5.65e-6)
        held[window] = ideal_held(entry, gain) + shifts.get(row, 0.0)
        bit[window] = 1.8 if gain == 8 else 0.0
    return {"time": time, "col": col, "out_cds": np.full_like(time, 0.75),
            "out": 1.0 - held, "out_ref": np.full_like(time, 1.0), "gain8": bit,
            "cmp_in": col - 1.0, "vdd": np.full_like(time, 1.8),
            "i_vdd": np.full_like(time, vdd_current), "vpix": np.full_like(time, 3.3),
            "i_vpix": np.full_like(time, vpix_current), "gate": np.full_like(time, 0.4)}


def poke(waves, name, time, delta):
    """Add delta to the one sample nearest to time."""
    index = int(np.argmin(np.abs(waves["time"] - time)))
    waves[name][index] += delta


def place(waves, name, time, value):
    """Set the one sample nearest to time."""
    index = int(np.argmin(np.abs(waves["time"] - time)))
    waves[name][index] = value


def row_time(row, microseconds):
    return row * post.ROW + microseconds * 1e-6


def figures(waves, plan):
    return post.figures(waves, plan)


def row_of(plan, named):
    return next(e["row"] for e in plan if e["kind"] == post.PIXEL and e["named"] == named)


def write_waves(waves, path, columns=post.READOUT_COLUMNS):
    data = []
    for name in columns:
        data += [waves["time"], waves[name]]
    np.savetxt(path, np.column_stack(data), fmt="%.9e")


def write_plan(plan, path):
    index = np.arange(len(plan), dtype=float)
    data = []
    for name in post.PLAN_COLUMNS:
        data += [index, np.array([entry[name] for entry in plan], float)]
    np.savetxt(path, np.column_stack(data), fmt="%.8e")


def synthetic(steps, gains=None, scale=1.0):
    """Rows read at one instant for the INL sweep: pedestal + S/H gain x gain x step."""
    if gains is None:
        gains = [step < 0.0635 for step in steps]
    time = np.arange(0, len(steps) * post.ROW + 4.3e-6, 10e-9)
    col = np.full_like(time, RESET)
    held = np.full_like(time, PEDESTAL)
    bit = np.zeros_like(time)
    for row, (step, gain8) in enumerate(zip(steps, gains)):
        start = row * post.ROW
        col[(time >= start + 3.0e-6) & (time < start + 7.9e-6)] = RESET - step
        window = (time >= start + 5.65e-6) & (time < start + post.ROW + 5.65e-6)
        held[window] = PEDESTAL + scale * SH_GAIN * (8 if gain8 else 1) * step
        bit[window] = 1.8 if gain8 else 0.0
    return {"time": time, "col": col, "out_cds": np.full_like(time, 0.75),
            "out": 1.0 - held, "out_ref": np.full_like(time, 1.0), "gain8": bit,
            "cmp_in": col - 1.0, "vdd": np.full_like(time, 1.8),
            "i_vdd": np.full_like(time, -100e-6), "vpix": np.full_like(time, 3.3),
            "i_vpix": np.full_like(time, -10e-6)}


class Ideal(unittest.TestCase):

    def setUp(self):
        self.plan = make_plan()
        self.lines, self.values = figures(column_waves(self.plan), self.plan)

    def test_no_errors(self):
        print("readout_post: an ideal column reads every row without error")
        self.assertEqual(self.values["errors"], 0, self.lines)
        self.assertEqual(len(self.lines), len(self.plan) - 1)

    def test_fit_known_answer(self):
        print("readout_post: "
              "the calibration rows give the offsets and 60 mV steps they were built with")
        self.assertAlmostEqual(self.values["offset_g8_mv"], 36.0, places=6)
        self.assertAlmostEqual(self.values["step_g8_mv"], 384.0, places=6)
        self.assertAlmostEqual(self.values["offset_g1_mv"], 31.0, places=6)
        self.assertAlmostEqual(self.values["step_g1_mv"], 48.0, places=6)

    def test_window_figures(self):
        print("readout_post: codes, power and levels of an ideal column")
        self.assertEqual(self.values["zero_code_min"], post.adc_code(OFFSET[8]))
        self.assertEqual(self.values["top_code_max"],
                         post.adc_code(OFFSET[8] + STEP[8] * 0.061 / 0.060))
        self.assertAlmostEqual(self.values["power_uw"], 180 + 33, places=3)
        self.assertAlmostEqual(self.values["reset_level_v"], RESET, places=9)
        self.assertAlmostEqual(self.values["col_min_v"], RESET - 1.0, places=9)
        self.assertAlmostEqual(self.values["hold_flat_uv"], 0.0, places=3)
        self.assertAlmostEqual(self.values["gate_min_v"], 0.4, places=9)
        self.assertAlmostEqual(self.values["cmp_in_min_v"], RESET - 1.0 - 1.0, places=9)

    def test_quantizer_ends(self):
        print("readout_post: the 12-bit quantizer at its ends and midpoint")
        self.assertEqual(post.adc_code(-0.01), 0)
        self.assertEqual(post.adc_code(0.0), 0)
        self.assertEqual(post.adc_code(0.6), 4095)
        self.assertEqual(post.adc_code(0.3), 2048)


class Tolerance(unittest.TestCase):

    def setUp(self):
        self.plan = make_plan()

    def errors(self, **options):
        lines, values = figures(column_waves(self.plan, **options), self.plan)
        return values["errors"], lines

    def test_off_by_2p5_mv_fails_in_both_directions(self):
        print("readout_post: a row 2.5 mV off fails, high or low")
        for row in (row_of(self.plan, 0.020), row_of(self.plan, 0.300)):
            for shift in (0.0025, -0.0025):
                errors, lines = self.errors(shifts={row: shift})
                self.assertEqual(errors, 1, lines)
                self.assertIn("expected", lines[row - 1])

    def test_off_by_1p5_mv_passes_in_both_directions(self):
        print("readout_post: a row 1.5 mV off passes, high or low")
        for row in (row_of(self.plan, 0.020), row_of(self.plan, 0.300)):
            for shift in (0.0015, -0.0015):
                errors, lines = self.errors(shifts={row: shift})
                self.assertEqual(errors, 0, lines)

    def test_calibration_shift_moves_the_expectations(self):
        print("readout_post: a calibration row 2.5 mV off moves the rows it predicts")
        # The zero row 2.5 mV high lifts the dark rows by 2.5 mV and a 50 mV row by 0.4 mV.
        errors, lines = self.errors(shifts={1: 0.0025})
        self.assertEqual(errors, 2, lines)
        for named in (0.0, 0.050):
            self.assertEqual(lines[row_of(self.plan, named) - 1].endswith(" ok"), named != 0.0)
        # The 60 mV row 2.5 mV high moves a row by 2.5 mV x named / 60 mV.
        errors, lines = self.errors(shifts={2: 0.0025})
        self.assertEqual(errors, 2, lines)
        for named in (0.050, 0.061):
            self.assertIn("expected", lines[row_of(self.plan, named) - 1])

    def test_factor_of_two_is_caught(self):
        print("readout_post: pixel steps at twice or half the calibrated gain fail")
        for scale in (2.0, 0.5):
            shifts = {e["row"]: (scale - 1) * (ideal_held(e, natural_gain(e))
                                               - OFFSET[natural_gain(e)])
                      for e in self.plan if e["kind"] == post.PIXEL}
            errors, _ = self.errors(shifts=shifts)
            self.assertGreaterEqual(errors, 8)

    def test_swapped_calibration_rows_are_caught(self):
        print("readout_post: exchanged zero and 60 mV calibration rows fail")
        waves = column_waves(self.plan)
        plan = [dict(e) for e in self.plan]
        plan[1]["named"], plan[2]["named"] = post.CAL_STEP, 0.0
        _, values = figures(waves, plan)
        self.assertGreaterEqual(values["errors"], 4)
        self.assertLess(values["step_g8_mv"], 0)

    def test_implausible_calibration_step_fails(self):
        print("readout_post: a calibration step outside 0.75 to 1.25 of nominal fails, both sides")
        for gain, row in ((8, 2), (1, 4)):
            for scale, failing in ((0.0, True), (0.7, True), (0.8, False), (1.2, False),
                                   (1.3, True)):
                shift = (scale - 1) * STEP[gain]
                errors, lines = self.errors(shifts={row: shift})
                failed = not lines[row - 1].endswith(" ok")
                self.assertEqual(failed, failing, (gain, scale, lines[row - 1]))

    def test_swapped_outputs_are_caught(self):
        print("readout_post: exchanged out and out_ref fail")
        waves = column_waves(self.plan)
        waves["out"], waves["out_ref"] = waves["out_ref"], waves["out"]
        _, values = figures(waves, self.plan)
        self.assertGreaterEqual(values["errors"], 1)
        self.assertEqual(values["zero_code_min"], 0)


class ReadWindow(unittest.TestCase):

    def setUp(self):
        self.plan = make_plan()
        self.row = row_of(self.plan, 0.050)

    def run_with_spike(self, microseconds, delta=0.003):
        waves = column_waves(self.plan)
        poke(waves, "out", row_time(self.row, microseconds), -delta)
        return figures(waves, self.plan)

    def test_spike_inside_fails(self):
        print("readout_post: a 3 mV spike inside the read window fails")
        for microseconds in (5.85, 7.0, 12.15):
            lines, values = self.run_with_spike(microseconds)
            self.assertEqual(values["errors"], 1, (microseconds, lines))
            self.assertAlmostEqual(values["hold_flat_uv"], 3000, delta=1)

    def test_spike_outside_is_not_read(self):
        print("readout_post: a spike just outside the read window is not read")
        for microseconds in (5.7, 12.3):
            lines, values = self.run_with_spike(microseconds)
            self.assertEqual(values["errors"], 0, (microseconds, lines))

    def test_downward_spike_fails(self):
        print("readout_post: a spike below the held value fails")
        lines, values = self.run_with_spike(9.0, delta=-0.003)
        self.assertEqual(values["errors"], 1, lines)

    def test_gain_bit_glitch_inside_fails(self):
        print("readout_post: a gain bit that glitches inside the read window fails")
        waves = column_waves(self.plan)
        poke(waves, "gain8", row_time(self.row, 9.0), -1.8)
        lines, values = figures(waves, self.plan)
        self.assertEqual(values["errors"], 1)
        self.assertIn("gain bit changes", lines[self.row - 1])

    def test_flatness_picks_the_largest_move_in_both_orders(self):
        print("readout_post: flatness is the largest move, in either order")
        first, second = row_of(self.plan, 0.020), row_of(self.plan, 0.150)
        for small, large in ((first, second), (second, first)):
            waves = column_waves(self.plan)
            poke(waves, "out", row_time(small, 8.0), -30e-6)
            poke(waves, "out", row_time(large, 8.0), -50e-6)
            _, values = figures(waves, self.plan)
            self.assertAlmostEqual(values["hold_flat_uv"], 50, delta=0.01)

    def test_clipped_row_is_left_out_of_flatness(self):
        print("readout_post: the clipped overrange row is left out of flatness")
        over = next(e["row"] for e in self.plan if e["kind"] == post.OVERRANGE)
        waves = column_waves(self.plan)
        poke(waves, "out", row_time(over, 8.0), -0.010)
        _, values = figures(waves, self.plan)
        self.assertEqual(values["errors"], 0)
        self.assertAlmostEqual(values["hold_flat_uv"], 0, places=3)


class Gain(unittest.TestCase):

    def setUp(self):
        self.plan = make_plan()

    def errors(self, gains):
        lines, values = figures(column_waves(self.plan, gains=gains), self.plan)
        return values["errors"], lines

    def test_gain_1_below_the_window_fails(self):
        print("readout_post: gain 1 on a 50 mV step fails")
        row = row_of(self.plan, 0.050)
        errors, lines = self.errors({row: 1})
        self.assertEqual(errors, 1)
        self.assertIn("gain 1 below", lines[row - 1])

    def test_gain_8_above_the_window_fails(self):
        print("readout_post: gain 8 on a 90 mV step fails")
        row = row_of(self.plan, 0.090)
        errors, lines = self.errors({row: 8})
        self.assertEqual(errors, 1)
        self.assertIn("gain 8 above", lines[row - 1])

    def test_rows_inside_the_window_take_either_gain(self):
        print("readout_post: 61 and 65 mV rows may take either gain")
        errors, lines = self.errors({row_of(self.plan, 0.061): 1, row_of(self.plan, 0.065): 8})
        self.assertEqual(errors, 0, lines)

    def test_calibration_row_at_the_wrong_gain_fails(self):
        print("readout_post: a calibration row off its forced gain fails")
        errors, lines = self.errors({3: 8})
        self.assertGreaterEqual(errors, 1)
        self.assertIn("forced 1", lines[2])

    def test_overrange_at_gain_8_fails(self):
        print("readout_post: an overrange row at gain 8 fails")
        over = next(e["row"] for e in self.plan if e["kind"] == post.OVERRANGE)
        errors, lines = self.errors({over: 8})
        self.assertEqual(errors, 1)
        self.assertIn("overrange row at gain 8", lines[over - 1])


class Overrange(unittest.TestCase):

    def setUp(self):
        self.plan = make_plan()
        self.over = next(e["row"] for e in self.plan if e["kind"] == post.OVERRANGE)

    def test_overrange_below_the_top_code_fails(self):
        print("readout_post: an overrange row under the top code fails")
        waves = column_waves(self.plan, shifts={self.over: 0.59 - CLIPPED})
        lines, values = figures(waves, self.plan)
        self.assertEqual(values["errors"], 1)
        self.assertIn("does not clip", lines[self.over - 1])

    def test_row_after_overrange_off_fails_as_no_recovery(self):
        print("readout_post: a wrong row after overrange fails as no recovery")
        waves = column_waves(self.plan, shifts={self.over + 1: 0.003})
        lines, values = figures(waves, self.plan)
        self.assertEqual(values["errors"], 1)
        self.assertIn("no recovery after overrange", lines[self.over])

    def test_least_gate_and_comparator_input_in_both_orders(self):
        print("readout_post: "
              "least gate and comparator input over the overrange pair, in either order")
        for first, second in ((-0.05, -0.02), (-0.02, -0.05)):
            waves = column_waves(self.plan)
            for name, base in (("gate", 0.0), ("cmp_in", -0.4)):
                place(waves, name, row_time(self.over, 6.0), base + first)
                place(waves, name, row_time(self.over + 1, 6.0), base + second)
                # a lower dip in another row is no part of these figures
                place(waves, name, row_time(6, 6.0), -2.0)
            _, values = figures(waves, self.plan)
            self.assertAlmostEqual(values["gate_min_v"], -0.05, places=9)
            self.assertAlmostEqual(values["cmp_in_min_v"], -0.45, places=9)

    def test_both_rows_are_read_to_their_ends(self):
        print("readout_post: the overrange pair is read from its first to its last instant")
        for microseconds in (0.05, 15.95):
            waves = column_waves(self.plan)
            place(waves, "gate", row_time(self.over, microseconds), -0.08)
            _, values = figures(waves, self.plan)
            self.assertAlmostEqual(values["gate_min_v"], -0.08, places=9)


class Picks(unittest.TestCase):

    def test_zero_and_top_codes_in_both_orders(self):
        print("readout_post: zero and top codes with the rows in either order")
        forward = [0.0, 0.020, 0.040, 0.090, 0.300, OVER, 0.030, 0.010, 0.150, 0.580, 0.0]
        backward = [0.0, 0.580, 0.150, 0.010, 0.030, OVER, 0.300, 0.090, 0.040, 0.020, 0.0]
        for sequence in (forward, backward):
            plan = make_plan(sequence)
            lines, values = figures(column_waves(plan), plan)
            self.assertEqual(values["errors"], 0, lines)
            self.assertEqual(values["zero_code_min"], post.adc_code(OFFSET[8]))
            self.assertEqual(values["top_code_max"],
                             post.adc_code(OFFSET[8] + STEP[8] * 0.040 / 0.060))

    def test_dark_rows_in_both_orders(self):
        print("readout_post: the lower dark row sets the zero code, in either order")
        plan = make_plan()
        dark = [e["row"] for e in plan if e["kind"] == post.PIXEL and e["named"] == 0]
        for low, high in ((dark[0], dark[1]), (dark[1], dark[0])):
            waves = column_waves(plan, shifts={low: -0.0008, high: 0.0008})
            _, values = figures(waves, plan)
            self.assertEqual(values["zero_code_min"], post.adc_code(OFFSET[8] - 0.0008))

    def test_reset_level_in_both_orders(self):
        print("readout_post: the lower reset level is reported, in either order")
        plan = make_plan()
        rows = (row_of(plan, 0.020), row_of(plan, 0.300))
        for low, high in (rows, rows[::-1]):
            waves = column_waves(plan)
            for row, level in ((low, 1.40), (high, 1.50)):
                place(waves, "col", row_time(row, 2.39), level)
            _, values = figures(waves, plan)
            self.assertAlmostEqual(values["reset_level_v"], 1.40, places=6)

    def test_least_column_in_both_orders(self):
        print("readout_post: the least column level after the warm-up, in either order")
        plan = make_plan()
        rows = (row_of(plan, 0.020), row_of(plan, 0.300))
        for low, high in (rows, rows[::-1]):
            waves = column_waves(plan)
            place(waves, "col", row_time(low, 4.0), 0.30)
            place(waves, "col", row_time(high, 4.0), 0.40)
            place(waves, "col", row_time(0, 4.0), 0.10)
            _, values = figures(waves, plan)
            self.assertAlmostEqual(values["col_min_v"], 0.30, places=9)

    def test_power_counts_pixel_rows_only(self):
        print("readout_post: power is averaged over the pixel rows alone")
        plan = make_plan()
        waves = column_waves(plan)
        calibration = (waves["time"] >= post.ROW) & (waves["time"] < 5 * post.ROW)
        waves["i_vdd"][calibration] = -1e-3
        _, values = figures(waves, plan)
        self.assertAlmostEqual(values["power_uw"], 213, places=3)

    def test_power_sign(self):
        print("readout_post: current into the supplies gives negative power")
        plan = make_plan()
        _, values = figures(column_waves(plan, vdd_current=100e-6, vpix_current=10e-6), plan)
        self.assertLess(values["power_uw"], 0)


class Sequence(unittest.TestCase):

    def test_too_few_rows_fail(self):
        print("readout_post: a plan with too few pixel rows is refused")
        plan = make_plan(SEQUENCE[:6] + [OVER, 0.0])
        with self.assertRaises(post.ReadoutError):
            figures(column_waves(plan), plan)

    def test_run_shorter_than_the_plan_fails(self):
        print("readout_post: a run that ends inside the last read window is refused")
        plan = make_plan()
        waves = column_waves(plan)
        cut = waves["time"] < (len(plan) - 1) * post.ROW + 4.0e-6
        waves = {name: values[cut] for name, values in waves.items()}
        with self.assertRaises(post.ReadoutError):
            figures(waves, plan)

    def test_missing_calibration_row_fails(self):
        print("readout_post: a plan without the 60 mV gain-1 calibration row is refused")
        plan = make_plan()
        plan[4] = dict(plan[4], gain=8)
        with self.assertRaises(post.ReadoutError):
            figures(column_waves(make_plan()), plan)

    def test_no_overrange_row_fails(self):
        print("readout_post: a plan without an overrange row is refused")
        plan = make_plan([0.0, 0.020, 0.050, 0.061, 0.065, 0.090, 0.150, 0.300, 0.580, 0.030,
                          0.0])
        with self.assertRaises(post.ReadoutError):
            figures(column_waves(plan), plan)


class FileInput(unittest.TestCase):

    def test_round_trip(self):
        print("readout_post: waveform and plan files through main")
        plan = make_plan()
        with tempfile.TemporaryDirectory() as folder:
            waves_path = os.path.join(folder, "readout.dat")
            plan_path = os.path.join(folder, "readout_plan.dat")
            write_waves(column_waves(plan), waves_path)
            write_plan(plan, plan_path)
            output = io.StringIO()
            with redirect_stdout(output):
                status = post.main(["readout_post.py", waves_path, plan_path])
            self.assertEqual(status, 0)
            self.assertIn("errors = 0", output.getvalue())
            self.assertIn("hold_flat_uv = ", output.getvalue())

    def test_plan_round_trip(self):
        print("readout_post: a plan file reads back as written")
        plan = make_plan()
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "readout_plan.dat")
            write_plan(plan, path)
            loaded = post.load_plan(path)
            self.assertEqual(len(loaded), len(plan))
            for got, wanted in zip(loaded, plan):
                self.assertEqual(set(got), set(wanted))
                for key in wanted:
                    self.assertAlmostEqual(got[key], wanted[key], places=15)

    def test_missing_file_fails(self):
        print("readout_post: missing waveform and plan files are refused")
        with self.assertRaises(post.ReadoutError):
            post.load("/nonexistent/readout.dat", post.READOUT_COLUMNS)
        with self.assertRaises(post.ReadoutError):
            post.load_plan("/nonexistent/readout_plan.dat")

    def test_garbled_file_fails(self):
        print("readout_post: a garbled waveform file is refused")
        with self.assertRaises(post.ReadoutError):
            post.load(os.path.join(HERE, "cases", "readout_garbled.dat"))

    def test_garbled_plan_fails(self):
        print("readout_post: garbled plans and plans with a wrong kind or gain are refused")
        for name in ("readout_plan_garbled.dat", "readout_plan_unknown_kind.dat",
                     "readout_plan_forced_pixel.dat"):
            with self.assertRaises(post.ReadoutError, msg=name):
                post.load_plan(os.path.join(HERE, "cases", name))

    def test_wrong_vector_count_fails(self):
        print("readout_post: a waveform file without the gate vector is refused")
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "readout.dat")
            write_waves(column_waves(make_plan()), path, post.COLUMNS)
            with self.assertRaises(post.ReadoutError):
                post.load(path, post.READOUT_COLUMNS)

    def test_short_row_fails(self):
        print("readout_post: a truncated waveform line is refused")
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "readout.dat")
            write_waves(column_waves(make_plan()), path)
            with open(path, "a") as handle:
                handle.write("1.0 2.0 3.0\n")
            with self.assertRaises(post.ReadoutError):
                post.load(path, post.READOUT_COLUMNS)

    def test_main_exits_nonzero_on_missing_files(self):
        print("readout_post: main exits 1 on a missing waveform or plan file")
        with tempfile.TemporaryDirectory() as folder:
            waves_path = os.path.join(folder, "readout.dat")
            write_waves(column_waves(make_plan()), waves_path)
            with redirect_stderr(io.StringIO()):
                self.assertEqual(post.main(["readout_post.py", "/nonexistent/readout.dat"]), 1)
                self.assertEqual(post.main(["readout_post.py", waves_path,
                                            os.path.join(folder, "readout_plan.dat")]), 1)


if __name__ == "__main__":
    unittest.main()
