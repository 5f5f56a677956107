"""Flow figures from small reports with known answers."""

import contextlib
import io
import os
import shutil
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(HERE, "..", "flow"))

import flow_post  # noqa: E402
from flow_post import FlowError  # noqa: E402


def case(name):
    return os.path.join(CASES, name)


def quietly(function, *args):
    with contextlib.redirect_stdout(io.StringIO()) as out, contextlib.redirect_stderr(io.StringIO()):
        result = function(*args)
    return result, out.getvalue()


def worst(slow, fast):
    return quietly(flow_post.worst_slacks, {"slow": case(slow), "fast": case(fast)})[0]


class CornerReport(unittest.TestCase):

    def test_known_answer(self):
        self.assertEqual(flow_post.corner_slacks(case("flow_sta_slow.rpt"), "slow"), (2.512, 0.421))

    def test_negative_slack_keeps_its_sign(self):
        self.assertEqual(flow_post.corner_slacks(case("flow_sta_slow_hold_worse.rpt"), "slow"), (7.3, -0.052))

    def test_report_of_another_corner_fails(self):
        with self.assertRaisesRegex(FlowError, "expected fast"):
            flow_post.corner_slacks(case("flow_sta_slow.rpt"), "fast")

    def test_missing_file_fails(self):
        with self.assertRaisesRegex(FlowError, "No such file"):
            flow_post.corner_slacks(case("flow_sta_absent.rpt"), "slow")

    def test_garbled_slack_fails(self):
        with self.assertRaisesRegex(FlowError, "9.04.80"):
            flow_post.corner_slacks(case("flow_sta_garbled.rpt"), "fast")

    def test_missing_hold_slack_fails(self):
        with self.assertRaisesRegex(FlowError, "no worst min slack"):
            flow_post.corner_slacks(case("flow_sta_no_hold.rpt"), "fast")

    def test_infinite_slack_fails(self):
        with self.assertRaisesRegex(FlowError, "finite"):
            flow_post.corner_slacks(case("flow_sta_infinite.rpt"), "slow")

    def test_loaded_nets_without_parasitics_fail(self):
        with self.assertRaisesRegex(FlowError, "3 loaded drivers without parasitics"):
            flow_post.corner_slacks(case("flow_sta_unannotated.rpt"), "slow")

    def test_partly_annotated_nets_fail(self):
        with self.assertRaisesRegex(FlowError, "2 partially annotated drivers"):
            flow_post.corner_slacks(case("flow_sta_partial.rpt"), "slow")

    def test_report_without_annotation_count_fails(self):
        with self.assertRaisesRegex(FlowError, "no count of loaded drivers"):
            flow_post.corner_slacks(case("flow_sta_no_annotation.rpt"), "slow")


class WorstOverCorners(unittest.TestCase):

    def test_setup_from_slow_hold_from_fast(self):
        self.assertEqual(worst("flow_sta_slow.rpt", "flow_sta_fast.rpt"), (2.512, 0.183))

    def test_setup_from_fast_hold_from_slow(self):
        self.assertEqual(worst("flow_sta_slow_hold_worse.rpt", "flow_sta_fast_setup_worse.rpt"), (1.064, -0.052))

    def test_missing_corner_fails(self):
        with self.assertRaisesRegex(FlowError, "corner fast"):
            quietly(flow_post.worst_slacks, {"slow": case("flow_sta_slow.rpt")})

    def test_missing_corner_report_fails(self):
        with self.assertRaisesRegex(FlowError, "No such file"):
            worst("flow_sta_slow.rpt", "flow_sta_absent.rpt")

    def test_swapped_corner_reports_fail(self):
        with self.assertRaisesRegex(FlowError, "expected slow"):
            worst("flow_sta_fast.rpt", "flow_sta_slow.rpt")


