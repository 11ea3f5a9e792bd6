import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
import tomllib
import unittest
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import system  # noqa: E402

VDD = 1.2
JOBS = 2
RUN_LIMIT_S = 300                # each ngspice run; the four took 74 s two at a time on the schematic (tt)
# Codes near each target at tt on the extracted core: bank 0, vtap 12, qcode 19 is where the system
# bench left 450 MHz, Q 5 (452.1 MHz at Q 4.97, before the gate trims grew, which lowered the top of
# the range by about 3%), and the noise bench's AC search found bank 4, vtap 26, qcode 33 for 300 MHz
# at Q 9.54. Tone levels are those that the controller's level table gives at these Q codes.
CASES = {
    "450 MHz, Q 5": {"f0": 450e6, "q": 5, "codes": {"bank": 0, "vtap": 12, "qcode": 19}, "level": 3},
    "300 MHz, Q 10": {"f0": 300e6, "q": 10, "codes": {"bank": 4, "vtap": 26, "qcode": 33}, "level": 5},
}
F0_TOLERANCE = 0.003             # share of f0 that the step may cost
SETTLE_TIME_CONSTANTS = 12       # of the filter's envelope, Q / (pi f0), before each fit
FIT_CYCLES = 24


def limit_db(f0_share, q):
    """Change of the upper to lower edge ratio that a shift of f0 by f0_share makes at the -3 dB edges."""
    low, high = system.edge_frequencies(1.0, q)
    slope = 2 * q * (high + 1 / high)
    return 10 * math.log10(math.e) * slope * f0_share


