# dansvf

dansvf is a self-tuning Gm-C state-variable bandpass filter for IHP SG13G2. It is the channel
preselector of an industrial telemetry receiver: 150 to 450 MHz, Q 2 to 20, 1.08 to 1.32 V,
-40 to 105 C, at most 16 mA. A magnitude-detection loop tunes it. Two tones at the target's
-3 dB edges, f0(sqrt(1+1/4Q^2) +/- 1/2Q), are balanced at the output by a binary search of
the capacitor bank and the varactor tap, and Q is then raised from a low code until the
centre tone, attenuated by 3 dB, matches the mean of the two edges.

```
            svf_gin          node A (bandpass)                      svf_out
  inp/inn ---[gin]---+------------+-----------+-----[0.2]---- outp/outn --> mixer
                     |            |           |                  |
               svf_qpad (-gq)  svf_bank*   svf_var               det_att (0 / 2.89 dB)
                     |            |           |                  |
                     +--[svf_int* 1: +g]--> node B -+            det_sq (squarer, lowpass)
                     |                              |               |        \
                     +<-[svf_int* 2: -g]------------+            det_store   |
                                   svf_bank*, svf_var on B          |        |
                                                                 det_cmp <---+
   svf_bias: vcm, nbias            svf_vdac: vtune                  |
                                                                 cmp_out --> svf_ctrl (rtl)
                                                                  bank, vtap, qcode, tone,
                                                                  detector controls

  * drawn and extracted; every other block is a schematic
```

## Blocks

| Block | File | Function |
|---|---|---|
| svf_bias | cells/svf_bias.spice | Replica bias from the 100 uA reference: pair gate bias (vcm), CMFB reference (vmid), cascode biases (vcn, vcp), Q pad gate bias (vpg), mirror bias (nbias) |
| svf_int | cells/svf_int.spice | AC-coupled, cascoded NMOS transconductor with common-mode feedforward and CMFB, node common mode at vdd/2, gates' common mode clamped from above |
| svf_gin | cells/svf_gin.spice | Cascoded input transconductor, gin = g/2, AC-coupled |
| svf_qpad | cells/svf_qpad.spice | Damping transconductor: two weak-inversion pairs on 16-tap rppd strings (one-hot tap) with drain steering for the two low bits, a logarithmic 6-bit law |
| svf_bank | cells/svf_bank.spice | 5-bit binary bank of one 125 fF MIM unit, 6 um of switch a unit |
| svf_var | cells/svf_var.spice | SVaricap pair on each node |
| svf_vdac | cells/svf_vdac.spice | 5-bit R-2R ladder with inverter leg drivers for vtune |
| svf_out | cells/svf_out.spice | Degenerated pair with rppd loads, gain about 0.2; a series RC at its input damps node A with a loss that grows as f squared |
| det_att | cells/det_att.spice | rppd ladder, 0 dB or 2.89 dB |
| det_sq | cells/det_sq.spice | Two-stage preamp flat across the edge tones, Gilbert squarer, transimpedance amplifier with a multiple-feedback lowpass |
| det_store | cells/det_store.spice | Two 1.35 pF store halves with samplers and a share switch |
| det_cmp | cells/det_cmp.spice | StrongARM comparator with SR latch |
| svf_ctrl | rtl/svf_ctrl.sv | Tuning controller (SystemVerilog) |

`cells/dansvf.spice` wires the blocks together and carries an estimated wire load for each
block that is not drawn yet.

## Layout

`svf_int` and `svf_bank` are drawn, each once, by a KLayout script that places the kit's
PCells and wires the cell by hand (`layout/svf_int.py`, `layout/svf_bank.py`). The top
level places each twice. The integrator's pair, its common-mode feedforward copies, the
CMFB pair and the PMOS loads are common-centroid rows with dummies, its common-mode clamp
stands at the row ends, and its sense and bias resistors lie side by side. The bank is a 10
by 10 array of one MIM unit, 8 by 8 active inside a ring of dummies, with the n half the
mirror image of the p half and every bit on pairs of units placed about the centre of its
half. Its switches stand below the array.

| Cell | Area | Picture |
|---|---|---|
| svf_int | 8,511 um2 | `doc/svf_int.png` |
| svf_bank | 22,043 um2 | `doc/svf_bank.png` |