class RouteChecks(unittest.TestCase):

    def test_drc_known_answer(self):
        self.assertEqual(flow_post.drc_violations(case("flow_route_drc.rpt"), case("flow_route.json")), 3)

    def test_clean_drc_report(self):
        self.assertEqual(flow_post.drc_violations(case("flow_route_drc_clean.rpt"), case("flow_route_clean.json")), 0)

    def test_drc_report_against_other_count_fails(self):
        with self.assertRaisesRegex(FlowError, "lists 3 violations"):
            flow_post.drc_violations(case("flow_route_drc.rpt"), case("flow_route_clean.json"))

    def test_garbled_drc_report_fails(self):
        with self.assertRaisesRegex(FlowError, "unparsed line"):
            flow_post.drc_violations(case("flow_route_drc_garbled.rpt"), case("flow_route.json"))

    def test_missing_drc_report_fails(self):
        with self.assertRaisesRegex(FlowError, "No such file"):
            flow_post.drc_violations(case("flow_route_drc_absent.rpt"), case("flow_route.json"))

    def test_metrics_without_count_fail(self):
        with self.assertRaisesRegex(FlowError, "no metric detailedroute__route__drc_errors"):
            flow_post.drc_violations(case("flow_route_drc.rpt"), case("flow_route_no_counts.json"))

    def test_garbled_metrics_fail(self):
        with self.assertRaisesRegex(FlowError, "not JSON"):
            flow_post.drc_violations(case("flow_route_drc.rpt"), case("flow_route_garbled.json"))

    def test_antenna_known_answer(self):
        self.assertEqual(flow_post.antenna_violations(case("flow_antennas.log"), case("flow_route.json")), 5)

    def test_clean_antenna_report(self):
        self.assertEqual(flow_post.antenna_violations(case("flow_antennas_clean.log"), case("flow_route_clean.json")), 0)

    def test_antenna_report_against_other_count_fails(self):
        with self.assertRaisesRegex(FlowError, "lists 2 nets"):
            flow_post.antenna_violations(case("flow_antennas.log"), case("flow_route_clean.json"))

    def test_garbled_antenna_report_fails(self):
        with self.assertRaisesRegex(FlowError, "unparsed line"):
            flow_post.antenna_violations(case("flow_antennas_garbled.log"), case("flow_route.json"))

    def test_antenna_metrics_without_count_fail(self):
        with self.assertRaisesRegex(FlowError, "no metric detailedroute__antenna__violating__nets"):
            flow_post.antenna_violations(case("flow_antennas_clean.log"), case("flow_route_no_counts.json"))


class GateBench(unittest.TestCase):

    def test_known_answer(self):
        self.assertEqual(flow_post.gate_bench_failures(case("flow_gate_run.log")), 2)

    def test_run_without_verdict_fails(self):
        with self.assertRaisesRegex(FlowError, "0 failure lines"):
            flow_post.gate_bench_failures(case("flow_gate_watchdog.log"))

    def test_garbled_verdict_fails(self):
        with self.assertRaisesRegex(FlowError, "unparsed line"):
            flow_post.gate_bench_failures(case("flow_gate_garbled.log"))

    def test_missing_log_fails(self):
        with self.assertRaisesRegex(FlowError, "No such file"):
            flow_post.gate_bench_failures(case("flow_gate_absent.log"))


def power(name, window="normal"):
    return quietly(flow_post.power_report, case(name), window)[0]


