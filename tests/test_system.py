import math
import struct
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import system  # noqa: E402
import re  # noqa: E402


class EdgeFrequencies(unittest.TestCase):
    def test_known_edges(self):
        low, high = system.edge_frequencies(300e6, 10)
        self.assertAlmostEqual(low / 1e6, 285.374, places=2)
        self.assertAlmostEqual(high / 1e6, 315.374, places=2)

    def test_geometric_symmetry(self):
        low, high = system.edge_frequencies(450e6, 5)
        self.assertAlmostEqual(low * high, 450e6 ** 2, delta=1e3 * 450e6)
        self.assertAlmostEqual((high - low) / 1e6, 90.0, places=6)


class ErrorPercent(unittest.TestCase):
    def test_known_error(self):
        self.assertAlmostEqual(system.error_pct(304.5e6, 300e6), 1.5)
        self.assertAlmostEqual(system.error_pct(295.5e6, 300e6), 1.5)
        self.assertAlmostEqual(system.error_pct(9.0, 10.0), 10.0)

    def test_no_measurement_fails(self):
        with self.assertRaises(ValueError):
            system.error_pct(0.0, 300e6)


class ReadValues(unittest.TestCase):
    def test_reads_last_value(self):
        text = "f0m = 1.0e8\nnoise\nf0m = 3.0e8\nqm = 9.5\n"
        self.assertEqual(system.read_values(text, ["f0m", "qm"]), {"f0m": 3.0e8, "qm": 9.5})

    def test_missing_value_fails(self):
        with self.assertRaises(ValueError):
            system.read_values("f0m = 3e8\n", ["f0m", "qm"])

    def test_garbled_value_fails(self):
        with self.assertRaises(ValueError):
            system.read_values("qm = nine\n", ["qm"])


class Codes(unittest.TestCase):
    def levels(self, bank, vtap, qcode, done=1, oor=0, vdd=1.2):
        bits = {f"bank{i}": (bank >> i) & 1 for i in range(5)} | {f"vtap{i}": (vtap >> i) & 1 for i in range(5)}
        bits |= {f"qcode{i}": (qcode >> i) & 1 for i in range(6)} | {"done": done, "oor": oor}
        return {name: vdd * value for name, value in bits.items()}

    def test_bit_order(self):
        codes = system.codes_from_levels(self.levels(bank=6, vtap=17, qcode=40), 1.2)
        self.assertEqual((codes["bank"], codes["vtap"], codes["qcode"]), (6, 17, 40))
        codes = system.codes_from_levels(self.levels(bank=17, vtap=6, qcode=5, done=0, oor=1), 1.2)
        self.assertEqual((codes["bank"], codes["vtap"], codes["qcode"], codes["done"], codes["oor"]), (17, 6, 5, 0, 1))

    def test_level_between_rails_fails(self):
        levels = self.levels(bank=1, vtap=0, qcode=0)
        levels["bank3"] = 0.6
        with self.assertRaises(ValueError):
            system.codes_from_levels(levels, 1.2)

    def test_missing_bit_fails(self):
        levels = self.levels(bank=1, vtap=0, qcode=0)
        del levels["qcode5"]
        with self.assertRaises(KeyError):
            system.codes_from_levels(levels, 1.2)


class Step(unittest.TestCase):
    def test_points_per_cycle_of_the_upper_edge(self):
        step = system.tuning_step(450e6, 5)
        high = system.edge_frequencies(450e6, 5)[1]
        self.assertAlmostEqual(step * high * system.POINTS_PER_CYCLE, 1.0, places=9)
        self.assertGreater(system.tuning_step(300e6, 10), step)

    def test_trapezoidal_and_fixed(self):
        options, command = system.transient(2e-10, 1e-6)
        self.assertIn("method=trap", options)
        self.assertEqual(command.split(), ["tran", "2e-10", "1e-06", "0", "2e-10"])


