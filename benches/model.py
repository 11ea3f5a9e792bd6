#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

from system import read_values

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "svf_model.sv"
CONTROLLER = ROOT / "rtl" / "svf_ctrl.sv"
TESTBENCH = ROOT / "model" / "svf_tune_tb.sv"
TARGETS = ((300e6, 10.0), (450e6, 5.0))

# CHARACTERISATION GRID
# Every admittance is read at these frequencies and the model interpolates between them, so
# that the integrators' excess phase and the switches' series resistance follow f0.
FREQUENCIES = (60e6, 180e6, 300e6, 420e6, 540e6, 660e6)
BANK_CODES = tuple(range(32))
TAPS = 32
Q_CODES = 64

# FIXED CODE SETS OF THE PEAK CHECK
# (bank, vtap) at Q code 24, as range.sp holds it. Banks 1, 2 and 5 near the top of the range
# tell a swap of bank bits 0 and 1 on one node from a clean assembly.
PEAK_CODES = ((0, 0), (1, 0), (2, 0), (5, 8), (12, 16), (31, 31))
PEAK_Q_CODE = 24
PEAK_WINDOW = (0.6, 1.6)         # AC sweep about the model's centre
PEAK_POINTS = 40

# DETECTOR LEVELS
# Amplitudes, peak differential at det_att's input, of the squarer's transient: a step from
# rest to the first level gives the settling, the last one the clipping, and K is fitted
# through the others. The loop decides between about 7 and 14 mV (the attenuated centre and
# the edges near the target), and the squarer compresses above that: at 25 mV its gain is 4%
# (ff_cold) to 40% (ss_hot) under its gain at 5 mV (det_sq block bench, schematic), so a fit
# through 25 mV understated the decision signal.
# The tone is 150 MHz, so that the transient can take 250 ps steps. The gain K read there came
# within 5% of a 300 MHz tone at the first level (this deck, ss_cold, nominal, schematic).
DETECTOR_LEVELS_MV = (14.0, 7.0, 80.0)
DETECTOR_SEGMENTS_S = (250e-9, 160e-9, 160e-9)
DETECTOR_START_S = 20e-9
DETECTOR_STEP_S = 250e-12
DETECTOR_TONE_HZ = 150e6

_ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                    r"interrupted due to error|singular matrix|no such vector", re.I | re.M)


# SPICE HELPERS

def bits(code, width):
    return [(code >> index) & 1 for index in range(width)]


def q_pins(qcode):
    """Levels (0 or 1) of the pad's decoded pins qt0..qt15, qs0, qs1 for one Q code."""
    if not 0 <= qcode < Q_CODES:
        raise ValueError(f"Q code {qcode} out of range")
    return [int(qcode >> 2 == tap) for tap in range(16)] + bits(qcode, 2)


def check_log(text, what):
    if match := _ERROR.search(text):
        raise RuntimeError(f"{what}: ngspice printed '{match.group(0).strip()}'")


def run_ngspice(deck_path, what):
    done = subprocess.run(["ngspice", "-b", str(deck_path)], capture_output=True, text=True)
    text = done.stdout + done.stderr
    deck_path.with_suffix(".log").write_text(text)
    check_log(text, what)
    if done.returncode != 0:
        raise RuntimeError(f"{what}: ngspice exited with {done.returncode}")
    return text


def read_rows(text, tag, width):
    """Lines 'tag index v1 v2 ...' of a log, by index, each with exactly width numbers."""
    rows = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != tag:
            continue
        try:
            numbers = [float(field) for field in fields[1:]]
        except ValueError:
            raise ValueError(f"garbled {tag} row: {line.strip()}") from None
        if len(numbers) != width + 1 or any(math.isnan(number) for number in numbers):
            raise ValueError(f"{tag} row with {len(numbers) - 1} values where {width} were expected: {line.strip()}")
        rows[int(numbers[0])] = numbers[1:]
    return rows


def echo_row(tag, index, names):
    """Control lines that echo one row of scalars."""
    return f'echo "{tag} {index} ' + " ".join(f"$&{name}" for name in names) + '"'


# CORE DECKS
# Each block sits on its own, every port at a node held at vdd/2, where the CMFB holds the core's
# nodes (the fixed deck's free-running integrator reports the level). Admittances are the mean
# of the current into p and out of n per differential volt, and transconductances the same of
# the output currents, so that f0 = g / (2 pi C) holds with per-side g and C as the architecture
# writes them. Three decks keep each operating point small.

COMMON = """\
vvdd vdd 0 {vdd}
iref vdd ibias 100u
xbias ibias vcm nbias vmid vcn vcp vpg vdd vdd 0 svf_bias
vnode node 0 {node}
"""

