import math
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402


def synthetic_tables(g_s=2 * math.pi * 300e6 * 1e-12, c_a=1e-12, c_b=1e-12, g_a=0.0, g_b=0.0):
    """A table whose filter is known: fixed C and G on each node, nothing from bank, varactor or pad."""
    count = len(model.FREQUENCIES)
    tables = {"freq_hz": list(model.FREQUENCIES), "g_s": [g_s] * count, "g_lag_rad": [0.0] * count,
              "gin_s": [g_s / 2] * count, "fixed_c_a_f": [c_a] * count, "fixed_g_a_s": [g_a] * count,
              "fixed_c_b_f": [c_b] * count, "fixed_g_b_s": [g_b] * count, "out_gain": [0.2] * count,
              "att_ratio": [0.717] * count}
    for name, rows in (("bank", len(model.BANK_CODES)), ("var", model.TAPS), ("pad", model.Q_CODES)):
        for code in range(rows):
            tables[f"{name}_c_f.{code}"] = [0.0] * count
            tables[f"{name}_g_s.{code}"] = [0.0] * count
    for code in range(model.TAPS):
        tables[f"vtune_v.{code}"] = [1.2 - 0.03 * code]
    tables.update({"det_quiescent_v": [0.75], "det_gain_v_per_v2": [450.0], "det_max_v": [1.1],
                   "det_tau_ns": [15.0], "store_tau_ns": [2.0], "pedestal1_v": [0.0], "pedestal2_v": [0.0],
                   "droop_v_per_ns": [0.0], "cmp_offset_v": [0.0], "dac_tau_ns": [8.0]})
    return tables


class ModelAtFixedCodes(unittest.TestCase):
    """svf_model in Icarus on synthetic tables with a known centre and Q."""

    @classmethod
    def setUpClass(cls):
        cls.folder = Path(tempfile.mkdtemp(prefix="test_model_"))
        cls.binary = model.compile_model(cls.folder)

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder)

    def centre(self, tables):
        table = self.folder / "table.txt"
        table.write_text(model.table_text(tables, "test", "synthetic"))
        codes = self.folder / "codes.txt"
        codes.write_text("0 0 0\n")
        text = model.run_model(self.binary, [f"+table={table}", f"+codes={codes}"], "model")
        values = model.read_values(text, ["model_f0_hz_0", "model_q_0", "model_peak_hz_0"])
        self.peak = values["model_peak_hz_0"]
        return values["model_f0_hz_0"], values["model_q_0"]

    def test_centre_and_q(self):
        g = 2 * math.pi * 300e6 * 1e-12
        f0, q = self.centre(synthetic_tables(g_a=g / 10))
        self.assertAlmostEqual(f0 / 300e6, 1.0, delta=1e-4)
        self.assertAlmostEqual(q, 10.0, delta=0.01)
        # a pure bandpass: the geometric centre of its -3 dB points is f0
        self.assertAlmostEqual(self.peak / 300e6, 1.0, delta=1e-4)

    def test_unequal_nodes(self):
        # f0 = g / (2 pi sqrt(CA CB)) and 1/Q = (GA/CA + GB/CB)/w0
        g = 2 * math.pi * 300e6 * 1e-12
        f0, q = self.centre(synthetic_tables(c_a=2e-12, c_b=0.5e-12, g_a=g / 10))
        self.assertAlmostEqual(f0 / 300e6, 1.0, delta=1e-4)
        self.assertAlmostEqual(q, 20.0, delta=0.02)
        f0, _ = self.centre(synthetic_tables(c_a=2e-12, c_b=2e-12, g_a=g / 10))
        self.assertAlmostEqual(f0 / 150e6, 1.0, delta=1e-4)

    def test_loop_and_stuck_comparator(self):
        # 25 fF a bank code, 1 fF a tap, and a pad whose Q rises 5% a code from 1.7
        g = 2 * math.pi * 300e6 * 1e-12
        tables = synthetic_tables(c_a=0.8e-12, c_b=0.8e-12)
        count = len(model.FREQUENCIES)
        for code in range(len(model.BANK_CODES)):
            tables[f"bank_c_f.{code}"] = [25e-15 * code] * count
        for code in range(model.TAPS):
            tables[f"var_c_f.{code}"] = [1e-15 * code] * count
        for code in range(model.Q_CODES):
            tables[f"pad_g_s.{code}"] = [g / (1.7 * 1.05 ** code)] * count
        table = self.folder / "loop.txt"
        table.write_text(model.table_text(tables, "test", "synthetic"))
        arguments = [f"+table={table}", "+f=300e6", "+q=10", "+hop=1"]
        text = model.run_model(self.binary, arguments, "loop")
        errors = model.read_values(text, ["f_err_pct", "q_err_pct"])
        self.assertLess(abs(errors["f_err_pct"]), 1.5)
        self.assertLess(abs(errors["q_err_pct"]), 10)
        self.assertEqual(model.read_values(text, ["out_of_range"])["out_of_range"], 0)
        # A comparator stuck either way ends the loop out of range, with figures at its last codes.
        for level in (0, 1):
            text = model.run_model(self.binary, arguments + [f"+cmp_stuck={level}"], "loop")
            values = model.read_values(text, ["out_of_range", "f_err_pct", "q_err_pct"])
            self.assertEqual(values["out_of_range"], 1)
            self.assertGreater(max(abs(values["f_err_pct"]), abs(values["q_err_pct"])), 10)

    def test_error_line_fails(self):
        # the testbench's line for a loop that ended neither done nor out of range
        source = self.folder / "hung.v"
        source.write_text('module hung; initial begin $display("final_bank = 0");\n'
                          '$display("Error: the loop ended neither done nor out of range after 50000 cycles");'
                          ' $finish; end endmodule\n')
        binary = self.folder / "hung.vvp"
        subprocess.run(["iverilog", "-o", str(binary), str(source)], check=True)
        with self.assertRaises(RuntimeError):
            model.run_model(binary, [], "loop")

    def test_missing_entry_fails(self):
        tables = synthetic_tables()
        del tables["det_gain_v_per_v2"]
        with self.assertRaises(RuntimeError):
            self.centre(tables)

    def test_garbled_entry_fails(self):
        table = self.folder / "garbled.txt"
        table.write_text(model.table_text(synthetic_tables(), "test", "synthetic").replace("g_s ", "g_s x ", 1))
        codes = self.folder / "codes.txt"
        codes.write_text("0 0 0\n")
        with self.assertRaises(RuntimeError):
            model.run_model(self.binary, [f"+table={table}", f"+codes={codes}"], "model")


