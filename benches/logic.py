#!/usr/bin/env python3
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
TARGETS = [("300M_q10", "300e6", "10"), ("450M_q5", "450e6", "5")]

# The slow DAC case stretches the DAC's time constant to the plan's limit, a one-tap step
# settled to a tenth of a tap in 100 ns (tau = 100 ns / ln 10), or leaves it if already slower.
SLOW_DAC_TAU_NS = 100.0 / math.log(10.0)

# CASES
# name, bench case, corner, plusargs
CASES = [(f"tune_{corner}_{label}", "tune", corner, [f"+f={f}", f"+q={q}"])
         for corner in CORNERS for label, f, q in TARGETS]
CASES += [
    ("f0_offset", "f0_offset", "tt", []),
    ("slow_dac", "slow_dac", "tt", []),
    ("hop_1us", "hop", "tt", ["+hop=50"]),
    ("hop_over_limit", "hop", "tt", ["+hop=201"]),
    ("cmp_stuck_0", "cmp_stuck_0", "tt", []),
    ("cmp_stuck_1", "cmp_stuck_1", "tt", []),
    ("unreachable_600M", "unreachable", "tt", ["+f=600e6", "+q=10"]),
    ("start_mid_run", "start_mid_run", "tt", []),
    ("tm_mid_run", "tm_mid_run", "tt", []),
    ("readback_clk8", "readback_clk8", "tt", ["+phase=19"]),
    ("readback_clk8_phase0", "readback_clk8", "tt", ["+phase=0"]),
    ("frame_17", "frame_17", "tt", []),
    ("tm_drop", "tm_drop", "tt", []),
    ("min_rate", "min_rate", "tt", []),
    ("tm_freq_decision", "tm_freq_decision", "tt", []),
    ("tm_q_decision", "tm_q_decision", "tt", []),
]

CASE_LINE = re.compile(r"^case (\S+) (pass|MISS)(?: (.*))?$")
RESET_LINE = re.compile(r"^reset_unknowns = (\d+)$")
SIM_ERROR = re.compile(r"error|fatal|sorry", re.IGNORECASE)


class BenchError(Exception):
    pass


# OUTPUT PARSING
def parse_case(text, bench_case):
    """Verdict and detail of one case run; raises BenchError on anything else."""
    results = []
    for line in text.splitlines():
        match = CASE_LINE.match(line.strip())
        if match:
            results.append(match)
        elif line.startswith("case"):
            raise BenchError(f"unparsed result line: {line.strip()}")
        elif SIM_ERROR.search(line):
            raise BenchError(f"simulator reported: {line.strip()}")
    if len(results) != 1:
        raise BenchError(f"{len(results)} result lines, expected 1")
    name, verdict, detail = results[0].groups()
    if name != bench_case:
        raise BenchError(f"result for {name}, expected {bench_case}")
    return verdict == "pass", detail or ""


def parse_reset(text):
    """Count of unknown outputs from the reset test; raises BenchError when it is missing."""
    counts = []
    for line in text.splitlines():
        if SIM_ERROR.search(line):
            raise BenchError(f"simulator reported: {line.strip()}")
        match = RESET_LINE.match(line.strip())
        if match:
            counts.append(int(match.group(1)))
        elif line.startswith("reset_unknowns"):
            raise BenchError(f"unparsed result line: {line.strip()}")
    if len(counts) != 1:
        raise BenchError(f"{len(counts)} reset_unknowns lines, expected 1")
    return counts[0]


def table_value(text, name):
    """A single-valued entry of a model table; raises BenchError when missing or garbled."""
    found = [line.split() for line in text.splitlines() if line.split()[:1] == [name]]
    if len(found) != 1 or len(found[0]) != 2:
        raise BenchError(f"{name} is not one value in the table")
    try:
        value = float(found[0][1])
    except ValueError:
        raise BenchError(f"{name} = {found[0][1]} is not a number") from None
    if not value > 0:
        raise BenchError(f"{name} = {value} is not positive")
    return value


def slow_dac_scale(table_text):
    return max(1.0, SLOW_DAC_TAU_NS / table_value(table_text, "dac_tau_ns"))


# SIMULATION
def run(command, cwd):
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}: "
                         f"{(result.stderr or result.stdout).strip()[-400:]}")
    return result.stdout + result.stderr


def compile_benches(work, model):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} not found")
    rtl = ROOT / "rtl" / "svf_ctrl.sv"
    for path in (rtl, model):
        if not path.is_file():
            raise BenchError(f"missing {path}")
    bench = ROOT / "benches" / "logic" / "svf_ctrl_tb.sv"
    reset = ROOT / "benches" / "logic" / "svf_ctrl_reset_tb.sv"
    run(["iverilog", "-g2012", "-s", "svf_ctrl_tb", "-o", "svf_ctrl_tb.vvp",
         str(bench), str(rtl), str(model)], work)
    run(["iverilog", "-g2012", "-s", "svf_ctrl_reset_tb", "-o", "svf_ctrl_reset_tb.vvp",
         str(reset), str(rtl)], work)


def run_case(work, tables, case):
    name, bench_case, corner, plusargs = case
    table = tables / f"{corner}.txt"
    if not table.is_file():
        raise BenchError(f"missing {table}")
    if bench_case == "slow_dac":
        plusargs = plusargs + [f"+dac_scale={slow_dac_scale(table.read_text()):.4f}"]
    began = time.monotonic()
    text = run(["vvp", "-n", "svf_ctrl_tb.vvp", f"+case={bench_case}", f"+tables={table}"]
               + plusargs, work)
    passed, detail = parse_case(text, bench_case)
    return passed, detail, time.monotonic() - began


def main():
    parser = argparse.ArgumentParser(description="Controller bench on the model and reset test")
    parser.add_argument("--model", type=Path, default=ROOT / "model" / "svf_model.sv")
    parser.add_argument("--tables", type=Path, default=ROOT / "model" / "tables")
    parser.add_argument("--cases", nargs="*", help="names of the cases to run (default all)")
    parser.add_argument("-j", "--jobs", type=int, default=1)
    args = parser.parse_args()

    began = time.monotonic()
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    work.mkdir(parents=True, exist_ok=True)
    cases = [case for case in CASES if not args.cases or case[0] in args.cases]
    if args.cases and len(cases) != len(args.cases):
        print("Error: unknown case in " + " ".join(args.cases))
        return 1

    try:
        compile_benches(work, args.model.resolve())
    except BenchError as error:
        print(f"Error: {error}")
        return 1

    def attempt(case):
        try:
            return run_case(work, args.tables.resolve(), case), None
        except BenchError as error:
            return None, str(error)

    with ThreadPoolExecutor(max_workers=max(1, min(args.jobs, 2))) as pool:
        outcomes = list(pool.map(attempt, cases))

    failures = 0
    broken = 0
    for case, (result, error) in zip(cases, outcomes):
        if error is not None:
            broken += 1
            print(f"Error: case {case[0]} did not run: {error}")
            continue
        passed, detail, seconds = result
        failures += not passed
        print(f"case {case[0]}: {'pass' if passed else 'MISS'} ({seconds:.0f} s), {detail}")

    try:
        unknowns = parse_reset(run(["vvp", "-n", "svf_ctrl_reset_tb.vvp"], work))
    except BenchError as error:
        print(f"Error: reset test did not run: {error}")
        return 1
    if broken:
        return 1

    print(f"bench_failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    print(f"run_time_s = {time.monotonic() - began:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