class Warp(unittest.TestCase):
    def test_known_warp(self):
        self.assertAlmostEqual(system.warped(1e9, 1e-10) / 1e6, 968.92, places=2)

    def test_bilinear_round_trip(self):
        step = system.tuning_step(300e6, 10)
        for frequency in (285e6, 300e6, 315e6):
            applied = system.warped(frequency, step)
            self.assertLess(applied, frequency)
            self.assertAlmostEqual(math.tan(math.pi * applied * step) / (math.pi * step), frequency, delta=1)

    def test_tones_in_order(self):
        step = system.tuning_step(450e6, 5)
        low, centre, high = system.tone_frequencies(450e6, 5, step)
        edges = system.edge_frequencies(450e6, 5)
        self.assertAlmostEqual(low, system.warped(edges[0], step))
        self.assertAlmostEqual(centre, system.warped(450e6, step))
        self.assertAlmostEqual(high, system.warped(edges[1], step))

    def test_step_too_coarse_fails(self):
        with self.assertRaises(ValueError):
            system.warped(300e6, 1 / 500e6)
        with self.assertRaises(ValueError):
            system.warped(-300e6, 1e-10)


class Synthesizer(unittest.TestCase):
    def test_tone_selection(self):
        text = system.synthesizer((1.0e8, 2.0e8, 3.0e8))
        selection = re.search(r"\? \((.*)\) \? (\S+) : (\S+)\) : (\S+)\)\)", text)
        self.assertIn("v(a_tone0)", selection.group(1))
        self.assertEqual([float(value) for value in selection.group(2, 3, 4)], [3.0e8, 2.0e8, 1.0e8])
        self.assertIn(f"{0.2 / system.Q_AT_CODE_0:.6g} * pow(10, -0.15", text)


class Rusage(unittest.TestCase):
    TEXT = ("Transient iterations = 69543\nTransient timepoints = 21780\nAccepted timepoints = 19633\n"
            "Rejected timepoints = 2147\nTransient analysis time = 279.921\n")

    def test_known_figures(self):
        self.assertEqual(system.read_rusage(self.TEXT),
                         {"timepoints": 21780, "rejected": 2147, "iterations": 69543, "analysis_s": 279.921})

    def test_missing_figure_fails(self):
        with self.assertRaises(ValueError):
            system.read_rusage(self.TEXT.replace("Rejected", "Refused"))


class FixedCodes(unittest.TestCase):
    def test_bits(self):
        bits = system.code_bits({"bank": 6, "vtap": 17, "qcode": 40})
        self.assertEqual([bits[f"bank{i}"] for i in range(5)], [0, 1, 1, 0, 0])
        self.assertEqual([bits[f"vtap{i}"] for i in range(5)], [1, 0, 0, 0, 1])
        self.assertEqual([bits[f"qcode{i}"] for i in range(6)], [0, 0, 0, 1, 0, 1])
        self.assertEqual([i for i in range(16) if bits[f"qtap{i}"]], [10])

    def test_pad_decode(self):
        low = system.code_bits({"bank": 0, "vtap": 0, "qcode": 3})
        high = system.code_bits({"bank": 0, "vtap": 0, "qcode": 61})
        self.assertEqual([i for i in range(16) if low[f"qtap{i}"]], [0])
        self.assertEqual((low["qcode0"], low["qcode1"]), (1, 1))
        self.assertEqual([i for i in range(16) if high[f"qtap{i}"]], [15])
        self.assertEqual((high["qcode0"], high["qcode1"]), (1, 0))

    def test_code_too_large_fails(self):
        with self.assertRaises(ValueError):
            system.code_bits({"bank": 32, "vtap": 0, "qcode": 0})
        with self.assertRaises(KeyError):
            system.code_bits({"bank": 1, "vtap": 0})

    def test_sources_on_macro_pins(self):
        lines = system.fixed_code_sources({"bank": 1, "vtap": 16, "qcode": 32}, {"det_en": 1}, 1.2).splitlines()
        self.assertIn("vpin_b0 b0 0 1.2", lines)
        self.assertIn("vpin_b1 b1 0 0", lines)
        self.assertIn("vpin_t4 t4 0 1.2", lines)
        self.assertIn("vpin_qt8 qt8 0 1.2", lines)
        self.assertIn("vpin_qt0 qt0 0 0", lines)
        self.assertIn("vpin_qs0 qs0 0 0", lines)
        self.assertIn("vpin_det_en det_en 0 1.2", lines)
        self.assertIn("vpin_att_en att_en 0 0", lines)
        self.assertEqual(len(lines), len(system.MACRO_PINS))

    def test_unknown_pin_fails(self):
        with self.assertRaises(ValueError):
            system.fixed_code_sources({"bank": 1, "vtap": 16, "qcode": 3}, {"det_enable": 1}, 1.2)


