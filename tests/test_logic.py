import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import logic  # noqa: E402


class ParseCase(unittest.TestCase):
    def test_pass_and_miss(self):
        text = ("stub load tt.txt\n"
                "case tune pass done 1 oor 0 f0 300.35 MHz (+0.12%) Q 9.95 (-0.5%) 1223 cycles\n"
                "svf_ctrl_tb.sv:68: $finish called at 24720000 (1ps)\n")
        passed, detail = logic.parse_case(text, "tune")
        self.assertTrue(passed)
        self.assertIn("+0.12%", detail)
        passed, detail = logic.parse_case("case hop MISS f0 error over 1.5%\n", "hop")
        self.assertFalse(passed)
        self.assertEqual(detail, "f0 error over 1.5%")

    def test_missing_result_fails(self):
        with self.assertRaises(logic.BenchError):
            logic.parse_case("svf_ctrl_tb.sv:68: $finish called at 100 (1ps)\n", "tune")
        with self.assertRaises(logic.BenchError):
            logic.parse_case("", "tune")

    def test_garbled_result_fails(self):
        with self.assertRaises(logic.BenchError):
            logic.parse_case("case tune maybe\n", "tune")
        with self.assertRaises(logic.BenchError):
            logic.parse_case("case tune pass x\ncase tune pass y\n", "tune")
        with self.assertRaises(logic.BenchError):
            logic.parse_case("case hop pass x\n", "tune")

    def test_simulator_error_fails(self):
        text = "VVP ERROR: %cmp/u operand width mismatch\ncase tune pass x\n"
        with self.assertRaises(logic.BenchError):
            logic.parse_case(text, "tune")
        text = "FATAL: svf_ctrl_tb.sv:180: no +dac_scale\n"
        with self.assertRaises(logic.BenchError):
            logic.parse_case(text, "slow_dac")


class ParseReset(unittest.TestCase):
    def test_known_count(self):
        text = "unknown output: sdo\nunknown output: tone\nreset_checks = 94\nreset_unknowns = 2\n"
        self.assertEqual(logic.parse_reset(text), 2)
        self.assertEqual(logic.parse_reset("reset_unknowns = 0\n"), 0)

    def test_missing_or_garbled_fails(self):
        for text in ("reset_checks = 94\n", "reset_unknowns = none\n",
                     "reset_unknowns = 0\nreset_unknowns = 0\n"):
            with self.assertRaises(logic.BenchError):
                logic.parse_reset(text)


class MissingFiles(unittest.TestCase):
    def test_missing_model_fails(self):
        with tempfile.TemporaryDirectory() as work:
            with self.assertRaises(logic.BenchError):
                logic.compile_benches(Path(work), Path(work) / "no_model.sv")

    def test_missing_tables_fail(self):
        with tempfile.TemporaryDirectory() as work:
            with self.assertRaises(logic.BenchError):
                logic.run_case(Path(work), Path(work), logic.CASES[0])


class SlowDac(unittest.TestCase):
    def test_known_scale(self):
        self.assertAlmostEqual(logic.slow_dac_scale("# table\ndac_tau_ns 10.857\n"), 4.0, places=3)
        self.assertEqual(logic.slow_dac_scale("dac_tau_ns 80\n"), 1.0)

    def test_missing_or_garbled_fails(self):
        for text in ("det_tau_ns 30\n", "dac_tau_ns\n", "dac_tau_ns x\n", "dac_tau_ns -5\n",
                     "dac_tau_ns 5\ndac_tau_ns 6\n"):
            with self.assertRaises(logic.BenchError):
                logic.slow_dac_scale(text)


class CaseList(unittest.TestCase):
    def test_every_corner_and_target(self):
        names = {case[0] for case in logic.CASES}
        for corner in ("tt", "ss_hot", "ss_cold", "ff_cold"):
            self.assertIn(f"tune_{corner}_300M_q10", names)
            self.assertIn(f"tune_{corner}_450M_q5", names)
        self.assertEqual(len(names), len(logic.CASES))


if __name__ == "__main__":
    unittest.main()