class PowerReport(unittest.TestCase):

    def test_known_answer(self):
        total, shares, area = power("flow_power_normal.rpt")
        self.assertAlmostEqual(total, 4.8e-4, delta=1e-9)
        self.assertAlmostEqual(shares["Clock"], 0.6687, places=3)
        self.assertAlmostEqual(shares["Sequential"], 0.2521, places=3)
        self.assertAlmostEqual(area, 114156.8)

    def test_calibration_window(self):
        self.assertAlmostEqual(power("flow_power_calibration.rpt", "calibration")[0], 6.3e-4, delta=1e-9)

    def test_report_of_another_window_fails(self):
        with self.assertRaisesRegex(FlowError, "no report of window normal"):
            power("flow_power_calibration.rpt")

    def test_unannotated_activity_fails(self):
        with self.assertRaisesRegex(FlowError, "1200 of 35453 pins annotated"):
            power("flow_power_unannotated.rpt")

    def test_report_without_annotation_fails(self):
        with self.assertRaisesRegex(FlowError, "no count of annotated"):
            power("flow_power_no_annotation.rpt")

    def test_garbled_total_fails(self):
        with self.assertRaisesRegex(FlowError, "4.80.00e-04"):
            power("flow_power_garbled.rpt")

    def test_missing_total_fails(self):
        with self.assertRaisesRegex(FlowError, "no power of Total"):
            power("flow_power_no_total.rpt")

    def test_negative_power_fails(self):
        with self.assertRaisesRegex(FlowError, "negative power"):
            power("flow_power_negative.rpt")

    def test_missing_area_fails(self):
        with self.assertRaisesRegex(FlowError, "cell area"):
            power("flow_power_no_area.rpt")

    def test_missing_report_fails(self):
        with self.assertRaisesRegex(FlowError, "No such file"):
            power("flow_power_absent.rpt")


class WholeRun(unittest.TestCase):

    def setUp(self):
        # lay the cases out as the flow leaves its work area
        self.work = tempfile.mkdtemp(prefix="flow_post_")
        stage = flow_post.STAGE_DIR
        files = {
            case("flow_sta_slow_hold_worse.rpt"): ("sta", "slow.rpt"),
            case("flow_sta_fast_setup_worse.rpt"): ("sta", "fast.rpt"),
            case("flow_route_drc.rpt"): ("reports", stage, "5_route_drc.rpt"),
            case("flow_antennas.log"): ("reports", stage, "drt_antennas.log"),
            case("flow_route.json"): ("logs", stage, "5_2_route.json"),
            case("flow_gate_run.log"): ("gate", "run.log"),
            case("flow_power_normal.rpt"): ("power", "normal.rpt"),
            case("flow_power_calibration.rpt"): ("power", "calibration.rpt"),
        }
        for source, parts in files.items():
            target = os.path.join(self.work, *parts)
            os.makedirs(os.path.dirname(target), exist_ok=True)
            shutil.copy(source, target)

    def tearDown(self):
        shutil.rmtree(self.work)

    def test_prints_every_figure(self):
        status, out = quietly(flow_post.main, ["flow_post.py", self.work])
        self.assertEqual(status, 0)
        self.assertEqual(out.splitlines(), [
            "setup_slack_ns = 1.0640",
            "hold_slack_ns = -0.0520",
            "drc_violations = 3",
            "antenna_violations = 5",
            "gate_bench_failures = 2",
            "engine_power_per_column_uw = 30.00",
            "engine_calibration_power_per_column_uw = 39.38",
            "engine_area_per_column_um2 = 7134.8",
        ])

    def test_swapped_windows_print_nothing(self):
        normal = os.path.join(self.work, "power", "normal.rpt")
        calibration = os.path.join(self.work, "power", "calibration.rpt")
        os.rename(normal, normal + ".old")
        os.rename(calibration, normal)
        os.rename(normal + ".old", calibration)
        status, out = quietly(flow_post.main, ["flow_post.py", self.work])
        self.assertEqual((status, out), (1, ""))

    def test_missing_gate_run_prints_nothing(self):
        os.remove(os.path.join(self.work, "gate", "run.log"))
        status, out = quietly(flow_post.main, ["flow_post.py", self.work])
        self.assertEqual((status, out), (1, ""))

    def test_missing_corner_prints_nothing(self):
        os.remove(os.path.join(self.work, "sta", "fast.rpt"))
        status, out = quietly(flow_post.main, ["flow_post.py", self.work])
        self.assertEqual((status, out), (1, ""))

    def test_missing_antenna_report_prints_nothing(self):
        os.remove(os.path.join(self.work, "reports", flow_post.STAGE_DIR, "drt_antennas.log"))
        status, out = quietly(flow_post.main, ["flow_post.py", self.work])
        self.assertEqual((status, out), (1, ""))


if __name__ == "__main__":
    unittest.main()
