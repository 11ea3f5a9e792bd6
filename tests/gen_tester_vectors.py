#!/usr/bin/env python3
import argparse
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# REGISTER MAP
CODES, QCODE, DETECTOR, SETTLE, DECIDE, RUN_CODES, RUN_STATUS = range(7)
FREQUENCY, Q = 0, 1

SCLK_HALF_NS = 80          # clk/8
GAP_NS = 1000
DECISION_WAIT_NS = 8000    # warm-up, code settle, three windows and the strobe, with margin
TONE_SETTLE, CODE_SETTLE = 10, 8

# First Q code of each tone level, as in the controller
LEVEL_EDGES = [2, 9, 16, 23, 29, 36, 43, 50, 58]

TARGET_HZ, TARGET_Q = 300e6, 10.0
SCAN_QCODE = 24            # Q code of the frequency decisions near the target
F_OFFSET = (0.03, 0.06)    # f0 this far either side of the target for a frequency decision
Q_BELOW, Q_ABOVE = 0.8, 1.25


def field(value, bits, name):
    if not 0 <= value < (1 << bits):
        raise ValueError(f"{name} {value} does not fit in {bits} bits")
    return value


def codes_word(bank, vtap):
    return field(vtap, 5, "vtap") << 5 | field(bank, 5, "bank")


def qcode_word(qcode, level):
    return field(level, 4, "tone_lvl") << 6 | field(qcode, 6, "qcode")


def detector_word(tone=0, att_en=0, det_en=0):
    return field(det_en, 1, "det_en") << 3 | field(att_en, 1, "att_en") << 2 | field(tone, 2, "tone")


def settle_word(tone_settle, code_settle):
    return field(code_settle, 6, "code settle") << 6 | field(tone_settle, 6, "tone settle")


def status_word(decision, kind, valid=1, busy=0, timeout=0):
    return kind << 4 | timeout << 3 | busy << 2 | valid << 1 | decision


def run_status_word(qcode, done, oor, busy):
    return busy << 8 | oor << 7 | done << 6 | field(qcode, 6, "qcode")


def level_of(qcode):
    return sum(1 for edge in LEVEL_EDGES if qcode >= edge)


def frame(read, address, data):
    """The 16-bit frame as sent, MSB first: read bit, address, data."""
    return field(read, 1, "read") << 15 | field(address, 3, "address") << 12 | field(data, 12, "data")


# VECTORS
class Vectors:
    def __init__(self):
        self.lines = []

    def comment(self, text):
        self.lines.append(f"# {text}")

    def write(self, address, data):
        self.lines.append(f"write {address:x} {data:03x}")

    def read(self, address, expected, mask=0xFFF):
        self.lines.append(f"read {address:x} {expected:03x} {mask:03x}")

    def decide(self, kind, bank, vtap, qcode, decision):
        self.write(CODES, codes_word(bank, vtap))
        self.write(QCODE, qcode_word(qcode, level_of(qcode)))
        self.write(DECIDE, kind)
        self.lines.append(f"wait_ns {DECISION_WAIT_NS}")
        self.read(DECIDE, status_word(decision, kind))


# MODEL PROBE
F0_ROW = re.compile(r"^f0 (\d+) (\d+) (\S+)$")
Q_ROW = re.compile(r"^q (\d+) (\d+) (\d+) (\S+) (\S+)$")


def parse_probe(text):
    """f0 at every bank and tap, and (bank, vtap, qcode, f0, Q) at every Q code, from the probe."""
    f0 = {}
    q_rows = []
    finished = False
    for line in text.splitlines():
        line = line.strip()
        if match := F0_ROW.match(line):
            f0[int(match[1]), int(match[2])] = float(match[3])
        elif match := Q_ROW.match(line):
            q_rows.append((int(match[1]), int(match[2]), int(match[3]), float(match[4]), float(match[5])))
        elif line == "probe_done":
            finished = True
        elif line.startswith(("f0", "q ")) or re.search(r"error|fatal", line, re.I):
            raise ValueError(f"garbled probe line: {line}")
    if not finished:
        raise ValueError("probe did not finish")
    if sorted(f0) != [(bank, tap) for bank in range(32) for tap in range(32)]:
        raise ValueError(f"{len(f0)} f0 rows where 1024 were expected")
    if [row[2] for row in q_rows] != list(range(64)):
        raise ValueError(f"{len(q_rows)} Q rows where 64 were expected")
    if any(not value > 0 for value in list(f0.values()) + [row[4] for row in q_rows]):
        raise ValueError("probe gave a frequency or Q that is not positive")
    return f0, q_rows


