"""Run plan and summary of the crossing runs."""

import importlib.util
import os
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))

# load by path, because tests/ has a run.py of its own
SPEC = importlib.util.spec_from_file_location(
    "crossings_run", os.path.join(HERE, "..", "crossings", "run.py"))
crossings = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(crossings)

CROSSING = [("ss_cold_rclow", -40), ("tt_rclow", 27)]
INCLUDED = [("tt", 27), ("ss_cold", -40), ("ff_hot", 105)]


def result(bench, corner, figures, problems=()):
    return {"bench": bench, "corner": corner, "figures": figures, "problems": list(problems),
            "cpu": 12.5, "log": f"build/crossings/{bench}.{corner}.log"}


def all_results(trim_problem=()):
    results = [result(bench, corner, {"x": "1"}) for corner, _ in CROSSING
               for bench in crossings.BENCHES]
    results.append(result("trim", "tt_rclow", {"code": "0", "power_uw": "370.1"}))
    results.append(result("trim", "ss_cold", {"code": "3", "power_uw": "287.9"},
                          trim_problem))
    return results


class PlanTest(unittest.TestCase):
    def test_trim_runs_only_at_its_corners(self):
        print("checking that the trim pick runs at its two corners alone")
        jobs = crossings.plan(CROSSING, INCLUDED)
        trim = [job for job in jobs if job[0] == "trim"]
        self.assertEqual(trim, [("trim", "tt_rclow", 27), ("trim", "ss_cold", -40)])
        self.assertEqual(len(jobs), len(crossings.BENCHES) * len(CROSSING) + 2)

    def test_every_other_bench_runs_at_every_corner(self):
        print("checking that the other benches run at every crossing corner")
        jobs = crossings.plan(CROSSING, INCLUDED)
        for bench in crossings.BENCHES:
            corners = [(corner, temp) for name, corner, temp in jobs if name == bench]
            self.assertEqual(corners, CROSSING)

    def test_missing_trim_corner_fails(self):
        print("checking that a missing trim corner stops the run")
        with self.assertRaises(SystemExit):
            crossings.plan([("ss_cold_rclow", -40)], INCLUDED)


class SummaryTest(unittest.TestCase):
    def test_trim_table_has_its_corners_only(self):
        print("checking the trim table's columns and values")
        names = [corner for corner, _ in CROSSING]
        lines = crossings.summary(all_results(), names)
        start = lines.index("trim")
        header = lines[start + 1].split()
        self.assertEqual(header, ["figure", "tt_rclow", "ss_cold"])
        code = lines[start + 4].split()
        self.assertEqual(code, ["code", "0", "3"])
        power = lines[start + 5].split()
        self.assertEqual(power, ["power_uw", "370.1", "287.9"])
        self.assertIn("failures: 0 of 16 runs", lines)

    def test_failed_trim_run_is_counted(self):
        print("checking that a failed trim run shows as FAIL")
        names = [corner for corner, _ in CROSSING]
        lines = crossings.summary(all_results(["row trim_settling missed"]), names)
        start = lines.index("trim")
        self.assertEqual(lines[start + 2].split(), ["status", "ok", "FAIL"])
        self.assertIn("failures: 1 of 16 runs", lines)

    def test_missing_trim_run_fails(self):
        print("checking that a missing trim run is refused")
        names = [corner for corner, _ in CROSSING]
        results = [item for item in all_results()
                   if (item["bench"], item["corner"]) != ("trim", "tt_rclow")]
        with self.assertRaises(KeyError):
            crossings.summary(results, names)


if __name__ == "__main__":
    unittest.main()
