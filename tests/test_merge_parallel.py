import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import merge_parallel  # noqa: E402

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "merge_parallel.py"

NETLIST = """* cell, extracted by Magic
.subckt cell a b g vdd vss
X0 a g b vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.5p ps=3u w=4u l=0.13u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=0.5p pd=3u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X2 a g b vss sg13_lv_nmos ad=1.36p pd=8.68u as=0.5p ps=3u w=4u l=0.13u pre_layout=0
X3 vss vss vss vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u pre_layout=0
X4 a b cap_cmim l=9.12u w=9.12u
X5 a b cap_cmim l=9.12u w=9.12u
X6 vss vss cap_cmim l=9.12u w=9.12u
X7 a vss vss rppd l=25u w=0.5u b=0
Cw0 a b 1.5e-15
.ends cell
"""


def devices(lines):
    return [line for line in lines if line.startswith("X")]


class MergeParallel(unittest.TestCase):
    def test_equal_fingers_merge_by_m_in_either_orientation(self):
        merged = devices(merge_parallel.merge(NETLIST.splitlines()))
        mos = [line for line in merged if "sg13_lv_nmos" in line]
        self.assertEqual(len(mos), 2)
        self.assertIn("a g b vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=0.76p as=0.5p pd=4.38u ps=3u m=2", mos[0])

    def test_unequal_diffusion_stays_apart(self):
        merged = devices(merge_parallel.merge(NETLIST.splitlines()))
        self.assertTrue(any("ad=1.36p" in line and "m=1" in line for line in merged))
        lines = NETLIST.splitlines()
        reordered = lines[:2] + [lines[4], lines[3], lines[2]] + lines[5:]
        merged = devices(merge_parallel.merge(reordered))
        mos = sorted(line.split(" m=")[1] for line in merged if "sg13_lv_nmos" in line)
        self.assertEqual(mos, ["1 pre_layout=0", "2 pre_layout=0"])

    def test_shorted_dummies_dropped_and_units_counted(self):
        merged = devices(merge_parallel.merge(NETLIST.splitlines()))
        self.assertFalse(any(" vss vss vss vss " in line for line in merged))
        mims = [line for line in merged if "cap_cmim" in line]
        self.assertEqual(mims, ["X4 a b cap_cmim w=9.12u l=9.12u m=2"])

    def test_other_lines_kept(self):
        merged = merge_parallel.merge(NETLIST.splitlines())
        self.assertIn("Cw0 a b 1.5e-15", merged)
        self.assertIn("X7 a vss vss rppd l=25u w=0.5u b=0", merged)
        self.assertEqual(merged[-1], ".ends cell")

    def run_script(self, text):
        with tempfile.TemporaryDirectory() as folder:
            source, target = Path(folder, "in.spice"), Path(folder, "out.spice")
            if text is not None:
                source.write_text(text)
            return subprocess.run([sys.executable, str(SCRIPT), str(source), str(target)],
                                  capture_output=True, text=True)

    def test_garbled_input_fails(self):
        for text in (NETLIST.replace("X0 a g b vss", "X0 a g vss"),
                     NETLIST.replace("ad=0.76p", "ad=0.7x6p"),
                     NETLIST.replace(".ends cell\n", "")):
            result = self.run_script(text)
            self.assertNotEqual(result.returncode, 0)
            self.assertIn("Error:", result.stderr)

    def test_missing_input_fails(self):
        result = self.run_script(None)
        self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()