def run_probe(model, tables):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"{tool} not found")
    for path in (model, tables / "tt.txt"):
        if not path.is_file():
            raise RuntimeError(f"missing {path}")
    with tempfile.TemporaryDirectory() as work:
        subprocess.run(["iverilog", "-g2012", "-s", "svf_model_probe", "-o", f"{work}/probe.vvp",
                        str(ROOT / "benches" / "logic" / "svf_model_probe.sv"), str(model)], check=True)
        done = subprocess.run(["vvp", "-n", f"{work}/probe.vvp", f"+tables={tables / 'tt.txt'}",
                               f"+f={TARGET_HZ:.6e}", f"+qcode={SCAN_QCODE}"],
                              capture_output=True, text=True)
    if done.returncode != 0:
        raise RuntimeError(f"probe exited with {done.returncode}: {done.stderr.strip()[-400:]}")
    return done.stdout


def choose_codes(f0, q_rows):
    """Codes for decisions whose answer the model makes plain, with the model's f0 and Q there."""
    def offset(code):
        return f0[code] / TARGET_HZ - 1

    low, high = F_OFFSET
    above = [code for code in sorted(f0) if low <= offset(code) <= high]
    below = [code for code in sorted(f0) if -high <= offset(code) <= -low]
    if not above or not below:
        raise ValueError("no codes 3 to 6% either side of the target")
    middle = (low + high) / 2
    above = min(above, key=lambda code: abs(offset(code) - middle))
    below = min(below, key=lambda code: abs(offset(code) + middle))

    bank, vtap = q_rows[0][:2]
    if abs(q_rows[0][3] / TARGET_HZ - 1) > 0.01:
        raise ValueError(f"codes nearest the target are {100 * (q_rows[0][3] / TARGET_HZ - 1):+.2f}% off")
    q_low = [row for row in q_rows if row[4] <= Q_BELOW * TARGET_Q]
    q_high = [row for row in q_rows if row[4] >= Q_ABOVE * TARGET_Q]
    if not q_low or not q_high:
        raise ValueError("no Q codes either side of the target")
    return {"above": (above, f0[above]), "below": (below, f0[below]),
            "q_low": q_low[-1], "q_high": q_high[0], "near": (bank, vtap)}


def build(codes):
    vectors = Vectors()
    vectors.lines += [f"sclk_half_ns {SCLK_HALF_NS}", f"gap_ns {GAP_NS}",
                      f"target {TARGET_HZ:.0f} {TARGET_Q:g}", "tm_en 1"]

    vectors.comment("state after reset")
    vectors.read(RUN_CODES, codes_word(0, 16))
    vectors.read(RUN_STATUS, run_status_word(0, 0, 0, 0))
    vectors.read(DECIDE, 0)
    vectors.read(CODES, codes_word(0, 16))
    vectors.read(SETTLE, settle_word(TONE_SETTLE, CODE_SETTLE))

    vectors.comment("every register bit both ways")
    for address, bits in ((CODES, 0x3FF), (QCODE, 0x3FF), (DETECTOR, 0x00F), (SETTLE, 0xFFF)):
        for pattern in (0x555, 0xAAA):
            vectors.write(address, pattern & bits)
            vectors.read(address, pattern & bits)
    vectors.write(DETECTOR, detector_word())
    vectors.write(SETTLE, settle_word(TONE_SETTLE, CODE_SETTLE))

    # The lowest codes put f0 far above 300 MHz and the highest far below it at every corner,
    # so these answers do not depend on the model's figures.
    vectors.comment("frequency decisions far from the target")
    vectors.decide(FREQUENCY, 0, 0, 16, 1)
    vectors.decide(FREQUENCY, 31, 31, 16, 0)

    # At Q code 0 (Q 1.7 or less) the three tones come out near equal, so the attenuated centre
    # is below the mean of the edges wherever f0 lies.
    vectors.comment("Q decision at the lowest Q code")
    vectors.decide(Q, 16, 16, 0, 0)

    # Near the target the answers come from the model's f0 and Q at tt.
    for side, decision in (("above", 1), ("below", 0)):
        (bank, vtap), frequency = codes[side]
        vectors.comment(f"frequency decision, f0 {frequency / 1e6:.2f} MHz on the model")
        vectors.decide(FREQUENCY, bank, vtap, SCAN_QCODE, decision)
    for side, decision in (("q_low", 0), ("q_high", 1)):
        bank, vtap, qcode, frequency, q = codes[side]
        vectors.comment(f"Q decision, f0 {frequency / 1e6:.2f} MHz and Q {q:.2f} on the model")
        vectors.decide(Q, bank, vtap, qcode, decision)

    vectors.lines.append("tm_en 0")
    return vectors.lines


def main():
    parser = argparse.ArgumentParser(description="Serial test-mode vectors for the controller")
    parser.add_argument("output", type=Path)
    parser.add_argument("--model", type=Path, default=ROOT / "model" / "svf_model.sv")
    parser.add_argument("--tables", type=Path, default=ROOT / "model" / "tables")
    args = parser.parse_args()
    try:
        codes = choose_codes(*parse_probe(run_probe(args.model.resolve(), args.tables.resolve())))
    except (RuntimeError, ValueError, subprocess.CalledProcessError) as error:
        print(f"gen_tester_vectors: {error}", file=sys.stderr)
        return 1
    lines = ["# Generated by tests/gen_tester_vectors.py (make tester); do not edit."] + build(codes)
    args.output.write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
