# Design notes

Each design failure met while building dansvf, with its cause and the fix. Figures are from
schematic simulation at the corner named, in the block testbenches under `benches/blocks/`.

## Filter core

- **CMFB tail starved.** The CMFB amplifier's tail had 0.09 V across it because its input
  pair needed too much VGS. The pair was widened into weak inversion, which leaves the tail
  0.15 to 0.18 V.
- **Common-mode latch of the two-integrator loop.** For common mode the two integrators form
  a positive-feedback loop, because the swap that makes integrator 2 inverting does not act
  on common mode. Each node's common-mode conductance must exceed g. A diode-loaded CMFB
  amplifier gave a loop gain of 2.35, too little. A wider pair and a weak cross-coupled PMOS
  pair on its loads raised it to about 2.7, at the cost of phase margin (45 to 56 deg over
  corners and node loads, against the 60 deg aimed for).
- **Pad starved.** The pad's sources sat at 0.09 V, so its tails were in triode and Q stalled
  near 10. A longer pair (L 0.26 um) needs less VGS, which gives the tails their headroom.
- **Tails are poor current sources in this kit.** The lv NMOS behaves as if its Early voltage
  were 2 to 3 V even at L of 1 to 3 um, so a split tail at 0.2 mA is about 10 kOhm and shunts
  the degeneration string. A small MIM from each source node to the opposite tail gate cancels
  the tail's conductance above about 30 MHz. It is sensitive: 1 um on the cap's edge moves the
  pad's conductance at code 63 by about 50 uS.
- **Coarse, compressive Q law.** The first string had an LSB of about 1 kOhm, which steps Q by
  g R/2, about 2.4, while parasitics at 300 MHz capped the top. The LSB is now 190 Ohm.
- **Q fell at the carries (7 to 8, 15 to 16, 31 to 32).** The string was asymmetric, so the
  closed switches' capacitance loaded the two sides differently with code. Each bit is now
  split into two halves about a centre node, with the LSB innermost.
- **Node loss does not track over corners.** The cross-coupled pair cancels a large sum of
  drain conductances (about 0.67 mS per side) whose corner trend differs from the pair's gm.
  Longer PMOS loads (L 0.26 um) and doubled sense resistors cut the sum, and the spread of
  the net node loss fell from 0.35 to 0.30 mS, but it is still +0.18 mS at ss_hot. Longer L or
  higher current density on the cross-coupled pair made tracking worse. Q at code 63 at
  ss_hot stayed near 12. The second core (below) has no cross-coupled cancellation.
- **Phase margin after the load change.** Doubling the sense resistors moved the sense
  divider's pole and zero toward crossover (41 deg). Larger bypass caps brought it back above
  45 deg.

- **Common-mode oscillation near 100 MHz in the assembled core.** For common mode the two
  integrators form a positive-feedback loop (the swap that makes integrator 2 inverting does
  not act on CM), and the CMFB loops, with crossovers near 200 MHz, could not hold it. Node B
  swung 455 mV pp in CM after a 20 mV kick, and the whole circuit carried a 25 mV CM tone at
  its output before any tuning started. Each integrator now has a common-mode feedforward:
  half-size copies of the pair sense the input CM and a PMOS mirror returns that current to
  both outputs, so the pair's output CM current no longer follows its input CM. The mirror
  also carries the pair's bias, and the CMFB loads only trim the rest. The same kick now dies
  to 1 uV within 150 ns (tt). It costs 0.5 mA per integrator.

## Capacitor bank, varactor and DAC

- **Varactor ratio.** The kit's SVaricap gives 1.70:1 at tt (1.53:1 at ss_hot) over 0 to vdd,
  and about 2:1 at best, where the plan needed 2.27:1. A minimum of 0.3 pF with a span of
  0.38 pF cannot be had. Two 10-finger devices per node give a minimum of 0.45 to 0.50 pF and
  a span of 0.26 to 0.39 pF, so code 0 carries about 0.18 pF more than its allowance and the
  overlap at ss_hot is 1.04 bank steps rather than 1.5.
- **No transient with the varactor above 52.5 C.** The SVaricap model's substrate diode
  (`dsubw`, vj of 0.1 V, no `tlevc`) takes its junction potential through zero at 52.47 C under
  ngspice's default temperature law, so every transient with the varactor stopped at its first
  timepoint at ss_hot and AC gave NaN capacitance. We first measured an inversion-mode lv NMOS
  varactor as the alternative (59 to 15 fF for 10/0.5 um, tt), but its whole swing lies within
  0.2 V of vtune and moves with VT. The kit's own published fix (`tlevc = 1` on `dsubw`) is now
  applied to a build copy of the kit (`kit/`), and every simulation runs on that copy.
- **Bank off capacitance 0.57 pF.** The switches had been sized for ss_hot's on-resistance at
  ff_cold's frequencies. Sizing each bit for the highest frequency at which it is on, corner by
  corner, halved the switch width and gives 0.31 to 0.33 pF.
- **Step at 15 to 16 of 347 fF against 204 fF.** Switch parasitics do not scale with the
  small bits' capacitance. Bits 0 to 3 got MIMs 10.7, 7.0, 4.2 and 1.9% wider.
- **Off-state Q of 56 at ss_hot.** Short pull-ups loaded the bottom plates. Pull-ups of L 10 um
  give 92 at tt and 151 at ss_hot.
- **Bottom-plate bias.** A strong pull-down on an off unit would ground it for AC, so off
  plates are held at vdd through weak PMOS (reverse-biased junctions, least off capacitance)
  and on plates are pulled to vss, which gives the on switch its full VGS.
- **Widened MIMs cannot be drawn as one unit array.** The bits 0 to 3 of widened MIMs above
  gave each bit its own unit size, and a common-centroid array needs one. Every bit is now built
  from one 9.12 um unit, and each bit's switch width is in proportion to its unit count, so the
  off capacitance of a bit scales with its units as well. The width a unit trades Q at code 63
  against the top of the range (range and qrange at ss_hot, schematic):

  | Switch a unit | q_high | f_high | overlap_min |
  |---|---|---|---|
  | 10 um | 19.84 | 480.4 MHz | 1.74% |
  | 12 um | 20.42 | 466.2 MHz | 1.74% |
  | 14 um | 20.86 | 453.1 MHz | 1.74% |

  At ss_hot only bit 2 is on at 300 MHz, so its switch alone sets the loss there. We took 12 um.
  The largest step is still 1.16 to 1.21 mean steps (bank_step, four corners, schematic). The
  pull-ups and pull-downs, which do not scale with the bits, are the likely cause (not run down).
  The varactor spans 1.42 to 2.35 of the largest steps (tune_cv, four corners). The even finger counts give the switch unequal source and
  drain areas, so the two sides differ by 2.9 to 3.6% in capacitance.

## Output stage

- **No tail headroom with DC-coupled inputs.** With vcm down to 0.55 V a 1 mA tail under the
  pair had no VDS. The inputs are AC-coupled and biased from the block's own divider.

## Detector

- **Comparator offset of 7.6 mV without mismatch.** The SR latch's NAND inputs loaded the two
  latch nodes differently with the stored state. Two inverters between each latch node and the
  SR latch removed it (0.002 mV).
- **Attenuator step of 3.35 to 1.95 dB in place.** The attenuator was first tuned against a
  25 fF load, but the squarer's preamp loads the tap with about 1 pF, and the 6 kOhm ladder
  with its compensation cap tilted the step by 1.4 dB across 150 to 450 MHz (system AC, tt).
  A ladder of about 450 Ohm a side, wider mux gates and no compensation cap give 2.88 to
  2.90 dB at tt, 2.88 to 2.91 at ss_cold and 2.92 to 2.94 at ff_cold.
- **Comparator kickback of 160 mV on the store.** The StrongARM's tail falls at each
  evaluation and kicks both gates down through the input pair's gate capacitance (80 by 1 um
  devices, about 0.7 pF). vstore sits on a 1.35 pF store half and dropped 160 mV, while vdet,
  driven low-impedance, moved 8 mV, so every decision was wrong. The pair is now 40 by 0.5 um,
  the vdet input gets a 1.35 pF cap behind 2 kOhm so that its kick matches the store's, and
  the controller opens share before the Q compare so that vstore is one half then too.
- **Squarer gain 25 times too low.** At 200 uA per device the squarer's and mirror's output
  resistance set the summing node near 6 kOhm, so the intended gain resistor never acted.

