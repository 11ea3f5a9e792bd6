#!/usr/bin/env python3
import math
import os
import re
import resource
import struct
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONTROLLER = ROOT / "build" / "ctrl" / "svf_ctrl_cosim.vvp"
CODE_FIELDS = {"bank": 5, "vtap": 5, "qcode": 6}
FLAG_FIELDS = ("done", "oor")
# Output ports of the d_cosim wrapper in declaration order, each lowest bit first
# (benches/lib/svf_ctrl_cosim.sv)
OUTPUT_PORTS = (([f"bank{i}" for i in range(5)] + [f"vtap{i}" for i in range(5)] + [f"qcode{i}" for i in range(6)]
                 + ["tone0", "tone1"] + [f"lvl{i}" for i in range(4)]
                 + ["att_en", "det_en", "samp1", "samp2", "share", "cmp_clk", "done", "oor", "busy"]),
                [f"qtap{i}" for i in range(16)])
OUTPUT_BITS = [name for port in OUTPUT_PORTS for name in port]

# CONTROLLER OUTPUTS TO MACRO PINS
# The only place that knows how the controller's bits reach the pins of cells/dansvf.spice. The Q
# pad takes a one-hot tap from qcode's upper four bits and its two lower bits as they are.
MACRO_PINS = {**{f"bank{i}": f"b{i}" for i in range(5)},
              **{f"vtap{i}": f"t{i}" for i in range(5)},
              **{f"qtap{i}": f"qt{i}" for i in range(16)},
              "qcode0": "qs0", "qcode1": "qs1",
              **{name: name for name in ("att_en", "det_en", "samp1", "samp2", "share", "cmp_clk")}}
DETECTOR_PINS = ("att_en", "det_en", "samp1", "samp2", "share", "cmp_clk")
SAVED_BITS = [name for name in OUTPUT_BITS if name.rstrip("012345") in CODE_FIELDS] + ["det_en", "cmp_clk", "done", "oor"]
SAVED_NODES = ["cmp_out", "xdut.xcmp.vdc", "xdut.xcmp.lp", "xdut.xcmp.ln"]

# TRANSIENT SETTINGS
# At a fixed step h the trapezoidal rule is the bilinear transform, so the synthesizer applies each
# tone at atan(pi f h)/(pi h) and the filter answers as it would at f. tests/test_quarter_step.py
# holds the edge ratio against a run at a quarter of the step.
# The step must also stay fixed. ngspice's truncation-error control cut most steps to 0.6 to 0.9 h
# at 10 points a cycle, and the pre-warp then overcorrected. trtol cannot relax it, because ngspice
# sets trtol to 1 whenever XSPICE devices are in the deck. A charge floor of 10 pC takes the small
# device charges out of that control, so the step holds (2% of steps cut short) and the
# quarter-step test bounds what the coarse step costs. At 8 points it read -0.055 dB at 450 MHz,
# Q 5 and +0.006 dB at 300 MHz, Q 10 (whole circuit at fixed codes, tt, schematic).
# The floor also takes the comparator's regeneration out of step control, and at the fixed step it
# read differences of 6 to 8 mV the wrong way. Delayed copies of cmp_clk, each bridged into a dummy load,
# set a breakpoint every 80 ps for 3.04 ns after each rising strobe edge, and ngspice steps finely after
# every breakpoint. A window of 320 ps was too short: at 300 MHz, Q 10 the latch resolved 0.91 ns
# after the strobe, the steps of 157 to 396 ps that followed the window flipped it, and the first
# decision read -6.52 mV as the upper edge larger (tt, extracted core). With the window it resolves
# the right way and 0.01 ns from a run with a breakpoint every 10 ps. The falling edge needs no
# window because the latch only precharges then. A decision that resolves after the window voids
# the run.
POINTS_PER_CYCLE = 8             # of the upper edge tone
TRAN_OPTIONS = "method=trap reltol=1e-3 chgtol=1e-11 abstol=1e-10 vntol=1e-5"
STROBE_BREAKPOINTS = 38
STROBE_BREAKPOINT_S = 80e-12
STROBE_FALL_S = 1e-12
Q_AT_CODE_0 = 1.7                # the tone level of code 0 is 200 mV / Q peak differential
LEVEL_STEP_DB = 3
DRIVE_OHMS = 200
POWER_UP_S = 0.2e-6
START_S = 0.4e-6                 # start pulse of benches/lib/svf_ctrl_cosim.sv
RUN_LIMIT_S = 40e-6
RUSAGE = {"timepoints": "Transient timepoints", "rejected": "Rejected timepoints",
          "iterations": "Transient iterations", "analysis_s": "Transient analysis time"}
_ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                    r"interrupted due to error|mismatched", re.I | re.M)


def edge_frequencies(f0, q):
    """The -3 dB edges of a target, geometrically symmetric about f0."""
    root = math.sqrt(1 + 1 / (4 * q * q))
    return f0 * (root - 1 / (2 * q)), f0 * (root + 1 / (2 * q))


def tuning_step(f_target, q_target):
    """Fixed transient step of the tuning run, from the upper edge tone."""
    return 1 / (POINTS_PER_CYCLE * edge_frequencies(f_target, q_target)[1])


def warped(frequency, step):
    """Frequency to apply so that a trapezoidal transient at a fixed step answers at the one meant."""
    if not (frequency > 0 and step > 0) or frequency * step >= 0.5:
        raise ValueError(f"no pre-warp for {frequency} Hz at a step of {step} s")
    return math.atan(math.pi * frequency * step) / (math.pi * step)


def tone_frequencies(f_target, q_target, step):
    """Applied frequency of the lower edge, centre and upper edge tones."""
    low, high = edge_frequencies(f_target, q_target)
    return tuple(warped(frequency, step) for frequency in (low, f_target, high))


def error_pct(measured, target):
    """Size of the relative error in percent."""
    if not (measured > 0 and target > 0):
        raise ValueError(f"no error from measured {measured} and target {target}")
    return 100 * abs(measured - target) / target


def read_values(text, names):
    """The last 'name = number' line of a log for each name. A missing, garbled or NaN one raises."""
    values = {}
    for name in names:
        found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", text)
        if not found:
            raise ValueError(f"{name} missing from the log")
        try:
            values[name] = float(found[-1])
        except ValueError:
            raise ValueError(f"{name} = {found[-1]} is not a number") from None
        if math.isnan(values[name]):
            raise ValueError(f"{name} is not a number")
    return values


def read_rusage(text):
    """Run statistics of the transient from ngspice's 'rusage all'."""
    values = read_values(text, RUSAGE.values())
    return {key: values[label] for key, label in RUSAGE.items()}


def codes_from_levels(levels, vdd):
    """Integer codes and flags from the bridge outputs' final voltages (bit names as in OUTPUT_BITS)."""
    def bit(name):
        volts = levels[name]
        if 0.2 * vdd < volts < 0.8 * vdd:
            raise ValueError(f"{name} ends at {volts} V, neither 0 nor 1")
        return int(volts > vdd / 2)
    codes = {field: sum(bit(f"{field}{i}") << i for i in range(width)) for field, width in CODE_FIELDS.items()}
    codes.update({flag: bit(flag) for flag in FLAG_FIELDS})
    return codes


def code_bits(codes):
    """Controller output bits, by name, for fixed codes, with the Q pad's tap decoded as rtl/svf_ctrl.sv does."""
    bits = {}
    for field, width in CODE_FIELDS.items():
        if not 0 <= codes[field] < 1 << width:
            raise ValueError(f"{field} {codes[field]} does not fit in {width} bits")
        bits.update({f"{field}{i}": (codes[field] >> i) & 1 for i in range(width)})
    bits.update({f"qtap{i}": int(codes["qcode"] >> 2 == i) for i in range(16)})
    return bits