FIXED_BLOCKS = """\
* NODE COMMON MODE
* A free-running integrator on 2 pF sets it, as both integrators do in the core.
xfree node node fp fn fcm fcm vcm vmid vcn vcp vdd 0 svf_int
cfp fp 0 2p
cfn fn 0 2p

* INTEGRATOR, TRANSCONDUCTANCE AND INPUT ADMITTANCE
vgip gip node dc 0 ac 0.5
vgin gin node dc 0 ac -0.5
xgm gip gin gop gon gcm gcm vcm vmid vcn vcp vdd 0 svf_int
vgop gop node 0
vgon gon node 0

* INTEGRATOR, OUTPUT ADMITTANCE
vyip yip node 0
vyin yin node 0
xyo yip yin yop yon ycm ycm vcm vmid vcn vcp vdd 0 svf_int
vyop yop node dc 0 ac 0.5
vyon yon node dc 0 ac -0.5

* INPUT STAGE THROUGH 100 OHM DIFFERENTIAL
vsrccm srccm 0 0.6
vsp sp srccm dc 0 ac 0.5
vsn sn srccm dc 0 ac -0.5
rsp sp sip 50
rsn sn sin 50
xgi sip sin giop gion vcm vcn vcp vdd 0 svf_gin
vgiop giop node 0
vgion gion node 0
rqp srccm qip 50
rqn srccm qin 50
xgo qip qin goop goon vcm vcn vcp vdd 0 svf_gin
vgoop goop node dc 0 ac 0.5
vgoon goon node dc 0 ac -0.5

* OUTPUT STAGE WITH THE MIXER AND THE DETECTOR ON ITS OUTPUT
vop op node dc 0 ac 0.5
von on node dc 0 ac -0.5
xout op on outp outn nbias vdd 0 svf_out
xmix outp outn vdd 0 mixer
vatt att_en 0 0
xatt outp outn attp attn att_en vdd 0 det_att
xsq attp attn vdet vdet nbias vdd vdd 0 det_sq
cwout outp outn 10f
cwatt attp attn 5f
cwsq vdet 0 10f
"""

PAD = """\
* Q PAD ACROSS ITS NODE, WITH ITS WIRE LOAD
vpp pp node dc 0 ac 0.5
vpn pn node dc 0 ac -0.5
xpad pp pn pp pn """ + " ".join(f"q{index}" for index in range(18)) + """ vpg vcn vcp vdd 0 svf_qpad
cwqpad pp pn 5f
""" + "\n".join(f"vq{index} q{index} 0 0" for index in range(18)) + "\n"

TUNING = """\
* BANK
vbp bp node dc 0 ac 0.5
vbn bn node dc 0 ac -0.5
xbank bp bn b0 b1 b2 b3 b4 vdd 0 svf_bank
""" + "\n".join(f"vb{index} b{index} 0 0" for index in range(5)) + """

* VARACTORS ON THE DAC, BOTH NODES' WELLS ON VTUNE
vvp vp node dc 0 ac 0.5
vvn vn node dc 0 ac -0.5
xvar vp vn vtune 0 svf_var
xvarb node node vtune 0 svf_var
xdac t0 t1 t2 t3 t4 vtune vdd 0 svf_vdac
cwvar vtune 0 20f
cwvdac vtune 0 10f
""" + "\n".join(f"vt{index} t{index} 0 0" for index in range(5)) + """

* DAC OUTPUT IMPEDANCE INTO THE WELLS
* Driven in a pass of its own after the sweep, with the varactor's drive off, because on a
* mismatch sample the unequal halves couple each drive into the other's measurement.
idac 0 vtune dc 0 ac 0
"""

QUANTITIES = {
    "pad": "(-i(vpp) + i(vpn))/2",
    "bank": "(-i(vbp) + i(vbn))/2",
    "var": "(-i(vvp) + i(vvn))/2",
    "int_g": "(i(vgop) - i(vgon))/2",
    "int_in": "(-i(vgip) + i(vgin))/2",
    "int_out": "(-i(vyop) + i(vyon))/2",
    "int_rev": "(-i(vyip) + i(vyin))/2",
    "gin_g": "(i(vgiop) - i(vgion))/2",
    "gin_out": "(-i(vgoop) + i(vgoon))/2",
    "out_in": "(-i(vop) + i(von))/2",
    "out_gain": "v(outp) - v(outn)",
    "att": "(v(attp) - v(attn))/(v(outp) - v(outn))",
    "dac_z": "v(vtune)",
}


def code_lines(source, code, width, vdd):
    """Control lines that set sources {source}0.. to the bits of the vector expression code."""
    lines = []
    for pin in range(width):
        lines.append(f"  let level = {vdd}*(floor(({code})/2^{pin}) - 2*floor(({code})/2^{pin + 1}))")
        lines.append(f"  alter {source}{pin} dc = $&level")
    return lines