- **Squarer gain spread over corners.** The squarer's gain goes as the preamp gain squared,
  the squarer's transconductance and the feedback resistor, which spread 3.7 times between
  ss_cold and ss_hot, so ss_cold clipped at 10 mV. The feedback resistor is now 50 kOhm, which
  gives 159 mV at 14 mV at tt, 105 mV at ss_hot and 373 mV at ss_cold (clipping above 20 mV).
  The comparator's 3 mV offset is then 3% of the ss_hot level, which still fits the Q budget.
- **Squarer-replica mismatch.** Over 10 seeds at tt the quiescent vdet moved -227 to +360 mV
  with the 145 kOhm resistor (about a third of that with 50 kOhm). The shift is common to both
  values that the loop compares, but it eats the range. The second detector (below) puts a
  two-stage preamp ahead of the squarer.
- **Comparator offset.** The latch NMOS (8u/0.2u) gave most of the worst sample's offset. The
  kit's 2 nm length mismatch does not shrink with area, so the latch and input devices got
  long channels. Worst sample over seeds 1 to 10 was then 3.21 mV against 3 mV. The pair was
  later halved against kickback, and the second detector's offset is given below.

## Whole circuit

- **The mixer fixture was fed from the filter's supply.** Its 3.3 mA showed in the supply
  current. The fixture now has a supply of its own.
- **Operating point not found at some codes.** With the detector off, several nodes float
  behind off switches, and plain Newton iteration never converged: each AC search step went
  through gmin and source stepping (about 1,500 iterations), and at bank code 4 it failed.
  All runs now use rshunt of 10 GOhm and gmin of 1e-10 S, which converge every code in about
  400 iterations. The 10 GOhm shunt adds about 0.1 mV of droop to a 1.35 pF store over 2 us.
- **Controller clock lost edges in the whole-circuit run.** The controller first took its
  50 MHz clock, reset and start from ngspice sources through adc_bridges. In the whole
  circuit its sample windows came out 80 to 120 ns long where 120 ns was set, strobes were
  20 or 40 ns, and it read decisions that the comparator never made, so the run ended out of
  range. ngspice cannot take back an event that it has passed to Icarus when the transient
  rejects a step, which a small deck with few rejections does not show. The clock, reset and
  start are now made inside the co-simulation wrapper, and only the comparator output
  crosses from ngspice to Icarus.
- **First decision taken before the detector settles.** det_en rose with start, and the first
  lower-edge sample was taken one tone settle later (120 ns), while det_sq was still coming up
  from power-down. At ss_cold the stored lower edge sat 17 mV under the settled level, the first
  frequency decision went the wrong way, the bank search ran to 28 and the run ended out of
  range (system bench, ss_cold, 450 MHz, Q 5). A warm-up alone did not cure it: both store
  halves started at 0 V and the first samples had to charge them through the sample switch.
  The controller now waits WARMUP cycles (25, 500 ns) after det_en with both halves tracking
  vdet. det_sq settles within 0.01 mV 300 ns after det_en (whole circuit at fixed codes, tt).
- **Simulation time.** The lv MOS model costs about 12 us per device per iteration in
  ngspice, and the first cut had about 360 transistors, so its whole-circuit transient ran near
  5 ms an iteration. The first cut's bench ran trapezoidal integration at 10 points per cycle
  of the upper edge tone (an earlier note here said 14, which was wrong).

## Tuning run

- **The transient measured a filter 3% lower than the real one.** The first cut's system bench
  ran trapezoidal integration at 10 points a cycle of the upper edge. At a fixed step that is
  the bilinear transform, which moves every tone up by about (pi/10)^2/3, so the loop
  balanced the edges of a shifted filter. The bench now runs a fixed step of 16 points a cycle
  of the upper edge and pre-warps each tone to atan(pi f h)/(pi h). With only the step changed
  (first core and detector, tt) the errors fell from 3.22% to 0.22% in f0 and 17.6% to 9.35%
  in Q at 300 MHz, Q 10, and from 2.35% to 1.08% in f0 at 450 MHz, Q 5 (Q 0.05% and 0.02%).
  So the step accounted for nearly all of the f0 error and about half of the Q error.
- **ngspice cut the fixed step.** At 10 points a cycle ngspice's truncation-error control cut
  99.5% of the steps below h (658 rejected at fixed codes, tt), the pre-warp then overcorrected
  and the edge ratio read 1.27 dB off. trtol has no effect here, because ngspice resets it to 1
  when XSPICE devices are present. A charge floor (chgtol of 10 pC) leaves the step to h: at 8
  points a cycle 2.4% of steps are short, none is rejected, and the edge ratio is within
  0.06 dB of a run at 64 points.
- **The comparator resolved wrongly at the fixed step.** With the step held at 251 ps, the
  latch's regeneration was integrated too coarsely and -6 to -8 mV read as a positive decision.
  The bench adds a chain of 40 ps delayed copies of cmp_clk into dummy loads, which places
  breakpoints for 320 ps after each strobe edge. The first three decisions then read -1.61,
  -8.31 and -25.75 mV, against -1.62, -8.26 and -25.68 mV with ngspice's own step control.
