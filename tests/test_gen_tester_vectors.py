import sys
import unittest
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import gen_tester_vectors as gen  # noqa: E402


class Words(unittest.TestCase):
    def test_known_words(self):
        self.assertEqual(gen.codes_word(bank=21, vtap=21), 0x2B5)
        self.assertEqual(gen.codes_word(bank=0, vtap=16), 0x200)
        self.assertEqual(gen.qcode_word(qcode=42, level=7), 0x1EA)
        self.assertEqual(gen.settle_word(tone_settle=10, code_settle=8), 0x20A)
        self.assertEqual(gen.status_word(decision=1, kind=gen.Q), 0x013)
        self.assertEqual(gen.status_word(decision=0, kind=gen.FREQUENCY), 0x002)
        self.assertEqual(gen.run_status_word(qcode=33, done=1, oor=0, busy=0), 0x061)

    def test_frame_order(self):
        self.assertEqual(gen.frame(1, gen.DECIDE, 0), 0xC000)
        self.assertEqual(gen.frame(0, gen.CODES, 0x2B5), 0x02B5)
        self.assertEqual(gen.frame(0, gen.SETTLE, 0xFFF), 0x3FFF)

    def test_level_table(self):
        self.assertEqual([gen.level_of(code) for code in (0, 1, 2, 8, 9, 33, 57, 58, 63)],
                         [0, 0, 1, 1, 2, 5, 8, 9, 9])

    def test_out_of_range_fails(self):
        with self.assertRaises(ValueError):
            gen.codes_word(bank=32, vtap=0)
        with self.assertRaises(ValueError):
            gen.qcode_word(qcode=64, level=0)
        with self.assertRaises(ValueError):
            gen.frame(0, 8, 0)


def probe_text(f0_of, q_of, near=(20, 0)):
    lines = [f"f0 {bank} {tap} {f0_of(bank, tap):.6e}" for bank in range(32) for tap in range(32)]
    lines += [f"q {near[0]} {near[1]} {code} {f0_of(*near):.6e} {q_of(code):.5f}" for code in range(64)]
    return "\n".join(lines + ["probe_done", ""])


def linear_f0(bank, tap):
    return 500e6 - 10e6 * bank - 0.5e6 * tap


def exponential_q(code):
    return 1.7 * 1.055 ** code


class Probe(unittest.TestCase):
    def test_known_table(self):
        f0, q_rows = gen.parse_probe(probe_text(linear_f0, exponential_q))
        self.assertEqual(len(f0), 1024)
        self.assertAlmostEqual(f0[20, 0], 300e6)
        codes = gen.choose_codes(f0, q_rows)
        (bank, tap), frequency = codes["above"]
        self.assertAlmostEqual(frequency / 300e6 - 1, 0.045, delta=0.002)
        (bank, tap), frequency = codes["below"]
        self.assertAlmostEqual(frequency / 300e6 - 1, -0.045, delta=0.002)
        self.assertLessEqual(codes["q_low"][4], 8.0)
        self.assertGreater(exponential_q(codes["q_low"][2] + 1), 8.0)
        self.assertGreaterEqual(codes["q_high"][4], 12.5)
        self.assertLess(exponential_q(codes["q_high"][2] - 1), 12.5)

    def test_codes_far_from_target_fail(self):
        f0, q_rows = gen.parse_probe(probe_text(lambda bank, tap: 700e6 - bank, exponential_q))
        with self.assertRaises(ValueError):
            gen.choose_codes(f0, q_rows)

    def test_missing_or_garbled_probe_fails(self):
        text = probe_text(linear_f0, exponential_q)
        with self.assertRaises(ValueError):
            gen.parse_probe(text.replace("probe_done", ""))
        with self.assertRaises(ValueError):
            gen.parse_probe(text.replace("f0 3 7 ", "f0 3 7 x"))
        with self.assertRaises(ValueError):
            gen.parse_probe("\n".join(text.splitlines()[1:]))
        with self.assertRaises(ValueError):
            gen.parse_probe("FATAL: no +tables\n" + text)
        with self.assertRaises(ValueError):
            gen.parse_probe("")


class Build(unittest.TestCase):
    def test_vectors_from_codes(self):
        codes = gen.choose_codes(*gen.parse_probe(probe_text(linear_f0, exponential_q)))
        lines = gen.build(codes)
        self.assertEqual(lines[:4], ["sclk_half_ns 80", "gap_ns 1000", "target 300000000 10", "tm_en 1"])
        self.assertEqual(lines[-1], "tm_en 0")
        self.assertEqual(sum(line.startswith("write 4 ") for line in lines), 7)
        self.assertIn("read 4 013 fff", lines)
        self.assertIn("read 4 003 fff", lines)


if __name__ == "__main__":
    unittest.main()