def fixed_code_sources(codes, detector, vdd):
    """Sources that hold the macro's code and detector pins, for decks without the controller."""
    if unknown := set(detector) - set(DETECTOR_PINS):
        raise ValueError(f"no detector pin {sorted(unknown)}")
    bits = code_bits(codes) | {name: 0 for name in DETECTOR_PINS} | detector
    return "\n".join(f"vpin_{pin} {pin} 0 {vdd * bits[name]:g}" for name, pin in MACRO_PINS.items())


def count_rising(values, threshold):
    """Rising crossings of a threshold, which counts the comparator strobes of a run."""
    if not values:
        raise ValueError("no samples to count edges in")
    return sum(1 for before, after in zip(values, values[1:]) if before <= threshold < after)


def decision_times(times, clock, left, right, vdd, start):
    """Time from each strobe's rising edge after start until the latch nodes are half a supply apart."""
    if not (len(times) == len(clock) == len(left) == len(right)) or len(times) < 2:
        raise ValueError("latch and clock vectors of unequal or no length")
    found, edge = [], None
    for index in range(1, len(times)):
        if times[index] < start:
            continue
        if clock[index - 1] <= vdd / 2 < clock[index]:
            if edge is not None:
                raise ValueError(f"the strobe at {times[edge]} s never resolved")
            edge = index
        if edge is not None and abs(left[index] - right[index]) > vdd / 2:
            found.append(times[index] - times[edge])
            edge = None
    if edge is not None:
        raise ValueError(f"the strobe at {times[edge]} s never resolved")
    if not found:
        raise ValueError("no strobe after start")
    return found


def short_step_pct(times, step):
    """Share of accepted steps that ngspice cut below the fixed step, where the pre-warp overcorrects."""
    if len(times) < 2:
        raise ValueError("no steps in the run")
    steps = [after - before for before, after in zip(times, times[1:])]
    return 100 * sum(1 for length in steps if length < 0.99 * step) / len(steps)


def read_raw(path):
    """Vectors of an ngspice binary raw file with real data, by name."""
    data = Path(path).read_bytes()
    try:
        split = data.index(b"Binary:\n") + len(b"Binary:\n")
    except ValueError:
        raise ValueError(f"{path} is not a binary raw file") from None
    lines = data[:split].decode(errors="replace").splitlines()
    header = {line.split(":", 1)[0]: line.split(":", 1)[1].strip() for line in lines if ":" in line}
    if "real" not in header.get("Flags", ""):
        raise ValueError(f"{path} holds no real data")
    count, points = int(header["No. Variables"]), int(header["No. Points"])
    first = lines.index("Variables:") + 1
    names = [lines[first + index].split()[1] for index in range(count)]
    if len(data) - split < 8 * count * points:
        raise ValueError(f"{path} is shorter than its {points} points")
    values = struct.unpack_from(f"<{count * points}d", data, split)
    return {name: list(values[index::count]) for index, name in enumerate(names)}


def tone_amplitude(times, values, frequency, start, stop):
    """Peak amplitude of one tone by a least-squares fit of a sinusoid and an offset over [start, stop]."""
    window = [(t, v) for t, v in zip(times, values) if start <= t <= stop]
    if len(window) < 8 or window[-1][0] - window[0][0] < 2 / frequency:
        raise ValueError(f"too few samples between {start} and {stop} s for {frequency} Hz")
    sums = [[0.0] * 4 for _ in range(3)]
    for index, (t, v) in enumerate(window):
        before = window[index - 1][0] if index else t
        after = window[index + 1][0] if index + 1 < len(window) else t
        weight = (after - before) / 2
        basis = (math.cos(2 * math.pi * frequency * t), math.sin(2 * math.pi * frequency * t), 1.0)
        for row in range(3):
            for column in range(3):
                sums[row][column] += weight * basis[row] * basis[column]
            sums[row][3] += weight * basis[row] * v
    for pivot in range(3):
        for row in range(pivot + 1, 3):
            ratio = sums[row][pivot] / sums[pivot][pivot]
            sums[row] = [a - ratio * b for a, b in zip(sums[row], sums[pivot])]
    solution = [0.0] * 3
    for row in reversed(range(3)):
        solution[row] = (sums[row][3] - sum(sums[row][k] * solution[k] for k in range(row + 1, 3))) / sums[row][row]
    return math.hypot(solution[0], solution[1])