- **The latch flipped after the breakpoint window at 300 MHz, Q 10.** The first frequency
  decision (bank 16, Q code 0) saw vdet 6.52 mV under vstore, kept bit 4, and the bank search
  ran to 25 (system bench, tt, extracted core). We reran the whole circuit to 1.3 us with the
  comparator's internal nodes saved. At the strobe the kick took both inputs down together
  (vstore by 72 mV, the comparator's vdet input by 63 mV), and the latch was still unresolved
  0.6 ns after the strobe, when the 320 ps of breakpoints had ended and the step had grown back
  to 157 and then 313 ps. Across that 313 ps step ln went from 55 mV under lp to 445 mV over
  it, which is the trapezoidal rule's answer to a regenerative node at a step several times its
  time constant. The same decision resolved the right way 0.91 to 0.94 ns after the strobe with
  breakpoints every 40 ps for 2.4 or 3 ns, every 80 ps for 3.04 ns or every 120 ps for 3 ns,
  and at 0.91 ns in a reference with a breakpoint every 10 ps for 3 ns. The bench now sets 38
  breakpoints 80 ps apart after each rising edge of cmp_clk, which resolved it at 0.92 ns with
  steps of at most 42.5 ps, and voids a run in which a latch resolves after them.
- **Breakpoints on the falling edge.** A chain of delayed copies repeats each edge at every
  stage, so a window after the rising edge brought an equal one after the falling edge, where
  the latch only precharges. Stages set to fall 0.1 ps or 1 fs apart still fell 1 ps apart and
  cost as many timepoints. Each copy now has its own rise delay from cmp_clk and falls 1 ps
  after it, so all of them fall together: 172 timepoints in the 3.5 ns after the strobe and 16
  after its fall, against 48 and 48 with the old window (first decision, tt, extracted core).
- **The flip on the comparator alone.** The block testbench `det_cmp_step` drives det_store and
  det_cmp at 0.765 V with differences of -8 to +8 mV in 0.8 mV steps, and runs each at the 396
  ps step of 300 MHz, Q 10 with the old and the new window and at a fixed 10 ps step. With the
  old window 11 (tt), 2 (ss_hot), 16 (ss_cold) and 6 (ff_cold) of the 20 decisions went against
  the sign, and none with the new window or at 10 ps (schematic, no mismatch). `det_cmp` cannot
  show this, because it runs gear under ngspice's own step control.
- **The run hung in the co-simulation.** After the Q pad's decode the controller wrapper had one
  47-bit output port. The Icarus shim of ngspice loops forever on a change above bit 31 of a
  port, so the run hung at its first decision and the CI run of commit be1b7ce timed out after
  100 minutes. The outputs now leave on two ports of 31 and 16 bits, and a test fails on any
  port wider than 32 bits.
- **Tone windows.** After a tone change vdet was still 2.4 mV off at 100 ns and within 0.1 mV
  at 160 ns (first detector, whole circuit at fixed codes, tt). Windows of 100 ns tuned at tt
  in 756 s and 546 s, but at ss_cold the store was 4.4 mV short of the lower edge and the first
  frequency decision went the wrong way, so every window is back at 160 ns.
- **Gear integration damped the filter.** `p1db` and `dr` ran with gear, which lowered the
  in-band gain by 1.2 dB and overstated the compression point (first core, tt: 61.2 mV with
  gear against 37.6 mV with trapezoidal integration, whose gain of -4.90 dB matches AC's
  -4.82 dB). Both decks now set trapezoidal integration.
- **Out of range at ss_cold and ss_hot from detector tilt.** With the first detector the
  preamp lost 0.83 dB from 405 to 495 MHz at ss_cold (0.56 dB at tt), as much as the decision
  it serves, so the frequency search balanced the wrong edges and ran to a code limit
  (system bench, 450 MHz, Q 5).

## Filter core, second version

The second core has AC-coupled, cascoded integrators with their node common mode at vdd/2, a
cascoded input stage, common-mode feedforward, and a Q pad of two weak-inversion pairs on
tapped rppd strings. These were the failures on the way, with figures from the core's block
benches and the assembled-core benches (schematic, kit copy, seed 1).

- **Loss cancellation needs high output resistance first.** The cross-coupled cancellation of
  the first core could not track the drain conductances that it cancelled. Cascoding both sides
  of each integrator made the uncancelled node loss small enough for the pad to cover it.
- **Split tails are poor sources.** The pad's sources now return to ground through their own
  strings, so the source drop, not a tail, sets the current.
- **Steering the two low bits.** Drain steering without cascodes moved Q too little, so the
  first round steered at the gates, whose switches had to be widened for ss_cold. The final pad
  steers at the drains behind wide cascodes on vcn: at ss_cold a 12 um cascode left the pair 0.14 V of drain voltage and q_low rose to 2.30;
  46 um cascodes and a pad scaled by 1.15 give q_low 1.87 to 1.93 at the four corners.
- **Tap steps depend on the corner.** At the cold corners gm R is larger, so a tap change
  follows the resistor ratio and the steps reached 6.8 to 7.7%. The taps were respaced (low-Q
  ratios 1.27 to 1.31, high-Q taps trimmed one by one), and every step is 5.82% or less.
- **The loop-gain formula T = H/(1 - H) was invalid** for the common-mode loop, whose two
  sides load each other. Each CMFB loop is now opened at cm/cms and measured by a voltage and a
  current injection (Middlebrook).
- **A mirror-loaded CMFB amplifier had 3 deg of margin.** Diode loads keep its gain low and its
  output pole high.
- **Common-mode ring at bank code 0.** With the least node capacitance the common-mode loops
  crossed over where the CMFB had little gain left. A CM damping pair on each output fixed the
  ring, but its differential loss held q_high at 23 to 29. It was replaced by a CMFB that also
  steers the feedforward mirror, with a third sense resistor to vdd so that the nodes settle at
  vdd/2 with vmid at 2/3 vdd. pm_min_deg went from 14.0 at ss_cold and 18.0 at ss_hot to 74.9
  and 72.0.
- **Too much phase lead.** The lead caps that cancel the integrator's excess phase made the
  node loss negative at ff_cold and cost q_high at ss_hot (14.7 with 5 um caps). At 2.7 um the
  in-place loss at Q code 63 is near zero at ff_cold.
- **Differential ring at bank 0, Q code 63, ff_cold.** The node loss goes negative near
  700 MHz, and a kick grew from 0.050 to 0.789 V pp in 250 ns. A series RC across each
  integrator's outputs damps it (its damping grows as f squared), at the cost of q_high at
  ss_hot (22.99 to 20.93) and f_high at ss_hot (490.7 to 476.3 MHz).
- **Node loss is 0.06 mS higher at ss_hot than at the cold corners** (open). The integrator's
  NMOS-side output conductance rises from -0.0105 to +0.0068 mS between ss_cold and ss_hot.
  Longer cascodes (0.26 um) over-cancelled at ff_cold, 0.18 um shifted every corner alike,
  wider PMOS sources lowered the node CM, and moving vcn put the cascodes in triode. This is
  what holds q_high at ss_hot near 21.
- **vcn is set by the width of its PMOS source, not by the replica.** At ss_hot the replica
  sinks less than xpn delivers, so xpn sits at the edge of triode (open, noted in the cell).
- **The DAC's law is linear in voltage, the varactor's is not.** The 10-transistor R-2R DAC
  replaced the 134-transistor tree; its largest step is 1.23% of f0 at bank 0, against about
  0.75% for equal capacitance steps.

## Detector, second version

- **The detector tilted between the edge tones.** The first preamp lost 0.56 dB (tt) to
  0.83 dB (ss_cold) from 405 to 495 MHz, which sent the whole-circuit runs at ss_cold and
  ss_hot out of range. Three causes were found and fixed: the Gilbert squarer's 10/0.5 um
  devices at 25 uA put a slow pole at the quad's sources (-0.357 dB alone at tt; now 8/0.13 um
  at 50 uA), the preamp's load poles at 1.6 and 2.5 GHz (-0.24 dB; now cancelled by a zero
  near 600 MHz from capacitive degeneration), and the level-shift divider's transition inside
  the band (its cap now matches the resistor ratio). The degeneration resistor must be rsil
  like the loads: with rppd the tilt moved 0.25 dB between ss_hot and ss_cold. The gain now
  changes by 0.010 to 0.052 dB from 405 to 495 MHz and 0.024 to 0.073 dB from 135 to 165 MHz
  (det_flat, four corners).
- **vdet would clip at ss_hot** at 25 mV in. The feedback resistor is 29 kOhm (was 50), with
  the feedback cap scaled. The signal is 66 to 110 mV at 14 mV in, so the plan's 400 mV at the
  attenuated centre is out of reach inside the supply, and the comparator's 3 mV is 3 to 5% of
  the smallest level compared rather than 0.9%.
- **Ripple of 0.319% at ff_cold.** A larger ripple-pole cap gives 0.18 to 0.27%.
- **Decision time of 2.12 ns at 0.45 V at ss_cold.** The comparator tail is 900 uA, which
  gives 1.95 to 2.06 ns over seeds 1 to 10.
- **Store halves 4 to 5% apart.** A trim MIM on half 2 balances the comparator input and the
  vstore wire on half 1: 0.107% at tt, but 0.43 to 0.65% at the other corners, because the trim
  cannot follow the comparator's gate capacitance (open).
- **Store droop of 0.75 to 2.29 mV over 2 us** (open). Gate tunnelling into the comparator's
  input device, whose drain is precharged to vdd, draws it; without the comparator the droop
  is -0.165 mV at ff_cold. The loop holds a stored edge 160 to 350 ns, about 0.2 to 0.4 mV.
- **Offsets as built (seeds 1 to 10).** Comparator: -1.78 to +2.87 mV at 0.45 V and -1.94 to
  +2.62 mV at 0.9 V at ff_cold, the worst corner, and -1.82 to +1.26 mV at ss_cold, with a kick
  of 20 to 100 mV on a 1.35 pF store half and -0.45 to +0.02 mV left after the compare. Squarer
  (ss_hot, the corner with least headroom): quiescent vdet 599 to 728 mV, rise at 14 mV 83 to
  120 mV, headroom to vdd at 25 mV 126 to 182 mV, and every level step raised vdet by at least
  1.82 mV.

## Supply rejection

- **psr misses on mismatch samples** (open). At tt the supply gain peaks at the filter's centre,
  and psr was 15.7 to 43.8 dB over samples 1 to 5 of the second core. Feeding one block at a time
  from a clean supply on sample 1 (with the vtune cap of the second attempt below in place) found the path in the integrators (31.1 dB with their supply
  clean, 16.0 to 17.7 dB for every other block). No single group of their devices carries it:
  a clean supply on the PMOS loads and cascodes gave 21.3 dB, on the feedforward mirror
  18.8 dB. Three fixes failed: 1.35 pF on vcn (17.5 and 16.7 dB on samples 1 and 2), 2.5 pF on
  vtune (16.2 and 18.3 dB), and 1 pF from each PMOS gate line (cf, pg, vcp) to vdd (9.1 dB on
  sample 1).

## Whole circuit at the four corners

- **Out of range at ff_cold from attenuated frequency decisions.** At bank 16 the edges of a
  450 MHz target lie far above f0, and through the attenuator they raised vdet only 2.6 and
  5.2 mV above its quiescent 857 mV. The comparator read the -2.56 mV difference as "upper
  larger", the bank search ran to 31 and the run ended out of range after 10 decisions
  (system bench, ff_cold, commit 5504759). The attenuated edges had been a fix against the
  first detector's clipping (second review S2), which the second detector no longer needs, so
  frequency decisions are unattenuated. The same run then ended at 0.855% and 4.40%.