Both pass the kit's KLayout DRC deck (density rules aside, as for any block) and LVS, and
signoff extracts their capacitance with Magic. The benches simulate that extraction with
parallel fingers and MIM units of equal sizes merged into devices with m
(`layout/merge_parallel.py`). That halves their run time, and the merged netlist agrees with
Magic's to 0.1% in g and output capacitance (core_int, tt). The varactor,
the Q pad, the bias, the input and output stages and the detector are schematics until every
row of the specification is built; the varactor needs an extraction of our own, since Magic
does not extract the kit's varicap.

## Results

The figures below were simulated on the extracted `svf_int` and `svf_bank` (Magic's
capacitance extraction, parallel fingers merged) with every other block a hand-written
schematic and its estimated wire load. They come from `signoff run signoff/dansvf.toml` in
the `.ci/run` of commit e200197 in a clean clone with an empty HOME (2026-12-22), which ended
SIGNOFF OPEN and took 20 min 10 s.
signoff marks the analog figures "schematic" in its table, since most blocks have no layout.
The loop errors come from the real-number model with tables from that run's block
simulations, and the controller's rows from Icarus and the stock flow.
Every corner runs on the kit copy (below). "Worst" is the worst corner.

| Row | Limit | Worst figure (corner) | Other corners | Status |
|---|---|---|---|---|
| Centre frequency, low end | at most 150 MHz | 132.0 MHz (ff_cold) | tt 108.3, ss_hot 84.8, ss_cold 100.2 | met |
| Centre frequency, high end | at least 450 MHz | 406.1 MHz (ss_hot) | tt 495.9, ss_cold 488.4, ff_cold 574.7 | open: missed at ss_hot |
| Bank overlap | at least 0% | 1.76% (ss_hot) | tt 2.96, ss_cold 1.83, ff_cold 4.45 | met |
| Q at code 0, 300 MHz | at most 2 | 1.875 (tt) | ss_hot 1.859, ss_cold 1.873, ff_cold 1.865 | met |
| Highest stable Q, 300 MHz | at least 20 | 22.0 (ss_hot) | tt 40.9, ss_cold 34.5, ff_cold 60.4 | met |
| Highest stable Q, 300 MHz, 1.08 V, 105 C, tt and ff transistors (project row) | at least 20 | 20.62 (ff_hot_low) | tt_hot_low 21.88 | met |
| Input noise, 300 MHz, Q 10 | at most 200 uV | 107.7 uV (ss_hot) | tt 89.0, ss_cold 78.1, ff_cold 73.9 | met |
| Input P1dB, 300 MHz, Q 10 | at least 25 mV | 30.4 mV (ff_cold) | tt 42.5, ss_hot 51.9, ss_cold 51.3 | met |
| Supply-tone rejection | at least 30 dB | 15.6 dB (tt, sample 1 of 10) | samples 15.6 to 36.8, 8 under 30 | open: missed |
| Supply current, tt, detector off | at most 16 mA | 6.10 mA (tt) | | met |
| Phase margin of every feedback amplifier | at least 45 deg | 58.8 deg (ff_cold) | tt 66.1, ss_hot 63.4, ss_cold 64.6 | met |
| Start-up: node common-mode swing, 1 and 10 us ramps | at most 50 mV | 1.63 mV (ss_cold, 1 us) | 0.02 to 0.24 elsewhere | met |
| Start-up: node common mode from vdd/2, 1 and 10 us ramps | at most 100 mV | 30.6 mV (ff_cold, 1 us) | 12.3 to 30.3 elsewhere | met |
| Release from opposite rails: common-mode swing | at most 50 mV | 3.80 mV (ss_hot) | 0.14 to 3.73 elsewhere | met |
| Release from opposite rails: common mode from vdd/2 | at most 100 mV | 30.6 mV (ff_cold) | 10.2 to 30.0 elsewhere | met |
| Whole circuit: 450 MHz, Q 5, f0 error | at most 1.5% | no figure (ss_hot: out of range) | tt 0.763, ss_cold 0.805, ff_cold 0.525 | open: missed at ss_hot |
| Whole circuit: 450 MHz, Q 5, Q error | at most 10% | no figure (ss_hot: out of range) | tt 6.772, ss_cold 3.002, ff_cold 2.695 | open: missed at ss_hot |
| Whole circuit: 300 MHz, Q 10, f0 error | at most 1.5% | 0.165% (tt) | | met |
| Whole circuit: 300 MHz, Q 10, Q error | at most 10% | 1.308% (tt) | | met |
| Loop f0 error on the model, 6 samples | at most 1.5% | 12.378% (ss_hot, 450 MHz out of range) | tt 1.153, ss_cold 0.598, ff_cold 0.719 | open: missed at ss_hot |
| Loop Q error on the model, 6 samples | at most 10% | 60.985% (ss_hot, 450 MHz out of range, Q code 0); 2.939% at ss_hot, 300 MHz, Q 10 | tt 4.484 (450 MHz, Q 5, sample 3), ss_cold 3.568, ff_cold 5.766 (300 MHz, Q 10, sample 3) | open: missed at ss_hot, 450 MHz |
| Loop Q error on the model, 300 MHz, Q 10, ff_cold, 6 samples (project row) | -10 to 10% | 5.766% (sample 3) | | met |
| Model peak against the extracted filter | at most 3% | 0.405% (ff_cold) | tt 0.244, ss_hot 0.129, ss_cold 0.087 | met |
| Controller bench failures | 0 | 1 of 24 cases (ss_hot tables, 450 MHz out of range) | | open: missed |
| Controller outputs unknown after reset | 0 | 0 | | met |
| Setup slack, slow corner, 5% derate | at least 0 ns | 7.108 ns | | met |
| Hold slack, fast corner, 5% derate | at least 0 ns | 0.120 ns | | met |
| Routing violations | 0 | 0 | | met |
| Dynamic range (stretch) | at least 44 dB | 49.3 dB (ff_cold) | tt 50.6, ss_hot 50.6, ss_cold 53.3 | met |
| Stable Q of 40 (stretch) | at least 40 | 22.0 (ss_hot) | tt 40.9, ss_cold 34.5, ff_cold 60.4 | printed, missed at ss_hot and ss_cold |

