import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import plot_datasheet  # noqa: E402

PAGED = """Index   qs
--------------------------------------------------------------------------------
0\t1.85e+00
1\t2.00e+00

Index   qs
--------------------------------------------------------------------------------
2\t3.50e+01
"""


class PrintedVector(unittest.TestCase):
    def test_pages_joined(self):
        self.assertEqual(list(plot_datasheet.printed_vector(PAGED, "qs")), [1.85, 2.0, 35.0])

    def test_missing_vector_fails(self):
        with self.assertRaises(ValueError):
            plot_datasheet.printed_vector(PAGED, "fs")

    def test_gap_fails(self):
        with self.assertRaises(ValueError):
            plot_datasheet.printed_vector(PAGED.replace("1\t2.00e+00\n", ""), "qs")


class Peaks(unittest.TestCase):
    def test_bank_and_tap_order(self):
        log = "".join(f"m_pk = -6.0e+00 at= {500e6 - 10e6 * n:e}\n" for n in range(64))
        peaks = plot_datasheet.peak_frequencies(log)
        self.assertEqual(peaks.shape, (32, 2))
        self.assertAlmostEqual(peaks[0, 1], 490e6)
        self.assertAlmostEqual(peaks[1, 0], 480e6)

    def test_short_log_fails(self):
        with self.assertRaises(ValueError):
            plot_datasheet.peak_frequencies("m_pk = -6.0 at= 4e8\n")


class Compression(unittest.TestCase):
    def test_untried_amplitudes_dropped(self):
        gains = "".join(f"{n}\t{value}\n" for n, value in enumerate([-3.9, -4.2, -5.1] + [0.0] * 6))
        amps, values = plot_datasheet.compression_curve("Index   gains\n----\n" + gains)
        self.assertEqual(list(values), [-3.9, -4.2, -5.1])
        self.assertAlmostEqual(amps[2], 0.025)


if __name__ == "__main__":
    unittest.main()