- **Q 92% high at 300 MHz, Q 10 (open).** At tt the loop tuned f0 within 0.23% but ended at Q
  code 48 (Q about 19). At the Q decisions vdet rose only 16 to 36 mV above quiescent, so the
  difference between the attenuated centre and the mean edge was 5 to 10 mV between Q codes 32
  and 56, and the comparator's decisions there did not follow its sign: the coarse search read
  +4.5 mV at code 40 as "not yet" and -5.7 mV at code 56 as "high enough". Two attempts
  failed: a 1.5 times larger transimpedance (43.6 kOhm, det_sq rise at 14 mV 99 to 164 mV over
  corners) ended at Q code 2 with a failed AC check after 75 decisions, and with frequency
  decisions unattenuated as well the tuning run stopped with "timestep too small" at 2.05 us.
  Shorter windows (100 ns) failed at ff_cold (14 decisions, Q code 0, a failed AC check). With
  frequency decisions unattenuated alone the run ends at Q code 40, 34.1% high, with f0 within
  0.85% (system bench, tt, schematic). The Q decision needs more vdet signal at the levels that
  the loop applies, or a comparator whose in-place error is well under 5 mV.

- **300 MHz, Q 10 tuned at tt with the longer breakpoint window.** The system bench at tt
  (`signoff sim`, extracted core) ended at bank 5, vtap 10, Q code 35 after 42 decisions,
  0.237% in f0 and 4.779% in Q, and at 450 MHz, Q 5 at bank 0, vtap 10, Q code 17 after 30
  decisions, 0.219% and 2.420%. Every decision at 300 MHz followed the sign of the comparator's
  vdet input (behind its kickback RC) less vstore, two timepoints before the strobe, down to
  -0.05 and +0.81 mV. At 450 MHz two decisions at +0.07 and +0.04 mV read as negative, so the
  threshold in place lies between +0.07 and +0.81 mV. Every latch resolved 0.69 to 1.28 ns
  after its strobe, inside the 3.04 ns window. The runs took 1730 s (300 MHz) and 1872 s (450
  MHz) on one thread, two at a time. The Q decisions that the schematic run above read the
  wrong way at +4.5 and -5.7 mV ran with the same 320 ps window and step, and were probably
  flipped the same way. That run was not repeated.

## Crossed corners

`make crossed` runs each block's shortest bench where the specification's ranges meet the other
way round from the locked corners (`benches/crossed.toml`, outside CI). The table comes from
`make crossed JOBS=3` on the cells of commit e8da0c4 (schematic, kit copy, no mismatch).

| Bench (block) | ss_cold_bcs: ss, 1.08 V, -40 C, bcs passives | ff_hot_low: ff, 1.08 V, 105 C, wcs passives | sf, 1.2 V, 27 C | fs, 1.2 V, 27 C |
|---|---|---|---|---|
| core_int (svf_int): pm_deg, net_loss_ms | 80.7, -0.016 | 88.2, +0.021 | 82.0, -0.013 | 82.7, -0.010 |
| tune_cv (svf_var, svf_bank): overlap_units | 1.99 | 1.81 | 1.99 | 2.13 |
| tune_dac (svf_vdac): fstep_max_pct, settle_ns | 1.19, 53 | 1.03, 68 | 1.19, 60 | 1.28, 62 |
| out_ac (svf_out): gain, bw_ghz | 0.250, 6.6 | 0.224, 4.4 | 0.215, 5.4 | 0.208, 5.0 |
| det_att: step_spread_db | 0.014 | 0.017 | 0.011 | 0.014 |
| det_sq: rise at 14 mV (mV), ripple_pct, settle_ns | **38.6, 0.60**, 95 | 124.3, 0.14, 155 | 105.0, 0.19, 119 | 94.0, 0.18, 119 |
| det_store: droop_mv over 2 us, match_pct | 0.90, 0.32 | **2.60**, 0.001 | 1.27, 0.10 | 2.01, 0.14 |
| det_cmp: offset_high_mv, tdec_low_ns | 0.29, 2.03 | 0.43, 1.44 | 0.34, 1.19 | 0.35, 1.01 |
| range: f_low / f_high MHz, overlap % | 121.1 / 579.3, 3.23 | 94.8 / 496.0, 3.08 | 113.2 / 584.5, 3.27 | 114.4 / 591.3, 3.65 |
| qrange (svf_qpad, svf_gin): q_low, q_high, step % | 1.86, 31.0, 5.43 | 1.86, **17.97**, 5.62 | 1.92, 37.1, 5.61 | 1.94, 34.8, 5.58 |
| stability: pm_min_deg | 66.0 | 79.4 | 66.4 | 66.0 |
| idd (svf_bias and all): idd_ma | 5.48 | 6.39 | 6.13 | 6.35 |

What failed, in bold, is listed in `signoff/pending`:

- q_high is 17.97 at ff_hot_low against at least 20. Like ss_hot (q_high 20.9), it is a hot
  corner, where the node loss is highest (above). With the fix of Q at 1.08 V and 105 C
  (below) the same bench reads 23.67 there.
- det_sq's rise at 14 mV falls to 38.6 mV at ss_cold_bcs (109 mV at ss_cold with wcs
  passives) and its ripple is 0.60% against 0.3%. Only the passives differ from ss_cold, and
  the preamp's gain rests on rsil loads, but the cause has not been run down. The comparator's
  3 mV is then 8% of that level. Not mended.
- det_store's droop reaches 2.60 mV over 2 us at ff_hot_low (the comparator's gate tunnelling,
  as at the locked corners). Not mended.

An earlier run of the same benches on commit be1b7ce (the first round of the second core)
also failed qrange at ss_cold_bcs (Q not monotonic) and gave pm_min_deg 16.9 there and q_high
17.5 at ff_hot_low; the third round of the core mended the first two.

## Drawn core

The integrator and the bank are drawn by `layout/svf_int.py` and `layout/svf_bank.py`, and
every bench simulates Magic's capacitance extraction of them. Figures below are from the
extracted cells unless marked schematic.

### svf_int

- **MIM top plates open in LVS.** The cmim PCell draws its TopMetal1 inside the MIM edge for
  the 2.7, 4, 4.2 and 12 um caps and 0.02 um outside it for 2.5, 5 and 25 um, so tabs that
  only met the edge left the smaller caps open (with TM1.b and MIM.e errors). Each tab now
  starts from the middle of its cap.
- **rppd segments too close.** Series segments at 1.0 um pitch broke pSD.b, Sal.b, EXTB.b and
  EXTB.c, and 1.3 um still broke Sal.b. They sit at 1.4 um.
- **Latch-up rules.** LU.a fired on PMOS more than 20 um from an n-tap, and LU.b on the cascode
  row once blank tracks had pushed it away from the p-tap. A full-width 1 um ntap strip and
  p-taps beside the cascode row mend both.
- **M2.b notches** between 0.4 um via pads on 0.3 um tracks. Tracks are 0.4 um at 0.7 um pitch.
- **LVS shorts and splits.** The cm riser ran through the tail cap's bottom-plate via (cm to
  vss, and outn to vdd at the same time, not isolated separately), and zero-length Metal3
  connectors split cf, pg and pm. Both were redrawn.
- **f_high at ss_hot 438.3 and 441.6 MHz** with the passives below the transistor array
  (range, svf_int extracted, old bank, estimated wire loads still in). The long gate and
  output connectors cost g as well as capacitance, because wiring on gp divides the signal
  behind the 0.94 pF coupling cap. With the passives beside the array the same run gives
  454.6 MHz, and wiring on outp fell from 47.4 to 31.7 fF.
- **Q at code 63 at ss_hot 17.3 against 20.9** (qrange, svf_int extracted). The long rppd
  resistors are RC lines at 300 MHz. One r3_cmc instance puts its body capacitance at its two
  ends and shows no loss, while 8 segments of 48 um give 12.3 uS of conductance at the driven
  end of a sense resistor against 4.7 uS (a check deck on the model alone, ss_hot). The node
  loss rose by 0.037 mS (core_loss). The gate trims xnfp and xnfn grew from 2.5 to 3.5 um,
  which takes the net node loss at ff_cold from 0.083 to 0.001 mS and the total node
  conductance at ss_hot from 0.201 to 0.139 mS (core_loss, both cells extracted, 6 um bank).

### svf_bank

- **p and n columns interleaved** gave 27.0 fF from p to n. The n half is now the mirror
  image of the p half, which gives 4.1 fF.
- **A TopMetal1 plate for each unit** gave 41.0 fF from p to vss through the plates' fringe.
  One plate for each half gives 20.5 fF.
- **bp and bn buses interleaved** (bn0, bp0, bn1, ...) coupled across the sides (bn3 to bp2
  6.9 fF). All bn buses now lie below all bp buses, with cross-bit coupling under 0.5 fF.
- **Bit 0's switch off the axis** loaded bp0 with 9.8 fF against 6.3 fF on bn0. On the axis it
  is 7.8 against 7.1 fF.
- **First DRC run.** Outer contacts of the gate bars lay outside the poly (Cnt.g) and the
  pull-up via pads were under the minimum area (M1.d). Both were redrawn.
