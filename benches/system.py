#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONTROLLER = ROOT / "build" / "ctrl" / "svf_ctrl_cosim.vvp"
CODE_FIELDS = {"bank": 5, "vtap": 5, "qcode": 6}
FLAG_FIELDS = ("done", "oor")
# Output bits of the d_cosim wrapper, lowest first (benches/lib/svf_ctrl_cosim.sv)
OUTPUT_BITS = ([f"bank{i}" for i in range(5)] + [f"vtap{i}" for i in range(5)] + [f"qcode{i}" for i in range(6)]
               + ["tone0", "tone1"] + [f"lvl{i}" for i in range(4)]
               + ["att_en", "det_en", "samp1", "samp2", "share", "cmp_clk", "done", "oor", "busy"])
Q_AT_CODE_0 = 1.7        # the tone level of code 0 is 200 mV / Q peak differential
POWER_UP_S = 1e-6
START_S = 2e-6          # start pulse of benches/lib/svf_ctrl_cosim.sv
RUN_LIMIT_S = 80e-6
_ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                    r"interrupted due to error|mismatched", re.I | re.M)


def edge_frequencies(f0, q):
    """The -3 dB edges of a target, geometrically symmetric about f0."""
    root = math.sqrt(1 + 1 / (4 * q * q))
    return f0 * (root - 1 / (2 * q)), f0 * (root + 1 / (2 * q))


def error_pct(measured, target):
    """Size of the relative error in percent."""
    if not (measured > 0 and target > 0):
        raise ValueError(f"no error from measured {measured} and target {target}")
    return 100 * abs(measured - target) / target


def read_values(text, names):
    """The 'name = number' lines of an ngspice log for each name. A missing or garbled one raises."""
    values = {}
    for name in names:
        found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", text)
        if not found:
            raise ValueError(f"{name} missing from the log")
        try:
            values[name] = float(found[-1])
        except ValueError:
            raise ValueError(f"{name} = {found[-1]} is not a number") from None
    return values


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
.options method=trap reltol=1e-3
.include {netlist}
.include {ROOT}/cells/dansvf.spice
.include {ROOT}/benches/lib/mixer.sp
vvdd vdd 0 {supply}
vvss vss 0 0
xdut inp inn outp outn ibias b0 b1 b2 b3 b4 t0 t1 t2 t3 t4 q0 q1 q2 q3 q4 q5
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


def tran_deck(header, netlist, f_target, q_target, vdd, raw):
    low, high = edge_frequencies(f_target, q_target)
    level0 = 0.2 / Q_AT_CODE_0
    step = 1 / (10 * high)
    bits = " ".join(f"d{i}" for i in reversed(range(len(OUTPUT_BITS))))
    analog = " ".join(f"a_{name}" for name in OUTPUT_BITS)
    digital = " ".join(f"d{i}" for i in range(len(OUTPUT_BITS)))
    pins = {**{f"bank{i}": f"b{i}" for i in range(5)}, **{f"vtap{i}": f"t{i}" for i in range(5)},
            **{f"qcode{i}": f"q{i}" for i in range(6)},
            **{name: name for name in ("att_en", "det_en", "samp1", "samp2", "share")}, "cmp_clk": "cmp_clk"}
    drives = "\n".join(f"rdrv_{name} a_{name} {pin} 200" for name, pin in pins.items())
    return f"""dansvf whole circuit, tuning itself from power-up
{fixture(header, netlist, f"pwl(0 0 {POWER_UP_S} {{vdd}})")}
iref vdd ibias pwl(0 0 {POWER_UP_S} 100u)

* CONTROLLER
* Its 50 MHz clock, reset and start are made inside the co-simulation (benches/lib/svf_ctrl_cosim.sv).
rcmp cmp_out cmp_load 1k
ccmp cmp_load 0 5f
ain [cmp_load] [dcmp] tobits
.model tobits adc_bridge(in_low={{0.4*vdd}} in_high={{0.6*vdd}})
actrl [dcmp] [{bits}] controller
.model controller d_cosim simulation="ivlng" sim_args=["{CONTROLLER}"]
aout [{digital}] [{analog}] tolevels
.model tolevels dac_bridge(out_low=0 out_high={{vdd}} t_rise=100p t_fall=100p)
{drives}

* SYNTHESIZER
* follows tone and tone_lvl: 1 lower edge, 2 centre, 3 upper edge, 3 dB a level step
btone tone 0 v = (v(a_tone0) > {{vdd/2}} || v(a_tone1) > {{vdd/2}}) *
+ {level0} * pow(10, -0.15 * ((v(a_lvl0) > {{vdd/2}}) + 2 * (v(a_lvl1) > {{vdd/2}}) + 4 * (v(a_lvl2) > {{vdd/2}}) + 8 * (v(a_lvl3) > {{vdd/2}}))) *
+ sin(6.283185307 * time * ((v(a_tone1) > {{vdd/2}}) ? ((v(a_tone0) > {{vdd/2}}) ? {high} : {f_target}) : {low}))

.control
save v(outp) v(outn) {" ".join(f"v(a_{name})" for name in OUTPUT_BITS)} v(xdut.vdet) v(xdut.vstore) v(tone) v(cmp_out)
stop when v(a_done) > {0.9 * vdd}
stop when v(a_oor) > {0.9 * vdd}
tran {step:.4g} {RUN_LIMIT_S} 0 {step:.4g}
write {raw}
let last = length(time) - 1
let t_end = time[last]
print t_end
{chr(10).join(f"let {name} = v(a_{name})[last]" for name in OUTPUT_BITS)}
print {" ".join(OUTPUT_BITS)}
.endc
.end
"""


def ac_deck(header, netlist, codes, f_target, vdd):
    sources = []
    for field, width in CODE_FIELDS.items():
        pin = {"bank": "b", "vtap": "t", "qcode": "q"}[field]
        sources += [f"v{pin}{i} {pin}{i} 0 {{vdd * {(codes[field] >> i) & 1}}}" for i in range(width)]
    sources += [f"v{name} {name} 0 0" for name in ("att_en", "det_en", "samp1", "samp2", "share", "cmp_clk")]
    return f"""dansvf centre and Q by AC at the codes that the loop left
{fixture(header, netlist, "{vdd}")}
vtone tone 0 dc 0 ac 1
iref vdd ibias 100u
{chr(10).join(sources)}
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
alter vdet_en dc = {vdd}
ac lin 3 150e6 450e6
let const.h_direct = mag(v(xdut.attp) - v(xdut.attn))
alter vatt_en dc = {vdd}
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

    vdd = float(os.environ["SIGNOFF_VDD"])
    deck = folder / "system_tran.sp"
    deck.write_text(tran_deck(header, netlist, f_target, q_target, vdd, folder / "system_tran.raw"))
    started = time.monotonic()
    text = run_ngspice(deck, folder / "system_tran.log", "the tuning run")
    run_time = time.monotonic() - started
    levels = read_values(text, OUTPUT_BITS + ["t_end"])
    codes = codes_from_levels(levels, vdd)
    print(f"run_time_s = {run_time:.1f}")
    print(f"tuned_at_us = {1e6 * (levels['t_end'] - START_S):.2f}")
    for name, value in codes.items():
        print(f"final_{name} = {value}")
    if not codes["done"] or codes["oor"]:
        raise RuntimeError(f"the loop ended without done (done {codes['done']}, oor {codes['oor']}) at "
                           f"{1e6 * levels['t_end']:.1f} us")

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
    except (RuntimeError, ValueError, KeyError) as problem:
        print(f"system bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
