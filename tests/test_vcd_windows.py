"""Dump windows split from a small VCD."""

import contextlib
import io
import os
import shutil
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "flow"))

import vcd_windows  # noqa: E402
from vcd_windows import WindowError  # noqa: E402

# a clock and a count over two windows, as Icarus writes them
DUMP = """\
$date
	Wed Dec 23 22:12:20 2026
$end
$version
	Icarus Verilog
$end
$timescale
	1ps
$end
$scope module bench $end
$scope module engine $end
$var wire 1 ! clk $end
$var wire 4 " count [3:0] $end
$upscope $end
$upscope $end
$enddefinitions $end
$comment Show the parameter values. $end
$dumpall
$end
#15000
$dumpvars
1!
b11 "
$end
#20000
0!
#30000
1!
b100 "
#35000
$dumpoff
x!
bx "
$end
#95000
$dumpon
1!
b1010 "
$end
#100000
0!
#110000
1!
b1011 "
#120000
0!
#125000
$dumpoff
x!
bx "
$end
"""

FIRST = """\
#15000
$dumpvars
1!
b11 "
$end
#20000
0!
#30000
1!
b100 "
#35000
"""

SECOND = """\
#95000
$dumpvars
1!
b1010 "
$end
#100000
0!
#110000
1!
b1011 "
#120000
0!
#125000
"""


class Windows(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="vcd_windows_")
        self.targets = [os.path.join(self.folder, name) for name in ("first.vcd", "second.vcd")]

    def tearDown(self):
        shutil.rmtree(self.folder)

    def dump(self, text):
        path = os.path.join(self.folder, "dump.vcd")
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def body(self, path):
        with open(path) as handle:
            return handle.read().split("$enddefinitions $end\n", 1)[1]

    def test_known_answer(self):
        windows = vcd_windows.split(self.dump(DUMP), self.targets)
        self.assertEqual(windows, [(15000, 35000), (95000, 125000)])
        self.assertEqual(self.body(self.targets[0]), FIRST)
        self.assertEqual(self.body(self.targets[1]), SECOND)

    def test_header_kept(self):
        vcd_windows.split(self.dump(DUMP), self.targets)
        with open(self.targets[1]) as handle:
            self.assertIn("$var wire 4 \" count [3:0] $end", handle.read())

    def test_window_without_dumpoff_fails(self):
        text = DUMP[:DUMP.index("#125000")]
        with self.assertRaisesRegex(WindowError, "window 2 has no \\$dumpoff"):
            vcd_windows.split(self.dump(text), self.targets)

    def test_fewer_windows_than_files_fail(self):
        text = DUMP[:DUMP.index("#95000")]
        with self.assertRaisesRegex(WindowError, "1 windows, expected 2"):
            vcd_windows.split(self.dump(text), self.targets)

    def test_more_windows_than_files_fail(self):
        with self.assertRaisesRegex(WindowError, "more than 1 windows"):
            vcd_windows.split(self.dump(DUMP), self.targets[:1])

    def test_garbled_line_fails(self):
        with self.assertRaisesRegex(WindowError, "unparsed line"):
            vcd_windows.split(self.dump(DUMP.replace("b1011 \"", "?1011 \"")), self.targets)

    def test_bad_time_fails(self):
        with self.assertRaisesRegex(WindowError, "bad time"):
            vcd_windows.split(self.dump(DUMP.replace("#110000", "#11o000")), self.targets)

    def test_missing_dump_fails(self):
        with self.assertRaisesRegex(WindowError, "No such file"):
            vcd_windows.split(os.path.join(self.folder, "absent.vcd"), self.targets)

    def test_main_reports_failure(self):
        text = DUMP[:DUMP.index("#95000")]
        with contextlib.redirect_stderr(io.StringIO()), contextlib.redirect_stdout(io.StringIO()):
            self.assertEqual(vcd_windows.main(["vcd_windows.py", self.dump(text)] + self.targets), 1)


if __name__ == "__main__":
    unittest.main()