- **The drawn bank doubles its off capacitance.** At code 0 the differential capacitance at
  ss_hot is 224 fF against 107 fF on the schematic, with 12 um of switch a unit (a single
  frequency deck on the bank alone). The switches' Metal1 strips couple drain to source at
  about 0.13 fF for each um of width, each unit's bottom plate and track carry 2.6 to 7.9 fF
  to the rails, each top plate 20.6 fF to vss, and Magic's separate fingers show about 14 fF
  more junction capacitance than one multi-finger device of the same areas. f_high at ss_hot
  fell from 466.2 to 374.5 MHz (range, both cells extracted). Attempts:
  1. Layout (the items above): 365.6, then 378.2, then 379.4 MHz (range, bank extracted).
  2. 6 um of switch a unit in place of 12: 418.4 MHz (range, both cells extracted).
  The row stays open. Closing it needs a wider tuning ratio than this bank gives: a larger
  unit with a larger g, or less fixed capacitance on the nodes.
- **Step non-uniformity.** The largest step is 1.32 to 1.38 mean steps (bank_step, extracted,
  6 um bank) against at most 1.25. Bit 0's unit carries 7.9 fF of track and bus to the rails,
  bit 4's 2.6 fF, so the small bits step less and the carries more. Not mended.

### What extraction moved

Schematic figures are from the CI run of commit e8da0c4 (old bank of widened MIMs, estimated
wire loads); extracted figures from the CI run of commit 12912e3 (one-unit bank with 6 um of
switch a unit, trims 3.5 um, both cells extracted). The change of bank and trims is in both.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| f_low, MHz (schematic / extracted) | 113.1 / 108.8 | 88.5 / 85.3 | 104.3 / 100.7 | 138.0 / 132.5 |
| f_high, MHz | 584.1 / 498.1 | 476.5 / 407.3 | 573.2 / 489.9 | 678.7 / 578.0 |
| overlap_min, % | 3.49 / 2.96 | 2.41 / 1.72 | 2.63 / 1.81 | 4.32 / 4.46 |
| Q at code 63 | 35.0 / 33.9 | 20.9 / 21.5 | 39.0 / 39.1 | 42.0 / 43.4 |
| noise, uV | 86.4 / 86.6 | 102.8 / 103.3 | 73.3 / 71.9 | 70.5 / 72.2 |

- The top of the range fell by 14 to 15% at every corner, almost all of it the bank's off
  capacitance (above). The bottom fell by 3 to 4%, the wiring's share of a node that is large
  there.
- Overlap fell at the slow corners, where the bank's steps now reach 1.32 to 1.38 mean steps.
- Q at code 63 is back where it was because the trims were grown for it. Without them it fell
  to 16.2 at ss_hot.
- Noise hardly moved (not split by source).

### Open questions

- The rppd model carries its own body capacitance, and Magic extracts the poly's capacitance to
  the substrate too (about 4.8 fF for each 48 um segment). The model drops its own share only
  with `postsim` set, which the extracted netlists do not set, so the resistors' capacitance
  may be counted twice. Not run down.

### Simulation time

Magic writes every finger and every MIM unit as a device of its own. A range run at ss_hot
took more than 430 s on that netlist against 204 s once parallel fingers of equal sizes and
MIM units were merged into devices with m (`layout/merge_parallel.py`). Merging fingers into
one device with summed ng is not exact, because the MOS model counts the shared diffusion
differently: two 4 um fingers read 5.31 fF at the drain and one device of ng 2 with the same
areas 4.51 fF (tt). Merging by m gives the same g and output capacitance as Magic's netlist
to 0.1% (core_int, tt).

## Model, controller and flow

### Model

The model's tables come from each block alone at the run's corner and sample (`model` bench,
extracted svf_int and svf_bank, other blocks schematic). Against the extracted filter's AC
peak at six fixed code sets it is within 0.15 to 0.37% at the four corners, and 5.8% with
bits 0 and 1 of node B's bank crossed (tt and ss_hot, run by hand before the fault was planted).

- **Bank steps do not add up by bit.** At tt the steps of the single bits sum to 1238.5 fF at
  code 31, but code 31 measures 1198.6 fF, which left the model 2.75% low at bank 31, vtap 31.
  The bank is now a table of all 32 codes (0.27%).
- **The comparator's offset depends on where it is read.** Referred to vdet and vstore, ss_hot
  read -4.58 mV, because the 5 kOhm, 1.35 pF kickback filter was still recovering 30 ns after
  the preset strobe. Between the pair's gates it reads +0.33 mV (det_cmp block bench +0.46 mV).
  With -4.6 mV in the model the 300 MHz loop ran to bank 31 at ss_hot. The offset is now taken
  at the pair's gates, which is what the loop sees.
- **The DAC and both varactors stopped a transient at ss_hot** ("timestep too small" at
  204.7 ns). The DAC's time constant now comes from its AC output impedance into the wells.
- **Mismatch samples spoilt the varactor table.** An AC current on vtune coupled through the
  unequal halves and gave a varactor conductance of -0.33 mS on tt sample 1 (Q error 57%). The
  DAC impedance is now measured in a pass of its own with the varactor drive off.
- **det_sq is not square-law.** K falls with level, 7.9% off the fit at tt and 14.5% at ss_hot.
  The model keeps one fitted K.
- **Run time.** The first ss_cold run passed 3 minutes. The detector tone moved to 150 MHz with
  250 ps steps, the comparator's timeline was shortened and the peak check cut to six code sets
  of 40 points. Nominal runs take 93 to 154 s and sample runs 52 to 110 s (two at a time).
- **Loop errors on the model (open).** The worst Q errors are all on sample 3, which has the
  largest positive offset (+1.6 to +1.7 mV): 31.0% at ss_hot (300 MHz), 10.98% at ff_cold and
  9.61% at tt. At ff_cold sample 6 the 450 MHz loop kept vtap 13 although vtap 14 was still
  above the target (1.633%). Both come from decisions on a vdet difference of a few mV. A
  trace of the 300 MHz loop on the ss_hot sample 3 tables (Icarus, model) shows why: at the Q
  decisions near the crossing the attenuated centre lifts vdet only 14 mV above its quiescent
  706 mV, and the difference to the mean edge moves about 1 mV for each 0.5 of Q, so the
  +1.59 mV offset holds the crossing back until Q 13.1. Node A carries about 60 mV at the
  centre there (about 80 mV at tt, 24 mV of vdet), not the planned 100 mV, because the tone
  levels follow the Q code on the schematic core's Q law at tt, and the same code gives a
  lower Q at ss_hot (8.8 at code 40 against 10.7 at tt, model). Raising the levels is bounded
  by the input P1dB at the fast corner. More gain ahead of the
  squarer (second review S1) would shrink the offset's share. Not mended. At ss_hot 450 MHz
  lies above the range on every sample.
- **Tool notes.** Verilator 5.046's `$sscanf` returns -1 when a line ends before its format, so
  table lines are cut into tokens first. Icarus 13 has no `case` on strings (it stops with
  "%cmp/u operand width mismatch"), no output arguments of functions and no unpacked string
  parameters. The response is computed again only when a code, the tone or vtune moves, which
  took a loop in Icarus from 4 min 51 s to about 7 s.

### Controller

- **busy fell a cycle before done rose.** done was registered one cycle after the end state.
  Found by the controller bench's start_mid_run case. done and oor are now decoded from the
  end state.
- **A one-cycle start after a finished run did nothing,** since the end state only returned to
  idle. Found by reading the code. A run now starts straight from the end state.
- **Q_SETTLE of 3 never reopened share before the compare.** The minimum is 4, and test-mode
  windows are held at 4 or more.
- **The hop limit accepted 199 cycles, not 200.** The hop counter now starts at HOP_LIMIT.
- **Test-mode decisions never started with a forced tone.** A forced tone equal to the first
  tone of the decision would not change, so the synthesizer would not answer. Tones are off
  through the decision's warm-up.

### Flow

- **`report_worst_slack -corner` does not exist in this OpenROAD (STA-0562),** and the stock
  report gives one worst over both corners. `flow/corner_report.tcl` reports each corner
  with `report_checks -corner`, and the flow bench reads those sections.
- **The first flow took 9.1 minutes,** 378 s of it in detailed routing with 421 Metal2
  spacing and short violations after the first pass. One free site beside every cell cut the
  router from 7.9 to 5.4 CPU minutes, and the flow now takes 5.6 to 7.3 minutes on two cores.
- **The platform's make_tracks.tcl** puts Metal2 tracks at 0.42 um and Metal1 at 0.48 um,
  against the technology LEF's pitches. `flow/make_tracks.tcl` sets 0.48 in x and 0.42 in y.

