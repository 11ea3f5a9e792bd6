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
  ss_hot stays near 12 (open, see signoff/pending).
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
  with the 145 kOhm resistor (about a third of that now). The shift is common to both values
  that the loop compares, but it eats the range. Open.
- **Comparator offset.** The latch NMOS (8u/0.2u) gave most of the worst sample's offset. The
  kit's 2 nm length mismatch does not shrink with area, so the latch and input devices got
  long channels. Worst sample over seeds 1 to 10 was then 3.21 mV against 3 mV (open). The
  pair was later halved against kickback (below), and its offset has not been run since.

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
- **Pre-warp overcorrected at 10 to 12 points a cycle.** ngspice cut most steps to 0.6 to
  0.9 h around the comparator's adc_bridge events, and the pre-warp assumes exactly h. At 16
  points a cycle the share of shortened steps is small, and the quarter-step test bounds what
  is left.
- **Tone hops need 160 ns.** After a tone change vdet is still 2.4 mV off at 100 ns and within
  0.1 mV at 160 ns (whole circuit at fixed codes, tt), so the tone and Q settle counts are 8
  cycles of the 50 MHz clock.
- **Gear integration damped the filter.** `p1db` and `dr` ran with gear, which lowered the
  in-band gain by 1.2 dB and overstated the compression point (first core, tt: 61.2 mV with
  gear against 37.6 mV with trapezoidal integration, whose gain of -4.90 dB matches AC's
  -4.82 dB). Both decks now set trapezoidal integration.
- **Out of range at ss_cold and ss_hot from detector tilt.** With the first detector the
  preamp lost 0.83 dB from 405 to 495 MHz at ss_cold (0.56 dB at tt), as much as the decision
  it serves, so the frequency search balanced the wrong edges and ran to a code limit
  (system bench, 450 MHz, Q 5).