The drawn cells' own rows, from the same CI run:

| Row | Limit | Worst figure (corner) | Status |
|---|---|---|---|
| svf_int transconductance at 300 MHz | 2.9 to 4.3 mS | 2.916 mS (ss_hot) | met; tt 3.46, ss_cold 3.45, ff_cold 3.91 (SIGNOFF PASS) |
| svf_bank largest step | at most 1.25 mean steps | 1.38 (ff_cold), 1.32 to 1.38 | open: missed |

The row at 1.08 V and 105 C with tt and ff transistors comes from `signoff run
signoff/dansvf_hot_low.toml` in the same `.ci/run` (SIGNOFF PASS).

Every open item, with its reason, is in `signoff/pending`, which CI prints.

Drawing the core moved the range most. The bank's wiring and switch strips doubled its off
capacitance, so the top of the range at ss_hot fell to 406 MHz and 450 MHz, Q 5 is out of
reach there, in the whole circuit and on the model alike; a loop that ends out of range is
judged at the codes where it stopped, so the model's loop rows read 12.4% and 61% there. At
tt, ss_cold and ff_cold the whole circuit tunes itself to 450 MHz, Q 5 within 0.81% in f0 and
6.8% in Q, and to 300 MHz, Q 10 within 0.17% and 1.3% at tt. On the model, with each mismatch
sample's own comparator offset, the loop keeps Q within 5.8% and f0 within 1.2% at tt,
ss_cold and ff_cold and at 300 MHz, Q 10 at ss_hot; the worst is sample 3, with the largest
positive offset (+1.65 mV at tt). The squarer's 100 uA tail gives a Q code about twice the
vdet difference that 50 uA gave, so that offset moves the decision by less than one code
(design notes, Loop Q error: the decision signal).
Each whole-circuit run took 299 to 886 s on one thread, with five running beside the other
benches on 8 cores. `doc/tuning.png`
shows the run at 450 MHz and Q 5 at tt on the extracted core (system bench at 03adff4,
before the strobe window was lengthened).

## Model

`model/svf_model.sv` is a real-number model of the analog macro with the controller's ports
(`svf_model`), and `svf_synth` in the same file answers each tone request with `tone_ready` a
set number of clocks later (`set_hop`). Per side, node A carries the pad, the input and output
stages and node B does not, so the model computes

    f0 = g / (2 pi sqrt(CA CB))       1/Q = (GA/CA + GB/CB) / (2 pi f0) - 2 lag

with CA and CB the sum of the fixed loads, the bank at its code, the varactor at the present
vtune and (on A) the pad at its code, and g and lag the size and excess phase of g + y12, the
integrator's transconductance with its reverse admittance: around the loop each integrator's
input takes y12 times the other node's voltage, so the loop's characteristic is
YA YB + (g + y12)^2 = 0. A tone reaches
det_att's input as gin |H(f)| times the output stage's gain, through the attenuator when
att_en is high. vdet = vq + K a^2 is clipped and settles through two equal poles, the store
halves track it and take their pedestals when they stop sampling, half 1 droops, share averages
them, the comparator decides vdet against half 1 with its offset, and vtune settles to its tap
with one pole. Every table row is interpolated linearly in frequency, at f0 for the filter's
own values and at the tone for gin and the output stage.