def sweep_deck(header, netlist, vdd, node, title, circuit, count, codes, measured, after=None):
    """A deck that sets codes k = 0..count-1 in turn and echoes each quantity's admittance rows,
    then drives idac alone for the quantities in after, at the last code."""
    frequency_count = len(FREQUENCIES)
    lines = [f"dansvf model characterisation: {title}", f".include {header}", f".include {netlist}",
             f".include {ROOT}/benches/lib/mixer.sp", COMMON.format(vdd=vdd, node=node), circuit,
             ".control", "setplot const", "let k = 0", "let level = 0", "let vt = 0", "let vcm_node = 0", f"while k < {count}"]
    lines += codes
    lines += ["  op", "  let const.vt = v(vtune)" if "vtune" in circuit else "  let const.vt = 0",
              "  let const.vcm_node = (v(fp) + v(fn))/2" if "xfree" in circuit else "  let const.vcm_node = 0",
              "  destroy", "  setplot const"]
    if "vtune" in circuit:
        lines.append('  echo "vtune $&k $&vt"')
    if "xfree" in circuit:
        lines.append('  echo "vcm_node $&k $&vcm_node"')
    lines.append(f"  ac lin {frequency_count} {FREQUENCIES[0]} {FREQUENCIES[-1]}")
    for name, rows in measured.items():
        names = []
        lines.append(f"  let y = {QUANTITIES[name]}")
        for index in range(frequency_count):
            lines += [f"  let re{index} = real(y[{index}])", f"  let im{index} = imag(y[{index}])"]
            names += [f"re{index}", f"im{index}"]
        lines += [f"  if k < {rows}", "  " + echo_row(name, "$&k", names), "  end"]
    lines += ["  destroy", "  setplot const", "  let k = k + 1", "end"]
    if after:
        lines += ["alter @vvp[acmag] = 0", "alter @vvn[acmag] = 0", "alter @idac[acmag] = 1", "let k = 0", "op",
                  "destroy", f"ac lin {frequency_count} {FREQUENCIES[0]} {FREQUENCIES[-1]}"]
        for name in after:
            names = []
            lines.append(f"let y = {QUANTITIES[name]}")
            for index in range(frequency_count):
                lines += [f"let re{index} = real(y[{index}])", f"let im{index} = imag(y[{index}])"]
                names += [f"re{index}", f"im{index}"]
            lines.append(echo_row(name, "0", names))
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def core_decks(header, netlist, vdd):
    """The three characterisation decks of the core, by name, with every node held at vdd/2."""
    node = vdd / 2
    pad_lines = []
    for pin in range(16):
        pad_lines += [f"  let level = {vdd}*(floor(k/4) = {pin})", f"  alter vq{pin} dc = $&level"]
    pad_lines += [f"  let level = {vdd}*(k - 2*floor(k/2))", "  alter vq16 dc = $&level",
                  f"  let level = {vdd}*(floor(k/2) - 2*floor(k/4))", "  alter vq17 dc = $&level"]
    return {
        "fixed": sweep_deck(header, netlist, vdd, node, "integrator, input and output stages", FIXED_BLOCKS, 2,
                            [f"  let level = {vdd}*(k = 1)", "  alter vatt dc = $&level"],
                            {"int_g": 1, "int_in": 1, "int_out": 1, "int_rev": 1, "gin_g": 1, "gin_out": 1,
                             "out_in": 1, "out_gain": 1, "att": 2}),
        "pad": sweep_deck(header, netlist, vdd, node, "Q pad at every code", PAD, Q_CODES, pad_lines, {"pad": Q_CODES}),
        "tuning": sweep_deck(header, netlist, vdd, node, "bank, varactor and DAC", TUNING, TAPS,
                             code_lines("vt", "k", 5, vdd) + code_lines("vb", "k", 5, vdd),
                             {"bank": len(BANK_CODES), "var": TAPS}, after={"dac_z": 1}),
    }


def parse_core(text):
    """Complex admittances by block and code from the core deck's log, one value per frequency."""
    width = 2 * len(FREQUENCIES)
    expected = {"pad": Q_CODES, "bank": len(BANK_CODES), "var": TAPS, "int_g": 1, "int_in": 1, "int_out": 1, "int_rev": 1,
                "gin_g": 1, "gin_out": 1, "out_in": 1, "out_gain": 1, "att": 2, "dac_z": 1}
    table = {}
    for tag, count in expected.items():
        rows = read_rows(text, tag, width)
        if sorted(rows) != list(range(count)):
            raise ValueError(f"{tag}: rows {sorted(rows)} where 0 to {count - 1} were expected")
        table[tag] = [[complex(row[2 * index], row[2 * index + 1]) for index in range(len(FREQUENCIES))]
                      for _, row in sorted(rows.items())]
    vtune = read_rows(text, "vtune", 1)
    if not all(code in vtune for code in range(TAPS)):
        raise ValueError("vtune rows missing")
    table["vtune"] = [vtune[code][0] for code in range(TAPS)]
    table["vcm_node"] = read_rows(text, "vcm_node", 1)[0][0]
    return table


# DETECTOR DECKS

