import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

TESTS = Path(__file__).resolve().parent
sys.path.insert(0, str(TESTS.parent / "benches"))
import flow  # noqa: E402

FIXTURES = TESTS / "fixtures" / "flow"
CASES = TESTS / "cases" / "flow"


def text(folder, name):
    return (folder / name).read_text()


class WorstSlack(unittest.TestCase):
    def test_routed_controller(self):
        report = text(FIXTURES, "6_finish_corners.rpt")
        self.assertEqual(flow.worst_slack(flow.section(report, flow.SETUP_SECTION), "slow"), 6.961)
        self.assertEqual(flow.worst_slack(flow.section(report, flow.HOLD_SECTION), "fast"), 0.123)

    def test_worst_path_last_and_first(self):
        report = text(CASES, "corners_two_paths.rpt")
        self.assertEqual(flow.worst_slack(flow.section(report, flow.SETUP_SECTION), "slow"), -0.25)
        self.assertEqual(flow.worst_slack(flow.section(report, flow.HOLD_SECTION), "fast"), -0.04)

    def test_path_at_other_corner_fails(self):
        report = text(FIXTURES, "6_finish_corners.rpt").replace("Corner: slow", "Corner: fast", 1)
        with self.assertRaises(flow.ReportError):
            flow.worst_slack(flow.section(report, flow.SETUP_SECTION), "slow")

    def test_garbled_slack_fails(self):
        report = text(FIXTURES, "6_finish_corners.rpt")
        for bad in ("6.9x1   slack (MET)", "6.961   slack (VIOLATED)", "slack (MET)"):
            with self.subTest(bad=bad):
                garbled = report.replace("6.961   slack (MET)", bad)
                with self.assertRaises(flow.ReportError):
                    flow.worst_slack(flow.section(garbled, flow.SETUP_SECTION), "slow")

    def test_missing_section_fails(self):
        report = text(FIXTURES, "6_finish_corners.rpt")
        cut = report[:report.index(flow.HOLD_SECTION)]
        with self.assertRaises(flow.ReportError):
            flow.section(cut, flow.HOLD_SECTION)
        with self.assertRaises(flow.ReportError):
            flow.section("", flow.SETUP_SECTION)

    def test_section_without_paths_fails(self):
        report = "\n=====\n" + flow.SETUP_SECTION + "\n-----\nNo paths found.\n"
        with self.assertRaises(flow.ReportError):
            flow.worst_slack(flow.section(report, flow.SETUP_SECTION), "slow")


class RouteViolations(unittest.TestCase):
    def test_clean_route(self):
        log = text(FIXTURES, "5_2_route.log")
        self.assertEqual(flow.route_violations(log, text(FIXTURES, "5_route_drc.rpt")), 0)

    def test_last_pass_counts(self):
        log = text(CASES, "route_two_passes.log")
        self.assertEqual(flow.route_violations(log, text(FIXTURES, "5_route_drc_excerpt.rpt")), 3)

    def test_report_and_log_disagree(self):
        with self.assertRaises(flow.ReportError):
            flow.route_violations(text(FIXTURES, "5_2_route.log"), text(FIXTURES, "5_route_drc_excerpt.rpt"))
        with self.assertRaises(flow.ReportError):
            flow.route_violations(text(CASES, "route_two_passes.log"), text(FIXTURES, "5_route_drc.rpt"))

    def test_log_without_count_fails(self):
        with self.assertRaises(flow.ReportError):
            flow.route_violations("[INFO DRT-0194] Start detail routing.\n", "")


class Bench(unittest.TestCase):
    def setUp(self):
        self.work = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.work)
        reports = self.work / "reports" / flow.STAGE_DIR
        logs = self.work / "logs" / flow.STAGE_DIR
        reports.mkdir(parents=True)
        logs.mkdir(parents=True)
        for name in ("6_finish_corners.rpt", "5_route_drc.rpt"):
            shutil.copy(FIXTURES / name, reports / name)
        shutil.copy(FIXTURES / "5_2_route.log", logs / "5_2_route.log")
        (logs / "6_report.json").write_text('{"finish__design__instance__count__stdcell": 1242, '
                                            '"finish__design__instance__area__stdcell": 15727.2}')

    def bench(self, *options):
        return subprocess.run([sys.executable, str(TESTS.parent / "benches" / "flow.py"), str(self.work),
                               *(options or ["--reports-only"])], capture_output=True, text=True)

    def test_prints_figures(self):
        result = self.bench()
        self.assertEqual(result.returncode, 0, result.stdout)
        self.assertIn("setup_slack_ns = 6.961\n", result.stdout)
        self.assertIn("hold_slack_ns = 0.123\n", result.stdout)
        self.assertIn("route_violations = 0\n", result.stdout)

    def test_missing_report_fails(self):
        for path in (self.work / "reports" / flow.STAGE_DIR / "5_route_drc.rpt",
                     self.work / "reports" / flow.STAGE_DIR / "6_finish_corners.rpt",
                     self.work / "logs" / flow.STAGE_DIR / "6_report.json"):
            with self.subTest(path=path.name):
                saved = path.read_bytes()
                path.unlink()
                result = self.bench()
                path.write_bytes(saved)
                self.assertNotEqual(result.returncode, 0)
                self.assertTrue(result.stdout.startswith("Error:"), result.stdout)
                self.assertNotIn(" = ", result.stdout)

    def test_missing_rtl_fails(self):
        result = self.bench("--rtl", str(self.work / "none.sv"))
        self.assertNotEqual(result.returncode, 0)
        self.assertTrue(result.stdout.startswith("Error:"), result.stdout)
        self.assertNotIn(" = ", result.stdout)


if __name__ == "__main__":
    unittest.main()