class Edges(unittest.TestCase):
    def test_known_count(self):
        strobe = [0, 0, 1.2, 1.2, 0, 0.3, 0.7, 1.2, 0, 1.2]
        self.assertEqual(system.count_rising(strobe, 0.6), 3)
        self.assertEqual(system.count_rising([1.2, 0, 0], 0.6), 0)

    def test_no_samples_fail(self):
        with self.assertRaises(ValueError):
            system.count_rising([], 0.6)


class DecisionTimes(unittest.TestCase):
    # Two strobes at 10 and 30 ns: the first resolves 0.5 ns after its edge, the second 2 ns after
    # it and the other way round.
    times = [1e-9 * step / 10 for step in range(500)]
    clock = [1.2 * (10 <= t * 1e9 < 20 or 30 <= t * 1e9 < 40) for t in times]
    left = [0.0 if 10.5 <= t * 1e9 < 20 else 1.2 for t in times]
    right = [0.0 if 32 <= t * 1e9 < 40 else 1.2 for t in times]

    def test_known_times(self):
        found = system.decision_times(self.times, self.clock, self.left, self.right, 1.2, 0)
        self.assertEqual(len(found), 2)
        self.assertAlmostEqual(found[0] * 1e9, 0.5, places=6)
        self.assertAlmostEqual(found[1] * 1e9, 2.0, places=6)
        swapped = system.decision_times(self.times, self.clock, self.right, self.left, 1.2, 0)
        self.assertEqual([round(t * 1e12) for t in swapped], [500, 2000])

    def test_strobes_before_start_skipped(self):
        found = system.decision_times(self.times, self.clock, self.left, self.right, 1.2, 25e-9)
        self.assertEqual([round(t * 1e12) for t in found], [2000])

    def test_unresolved_strobe_fails(self):
        with self.assertRaises(ValueError):
            system.decision_times(self.times, self.clock, self.left, self.left, 1.2, 0)

    def test_unequal_vectors_fail(self):
        with self.assertRaises(ValueError):
            system.decision_times(self.times, self.clock[:-1], self.left, self.right, 1.2, 0)


class ShortSteps(unittest.TestCase):
    def test_known_share(self):
        times = [0.0, 1.0, 2.0, 2.5, 3.0, 4.0]
        self.assertAlmostEqual(system.short_step_pct(times, 1.0), 40.0)
        self.assertAlmostEqual(system.short_step_pct([0.0, 1.0, 2.0], 1.0), 0.0)

    def test_no_steps_fail(self):
        with self.assertRaises(ValueError):
            system.short_step_pct([0.0], 1.0)


class ComparatorBridge(unittest.TestCase):
    def test_bridge_feeds_the_controller(self):
        lines = system.comparator_bridge().splitlines()
        self.assertIn("ain [cmp_load] [dcmp] tobits", lines)
        self.assertTrue(any(line.startswith("rcmp cmp_out cmp_load") for line in lines))
        self.assertIn("[dcmp]", system.tran_deck("h", "n", 450e6, 5, 1.2, "r")
                      .split("actrl", 1)[1].splitlines()[0])


