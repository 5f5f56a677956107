"""Capacitor area on small netlists with known answers."""

import contextlib
import io
import os
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import cap_area  # noqa: E402


def case(name):
    return os.path.join(CASES, name)


def quietly(function, *args):
    with contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(io.StringIO()):
        return function(*args)


class KnownAnswer(unittest.TestCase):

    def setUp(self):
        rows = quietly(cap_area.measure, case("cap_area_top.spice"))
        self.rows = {instance: (model, mim, mos) for instance, model, mim, mos in rows}

    def test_block_placed_twice_counts_twice(self):
        for instance in ("xone", "xtwo"):
            model, mim, mos = self.rows[instance]
            self.assertEqual(model, "cap_area_block")
            self.assertAlmostEqual(mim, 50.0)
            self.assertAlmostEqual(mos, 6.0)

    def test_totals(self):
        self.assertAlmostEqual(sum(row[1] for row in self.rows.values()), 110.0)
        self.assertAlmostEqual(sum(row[2] for row in self.rows.values()), 19.0)

    def test_devices_of_the_top_cell(self):
        self.assertEqual(self.rows["(top)"], ("cap_area_top", 10.0, 0.0))

    def test_amplifier_device_is_not_a_capacitor(self):
        # the block's 16 um2 amplifier device and wire capacitor stay out
        self.assertAlmostEqual(self.rows["xone"][2], 6.0)

    def test_nets_joined_by_the_parent(self):
        self.assertAlmostEqual(self.rows["xtied"][2], 7.0)
        self.assertAlmostEqual(self.rows["xloose"][2], 0.0)

    def test_table_sums_both_kinds(self):
        rows = quietly(cap_area.measure, case("cap_area_top.spice"))
        total = cap_area.table(rows)[-2].split()
        self.assertEqual(total, ["total", "110.0", "19.0", "129.0"])

    def test_command_succeeds(self):
        self.assertEqual(quietly(cap_area.main, [case("cap_area_top.spice")]), 0)


class BadInput(unittest.TestCase):

    def test_garbled_size_fails(self):
        with self.assertRaises(cap_area.NetlistError):
            quietly(cap_area.measure, case("cap_area_garbled.spice"))
        self.assertEqual(quietly(cap_area.main, [case("cap_area_garbled.spice")]), 1)

    def test_missing_netlist_fails(self):
        with self.assertRaises(cap_area.NetlistError):
            quietly(cap_area.measure, case("cap_area_missing.spice"))
        self.assertEqual(quietly(cap_area.main, [case("cap_area_missing.spice")]), 1)

    def test_missing_block_file_fails(self):
        with self.assertRaises(cap_area.NetlistError):
            quietly(cap_area.measure, case("cap_area_orphan.spice"))
        self.assertEqual(quietly(cap_area.main, [case("cap_area_orphan.spice")]), 1)


if __name__ == "__main__":
    unittest.main()