def detector_deck(header, netlist, vdd, out_gain):
    """det_sq behind the output stage and det_att, with a tone at node A that steps through about
    DETECTOR_LEVELS_MV (peak differential at det_att's input, by the output stage's gain)."""
    count = len(DETECTOR_LEVELS_MV)
    ends = [DETECTOR_START_S + sum(DETECTOR_SEGMENTS_S[:index + 1]) for index in range(count)]
    corners = ["0 0", f"{DETECTOR_START_S:g} 0"]
    for index, end in enumerate(ends):
        begin = end - DETECTOR_SEGMENTS_S[index]
        corners += [f"{begin + 0.5e-9:g} {{a{index}}}", f"{end:g} {{a{index}}}"]
    stop = ends[-1]
    lines = [f"""dansvf model characterisation: detector levels, clipping and settling
.include {header}
.include {netlist}
.include {ROOT}/benches/lib/mixer.sp
.options reltol=1e-3
.param {" ".join(f"a{index}=0" for index in range(count))}
vvdd vdd 0 {vdd}
iref vdd ibias 100u
xbias ibias vcm nbias vmid vcn vcp vpg vdd vdd 0 svf_bias
vnode node 0 {vdd / 2}

* TONE AT NODE A
* Through 1 kOhm a side, about the filter's impedance at its peak, as in det_sq.sp
venv env 0 pwl({" ".join(corners)})
btp tp node v = 0.5*v(env)*sin(6.283185307*{DETECTOR_TONE_HZ:g}*time)
btn tn node v = -0.5*v(env)*sin(6.283185307*{DETECTOR_TONE_HZ:g}*time)
rtp tp ap 1k
rtn tn an 1k
xout ap an outp outn nbias vdd 0 svf_out
xmix outp outn vdd 0 mixer

* DETECTOR WITH ITS LOADS
xatt outp outn attp attn 0 vdd 0 det_att
xsq attp attn vdet vdet nbias vdd vdd 0 det_sq
xst vdet 0 0 0 vstore vdd 0 det_store
xcmp vdet vstore 0 cmp_out nbias vdd vdd 0 det_cmp
cwout outp outn 10f
cwatt attp attn 5f
cwsq vdet 0 10f
cwst vstore 0 5f

.control
save vdet outp outn env
op
let vdet_quiescent = v(vdet)
print vdet_quiescent
setplot const
let vq = op1.vdet_quiescent
let amp = 0
"""]
    for index, level in enumerate(DETECTOR_LEVELS_MV):
        lines += [f"let amp = {level * 1e-3 / out_gain:.6g}", f"alterparam a{index} = $&amp"]
    lines += ["reset", f"tran {DETECTOR_STEP_S:g} {stop:g} 0 {DETECTOR_STEP_S:g}", "let vout = v(outp) - v(outn)"]
    for index, end in enumerate(ends):
        window = f"from={end - 4 / DETECTOR_TONE_HZ:g} to={end:g}"
        lines += [f"meas tran vdet_{index} avg v(vdet) {window}", f"meas tran out_pp_{index} pp vout {window}"]
    # settling of the first step, on averages over one tone period so that the ripple does not count
    first_end = ends[0]
    lines += [f"let band = 0.001*abs(vdet_0 - const.vq)", "let settled = 0", f"let ta = {DETECTOR_START_S + 5e-9:g}",
              f"while ta < {first_end - 40e-9:g}", f"  let tb = ta + {1 / DETECTOR_TONE_HZ:g}",
              "  meas tran wv avg v(vdet) from=$&ta to=$&tb", "  if abs(wv - vdet_0) > band",
              "    let settled = tb", "  end", "  let ta = ta + 2e-9", "end",
              f"let settle_ns = 1e9*(settled - {DETECTOR_START_S:g})", "print settle_ns"]
    lines += [f"print vdet_{index} out_pp_{index}" for index in range(count)]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def fit_detector(quiescent, levels, amplitudes, settle_ns):
    """Square-law gain K (V/V^2) through the unclipped levels, the clipping level and the time
    constant of two equal poles that settle to 0.1% in settle_ns. Levels are vdet in V at
    amplitudes a (V peak differential), the largest amplitude last and clipped."""
    if len(levels) != len(amplitudes) or len(levels) < 3:
        raise ValueError("the detector needs three levels or more")
    if any(not a > 0 for a in amplitudes) or max(amplitudes) != amplitudes[-1]:
        raise ValueError("detector amplitudes must be positive, the largest last")
    rises = [level - quiescent for level in levels[:-1]]
    squares = [a * a for a in amplitudes[:-1]]
    if any(rise <= 0 for rise in rises):
        raise ValueError(f"vdet did not rise above its quiescent {quiescent} V at every level")
    gain = sum(rise * square for rise, square in zip(rises, squares)) / sum(square * square for square in squares)
    worst = max(abs(rise - gain * square) / rise for rise, square in zip(rises, squares))
    clip = levels[-1]
    if clip >= quiescent + gain * amplitudes[-1] ** 2:
        raise ValueError(f"vdet did not clip at {1e3 * amplitudes[-1]:.1f} mV")
    if not settle_ns > 0:
        raise ValueError(f"no settling time from the detector step ({settle_ns} ns)")
    return {"det_quiescent_v": quiescent, "det_gain_v_per_v2": gain, "det_max_v": clip,
            "det_tau_ns": settle_ns / 9.23, "det_law_error_pct": 100 * worst}


