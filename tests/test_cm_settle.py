import re
import subprocess
import tempfile
import unittest
from pathlib import Path

CONTROL = Path(__file__).resolve().parent.parent / "benches" / "lib" / "cm_settle.ctl"


def deck(node_a, node_b, simulated_s=2e-6, t_end=2e-6, vdd=1.2):
    """Ideal sources in place of the filter nodes: each side is (mean, amplitude) of a 10 MHz sine."""
    sources = []
    for name, (mean, amplitude) in {**node_a, **node_b}.items():
        sources.append(f"v{name} {name} ref sin({mean} {amplitude} 10e6)")
    return "\n".join([
        "cm_settle known answers",
        ".subckt nodes ref",
        *sources,
        ".ends",
        "xdut 0 nodes",
        f"vvdd vdd 0 {vdd}",
        ".control",
        f"let t_end = {t_end}",
        f"tran 1n {simulated_s}",
        f".include {CONTROL}",
        ".endc",
        ".end",
        ""])


def run(text):
    """Figures that the deck prints, and whether ngspice reported an error."""
    with tempfile.TemporaryDirectory() as work:
        path = Path(work) / "run.sp"
        path.write_text(text)
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=work, capture_output=True, text=True, timeout=60)
    output = result.stdout + result.stderr
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+_mv) = (\S+)", output)}
    return figures, bool(re.search(r"(?m)^Error", output))


class KnownAnswer(unittest.TestCase):
    # node A: 20 mV peak to peak of common mode at vdd/2; node B: 4 mV at 50 mV above vdd/2,
    # carrying 200 mV of differential swing that the common mode must not see
    QUIET = {"ap": (0.6, 0.01), "an": (0.6, 0.01)}
    HIGH = {"bp": (0.75, 0.102), "bn": (0.55, -0.098)}

    def test_known_figures(self):
        figures, error = run(deck(self.QUIET, self.HIGH))
        self.assertFalse(error)
        self.assertAlmostEqual(figures["swing_a_mv"], 20.0, delta=0.1)
        self.assertAlmostEqual(figures["swing_b_mv"], 4.0, delta=0.1)
        self.assertAlmostEqual(figures["offset_b_mv"], 50.0, delta=0.1)
        self.assertAlmostEqual(figures["cm_swing_mv"], 20.0, delta=0.1)
        self.assertAlmostEqual(figures["cm_offset_mv"], 50.0, delta=0.1)

    def test_worst_in_both_orders(self):
        swapped_a = {"ap": self.HIGH["bp"], "an": self.HIGH["bn"]}
        swapped_b = {"bp": self.QUIET["ap"], "bn": self.QUIET["an"]}
        figures, error = run(deck(swapped_a, swapped_b))
        self.assertFalse(error)
        self.assertAlmostEqual(figures["cm_swing_mv"], 20.0, delta=0.1)
        self.assertAlmostEqual(figures["cm_offset_mv"], 50.0, delta=0.1)

    def test_offset_below_mid_supply(self):
        low = {"bp": (0.55, 0.002), "bn": (0.55, 0.002)}
        figures, error = run(deck(self.QUIET, low))
        self.assertFalse(error)
        self.assertAlmostEqual(figures["offset_b_mv"], -50.0, delta=0.1)
        self.assertAlmostEqual(figures["cm_offset_mv"], 50.0, delta=0.1)

    def test_short_run_fails(self):
        figures, error = run(deck(self.QUIET, self.HIGH, simulated_s=1e-6))
        self.assertTrue(error)
        self.assertNotIn("cm_swing_mv", figures)

    def test_missing_node_fails(self):
        figures, error = run(deck(self.QUIET, {"bp": (0.6, 0.01)}))
        self.assertTrue(error)
        self.assertNotIn("cm_swing_mv", figures)


if __name__ == "__main__":
    unittest.main()