### CI time

The `.ci/run` of 3729a7a took 61 min 12 s on 8 cores, over the 60 minutes it must keep to. The
whole-circuit runs took 875 s (ss_hot, out of range), 2141 s (ss_cold), 2225 s (tt, 300 MHz),
2341 s (tt, 450 MHz) and 2475 s (ff_cold), so the ff_cold run would have passed the old
40-minute time-out of the system bench, which is now 50 minutes. The strobe window of 3.04 ns
costs part of that; the rest of the cores go to range (6 to 8 min a corner), qrange (9 to
10 min), p1db (5 to 6 min), dr, psr (10 samples of 2 to 3 min) and the 28 model runs (85 to
159 s). range and qrange sweep every code at full resolution and dr repeats noise and p1db,
which are the first places to trim. Not done yet.

Each AC step of a search solved the macro's operating point from a cold start, about 790
iterations and 4.5 s, which made it the larger part of range, qrange and every bench that
tunes with `benches/lib/tune.ctl`. Newton alone never converges there, and dynamic gmin
stepping was the path taken. With `gminsteps=10` the operating point comes by spice3 gmin
stepping and then source stepping in 210 to 830 iterations at the four corners, to the same
solution (node A within 9 uV, scratch deck on the extracted core). qrange at tt went from
7 min 47 s to 4 min 51 s and range from 6 min 0 s to 3 min 23 s with the same figures
(`signoff sim` at tt, extracted core, other runs on the machine).

- **gminsteps=10 everywhere broke the model bench.** Set in the signoff options, it took the
  `.ci/run` of 795f8dd to 46 min 58 s, but spice3 gmin stepping prints a singular-matrix
  warning at the varactor's internal node, which the model bench reads as a failed run, so
  model_fpeak and most loop runs gave no figure. qrange and stability at ss_cold also fell
  back to ngspice's transient operating point for 4 of 75 and 8 of 21 solutions, where
  source stepping failed too. The option now stands only in the fixture (noise, p1db, dr, psr,
  idd) and in range, whose runs took it at every corner and sample in that run with no
  fallback, and the fixture's benches skip the cold-start Newton as range and qrange do. The
  `.ci/run` of ee3522a took 47 min 2 s, with the whole-circuit runs at 623 to 2140 s. The
  `.ci/run` of 8f8557a took 46 min 18 s, with the whole-circuit runs at 860 to 2192 s and the
  configuration of 1.08 V and 105 C (two qrange runs, 1025 s on one core) beside the main one.

## Start-up

- **The filter nodes locked into a common-mode oscillation after an ordinary power-up.** After
  a supply ramp of 1 or 10 us, or a release of node A and node B from opposite rails, the
  common modes of both nodes swung out of phase between about 0.14 and 1.1 V near 3 MHz and
  never settled: 804 to 1025 mV peak to peak at every corner except ff_cold after a 10 us ramp
  (`startup` and `release` benches, extracted core, commit bf70999). The system bench ramps
  the supply in 0.2 us, and no earlier bench ran a slower ramp or started the nodes away from
  vdd/2.

  Cause: an integrator holds its output's common mode only while its gates' common mode stays
  within about 0.1 V of vcm. A DC sweep of the gate bias (scratch deck, schematic, not kept)
  moved node B by 17 mV for +0.05 V at the gates and by 306 mV for +0.15 V at tt. Up, the pair
  sinks more than the feedforward mirror and the CMFB can return. Down, pair and mirror cut off
  together and the output floats. The coupling caps carry a node's common-mode step to the next
  integrator's gates, so a node that is off by more than that drives the other node to a rail,
  and the caps recharging through the bias resistors set the period. Attempts, on scratch
  copies of the cell with the start-up decks (schematic, 16 to 80 cases of corner, ramp or
  release and bank and Q code, not kept):

  1. A sink on each output that the CMFB amplifier turns on above the operating point. It
     settled at tt and still oscillated at ss_cold, where the Q pad's slow PMOS supply sources
     about 90 uA more than the pad sinks while node A is high. 2. PMOS switches from the gates
     to vcm, closed while the CMFB amplifier is saturated. It settled at the codes of the
     benches, and oscillated at bank 0, Q code 63 at ss_hot and ss_cold. The switch races the
     node: it must absorb the coupling caps' current while the node moves, and the charge it
     returns lands on the shared vcm line. An ideal window reset failed at the same codes once
     its window grew from 0.1 to 0.15 V or its conductance fell from 200 to 50 uS. 3. Fix: a
     clamp on the gates' common mode from above. The feedforward current is the gates' common
     mode as the pair sees it, so a copy of it (1/32 of xfd) is held against a tail copy at
     about 1.5 times its operating value, and the excess pulls both gates down. The pair then
     cannot outrun the mirror by much, and a node's step no longer drives the other node to a
     rail. It settled in all 80 cases (four corners, both ramps, both releases, a 100 ns dip of
     the supply to vdd/2, bank 0 or 31 with Q code 0 or 63), and in the 24 hardest of them with
     reference widths from 0.7 to 1.1 um and clamp widths of 2 and 3 um. The clamp draws about
     1 nA at the operating point, where its node sits near 0.1 V, and adds about 2 fF to each
     gate: g at ss_hot fell from 2.93 to 2.917 mS (int_g, extracted, against at least 2.9). The
     CMFB loops' margins moved by 0.6 deg or less and Q at code 63 fell by 0.4 to 1.5%
     (stability and qrange, schematic, every corner).
- **The stability bench's kick transient stopped on its last point.** With the clamp drawn
  in, the 340 ns transient at ss_hot ended with "timestep too small" at exactly 340 ns, on
  its last step of the 0.04 ns grid, which voided cmfb_pm there (`.ci/run` of b8437db). The
  run now ends at 340.02 ns, past every measurement window, and gives 58.9 (ff_cold) to
  75.0 deg (ss_hot) at the four corners (`signoff sim`, extracted core).
- **What the clamp moved elsewhere.** Its devices lowered g by 0.45% (int_g), and the top of
  the range at ss_hot fell from 407.3 to 405.0 MHz. Two figures that were met by a small
  margin now miss: the whole circuit at 450 MHz, Q 5 at ss_cold stopped one varactor tap short
  (bank 0, vtap 7, 1.905% against 1.471% before), and the model's worst Q error at tt, on the
  sample with the largest comparator offset, rose from 9.609% to 13.559%. Both rest on
  decisions over a few mV at a code step (Model above, and signoff/pending). The same circuit
  gave 1.053% at ss_cold when its operating points took another path (`.ci/run` of 795f8dd):
  that run moves by a tap on a numerical difference. Figures from the `.ci/run` of ee3522a.

## Q at 1.08 V and 105 C