def check_log(text, what):
    if match := _ERROR.search(text):
        raise RuntimeError(f"{what}: ngspice printed '{match.group(0).strip()}'")


def run_ngspice(deck_path, log_path, what):
    done = subprocess.run(["ngspice", "-b", str(deck_path)], capture_output=True, text=True)
    log_path.write_text(done.stdout + done.stderr)
    check_log(done.stdout + done.stderr, what)
    if done.returncode != 0:
        raise RuntimeError(f"{what}: ngspice exited with {done.returncode}")
    return done.stdout


def fixture(header, netlist, supply):
    return f"""\
.include {header}
.include {netlist}
.include {ROOT}/cells/dansvf.spice
.include {ROOT}/benches/lib/mixer.sp
vvdd vdd 0 {supply}
vvss vss 0 0
xdut inp inn outp outn ibias b0 b1 b2 b3 b4 t0 t1 t2 t3 t4
+ qt0 qt1 qt2 qt3 qt4 qt5 qt6 qt7 qt8 qt9 qt10 qt11 qt12 qt13 qt14 qt15 qs0 qs1
+ att_en det_en samp1 samp2 share cmp_clk cmp_out vdd vss dansvf
xmix outp outn vddmix vss mixer
eout outd 0 outp outn 1
vvddmix vddmix 0 {{vdd}}
vsrccm srccm 0 0.6
esrcp srcp srccm tone 0 0.5
esrcn srcn srccm tone 0 -0.5
rsrcp srcp inp 50
rsrcn srcn inn 50
"""


def synthesizer(applied):
    """Tone source that follows the controller's tone and tone_lvl bits (nodes a_tone*, a_lvl*)."""
    low, centre, high = applied
    high_bit = {name: f"(v(a_{name}) > {{vdd/2}})" for name in ("tone0", "tone1", "lvl0", "lvl1", "lvl2", "lvl3")}
    level = " + ".join(f"{1 << i} * {high_bit[f'lvl{i}']}" for i in range(4))
    return f"""\
* SYNTHESIZER
* tone 1 lower edge, 2 centre, 3 upper edge, {LEVEL_STEP_DB} dB a level step, pre-warped for the step
btone tone 0 v = ({high_bit['tone0']} || {high_bit['tone1']}) *
+ {0.2 / Q_AT_CODE_0:.6g} * pow(10, {-LEVEL_STEP_DB / 20:g} * ({level})) *
+ sin(6.283185307 * time * ({high_bit['tone1']} ? ({high_bit['tone0']} ? {high:.9g} : {centre:.9g}) : {low:.9g}))
"""


def comparator_bridge():
    """The comparator output into the event-driven side, as digital node dcmp."""
    return """\
rcmp cmp_out cmp_load 1k
ccmp cmp_load 0 5f
ain [cmp_load] [dcmp] tobits
.model tobits adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd})"""


def cosim_outputs(ports):
    """Output bit names in d_cosim's vector order, which takes each port in turn from its top bit down."""
    if any(len(port) > 32 for port in ports):
        raise ValueError("an output port of more than 32 bits hangs the Icarus shim")
    return [name for port in ports for name in reversed(port)]