def comparator_deck(header, netlist, vdd, level):
    """det_cmp's offset at a vdet level, by bisection of the input difference (det_cmp.sp's method)."""
    return f"""dansvf model characterisation: comparator offset
.include {header}
.include {netlist}
.param dv=0 pre=-0.05 vcm={level:.4f}
vdd vdd 0 {vdd}
ven en 0 {vdd}
rden en det_en 200
iref vdd ibias 100u
xbias ibias vcm nbias vmid vcn vcp vpg det_en vdd 0 svf_bias

* CONTROLS THROUGH 200 OHM WITH 100 PS EDGES
vs1 s1 0 pwl(0 {vdd} 8n {vdd} 8.1n 0)
rds1 s1 samp1 200
vck ck 0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 50n 0 50.1n {vdd})
rdck ck clk 200

* VDET
* It holds vcm while half 1 samples, then a first strobe at vcm + pre leaves the latch in the
* state opposite to the one expected, and the second strobe sees vcm + dv.
vsrc src 0 pwl(0 {{vcm}} 9n {{vcm}} 9.2n {{vcm+pre}} 22n {{vcm+pre}} 22.2n {{vcm+dv}})
rsrc src vdet 100
cwsq vdet 0 10f
xst vdet samp1 0 0 vstore vdd 0 det_store
xcmp vdet vstore clk out nbias det_en vdd 0 det_cmp
cwst vstore 0 5f
cout out 0 10f

.control
save out vstore xcmp.vdc
let lo = -0.01
let hi = 0.01
let mid = 0
let pv = 0
let gap = 0
let half = {vdd / 2}
let k = 0
while k < 7
  let mid = (lo + hi)/2
  let pv = 0.05 - 0.1*(mid >= 0)
  alterparam dv = $&mid
  alterparam pre = $&pv
  reset
  tran 100p 62n
  meas tran vo find v(out) at=60n
  meas tran vd find v(xcmp.vdc) at=49.9n
  meas tran vs find v(vstore) at=49.9n
  let const.gap = vd - vs - mid
  if vo > half
    let const.hi = mid
  else
    let const.lo = mid
  end
  destroy
  setplot const
  let k = k + 1
end

* The offset is taken between the pair's own gates, the vdet side behind the comparator's
* kickback RC. That RC is still recovering from the preset strobe's kick at the second strobe,
* by about 5 mV at ss_hot (this deck, schematic), which the loop never sees, because its strobes
* are at least 400 ns apart.
let flip = (lo + hi)/2
if abs(flip) > 0.0098
  echo "Error: the offset search ended at its bound"
end
let cmp_offset_mv = 1000*(flip + gap)
print cmp_offset_mv
.endc
.end
"""


# STORE DECK
# One Q decision of the controller with 1 us tone hops (Q_LOW_SETTLE and Q_SETTLE of 10
# cycles): half 1 samples the lower edge and holds it through both hops and the later windows,
# half 2 samples from the first hop to the end of the upper edge window, then share closes for
# the centre's hop and opens 40 ns into its window, and the strobe comes at its end.
STORE_EVENTS_NS = {"v1_to_v2": 300, "samp1_off": 200, "samp2_off": 1400, "share_off": 2440, "strobe": 2600,
                   "step": 50}
STORE_LEVELS = (0.70, 0.80)


def store_deck(header, netlist, vdd):
    events = STORE_EVENTS_NS
    low, high = STORE_LEVELS
    return f"""dansvf model characterisation: store pedestal, tracking and droop over a Q decision
.include {header}
.include {netlist}
vdd vdd 0 {vdd}
iref vdd ibias 100u
xbias ibias vcm nbias vmid vcn vcp vpg vdd vdd 0 svf_bias

* VDET THROUGH 100 OHM, CONTROLS THROUGH 200 OHM WITH 100 PS EDGES
vdt src 0 pwl(0 {low - 0.05} {events['step']}n {low - 0.05} {events['step'] + 0.2}n {low} {events['v1_to_v2']}n {low} {events['v1_to_v2'] + 100}n {high})
rdt src vdet 100
vs1 s1 0 pwl(0 {vdd} {events['samp1_off']}n {vdd} {events['samp1_off'] + 0.1}n 0)
rs1 s1 samp1 200
vs2 s2 0 pwl(0 0 {events['samp1_off']}n 0 {events['samp1_off'] + 0.1}n {vdd} {events['samp2_off']}n {vdd} {events['samp2_off'] + 0.1}n 0)
rs2 s2 samp2 200
vsh sh 0 pwl(0 0 {events['samp2_off']}n 0 {events['samp2_off'] + 0.1}n {vdd} {events['share_off']}n {vdd} {events['share_off'] + 0.1}n 0)
rsh sh share 200
xst vdet samp1 samp2 share vstore vdd 0 det_store
xcmp vdet vstore 0 cmp_out nbias vdd vdd 0 det_cmp
cwst vstore 0 5f
cwsq vdet 0 10f

.control
save vstore xst.h2 vdet
tran 1n {events['strobe']}n
let track = {low - 0.05} + 0.632*0.05
meas tran t_track when v(vstore)=$&track rise=1 from={events['step']}n
meas tran h1_held find v(vstore) at={events['samp1_off'] + 10}n
meas tran h1_late find v(vstore) at={events['samp2_off'] - 5}n
meas tran shared find v(vstore) at={events['samp2_off'] + 20}n
meas tran v_end find v(vstore) at={events['strobe'] - 1}n
let store_tau_ns = 1e9*t_track - {events['step']}
let pedestal1_mv = 1000*(h1_held - {low})
let pedestal2_mv = 1000*(2*shared - h1_late - {high})
let droop_rate_mv_per_us = 1000*(h1_late - h1_held)/{(events['samp2_off'] - 5 - events['samp1_off'] - 10) / 1000}
let q_error_mv = 1000*(v_end - {(low + high) / 2})
let q_droop_mv = 1000*(v_end - shared + (h1_late - h1_held)/2)
print store_tau_ns pedestal1_mv pedestal2_mv droop_rate_mv_per_us q_error_mv q_droop_mv
.endc
.end
"""