The `model` bench (`benches/model.py`) simulates every block on its own at the run's corner and
mismatch sample, with its ports held at the node's common mode, and writes the tables. No
table comes from the assembled filter, so a fault of the assembly moves the transistors' peak
and not the model's. The bench then runs the controller on the model in Icarus at 300 MHz,
Q 10 and 450 MHz, Q 5 with 1 us tone hops, and at the nominal sample compares the model's
centre with the extracted filter's AC at six fixed code sets (Q code 24, banks 1, 2 and 5 near
the top of the range among them). `model/tables/` holds the tables of each corner's nominal sample.

| Table entry | Source block and bench deck | Unit |
|---|---|---|
| freq_hz | characterisation frequencies (every row below with six values has one at each) | Hz |
| g_s, g_lag_rad | svf_int: g with outputs held plus y12 with inputs held | S, rad |
| gin_s | svf_gin through 100 Ohm differential | S |
| fixed_c_a_f, fixed_g_a_s | svf_int input and output, svf_gin output, svf_out input | F, S |
| fixed_c_b_f, fixed_g_b_s | svf_int input and output | F, S |
| bank_c_f.N, bank_g_s.N | svf_bank at code N | F, S |
| var_c_f.N, var_g_s.N, vtune_v.N | svf_var on svf_vdac at tap N | F, S, V |
| pad_c_f.N, pad_g_s.N | svf_qpad at Q code N, with its wire load | F, S |
| out_gain, att_ratio | svf_out with the mixer and the detector, det_att step | V/V |
| det_quiescent_v, det_gain_v_per_v2, det_max_v, det_tau_ns | det_sq behind svf_out and det_att, 300 MHz tone | V, V/V^2, V, ns |
| store_tau_ns, pedestal1_v, pedestal2_v, droop_v_per_ns | det_store with det_cmp, one Q decision with 1 us hops | ns, V, V/ns |
| cmp_offset_v | det_cmp, bisection of the input difference | V |
| dac_tau_ns | svf_vdac output impedance into both varactors' wells | ns |

A table is plain text, one `name value...` line each, with `#` comments and a first line that
names its generator. Admittances and transconductances are per side (current into or out of
the p port per differential volt), so f0 = g / (2 pi C) holds directly.

## Using it