class LoopTransconductance(unittest.TestCase):
    """The table's g and lag are those of g + y12, the integrator's reverse admittance included."""

    def tables(self, feedback_f):
        count = len(model.FREQUENCIES)
        flat = lambda value: [[value] * count]  # noqa: E731
        core = {"int_g": flat(1.7e-3 + 0j), "int_in": flat(0j), "int_out": flat(0j), "gin_g": flat(1e-3 + 0j),
                "int_rev": [[-2j * math.pi * f * feedback_f for f in model.FREQUENCIES]],
                "gin_out": flat(0j), "out_in": flat(0j), "out_gain": flat(0.13 + 0j), "att": [[1 + 0j] * count, [0.7 + 0j] * count],
                "bank": flat(0j), "var": flat(0j), "pad": flat(0j), "dac_z": flat(1e3 - 1e3j),
                "vtune": [1.2 - 0.03 * code for code in range(model.TAPS)]}
        detector = {"det_quiescent_v": 0.75, "det_gain_v_per_v2": 400.0, "det_max_v": 1.1, "det_tau_ns": 15.0}
        store = {"store_tau_ns": 2.0, "pedestal1_mv": 0.0, "pedestal2_mv": 0.0, "droop_rate_mv_per_us": 0.0}
        return model.build_tables(core, detector, store, 0.0)

    def test_feedback_capacitance_adds_lag(self):
        # 10 fF from input to output: lag atan(w Cf / g) = 0.01109 rad at 300 MHz
        at = model.FREQUENCIES.index(300e6)
        tables = self.tables(10e-15)
        self.assertAlmostEqual(tables["g_lag_rad"][at], math.atan(2 * math.pi * 300e6 * 10e-15 / 1.7e-3), delta=1e-5)
        self.assertAlmostEqual(tables["g_s"][at] / 1.7e-3, 1.0, delta=1e-3)
        self.assertEqual(self.tables(0.0)["g_lag_rad"][at], 0.0)


class Parsing(unittest.TestCase):
    def test_rows(self):
        text = "pad 0 1 2\nnoise\npad 1 3 4e-3\n"
        self.assertEqual(model.read_rows(text, "pad", 2), {0: [1.0, 2.0], 1: [3.0, 4e-3]})

    def test_short_row_fails(self):
        with self.assertRaises(ValueError):
            model.read_rows("pad 0 1\n", "pad", 2)

    def test_garbled_row_fails(self):
        with self.assertRaises(ValueError):
            model.read_rows("pad 0 1 nan\n", "pad", 2)
        with self.assertRaises(ValueError):
            model.read_rows("pad 0 1 x\n", "pad", 2)

    def test_values(self):
        self.assertEqual(model.read_values("a = 1\na = 2.5\n", ["a"]), {"a": 2.5})
        with self.assertRaises(ValueError):
            model.read_values("b = 1\n", ["a"])
        with self.assertRaises(ValueError):
            model.read_values("a = nan\n", ["a"])

    def test_core_rows_missing(self):
        with self.assertRaises(ValueError):
            model.parse_core("int_g 0 1 2\n")

    def test_q_pins(self):
        self.assertEqual(model.q_pins(0)[:16], [1] + [0] * 15)
        pins = model.q_pins(27)
        self.assertEqual(pins[:16].index(1), 6)
        self.assertEqual(pins[16:], [1, 1])
        with self.assertRaises(ValueError):
            model.q_pins(64)