def strobe_breakpoints(count, spacing):
    """Delayed copies of the controller's cmp_clk whose bridges set analog breakpoints after each rising edge."""
    if count < 1 or not spacing > 0:
        raise ValueError(f"no breakpoint chain of {count} at {spacing} s")
    lines = []
    for index in range(1, count + 1):
        lines += [f"astrobe{index} d_cmp_clk d_strobe{index} strobedelay{index}",
                  f"astrobeout{index} [d_strobe{index}] [a_strobe{index}] tolevels",
                  f"rstrobe{index} a_strobe{index} 0 1k",
                  f".model strobedelay{index} d_buffer(rise_delay={index * spacing:g} fall_delay={STROBE_FALL_S:g})"]
    return "\n".join(lines)


def transient(step, stop):
    """Options and command of every tuning-run transient: trapezoidal, at a fixed step."""
    return f".options {TRAN_OPTIONS}", f"tran {step:.6g} {stop:.6g} 0 {step:.6g}"


def tran_deck(header, netlist, f_target, q_target, vdd, raw, stop=RUN_LIMIT_S):
    step = tuning_step(f_target, q_target)
    options, command = transient(step, stop)
    bits = " ".join(f"d_{name}" for name in cosim_outputs(OUTPUT_PORTS))
    analog = " ".join(f"a_{name}" for name in OUTPUT_BITS)
    digital = " ".join(f"d_{name}" for name in OUTPUT_BITS)
    drives = "\n".join(f"rdrv_{name} a_{name} {pin} {DRIVE_OHMS}" for name, pin in MACRO_PINS.items())
    return f"""dansvf whole circuit, tuning itself from power-up
{fixture(header, netlist, f"pwl(0 0 {POWER_UP_S} {{vdd}})")}{options}
iref vdd ibias pwl(0 0 {POWER_UP_S} 100u)

* CONTROLLER
* Its 50 MHz clock, reset and start are made inside the co-simulation (benches/lib/svf_ctrl_cosim.sv).
{comparator_bridge()}
actrl [dcmp] [{bits}] controller
.model controller d_cosim simulation="ivlng" sim_args=["{CONTROLLER}"]
aout [{digital}] [{analog}] tolevels
.model tolevels dac_bridge(out_low=0 out_high={{vdd}} t_rise=100p t_fall=100p)
{drives}
{strobe_breakpoints(STROBE_BREAKPOINTS, STROBE_BREAKPOINT_S)}

{synthesizer(tone_frequencies(f_target, q_target, step))}
.control
save {" ".join(f"v(a_{name})" for name in SAVED_BITS)} v(xdut.vdet) v(xdut.vstore) {" ".join(f"v({node})" for node in SAVED_NODES)}
stop when v(a_done) > {0.9 * vdd}
stop when v(a_oor) > {0.9 * vdd}
{command}
rusage all
write {raw}
let last = length(time) - 1
let t_end = time[last]
print t_end
{chr(10).join(f"let {name} = v(a_{name})[last]" for name in SAVED_BITS)}
print {" ".join(SAVED_BITS)}
.endc
.end
"""


def ac_deck(header, netlist, codes, f_target, vdd):
    return f"""dansvf centre and Q by AC at the codes that the loop left
{fixture(header, netlist, "{vdd}")}
vtone tone 0 dc 0 ac 1
iref vdd ibias 100u
{fixed_code_sources(codes, {}, vdd)}
.control
ac lin 3000 {0.6 * f_target} {1.5 * f_target}
meas ac m_pk max vdb(outd)
let thr = m_pk - 3
meas ac m_fl when vdb(outd)=$&thr rise=1
meas ac m_fh when vdb(outd)=$&thr fall=last
let f0m = sqrt(m_fl*m_fh)
let qm = f0m/(m_fh - m_fl)
print f0m qm

* attenuator step in place, detector on, at 150, 300 and 450 MHz
setplot const
let h_direct = vector(3)
alter vpin_{MACRO_PINS['det_en']} dc = {vdd}
ac lin 3 150e6 450e6
let const.h_direct = mag(v(xdut.attp) - v(xdut.attn))
alter vpin_{MACRO_PINS['att_en']} dc = {vdd}
ac lin 3 150e6 450e6
let h_att = mag(v(xdut.attp) - v(xdut.attn))
let att_db = 20*log10(const.h_direct/h_att)
let att_db_150 = att_db[0]
let att_db_300 = att_db[1]
let att_db_450 = att_db[2]
print att_db_150 att_db_300 att_db_450
.endc
.end
"""