# ASSEMBLED FILTER
# The extracted core's peak at each fixed code set, for the model's agreement alone. Nothing
# from this deck goes into a table.

def peak_deck(header, netlist, vdd, centres):
    """AC of the assembled filter at each code set, over a window about the model's centre there."""
    lines = [f"""dansvf assembled filter, centre at fixed codes
.include {header}
.include {netlist}
.include {ROOT}/cells/dansvf.spice
.include {ROOT}/benches/lib/mixer.sp
.options noopiter
vvdd vdd 0 {vdd}
vvss vss 0 0
iref vdd ibias 100u
vsrc tone 0 dc 0 ac 1
vsrccm srccm 0 0.6
esrcp srcp srccm tone 0 0.5
esrcn srcn srccm tone 0 -0.5
rsrcp srcp inp 50
rsrcn srcn inn 50
xdut inp inn outp outn ibias b0 b1 b2 b3 b4 t0 t1 t2 t3 t4
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17
+ vss vss vss vss vss vss cmp_out vdd vss dansvf
xmix outp outn vddmix vss mixer
vvddmix vddmix 0 {vdd}
eout outd 0 outp outn 1
"""]
    lines += [f"vb{pin} b{pin} 0 0" for pin in range(5)] + [f"vt{pin} t{pin} 0 0" for pin in range(5)]
    lines += [f"vq{pin} q{pin} 0 {vdd * level}" for pin, level in enumerate(q_pins(PEAK_Q_CODE))]
    lines += [".control", "setplot const", "let thr = 0", "let f0 = 0"]
    for index, (bank, vtap) in enumerate(PEAK_CODES):
        lines += [f"alter vb{pin} dc = {vdd * level}" for pin, level in enumerate(bits(bank, 5))]
        lines += [f"alter vt{pin} dc = {vdd * level}" for pin, level in enumerate(bits(vtap, 5))]
        lines += [f"ac lin {PEAK_POINTS} {PEAK_WINDOW[0] * centres[index]:.6g} {PEAK_WINDOW[1] * centres[index]:.6g}",
                  "meas ac m_pk max vdb(outd)", "let const.thr = m_pk - 3",
                  "meas ac m_fl when vdb(outd)=$&thr rise=1", "meas ac m_fh when vdb(outd)=$&thr fall=last",
                  "let const.f0 = sqrt(m_fl*m_fh)", "setplot const", f'echo "peak {index} $&f0"', "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# TABLES

def magnitude_row(values):
    return [abs(value) for value in values]


def capacitance_row(admittances):
    return [value.imag / (2 * math.pi * frequency) for value, frequency in zip(admittances, FREQUENCIES)]


def conductance_row(admittances):
    return [value.real for value in admittances]


def dac_tau_ns(impedances):
    """Time constant of the DAC's output into the wells, R C = -Im(Z)/(w Re(Z)) of one pole, at the
    lowest characterisation frequency."""
    impedance = impedances[0]
    if not (impedance.real > 0 and impedance.imag < 0):
        raise ValueError(f"the DAC's output impedance {impedance} is not one of a resistor and a capacitor")
    return 1e9 * -impedance.imag / (2 * math.pi * FREQUENCIES[0] * impedance.real)


def build_tables(core, detector, store, offset_mv):
    """Table entries, name to list of values, from the characterisation results."""
    fixed_a = [sum(values) for values in zip(core["int_in"][0], core["int_out"][0], core["gin_out"][0], core["out_in"][0])]
    fixed_b = [sum(values) for values in zip(core["int_in"][0], core["int_out"][0])]
    # Around the loop each integrator's input also takes y12 times the other node's voltage, the
    # current that its output swing sends back into its input. With both integrators alike the
    # loop's characteristic is YA YB + (g + y12)^2 = 0, so the loop's transconductance is g + y12:
    # a capacitance from input to output adds lag and raises Q.
    loop_g = [g + reverse for g, reverse in zip(core["int_g"][0], core["int_rev"][0])]
    vtune = core["vtune"]
    if any(later >= earlier for earlier, later in zip(vtune, vtune[1:])):
        raise ValueError("the DAC's taps are not monotonic")
    through, tapped = core["att"]
    tables = {
        "freq_hz": list(FREQUENCIES),
        "g_s": magnitude_row(loop_g),
        "g_lag_rad": [-math.atan2(value.imag, value.real) for value in loop_g],
        "gin_s": magnitude_row(core["gin_g"][0]),
        "fixed_c_a_f": capacitance_row(fixed_a),
        "fixed_g_a_s": conductance_row(fixed_a),
        "fixed_c_b_f": capacitance_row(fixed_b),
        "fixed_g_b_s": conductance_row(fixed_b),
        "out_gain": magnitude_row(core["out_gain"][0]),
        "att_ratio": [abs(low) / abs(high) for low, high in zip(tapped, through)],
    }
    for name, rows in (("bank", core["bank"]), ("var", core["var"]), ("pad", core["pad"])):
        for code, row in enumerate(rows):
            tables[f"{name}_c_f.{code}"] = capacitance_row(row)
            tables[f"{name}_g_s.{code}"] = conductance_row(row)
    for code, volts in enumerate(vtune):
        tables[f"vtune_v.{code}"] = [volts]
    for name in ("det_quiescent_v", "det_gain_v_per_v2", "det_max_v", "det_tau_ns"):
        tables[name] = [detector[name]]
    tables["store_tau_ns"] = [store["store_tau_ns"]]
    tables["pedestal1_v"] = [1e-3 * store["pedestal1_mv"]]
    tables["pedestal2_v"] = [1e-3 * store["pedestal2_mv"]]
    tables["droop_v_per_ns"] = [1e-6 * store["droop_rate_mv_per_us"]]
    tables["cmp_offset_v"] = [1e-3 * offset_mv]
    tables["dac_tau_ns"] = [dac_tau_ns(core["dac_z"][0])]
    return tables


def table_text(tables, corner, sample):
    lines = [f"# Generated by benches/model.py (the model bench) from block simulations at {corner}, {sample}.",
             "# Per side: g and gin in S, C in F, G in S, at each freq_hz. bank rows by bank code,",
             "# var rows and vtune_v by vtap, pad rows by qcode. vdet = det_quiescent_v + det_gain_v_per_v2 a^2,",
             "# a in V peak differential at det_att's input, clipped at det_max_v. Droop acts on half 1."]
    for name, values in tables.items():
        lines.append(f"{name} " + " ".join(f"{value:.7g}" for value in values))
    return "\n".join(lines) + "\n"


# LOOP ON THE MODEL

HOP_CYCLES = 50                  # 1 us at 50 MHz, the longest hop that the product supports


def compile_model(folder):
    binary = folder / "svf_tune_tb.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-s", "svf_tune_tb", "-o", str(binary), str(TESTBENCH),
                           str(MODEL), str(CONTROLLER)], capture_output=True, text=True)
    if done.returncode != 0:
        raise RuntimeError(f"iverilog failed: {(done.stdout + done.stderr).strip()}")
    return binary