def kit_models():
    kit = Path(os.environ.get("KIT_COPY", ROOT / "build" / "pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (kit / "models" / "cornerMOSlv.lib").exists():
        raise RuntimeError(f"no kit copy with ngspice models at {kit}: run make all")
    return kit


def header_lines(kit):
    models = kit / "models"
    libraries = [("cornerMOSlv.lib", "mos_tt"), ("cornerMOShv.lib", "mos_tt"), ("cornerRES.lib", "res_typ"),
                 ("cornerCAP.lib", "cap_typ"), ("cornerHBT.lib", "hbt_typ"), ("cornerDIO.lib", "dio_tt")]
    options = tomllib.loads((ROOT / "signoff" / "dansvf.toml").read_text())["spice"]["options"]
    lines = [f".lib {models / name} {section}" for name, section in libraries]
    lines += [f".include {models / 'sg13g2_bondpad.lib'}", f".option {options}", ".temp 27", f".param vdd={VDD}"]
    return "\n".join(lines) + "\n"


def spice_init(kit):
    """Start-up lines of the kit's own .spiceinit that load the compiled device models."""
    text = (kit / ".spiceinit").read_text()
    lines = [line.replace("$PDK_ROOT/$PDK", str(kit.parent.parent)).replace("'", "")
             for line in text.splitlines() if line.strip().startswith("osdi")]
    if not lines:
        raise RuntimeError(f"no osdi lines in {kit / '.spiceinit'}")
    return "set num_threads=1\n" + "\n".join(lines) + "\n"


def cells_netlist():
    """The cells as the system bench simulates them: drawn cells from their merged extraction."""
    config = tomllib.loads((ROOT / "signoff" / "dansvf.toml").read_text())
    extracted = {cell["name"]: ROOT / cell["extracted"] for cell in config.get("cell", []) if "extracted" in cell}
    for path in extracted.values():
        if not path.exists():
            raise RuntimeError(f"no extracted netlist {path}: run make pex")
    return "".join(extracted.get(cell, ROOT / "cells" / f"{cell}.spice").read_text() + "\n"
                   for cell in config["library"]["cells"])


def edge_deck(case, step, folder):
    """Whole circuit at fixed codes: the lower edge tone, then the upper, through the bench's synthesizer."""
    f0, q = case["f0"], case["q"]
    applied = system.tone_frequencies(f0, q, step)
    settle = SETTLE_TIME_CONSTANTS * q / (math.pi * f0)
    switch = settle + FIT_CYCLES / applied[0]
    stop = switch + settle + FIT_CYCLES / applied[2]
    options, command = system.transient(step, stop)
    levels = {f"lvl{i}": VDD * ((case["level"] >> i) & 1) for i in range(4)}
    bits = "\n".join(f"va_{name} a_{name} 0 {volts:g}" for name, volts in levels.items())
    deck = f"""dansvf edge ratio at fixed codes
{system.fixture(folder / "header.spice", folder / "cells.spice", "{vdd}")}{options}
iref vdd ibias 100u
{system.fixed_code_sources(case["codes"], {"det_en": 1, "att_en": 1}, VDD)}
va_tone0 a_tone0 0 {VDD:g}
va_tone1 a_tone1 0 pwl(0 0 {switch:.6g} 0 {switch + 100e-12:.6g} {VDD:g})
{bits}
{system.synthesizer(applied)}
* The event-driven bridge changes ngspice's step control, so the deck carries it as the bench does.
{system.comparator_bridge()}
.control
save v(outd)
{command}
write {folder / "edges.raw"}
.endc
.end
"""
    windows = ((switch - FIT_CYCLES / applied[0], switch, applied[0]), (stop - FIT_CYCLES / applied[2], stop, applied[2]))
    return deck, windows


def edge_ratio_db(case, step, folder, kit):
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header_lines(kit))
    (folder / "cells.spice").write_text(cells_netlist())
    (folder / ".spiceinit").write_text(spice_init(kit))
    deck, windows = edge_deck(case, step, folder)
    (folder / "edges.sp").write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    done = subprocess.run(["ngspice", "-b", "edges.sp"], cwd=folder, env=environment, capture_output=True, text=True,
                          timeout=RUN_LIMIT_S)
    (folder / "edges.log").write_text(done.stdout + done.stderr)
    system.check_log(done.stdout + done.stderr, f"edge run at {step:.4g} s")
    if done.returncode != 0:
        raise RuntimeError(f"edge run at {step:.4g} s: ngspice exited with {done.returncode}")
    vectors = system.read_raw(folder / "edges.raw")
    lower, upper = (system.tone_amplitude(vectors["time"], vectors["v(outd)"], frequency, start, stop)
                    for start, stop, frequency in windows)
    return 20 * math.log10(upper / lower)


class LimitDb(unittest.TestCase):
    def test_known_limits(self):
        self.assertAlmostEqual(limit_db(0.003, 5), 0.262, places=3)
        self.assertAlmostEqual(limit_db(0.003, 10), 0.522, places=3)


class QuarterStep(unittest.TestCase):
    def test_edge_ratio_against_a_quarter_step(self):
        if shutil.which("ngspice") is None:
            self.fail("ngspice is not installed")
        kit = kit_models()
        started = time.monotonic()
        runs = {}
        with tempfile.TemporaryDirectory(prefix="quarter_step_") as scratch, ThreadPoolExecutor(JOBS) as pool:
            for name, case in CASES.items():
                step = system.tuning_step(case["f0"], case["q"])
                for divider in (1, 4):
                    folder = Path(scratch) / f"{re.sub(r'[^0-9a-zA-Z]+', '_', name)}_{divider}"
                    runs[name, divider] = pool.submit(edge_ratio_db, case, step / divider, folder, kit)
            ratios = {key: future.result() for key, future in runs.items()}
        print(f"\nquarter-step check, tt, whole circuit at fixed codes ({time.monotonic() - started:.0f} s)")
        for name, case in CASES.items():
            difference = ratios[name, 1] - ratios[name, 4]
            limit = limit_db(F0_TOLERANCE, case["q"])
            print(f"  {name}: upper/lower {ratios[name, 1]:+.4f} dB at the bench's step, "
                  f"{ratios[name, 4]:+.4f} dB at a quarter of it, difference {difference:+.4f} dB (limit {limit:.2f})")
            with self.subTest(case=name):
                self.assertLess(abs(difference), limit)


if __name__ == "__main__":
    unittest.main()
