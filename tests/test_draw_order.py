"""Block decks draw the column run's mismatch: same devices, same order."""

import os
import re
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)

# subcircuits expanded here; every other instance is a leaf that draws its own mismatch
SOURCES = ["benches/pixel_column.spice", "benches/driven_column.spice", "benches/row_driver.spice",
           "analog/column.spice", "analog/cds_amp.spice"]
LEAVES = {"pixel", "column_line", "bias", "comparator", "sample_hold", "ota", "cds_array",
          "column_sink"}

# blocks each deck measures, by leaf
DECKS = {"model/decks/blocks_static.spice": ["ota", "cds_array"],
         "model/decks/blocks_sh.spice": ["sample_hold"],
         "model/decks/blocks_cds.spice": ["sample_hold", "ota", "cds_array"],
         "benches/threshold.spice": ["comparator"]}


def instances(lines):
    """Subcircuit or device name of every X line, in order, with continuation lines joined."""
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    names = []
    for line in joined:
        words = line.split()
        if words and words[0][0] in "xX":
            names.append([word for word in words[1:] if "=" not in word and word != "params:"][-1])
    return names


def definitions():
    """Instance lists of the subcircuits in SOURCES."""
    result = {}
    for source in SOURCES:
        body, name = [], None
        with open(os.path.join(ROOT, source)) as handle:
            for line in handle:
                line = line.strip()
                match = re.match(r"\.subckt\s+(\S+)", line, re.IGNORECASE)
                if match:
                    name, body = match.group(1), []
                elif line.lower().startswith(".ends") and name:
                    result[name] = instances(body)
                    name = None
                elif name:
                    body.append(line)
    return result


def flatten(names, subckts):
    order = []
    for name in names:
        if name in subckts and name not in LEAVES:
            order += flatten(subckts[name], subckts)
        else:
            order.append(name)
    return order


class DrawOrder(unittest.TestCase):
    def setUp(self):
        self.subckts = definitions()
        self.column = flatten(["pixel_column"], self.subckts)

    def test_column_run_order(self):
        leaves = [name for name in self.column if name in LEAVES]
        self.assertEqual(leaves, ["pixel", "column_line", "bias", "comparator", "sample_hold",
                                  "ota", "cds_array", "column_sink"])

    def test_block_decks_follow_the_column(self):
        for deck, measured in DECKS.items():
            with self.subTest(deck=deck):
                with open(os.path.join(ROOT, deck)) as handle:
                    order = flatten(instances([line.strip() for line in handle]), self.subckts)
                last = max(self.column.index(name) for name in measured)
                self.assertEqual(order[:last + 1], self.column[:last + 1])

    def test_a_swapped_deck_is_caught(self):
        names = ["pixel", "column_line", "bias", "sample_hold", "comparator"]
        self.assertNotEqual(flatten(names, self.subckts)[:5], self.column[:5])


if __name__ == "__main__":
    unittest.main()