def main():
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    f_target, q_target = float(os.environ["SIGNOFF_F_TARGET"]), float(os.environ["SIGNOFF_Q_TARGET"])
    if not CONTROLLER.exists():
        raise RuntimeError(f"{CONTROLLER} is missing: run make first")

    # TUNING RUN
    vdd = float(os.environ["SIGNOFF_VDD"])
    deck = folder / "system_tran.sp"
    raw = folder / "system_tran.raw"
    deck.write_text(tran_deck(header, netlist, f_target, q_target, vdd, raw))
    started = time.monotonic()
    text = run_ngspice(deck, folder / "system_tran.log", "the tuning run")
    run_time = time.monotonic() - started
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    levels = read_values(text, SAVED_BITS + ["t_end"])
    codes = codes_from_levels(levels, vdd)
    statistics = read_rusage(text)
    vectors = read_raw(raw)
    # Bridge outputs sit at vdd/2 until the controller's first event, so strobes count from start on.
    running = [index for index, moment in enumerate(vectors["time"]) if moment >= START_S]
    decisions = count_rising([vectors["v(a_cmp_clk)"][index] for index in running], vdd / 2)
    print(f"run_time_s = {run_time:.1f}")
    print(f"cpu_time_s = {children.ru_utime + children.ru_stime:.1f}")
    print(f"tuning_time_us = {1e6 * (levels['t_end'] - START_S):.3f}")
    print(f"decisions = {decisions}")
    resolved = decision_times(vectors["time"], vectors["v(a_cmp_clk)"], vectors["v(xdut.xcmp.lp)"],
                              vectors["v(xdut.xcmp.ln)"], vdd, START_S)
    print(f"decision_ns_max = {1e9 * max(resolved):.3f}")
    print(f"step_ps = {1e12 * tuning_step(f_target, q_target):.2f}")
    print(f"short_step_pct = {short_step_pct(vectors['time'], tuning_step(f_target, q_target)):.1f}")
    for name, value in statistics.items():
        print(f"{name} = {value:g}")
    for name, value in codes.items():
        print(f"final_{name} = {value}")
    if max(resolved) > STROBE_BREAKPOINTS * STROBE_BREAKPOINT_S:
        raise RuntimeError(f"a decision resolved {1e9 * max(resolved):.2f} ns after its strobe, after the "
                           f"{1e9 * STROBE_BREAKPOINTS * STROBE_BREAKPOINT_S:.2f} ns of fine steps")
    if not codes["done"] or codes["oor"]:
        raise RuntimeError(f"the loop ended without done (done {codes['done']}, oor {codes['oor']}) at "
                           f"{1e6 * levels['t_end']:.2f} us")

    # CENTRE AND Q AT THE FINAL CODES
    deck = folder / "system_ac.sp"
    deck.write_text(ac_deck(header, netlist, codes, f_target, vdd))
    measured = read_values(run_ngspice(deck, folder / "system_ac.log", "the AC check"),
                           ["f0m", "qm", "att_db_150", "att_db_300", "att_db_450"])
    print(f"f0_mhz = {measured['f0m'] / 1e6:.3f}")
    print(f"q = {measured['qm']:.3f}")
    for frequency in (150, 300, 450):
        print(f"att_db_{frequency} = {measured[f'att_db_{frequency}']:.4f}")
    print(f"f_err_pct = {error_pct(measured['f0m'], f_target):.3f}")
    print(f"q_err_pct = {error_pct(measured['qm'], q_target):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError) as problem:
        print(f"Error: system bench failed: {problem}")
        sys.exit(1)