| Command | What it does |
|---|---|
| `make` | Builds the controller for the whole-circuit bench (Icarus), the kit copy under `build/pdk`, and the drawn cells with their merged extractions (`make layout pex`) |
| `make sim CORNER=ss TEMP=-40` | Runs every bench at one corner (tt 27, ss 105, ss -40, ff -40) |
| `make test` | The test command: `signoff run` on every configuration in `signoff/`, with the unit tests (measurement scripts, kit copy, quarter-step check) and the drawn cells' configurations beside the main one, then prints `signoff/pending` |
| `make crossed` | Each block's shortest bench at the crossed corners (`benches/crossed.toml`), outside CI |
| `make layout` | Writes the GDS of the drawn cells to `build/layout` and their pictures to `doc/` |
| `make drc` | The kit's KLayout DRC deck on each drawn cell, one thread, density rules off |
| `make lvs`, `make pex` | `signoff extract` on each drawn cell (LVS and capacitance), then the merged netlists under `build/extracted` |
| `make tune F=300e6 Q=10` | Runs the controller on the real-number model with the typical corner's tables, in Icarus and in Verilator, and prints the final codes and the model's f0 and Q errors (`HOP=50`, the synthesizer's answer in clocks, is the default) |
| `make tables` | Runs the `model` bench at each corner's nominal sample and copies its tables to `model/tables/` |
| `make tester` | Writes the test-mode vectors again (`tests/gen_tester_vectors.py`, with the model's answers at tt), checks that `tests/cases/tester_vectors.txt` equals them, and applies them to the controller on the model in Icarus; the serial port and its registers are in the datasheet |
| `make flow` | Takes the controller through the stock OpenROAD flow on ihp-sg13g2 (`flow/run.sh`, slow and fast corners, 5% derate) into `build/flow` and prints the worst setup and hold slack and the routing violations |
| `make curves` | The datasheet's curves: the response and noise bench (`benches/datasheet.toml`, outside CI) and the plots of `doc/plot_datasheet.py` from a `signoff run` folder |

The benches are plain ngspice decks in `benches/`. Each tunes the filter to its target by AC
searches of the codes (`benches/lib/tune.ctl`), drives tones through 100 Ohm differential
and loads the output with the mixer fixture of `benches/lib/mixer.sp`. The `system` bench is
a script (`benches/system.py`) that powers the whole circuit up from 0 V with the controller
running in ngspice's d_cosim (Icarus), lets it tune, and then measures f0 and Q by AC at the
codes it left. `startup` ramps the supply, the reference, the mixer's supply and the code pins
together from 0 V over 1 or 10 us, and `release` lets node A and node B go from opposite rails
with the supply up. Both judge the two nodes' common mode over the last 0.5 us of the 2 us
that follow, with the detector off and no tone. Block testbenches are in `benches/blocks/`.

The tuning transient uses trapezoidal integration at a fixed step of 8 points a cycle of the
upper edge tone, and the synthesizer's tones are pre-warped for that step: a tone meant at f
is applied at atan(pi f h)/(pi h), because at a fixed step the trapezoidal rule is the
bilinear transform. A charge floor keeps ngspice from cutting the step, and breakpoints after
each comparator strobe let the latch resolve. What ngspice's step control still leaves is
bounded by `tests/test_quarter_step.py`: at fixed codes near each target (tt), the ratio of
the upper to the lower edge at the bench's step agrees with a run at a quarter of it within
the equivalent of 0.3% of f0 (0.26 dB at 450 MHz and Q 5, 0.52 dB at 300 MHz and Q 10).

## Kit copy

Every simulation runs on a copy of the kit that `make` builds under `build/pdk`. It links to
the installed IHP SG13G2 files and differs from them only in the SVaricap model cards
(`sg13g2_svaricaphv_mod.lib` and `sg13g2_svaricaphv_mod_mismatch.lib`), where
`kit/svaricap_tlevc.patch` adds `tlevc = 1` to the `dsubw` diode. Without it the diode's
junction potential goes through zero at 52.47 C under ngspice's default temperature law, so
no transient with the varactor runs at 105 C. The fix is the one published with the kit's
issue "sg13_hv_svaricap: ngspice transient fails above 52.47 C with positive control bias";
the kit's maintainers later merged a change of vj instead, which the installed kit does not
carry yet. `tests/test_kit.py` fails if the copy differs from the installed kit by anything
else.

## Sign-off

The project needs the `signoff` command of this machine, which judges every row of the
specification's limits (`signoff/dansvf.limits.toml`, an identical copy of the locked file)
through the configuration `signoff/dansvf.toml`. Each drawn cell has a configuration of its
own (`signoff/svf_int.toml`, `signoff/svf_bank.toml`) with DRC, LVS, extraction and one row on
a short bench of that cell alone: the integrator's transconductance at 300 MHz, between 2.9
and 4.3 mS, and the bank's largest step, at most 1.25 mean steps. A project configuration,
`signoff/dansvf_hot_low.toml`, runs the qrange bench where 1.08 V and 105 C meet typical
transistors (tt_hot_low) and fast transistors with best-case passives (ff_hot_low), which the
locked corners leave out, against the same Q of at least 20 (row q_high_hot_low). The
verdict is the last line of each configuration's run, and only
SIGNOFF PASS is signed off. While any row or part stands in `signoff/pending` the verdict is
at best SIGNOFF OPEN. CI (`.ci/run`) builds everything from source, runs `make test` with
`make tune` and `make tester` beside it, and fails on SIGNOFF FAIL or ERROR or a failed target.

The controller has no configuration of its own. Its rows are in the main configuration, from
two command benches without an analog corner: `logic` (`benches/logic.py`) runs the
self-checking controller testbench on the model tables of every corner and the reset test in
Icarus, and `flow` (`benches/flow.py`) runs the stock flow and reads its slack and routing
reports.

Tools used as installed on the machine: ngspice 45 with the IHP SG13G2 models, Icarus
Verilog 13, Verilator 5, Yosys, OpenROAD and OpenROAD-flow-scripts (`$FLOW_HOME`, by default
/opt/orfs/flow), KLayout with the kit's PCells and DRC deck, Magic and netgen (through
`signoff extract`), Python 3 and `signoff`. `.ci/run` installs matplotlib from PyPI where
Python lacks it, for `doc/plot_datasheet.py` and its test.