class Figures(unittest.TestCase):
    def test_capacitance(self):
        admittances = [complex(1e-6, 2 * math.pi * frequency * 1e-12) for frequency in model.FREQUENCIES]
        for value in model.capacitance_row(admittances):
            self.assertAlmostEqual(value / 1e-12, 1.0, places=9)
        self.assertEqual(model.conductance_row(admittances), [1e-6] * len(model.FREQUENCIES))

    def test_dac_time_constant(self):
        w = 2 * math.pi * model.FREQUENCIES[0]
        impedance = 4e3 / (1 + 1j * w * 4e3 * 2e-12)
        self.assertAlmostEqual(model.dac_tau_ns([impedance]), 8.0, places=6)
        with self.assertRaises(ValueError):
            model.dac_tau_ns([impedance.conjugate()])
        with self.assertRaises(ValueError):
            model.dac_tau_ns([-impedance])

    def test_detector_known_answer(self):
        # vdet = 0.7 + 400 a^2, clipped at 1.1 V; two equal poles reach 0.1% at 9.23 tau
        amplitudes = [0.01, 0.02, 0.08]
        levels = [0.7 + 400 * a * a for a in amplitudes[:2]] + [1.1]
        fit = model.fit_detector(0.7, levels, amplitudes, 92.3)
        self.assertAlmostEqual(fit["det_gain_v_per_v2"], 400.0, places=6)
        self.assertAlmostEqual(fit["det_max_v"], 1.1)
        self.assertAlmostEqual(fit["det_tau_ns"], 10.0, places=6)
        self.assertAlmostEqual(fit["det_law_error_pct"], 0.0, places=6)

    def test_detector_levels_in_the_benchs_order(self):
        # The bench steps to its largest fitted level first (for the settling) and fits K
        # through a smaller one after it, every fitted level at or under 14 mV.
        amplitudes = [1e-3 * level for level in model.DETECTOR_LEVELS_MV]
        self.assertGreater(amplitudes[0], amplitudes[1])
        self.assertLessEqual(max(amplitudes[:-1]), 0.014)
        levels = [0.7 + 900 * a * a for a in amplitudes[:-1]] + [1.15]
        fit = model.fit_detector(0.7, levels, amplitudes, 92.3)
        self.assertAlmostEqual(fit["det_gain_v_per_v2"], 900.0, places=6)
        with self.assertRaises(ValueError):
            model.fit_detector(0.7, levels, list(reversed(amplitudes)), 92.3)

    def test_detector_falling_or_unclipped_fails(self):
        with self.assertRaises(ValueError):
            model.fit_detector(0.7, [0.69, 0.8, 1.1], [0.01, 0.02, 0.08], 100)
        with self.assertRaises(ValueError):
            model.fit_detector(0.7, [0.74, 0.86, 3.3], [0.01, 0.02, 0.08], 100)
        with self.assertRaises(ValueError):
            model.fit_detector(0.7, [0.74, 0.86], [0.01, 0.02], 100)
        with self.assertRaises(ValueError):
            model.fit_detector(0.7, [0.74, 0.86, 1.1], [0.01, 0.02, 0.08], 0)

    def test_peak_error_worst_in_both_orders(self):
        self.assertAlmostEqual(model.peak_error_pct([101e6, 196e6], [100e6, 200e6]), -2.0)
        self.assertAlmostEqual(model.peak_error_pct([196e6, 101e6], [200e6, 100e6]), -2.0)
        self.assertAlmostEqual(model.peak_error_pct([103e6, 199e6], [100e6, 200e6]), 3.0)

    def test_peak_error_needs_peaks(self):
        with self.assertRaises(ValueError):
            model.peak_error_pct([100e6], [0.0])
        with self.assertRaises(ValueError):
            model.peak_error_pct([100e6, 200e6], [100e6])

    def test_worst(self):
        self.assertEqual(model.worst([0.5, -1.2, 1.0]), -1.2)
        self.assertEqual(model.worst([1.0, -1.2, 0.5]), -1.2)
        with self.assertRaises(ValueError):
            model.worst([])


if __name__ == "__main__":
    unittest.main()