- **Q 20 was missed at 300 MHz at 1.08 V and 105 C with typical and with fast transistors.**
  The locked corners take 105 C only with slow transistors. The project's row
  q_high_hot_low (`signoff/dansvf_hot_low.toml`: qrange at tt_hot_low, tt at 1.08 V and 105 C,
  and at ff_hot_low, ff with best-case passives) read 19.02 and 16.33 against at least 20
  (`signoff run`, extracted core, commit 6090230).

  Cause: node A's loss at Q code 63. A scratch deck (not kept) split node A's admittance at
  the resonance by block, with a zero-volt source on each block's pins. Its total was
  0.104 mS at tt, 0.089 at ss_cold, 0.096 at ff_cold, 0.138 at ss_hot, 0.169 at tt_hot_low
  and 0.193 at ff_hot_low. Most of the rise hot at 1.08 V comes from the integrators' output
  conductance, node B's reflected into node A through integrator 2. Each transconductor has
  about 0.53 V for its PMOS source and cascode and 0.55 V for its NMOS pair and cascode at
  1.08 V. At tt_hot_low the integrators' PMOS cascodes sat 16 mV above their saturation
  voltage, at ff_hot_low 9 mV below it. The input stage's cascodes, and the pad's, sat 5 to
  80 mV inside triode there. The output stage's 30 kOhm gate bias put a further 0.033 mS on
  node A at every corner.

  What bounds the mend: at bank code 0, Q code 63, ff_cold, node A's loss at its resonance
  (475 MHz) was +0.0015 mS (the integrators' phase lead runs ahead of their lag there), and
  the stability bench's kick fell only to 0.49 of its size in 250 ns. Whatever lowers the
  loss at code 63 at 300 MHz at every corner alike lowers it there too and starts that ring.
  Attempts, each on the extracted core with the scratch deck and the benches named:
  1. The output stage's gate bias four times longer and the input stage's NMOS cascodes
     at L 0.13 um: q_high 20.55 at ff_hot_low, but the kick at bank 0, Q code 63, ff_cold
     grew 27.7 times (stability, voided): the flat 0.033 mS had held that corner.
  2. The pad's tap switches a third as wide: 14% less pad loss at code 63 at ff_hot_low but
     21% less at ss_cold at 421 MHz, where bank code 0 needs it: the switches' share of the
     string is as large cold as hot.
  3. vcn 25 mV lower (svf_bias's cascode replica wider): the pad's cascodes gained room hot,
     but the integrator's g at ss_hot fell from 2.917 to 2.828 mS (int_g, against at least
     2.9).
  4. A series-RC damper whose loss grows as f squared on node A in place of the flat loss,
     with rhigh (whose resistance falls hot), and the high-Q taps 3% further apart each:
     20.37 at ff_hot_low, steps up to 9.2% at ff_cold. rhigh's slow corner is 1.66 times its
     fast one, so at ss_hot a damper of that size cost as much as the flat loss had.
  5. vcp swept by the width of its diode (1 to 3 um): near 1.3 um it adds loss cold and
     takes it away at ff_hot_low; beyond 2 um it costs the hot corners 0.74 of what it gives
     the cold ones.
  6. The set below with the input stage's replica left as it was: 20.82 at ff_hot_low, but
     only because that replica no longer matched the new cascodes and its sources lifted
     node A 47 mV above vdd/2 at tt (startup), which gave the NMOS cascodes on node A room.
     With the replica scaled to the new devices node A sits 22 mV up, as before, and
     ff_hot_low read 19.92.

  Fix, in the blocks not drawn (svf_int and svf_bank are unchanged):
  - svf_out: the gate bias is 0.5/100 um rhigh (0.2 to 0.47 MOhm), and a series RC across
    node A (two 6.4 um MIMs, rhigh 1/3.4 um) damps it with a loss that at ff_cold is 2.5
    times larger at 475 than at 300 MHz.
  - svf_gin: NMOS cascodes at L 0.13 um and PMOS cascodes half as wide, each scaled to the
    stage's current as in the integrator, and the replica's copies scaled with them.
  - svf_bias: vcp's diode 1.3 um wide (was 1 um).
  - svf_qpad: cascodes 27.6 um (was 46), and from tap 5 on each high-Q tap 3% further from
    the last than before (1.34 times at tap 15), switches scaled with their taps. The
    controller's tone-level edges follow the new law at tt (2, 9, 16, 23, 30, 36, 43, 50,
    58, from 2, 9, 16, 23, 30, 37, 45, 52, 61), and the model's tables were made again
    (the model bench at each corner's nominal sample, as `make tables` runs it).

  Figures (`.ci/run` of 8f8557a, extracted core): q_high 20.47 at ff_hot_low, 21.72 at
  tt_hot_low, 21.79 at ss_hot, 40.30 at tt, 33.98 at ss_cold, 59.04 at ff_cold; q_low 1.86 to
  1.87 at the locked corners (1.73 and 1.80 at the crossed ones); the largest Q step is 8.2%
  (ff_cold, 5.9% before), at a high-Q tap's first code. At ff, 1.08 V, 105 C with slow
  passives (`make crossed`'s qrange, schematic, signoff sim) q_high is 23.67 (17.97 before).
  The kick at bank 0, Q code 63, ff_cold falls to 0.39 of its size in 250 ns (0.49 before).
  What else moved, against the `.ci/run` of ee3522a: noise up 3 to 9% (107.8 uV at ss_hot),
  f_high within 0.3% (406.1 MHz at ss_hot), the least CMFB margin at ss_hot 63.4 deg (75.0),
  the supply rejection's worst sample 15.6 dB (12.8), the whole circuit at 450 MHz, Q 5 at
  ss_cold 0.814% (1.905%), and the model's loop Q error 10.746% at tt (13.559%), 17.543% at
  ff_cold (16.077%) and 11.337% at ss_cold (5.046%), each on the sample with the largest
  positive comparator offset. The last is a row that held at ss_cold and no longer does; its
  cause there has not been run down beyond the larger Q steps near the code the loop ends on.
- **The stability bench's kick transient failed on its last step.** In the `.ci/run` of
  14e88a9 ngspice's last step onto tstop (350 ns), of 5e-23 s, failed with "timestep too
  small" at ss_hot, which voided cmfb_pm there, as the same step had at 340 ns (b8437db) and at
  340.02 ns (ff_cold, with an earlier pad of this fix). A rerun of that corner's deck gave the
  same failure. A stop condition now ends the run at 345 ns, past its last window, on a normal
  timepoint; the same deck then gave the same decay figures and no error.

## Loop Q error after the tap spread

- **The loop's Q error on the model grew after the high-Q taps were spread.** With the
  worst-sample comparator offset the model bench read 10.746% at tt, 11.337% at ss_cold
  (5.046% before the spread) and 17.543% at ff_cold (`.ci/run` of 8f8557a), and at ss_hot it
  printed no figure: 450 MHz is out of range there, and the bench printed nothing when a loop
  ended out of range.

  Showing it: the model bench now reads a loop that ends out of range at the codes where it
  stopped (the testbench prints the centre and Q there with out_of_range), so every corner
  has a figure. At ss_hot (signoff sim, 6 samples) that gave 63.3% (450 MHz, Q code left at
  0) and, at 300 MHz, Q 10, 48.1% on sample 3, whose Q search ran to code 63.

  Cause, in two parts:
  1. The Q law was uneven. From tap 5 each high-Q tap is 3% further from the last, but the
     steering of qs0 and qs1 took 1/42 and 2/42 of the pair as before, so the whole extra
     ratio fell on each tap's first code: 8.0 to 8.3% at ff_cold and 6.5 to 7.7% at tt, where
     the other codes stepped 4.5 to 5.5% (qrange, extracted core, signoff sim).
  2. The model's Q law was low. Against qrange on the extracted core at the same bank and
     vtap, the model read 9.69 against 11.78 at tt, Q code 36 (18% low), and 23.65 against
     40.92 at code 63 (42% low; ss_hot 14.80 against 21.97). The difference was about 0.018
     in 1/Q at every code from 16 up (0.012 at code 0): the model held each integrator's output at a DC
     node, so it left out y12, the current that the output's swing sends back into the
     input. Around the loop that current acts as (g + y12)^2 in place of g^2, and a
     capacitance from input to output adds lag, and an equivalent 8 fF a side gives the 0.018.
     Because the model read Q low, its loop ended 3 to 4 codes above the transistors' code for
     the same Q, at tt and ff_cold near the tone-level edge at code 36, where the tone is
     3 dB lower and the comparator's offset moves the result twice as far.

  Attempts (model bench, 6 samples, worst sample; signoff sim at tt, ss_cold and ff_cold):
  1. High-Q steering widened to even the law (below): largest Q step 6.59% at ff_cold
     (8.25%), 6.03% at tt (7.69%), q_high_hot_low 20.62 (20.47); but on the model's old Q law
     the loop Q error read 12.408% at tt, 7.471% at ss_cold and 18.246% at ff_cold. Two other
     shares of the two steered devices were tried on the way (2.575 and 5.325%, 2.725 and
     5.175% of the side): the first left the qs1 code's step at 6.2 to 6.6%, the second the
     third code's step at up to 6.8% at ff_cold (qrange).
  2. The model takes y12 (below): its Q now follows qrange within 4.3% at every code and
     corner (0 to 1.7% at tt), model_fpeak 0.087 to 0.405%, and the loop reads 12.516% at tt (450 MHz, Q 5),
     4.113% at ss_cold, 12.461% at ff_cold (300 MHz, Q 10), and at ss_hot 10.823% at 300 MHz,
     Q 10 (60.985% with 450 MHz out of range).
  3. Tone-level edges moved by -1, +1 and +2 codes on the same sample tables (Icarus, model):
     no final code moved except two 450 MHz runs at ff_cold with +2; the final codes now lie
     away from the edges, and the edges are not what is left.

  What is left: every worst figure is on sample 3, with the largest positive offset
  (+1.51 mV) and the lowest detector gain of its corner (318 V/V^2 at tt against 393 to 530;
  248 at ff_cold against 297 to 418). A Q decision moves about one code for each 1 mV of
  offset. On sample 3 at tt the step from code 19 to 20 at 450 MHz is 7.8% (5.0% on the
  nominal sample), where the low-Q pair hands over to the high-Q pair, and an offset of
  1.5 mV or more moves the result onto code 20 (1.25 mV does not). At ff_cold sample 3 ends
  on code 32 even with no offset (+5.8%) and on code 33 (+12.5%) from 1.0 mV. Mending that
  needs a larger decision signal or a smaller offset, not the Q law.

  Fix, kept:
  - svf_qpad: the high-Q pair's steered devices take 2.65% (qs0) and 5.25% (qs1) of a side's
    62.79 um (were 1/42 and 2/42), the main device 57.83 um, so that a tap's extra 3% is
    spread over its four codes; the low-Q pair is as it was, and code 63 is the same
    share as in attempt 1 (q_high at ff_cold 60.43, dm_decay 0.45 at bank 0, code 63,
    ff_cold, 0.39 before).
  - The controller's tone-level edges follow the new law at tt: 2, 9, 16, 23, 29, 36, 43,
    50, 58 (level 5 from code 29, was 30).
  - The model bench measures the integrator's reverse admittance (inputs held, output
    driven) and writes g and lag of g + y12; the model tables and tester vectors were made
    again.

  Figures (`.ci/run` of 83b21ae, extracted core): model loop Q error 12.516% at tt (450 MHz,
  Q 5, sample 3), 4.113% at ss_cold, 12.461% at ff_cold (300 MHz, Q 10, sample 3), every
  other sample within 4.6%; at ss_hot 60.985% (450 MHz out of range) and 10.823% at 300 MHz,
  Q 10; model_fpeak 0.087 to 0.405%. q_low 1.859 to 1.875, q_high 21.97 at ss_hot to 60.43 at
  ff_cold, q_high_hot_low 20.62 (ff_hot_low) and 21.88 (tt_hot_low). The whole circuit at
  450 MHz, Q 5: tt 0.763/6.772%, ss_cold 0.805/3.002%, ff_cold 0.525/2.695% (f0/Q); at
  300 MHz, Q 10, tt 0.165/1.308%. Noise 107.7 uV at ss_hot, P1dB 30.4 mV at ff_cold (31.4
  before).
- **The stability bench's kick transient failed on its stop.** In the `.ci/run` of 83b21ae
  the stop on time at 345 ns, the fix above for the same failure at tstop, failed at ss_cold
  the same way: the step onto that time, 5e-23 s, gave "timestep too small" and voided
  cmfb_pm there; the same deck failed again when rerun. A stop on time sets a breakpoint as
  tstop does. The run now stops on v(tnow), a B source equal to time, which sets no
  breakpoint, at the first timepoint past 345 ns; the same deck then gave the same figures,
  and signoff sim of the bench read 66.2, 63.4, 64.7 and 58.9 deg at tt, ss_hot, ss_cold and
  ff_cold (dm_decay 0.45 at ff_cold), as did the `.ci/run` of f8ff1d9.

## Loop Q error: the decision signal

- **The worst-sample comparator offset moved the Q decision about one code.** After the even
  Q law and the reverse admittance in the model, the loop's Q error on the model still read
  12.516% at tt (450 MHz, Q 5), 12.461% at ff_cold and 10.823% at ss_hot (300 MHz, Q 10), all
  on sample 3 (`.ci/run` of f8ff1d9). The case at ff_cold, 300 MHz, Q 10 now has a row of its
  own in `signoff/dansvf.toml`, loop_q_err_300_ff_cold, which read 12.461% on sample 3 at
  1feddc8 (model bench, signoff sim, 6 samples).

  Cause: too little vdet for one Q code. A trace of the 300 MHz loop on the ss_hot sample 3
  tables (Icarus, model) read the attenuated centre 16 to 20 mV above quiescent vdet, and the
  difference to the mean edge moved 0.8 to 1.2 mV from code to code near the crossing,
  against an offset of +1.46 mV. Scaling the tables showed what would mend it: with K twice
  that of the tables the worst sample read at most 5.8% at every corner, with the offset halved 7.7%
  at tt and still 10.8% at ss_hot, because the pedestal and the droop stay; no loop came
  within 119 mV of the clipping level (model, loop on the six sample tables of each corner).
  A larger decision signal was therefore taken, not a smaller offset: halving the StrongARM's
  offset needs four times its input pair's area, and the pair's gate tunnelling, which
  already droops the store by 0.75 to 2.29 mV over 2 us, would grow with it.

  Why not more transimpedance or more preamp gain: quiescent vdet already spreads 0.41 to
  0.99 V over the samples, and that spread is the feedback resistor times a small
  difference of two large currents, so a larger resistor doubles it. More gain ahead of the
  squarer puts the quad further into its tanh: on the tanh law, with the quad's signal at
  the compared level near 0.55 of 2nVt, the incremental gain grows 1.6 times where K at
  small signal doubles.

  Fix, kept:
  - det_sq's Gilbert squarer runs at 100 uA (was 50) with every device of the quad, its tail
    switch and its tail mirror twice as wide, at the same density, so that gtail and the
    quad's operating point stay where they were. The level-shift caps are twice the area, as
    the lower pair's gate load is. The rest-current mirror is 60 to 76 um (was 30 to 40),
    which puts quiescent vdet where it was (747 mV at tt, 749 before), and the ripple-pole cap
    is 36 um (was 35).
  - The model bench fits K through 7 and 14 mV, where the loop decides, and no longer through
    25 mV. At 25 mV the squarer's gain is 4% (ff_cold) to 40% (ss_hot) under its gain at
    5 mV, and a fit through 25 mV gave the model a K 0.6 times the transistors' at the
    compared levels (627 against 1030 V/V^2 at ss_hot, nominal sample). The fit's largest departure from
    the 7 and 14 mV points is 0.02 to 5.24%.

  Figures (det_sq block benches, schematic, four corners): rise at 14 mV 122 to 204 mV (66 to
  109 before), quiescent vdet 526 to 847 mV, headroom to vdd at 25 mV 30 to 100 mV (154 to 261
  before: above about 20 mV vdet now clips on the worst samples), settling to 0.1% 81 to
  151 ns (ss_hot; plan 150 ns, listed), ripple 0.15 to 0.29%, gain change from 405 to
  495 MHz -0.125 dB at ss_hot (-0.055 before; about 0.14% of f0 at 450 MHz, Q 5) and within
  0.05 dB elsewhere, transimpedance loop margin 58.8 deg at ff_cold, warm-up 88 to 178 ns,
  1.07 mA with the detector on at tt (1.04 before). Over 10 samples a corner (det_sq_mismatch)
  quiescent vdet runs 409 to 968 mV and every level step up to 25 mV raises vdet by at least
  2.2 mV. The resized devices keep their draws but not their spread, so some samples moved
  (ss_hot sample 6: quiescent vdet 577 mV before, 700 mV now).

  Loop on the model (model bench, signoff sim, 6 samples a corner): Q error tt 4.484% (450 MHz,
  sample 3), ss_cold 3.568%, ff_cold 5.766% (300 MHz, sample 3; the new row), ss_hot 2.939% at
  300 MHz, Q 10; 450 MHz at ss_hot is still out of range (60.985%, fc_high). Traces of the
  sample 3 loops (Icarus, model: ss_hot and ff_cold at 300 MHz, tt at 450 MHz) read 1.7 to
  3.5 mV a code near the crossing, against +1.54 to +1.67 mV of offset. f0 error tt
  1.153%, ss_cold 0.598%, ff_cold 0.719%. The controller bench misses 1 of 24 cases, as before
  (ss_hot, 450 MHz out of range). The whole circuit (system bench, signoff sim, extracted
  core, with the 35 um ripple cap and before the off pull-ups below; the `.ci/run` of e200197
  read the same at tt, ss_cold and ff_cold) gives the same figures as before: 450 MHz, Q 5, tt
  0.763/6.772%, ss_cold 0.805/3.002%, ff_cold 0.525/2.695% (f0/Q); 300 MHz, Q 10, tt
  0.165/1.308%, ss_cold 0.994/1.084%, ff_cold 0.373/5.330%.
- **With the detector off, the filter's operating point failed at ss_cold.** In the first
  `.ci/run` of the 100 uA squarer (f5b525e) the p1db and dr benches at ss_cold failed at
  one Q code of their tuning search: gmin stepping, source stepping and the transient
  operating point all failed, and the node dump read nan at det_sq's stage1. With det_en low
  the transimpedance amplifier's stage1 and vdet had no DC path; it had converged with the
  50 uA squarer. Fix: two 1 um PMOS pull stage1 and vdet to vdd while det_en is low. Pulling vdet
  to vss instead drew 22 uA through the feedback resistor and the quad. The failing run's deck with
  this det_sq then converged and read 51.3 mV at ss_cold, as before the squarer change; det_sq draws 0.015 uA
  off at tt and warms up in 88 to 178 ns.
