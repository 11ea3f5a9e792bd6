import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import system  # noqa: E402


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


if __name__ == "__main__":
    unittest.main()
