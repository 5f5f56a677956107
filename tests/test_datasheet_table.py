"""Datasheet table cells and margins on known values."""

import os
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import datasheet_table as table  # noqa: E402


class Margins(unittest.TestCase):
    def test_max_min_and_window(self):
        self.assertAlmostEqual(table.margin({"max": 150}, [108.2, 117.8]), 32.2)
        self.assertAlmostEqual(table.margin({"max": 150}, [117.8, 108.2]), 32.2)
        self.assertAlmostEqual(table.margin({"min": 45}, [58.7, 56.7]), 11.7)
        self.assertAlmostEqual(table.margin({"min": 7.84, "max": 8.16}, [7.97, 8.10]), 0.06)
        self.assertAlmostEqual(table.margin({"min": 7.84, "max": 8.16}, [7.90, 7.97]), 0.06)

    def test_miss_is_negative(self):
        self.assertAlmostEqual(table.margin({"max": 73}, [98.4]), -25.4)
        self.assertIsNone(table.margin({"unit": "um2"}, [6932.2]))
        self.assertEqual(table.limit_text({"unit": "um2"}), "none")


class Cells(unittest.TestCase):
    def test_samples_give_a_range_and_temperatures_a_list(self):
        self.assertEqual(table.cell([(7.961, ""), (7.977, ""), (7.97, "")]), "7.961 to 7.977")
        self.assertEqual(table.cell([(608.0, "-40"), (725.0, "105")]), "608 (-40 C), 725 (105 C)")
        self.assertEqual(table.cell([(0.0, "")]), "0")


class Values(unittest.TestCase):
    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".csv", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(os.unlink, handle.name)
        return handle.name

    def test_reads_corners_and_temperatures(self):
        path = self.write("row,where,value,unit,netlist\nsettling,ss_cold temp=-40,608,ns,x\n"
                          "gain8,\"tt, 3sigma of 30 samples\",7.9,V/V,x\n")
        found = table.values_of(path)
        self.assertEqual(found["settling"], {"ss_cold": [(608.0, "-40")]})
        self.assertEqual(found["gain8"], {"tt": [(7.9, "")]})

    def test_missing_garbled_or_unknown_corner_fails(self):
        with self.assertRaises(table.TableError):
            table.values_of(os.path.join(HERE, "cases", "no_such_values.csv"))
        with self.assertRaises(table.TableError):
            table.values_of(self.write("row,where,value\nnoise,tt,high\n"))
        with self.assertRaises(table.TableError):
            table.values_of(self.write("row,where,value\nnoise,nokit_corner,1\n"))
        with self.assertRaises(table.TableError):
            table.values_of(self.write("a,b\n1,2\n"))


if __name__ == "__main__":
    unittest.main()