def run_model(binary, arguments, what):
    """Output of the testbench. An Error line (a loop that ended neither done nor out of range),
    a fatal or a crash raises."""
    done = subprocess.run(["vvp", "-n", str(binary)] + arguments, capture_output=True, text=True)
    text = done.stdout + done.stderr
    if done.returncode != 0 or re.search(r"(?mi)^(error|fatal|vvp error)|\bfatal\b", text):
        raise RuntimeError(f"{what}: {text.strip().splitlines()[-1] if text.strip() else 'no output'}")
    return text


def worst(values):
    """The value of largest size, with its sign."""
    if not values:
        raise ValueError("no values to take the worst of")
    return max(values, key=abs)


def peak_error_pct(model_hz, transistor_hz):
    """Worst relative error of the model's centre against the transistors' over the code sets."""
    if len(model_hz) != len(transistor_hz) or not model_hz:
        raise ValueError("the model and the transistors have different code sets")
    errors = []
    for model, transistors in zip(model_hz, transistor_hz):
        if not (model > 0 and transistors > 0):
            raise ValueError(f"no peak to compare ({model} Hz against {transistors} Hz)")
        errors.append(100 * (model - transistors) / transistors)
    return worst(errors)


def main():
    started = time.monotonic()
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ["SIGNOFF_CORNER"]
    seed = os.environ.get("SIGNOFF_SEED", "")
    nominal = seed == ""

    # BLOCK SIMULATIONS
    text = ""
    for name, deck in core_decks(header, netlist, vdd).items():
        path = folder / f"model_{name}.sp"
        path.write_text(deck)
        text += run_ngspice(path, f"the {name} characterisation")
    core = parse_core(text)
    out_gain = abs(core["out_gain"][0][FREQUENCIES.index(300e6)])

    path = folder / "model_detector.sp"
    path.write_text(detector_deck(header, netlist, vdd, out_gain))
    text = run_ngspice(path, "the detector characterisation")
    count = len(DETECTOR_LEVELS_MV)
    names = [f"vdet_{index}" for index in range(count)] + [f"out_pp_{index}" for index in range(count)]
    values = read_values(text, names + ["vdet_quiescent", "settle_ns"])
    detector = fit_detector(values["vdet_quiescent"], [values[f"vdet_{index}"] for index in range(count)],
                            [values[f"out_pp_{index}"] / 2 for index in range(count)], values["settle_ns"])

    path = folder / "model_store.sp"
    path.write_text(store_deck(header, netlist, vdd))
    store = read_values(run_ngspice(path, "the store characterisation"),
                        ["store_tau_ns", "pedestal1_mv", "pedestal2_mv", "droop_rate_mv_per_us",
                         "q_error_mv", "q_droop_mv"])

    path = folder / "model_comparator.sp"
    path.write_text(comparator_deck(header, netlist, vdd, detector["det_quiescent_v"] + 0.1))
    offset_mv = read_values(run_ngspice(path, "the comparator characterisation"), ["cmp_offset_mv"])["cmp_offset_mv"]

    sample = "nominal sample" if nominal else f"mismatch sample {seed}"
    table = folder / "table.txt"
    table.write_text(table_text(build_tables(core, detector, store, offset_mv), corner, sample))
    characterised = time.monotonic()

    # LOOP
    # A loop that ends out of range is the circuit's answer, not a failed simulation: the filter
    # stays at the codes where the loop stopped, and its centre and Q there are the loop's
    # figures for that target, as for a loop that ends done.
    binary = compile_model(folder)
    f_errors, q_errors, out_of_range = [], [], []
    for f_target, q_target in TARGETS:
        tag = f"{f_target / 1e6:g}mhz_q{q_target:g}"
        text = run_model(binary, [f"+table={table}", f"+f={f_target:g}", f"+q={q_target:g}", f"+hop={HOP_CYCLES}"],
                         f"the loop at {f_target / 1e6:g} MHz, Q {q_target:g}")
        result = read_values(text, ["final_bank", "final_vtap", "final_qcode", "tuning_time_us", "out_of_range",
                                    "f_err_pct", "q_err_pct"])
        for name in ("final_bank", "final_vtap", "final_qcode", "out_of_range"):
            print(f"{name}_{tag} = {result[name]:.0f}")
        print(f"tuning_time_us_{tag} = {result['tuning_time_us']:.2f}")
        print(f"f_err_pct_{tag} = {result['f_err_pct']:.3f}")
        print(f"q_err_pct_{tag} = {result['q_err_pct']:.3f}")
        if result["out_of_range"]:
            out_of_range.append(f"{f_target / 1e6:g} MHz, Q {q_target:g}")
        f_errors.append(result["f_err_pct"])
        q_errors.append(result["q_err_pct"])

    # DETECTOR AND STORE FIGURES OF THE TABLE
    print(f"node_cm_v = {core['vcm_node']:.4f}")
    print(f"det_gain_v_per_v2 = {detector['det_gain_v_per_v2']:.2f}")
    print(f"det_law_error_pct = {detector['det_law_error_pct']:.2f}")
    print(f"det_max_v = {detector['det_max_v']:.4f}")
    print(f"det_tau_ns = {detector['det_tau_ns']:.2f}")
    print(f"dac_tau_ns = {dac_tau_ns(core['dac_z'][0]):.3f}")
    for name in ("store_tau_ns", "pedestal1_mv", "pedestal2_mv", "droop_rate_mv_per_us", "q_droop_mv"):
        print(f"{name} = {store[name]:.4f}")

    # MODEL AGAINST THE EXTRACTED TRANSISTORS
    if nominal:
        codes = folder / "peak_codes.txt"
        codes.write_text("".join(f"{bank} {vtap} {PEAK_Q_CODE}\n" for bank, vtap in PEAK_CODES))
        text = run_model(binary, [f"+table={table}", f"+codes={codes}"], "the model at fixed codes")
        model_hz = list(read_values(text, [f"model_peak_hz_{index}" for index in range(len(PEAK_CODES))]).values())
        path = folder / "model_peaks.sp"
        path.write_text(peak_deck(header, netlist, vdd, model_hz))
        rows = read_rows(run_ngspice(path, "the assembled filter's AC"), "peak", 1)
        if sorted(rows) != list(range(len(PEAK_CODES))):
            raise ValueError("the assembled filter's AC gave no peak at some code sets")
        transistor_hz = [rows[index][0] for index in range(len(PEAK_CODES))]
        for index, (bank, vtap) in enumerate(PEAK_CODES):
            print(f"fpeak_b{bank}_t{vtap}_mhz = {transistor_hz[index] / 1e6:.3f} (transistors) "
                  f"{model_hz[index] / 1e6:.3f} (model)")
        print(f"fpeak_err_pct = {abs(peak_error_pct(model_hz, transistor_hz)):.3f}")

    print(f"cmp_offset_mv = {offset_mv:.4f}")
    print(f"characterisation_s = {characterised - started:.1f}")
    print(f"run_time_s = {time.monotonic() - started:.1f}")
    if out_of_range:
        print("Loop out of range at " + "; ".join(out_of_range) + ", its figures read at the codes where it stopped")
    print(f"loop_f_err_pct = {abs(worst(f_errors)):.3f}")
    print(f"loop_q_err_pct = {abs(worst(q_errors)):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError) as problem:
        print(f"Error: model bench failed: {problem}")
        sys.exit(1)