def write_raw(path, names, rows, points=None):
    header = (f"Title: test\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: {len(names)}\n"
              f"No. Points: {len(rows) if points is None else points}\nVariables:\n"
              + "".join(f"\t{index}\t{name}\tvoltage\n" for index, name in enumerate(names)) + "Binary:\n")
    path.write_bytes(header.encode() + b"".join(struct.pack(f"<{len(row)}d", *row) for row in rows))


class Raw(unittest.TestCase):
    def test_known_vectors(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "run.raw"
            write_raw(path, ["time", "v(a_cmp_clk)"], [(0.0, 0.0), (1e-9, 1.2), (2e-9, 0.1)])
            vectors = system.read_raw(path)
        self.assertEqual(vectors["time"], [0.0, 1e-9, 2e-9])
        self.assertEqual(vectors["v(a_cmp_clk)"], [0.0, 1.2, 0.1])

    def test_short_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "run.raw"
            write_raw(path, ["time", "v(outd)"], [(0.0, 0.0), (1e-9, 1.2)], points=3)
            with self.assertRaises(ValueError):
                system.read_raw(path)
            path.write_text("Title: test\nNo. Variables: 2\n")
            with self.assertRaises(ValueError):
                system.read_raw(path)


class ToneAmplitude(unittest.TestCase):
    def test_known_amplitude(self):
        times = [index * 1.1e-10 + (2e-11 if index % 3 == 0 else 0) for index in range(3000)]
        values = [0.25 * math.sin(2 * math.pi * 4e8 * t + 0.4) + 0.1 + 0.02 * math.cos(2 * math.pi * 8e8 * t)
                  for t in times]
        self.assertAlmostEqual(system.tone_amplitude(times, values, 4e8, 50e-9, 250e-9), 0.25, places=4)
        self.assertLess(system.tone_amplitude(times, values, 6e8, 50e-9, 250e-9), 0.005)

    def test_window_without_samples_fails(self):
        times = [index * 1e-10 for index in range(100)]
        with self.assertRaises(ValueError):
            system.tone_amplitude(times, [0.0] * 100, 4e8, 20e-9, 21e-9)


class CosimOutputs(unittest.TestCase):
    def test_ports_in_turn_from_the_top_bit(self):
        order = system.cosim_outputs((["a0", "a1"], ["b0", "b1", "b2"]))
        self.assertEqual(order, ["a1", "a0", "b2", "b1", "b0"])

    def test_wide_port_fails(self):
        with self.assertRaises(ValueError):
            system.cosim_outputs(([f"x{i}" for i in range(33)],))

    def test_ports_match_the_wrapper(self):
        text = (Path(system.ROOT) / "benches" / "lib" / "svf_ctrl_cosim.sv").read_text()
        widths = [int(top) + 1 for top in re.findall(r"output\s+logic\s+\[(\d+):0\]", text)]
        self.assertEqual(widths, [len(port) for port in system.OUTPUT_PORTS])
        self.assertEqual(len(set(system.OUTPUT_BITS)), sum(widths))


class StrobeBreakpoints(unittest.TestCase):
    def test_copies_of_cmp_clk(self):
        text = system.strobe_breakpoints(3, 40e-12)
        self.assertIn("astrobe1 d_cmp_clk d_strobe1 strobedelay1", text)
        self.assertIn("astrobe3 d_cmp_clk d_strobe3 strobedelay3", text)
        self.assertEqual(len(re.findall(r"(?m)^rstrobe\d+ a_strobe\d+ 0 ", text)), 3)
        self.assertIn("strobedelay1 d_buffer(rise_delay=4e-11 fall_delay=1e-12)", text)
        self.assertIn("strobedelay3 d_buffer(rise_delay=1.2e-10 fall_delay=1e-12)", text)
        self.assertNotIn("d_strobe4", text)

    def test_empty_chain_fails(self):
        with self.assertRaises(ValueError):
            system.strobe_breakpoints(0, 40e-12)
        with self.assertRaises(ValueError):
            system.strobe_breakpoints(4, 0)


if __name__ == "__main__":
    unittest.main()
