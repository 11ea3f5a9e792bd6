Design review
=============

The plan of dansvf was reviewed before design work began, and a second set of cases was
read against it later. This table keeps each finding, how severe it was, what was done, and
the test or run that covers it. A finding whose part is not built yet says so.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A frequency search at low Q leaves f0 a few percent off, and a stop rule that waits for
       both edges turns 1% of f0 into 33% of Q, or never stops above 2.1%.
     - high
     - The Q decision compares the attenuated centre with the mean of both edges (two store
       halves, charge shared). The run is coarse frequency, coarse Q in steps of 8 with a
       vtap search at each step, fine frequency 8 codes below, fine Q in steps of 1, a last
       vtap search and a last Q check. The tone level follows the Q code.
     - `system` bench at every corner (450 MHz, Q 5) and at tt (300 MHz, Q 10): within 0.21 to
       1.47% of f0 and 0.80 to 4.78% of Q where the target is in range, out of range at ss_hot
       (CI run of 3729a7a). The `logic` bench case f0_offset moves the
       model's f0 up 3% at the first Q decision, and the loop still ends within 0.43% of f0
       and 0.6% of Q (tt tables).
   * - R2
     - The Q error budget came to 15.9% against 10% (offset, pedestal and droop 6.4%,
       attenuator 3.5%, stop code 6%).
     - high
     - Tones near 200 mV/Q, comparator offset 3 mV or less, pedestal 0.5 mV, a second
       detector pole, attenuator held within 0.05 dB and set half a Q step short of 3.01 dB.
     - `system` q_err_pct, and the attenuator step in place at 150, 300 and 450 MHz, which the
       `system` bench prints at every corner (att_db_150, att_db_300, att_db_450), and the
       `model` bench's loop_q_err over 6 mismatch samples at every corner: met at tt (9.61%)
       and ss_cold (7.10%), missed at ff_cold (10.98%) and ss_hot (31.0% at 300 MHz), all on
       the sample with the largest positive comparator offset (open, signoff/pending).
   * - R3
     - Node losses capped Q at code 63 at 18.6 at ss_hot.
     - high
     - The budget is the assembled filter's Q (45 or more at code 63). Each integrator's
       cross-coupled pair cancels its node's losses. Bank switches are sized per bit for an
       on Q of 120, and gin and the pad bring their own PMOS sources.
     - `qrange` q_high at every corner, and the q40 stretch row.
   * - R4
     - Fixed capacitance at code 0 put the top of the range near 390 MHz at ss_hot.
     - high
     - Unit 230 fF, separate allowances at code 0 (bank off, varactor minimum, devices and
       wires), per-bit switch sizing, and the varactor C-V measured first.
     - `range` at every corner, ss_hot and ff_cold at the two ends.
   * - R5
     - An output common mode of 0.8 V left the mixer pair's tail no headroom at ss_cold.
     - medium
     - The mixer fixture is AC-coupled with its own gate bias and a transistor tail.
     - Every bench that loads the output carries `benches/lib/mixer.sp`, at ss_cold too.
   * - R6
     - The settle count was shorter than the varactor DAC's settling, so vtap was still
       moving when the first edge was stored.
     - medium
     - svf_vdac settles to a tenth of a tap in 100 ns, and a separate code settle count
       follows every bank or vtap change. The model takes the DAC's time constant from its
       output impedance into both varactors' wells (8.8 to 9.9 ns over the corners, `model`
       bench).
     - `system` (the controller waits the code settle count after every code change). The
       `logic` bench case slow_dac stretches the model's DAC time constant to 43.4 ns (4.63
       times the tt table's), the plan's limit of a tenth of a tap in 100 ns, and the loop
       still ends within 0.16% of f0 and 1.1% of Q.
   * - R7
     - The serial port misread at clk/4 and never regained frame alignment.
     - medium
     - sclk at most clk/8, sdo changes right after each detected rising edge, the bit counter
       clears on tm_en low or 32 idle cycles, and only exact 16-bit frames write.
     - `logic` bench cases readback_clk8 (two phases of sclk to the clock), frame_17 and
       tm_drop.
   * - R8
     - The whole-circuit run at 300 MHz and Q 10 overran its 20 minutes.
     - medium
     - The coarse-then-fine Q ramp of R1 and settle counts set for the target.
     - The run time printed by the `system` bench at tt (run_time_s): 2,490 s for 25.6 us of
       transient in the CI run of commit 9a1a653 (schematic), so the plan's 20 minutes is
       missed. The lv MOS model costs about 12 us a device and iteration in ngspice.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A squarer-replica mismatch of about 0.4 mV moves vdet as far as the whole 14 mV signal
       does, so vdet can sit at a rail on a mismatch sample.
     - high
     - Open. RF gain ahead of the squarer, or an auto-zero of vdet with the tone off, is
       needed. The spread over fixed seeds is measured by the `det_sq` block bench.
     - Listed in signoff/pending. The whole-circuit rows run without mismatch.
   * - S2
     - At qcode 0 the unattenuated edge tones clip the squarer, so the first bank decisions
       are left to the comparator offset.
     - high
     - The first detector clipped, so the controller asserted att_en for both edges of every
       frequency decision. The detector leaves 0.25 to 0.35 V of headroom at 14 mV in at
       every corner (det_sq block bench), and with attenuated edges the first decision at
       ff_cold
       rested on a 2.6 mV difference that the comparator read the wrong way, so frequency
       decisions are unattenuated again.
     - `system` bench at every corner (first decisions at bank 16 read from its transient).
   * - S3
     - The controller gives the synthesizer no time to hop between tones, and bench tones
       that hop at once hide it.
     - medium
     - Every tone window counts from the synthesizer's one-cycle tone_ready pulse. Hops up to
       1 us (50 cycles) are supported, and a hop longer than 200 cycles ends the run out of
       range. det_store's droop is measured over 2 us, twice the longest hop (0.75 to
       2.29 mV against the plan's 0.5 mV, store_droop in signoff/pending).
     - `logic` bench cases hop_1us (the loop tunes with 1 us hops) and hop_over_limit (201
       cycles ends in oor).
   * - S4
     - Test mode cannot produce a valid comparator decision, because no register selects a
       sample or a compare and the store droops over a serial frame.
     - medium
     - A write to the DECIDE register runs one whole frequency or Q decision at the forced
       codes, the controller sequencing warm-up, tones with tone_ready, samples, share and
       compare, and DECIDE reads back the decision.
     - `logic` bench cases tm_freq_decision and tm_q_decision (checked against the model's f0
       and Q at the forced codes), and the decisions of `make tester`.
   * - S5
     - Serial frames have no agreed gap, and an sclk slower than the idle timeout never
       completes a frame.
     - medium
     - A write takes effect after the idle gap that ends its frame, frames are separated by at
       least 1 us of idle sclk, and sclk runs at 1 MHz or more, so that each level (500 ns at
       most) is shorter than the 640 ns idle time.
     - `logic` bench case min_rate (frames at 1 MHz), and every serial case, which leaves 1 us
       between frames.

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The whole-circuit transient ran trapezoidal integration at 10 points a cycle, so it
       measured a filter about 3% lower than the real one and the loop left f0 high.
     - critical
     - Trapezoidal integration at a fixed step of 8 points a cycle of the upper edge, held by
       a charge floor, with the synthesizer's tones pre-warped for that step
       (atan(pi f h)/(pi h)).
     - `tests/test_quarter_step.py` (`make test`): upper/lower edge ratio at the bench's step
       against a quarter of it, at tt, at fixed codes near each target. It read -0.053 dB
       and +0.041 dB
       (limits 0.26 and 0.52) on the tree of commit 5504759.
   * - F2
     - No transient with the SVaricap ran above 52.5 C, so ten rows had no figure at ss_hot.
     - critical
     - `make` builds a copy of the kit under `build/pdk` with the kit's own `tlevc = 1` fix
       on `dsubw` applied by `kit/svaricap_tlevc.patch`; every simulation runs on it.
     - `tests/test_kit.py` (the copy differs from the kit only by the fix), and every row's
       figure at ss_hot in the CI run.
   * - F3
     - The whole-circuit run cost 41 to 52 minutes on one thread, and CI 109 of its 120.
     - critical
     - Fewer decisions (vtap tracks from the present code after the first search), a fixed
       step with pre-warp instead of 33 points a cycle, an R-2R DAC of 10 transistors in
       place of a 134-transistor tree, settle counts from the detector's measured settling.
       The step is 8 points a cycle of the upper edge, held by a charge floor, with
       breakpoints after each comparator strobe; the fine Q search is binary.
     - `system` prints run_time_s, tuning_time_us and decisions; `.ci/run` prints its
       elapsed time. 909 to 1179 s a run at the four corners in the signoff run of commit
       5504759 (schematic), all five in parallel on 8 cores.
   * - F4
     - Node-loss cancellation ran the wrong way over corners (+0.18 mS at ss_hot, Q near 12
       at code 63; Q 1426 at ff_cold).
     - high
     - The cross-coupled cancellation was removed. The pad's high-Q pair reaches past the
       node losses with a weak-inversion pair whose gm follows the integrators' bias.
       Node loss at Q code 63 is held near zero at ff_cold by phase-trim caps, and a
       series RC across each integrator's outputs damps the ring above the band.
     - `qrange` q_low and q_high at every corner. q_low 1.87 to 1.93 and q_high 20.9
       (ss_hot) to 42.0 (ff_cold) in the signoff run of commit 5504759 (schematic).
       q_high at ss_hot is met with little margin, and the stretch Q of 40 is missed
       there (signoff/pending).
   * - F5
     - The Q code was linear, with steps of 8 to 11% near Q 5.
     - high
     - The pad decodes its 6-bit code into a one-hot tap of a 16-tap rppd string (qcode/4)
       and two steering bits (the low bits), which gives a logarithmic law. The controller's
       tone-level table follows the new law.
     - `qrange` q_step_max_pct and its monotonic check at every corner. Largest step 5.43
       to 5.83%, monotonic at every corner, in the signoff run of commit 5504759
       (schematic).
   * - F6
     - The first sample came 120 ns after det_en, before det_sq settled, and the ss_cold run
       ended out of range.
     - high
     - The controller waits WARMUP (25 cycles, 500 ns) after det_en, with both store halves
       tracking vdet, before its first sample.
     - `system` at ss_cold. The run at ss_cold ended with done at 1.21% and 0.57% in the
       signoff run of commit 5504759 (schematic).
   * - F7
     - A failed search printed a figure (noise 0 or 104.7 uV at 319 MHz, p1db at its cap,
       qrange 0).
     - high
     - The shared search (`benches/lib/tune.ctl`) prints a line starting with `Error:` when it
       finds no peak or ends more than 1.5% from its f0 or 10% from its Q. `p1db` prints a
       bound with a note only when its largest amplitude ran without compression. `qrange`
       voids a run whose Q is not monotonic in the code.
     - Every bench that uses the search. The qrange run at ss_cold was voided this way
       in the CI run of commit be1b7ce.
   * - F8
     - det_sq's transimpedance amplifier had no stability figure, and the CMFB loops were
       measured on an isolated integrator.
     - medium
     - `stability` probes each CMFB loop in the assembled core at bank codes 0 and 31 and pad
       codes 0 and 63, and voids a common-mode kick that does not decay. det_sq's
       transimpedance loop is probed at its fbtop port, with the store halves sampling
       and open.
     - `stability` pm_min_deg at every corner. pm_min_deg 58.9 (ff_cold, det_sq with the
       store open) to 72.1 (ss_hot); the CMFB loops alone 72.1 to 87.2, in the signoff
       run of commit 5504759 (schematic).
   * - F9
     - Squarer and comparator offsets were not shown on the design as built.
     - medium
     - A two-stage preamp ahead of the squarer, a comparator tail of 900 uA behind a
       current source, the kick matched by an RC on the vdet input; both spreads measured
       on seeds 1 to 10 in the detector's block benches.
     - det_cmp: -1.78 to +2.87 mV at ff_cold, the worst corner, with the kick on the
       store printed. det_sq_mismatch at ss_hot: quiescent vdet 599 to 728 mV and every
       level inside the supply on every seed (block benches, schematic). Recorded in
       doc/design_notes.md.

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - 0.3% of f0, 45 minutes a run and all-transistor blocks did not close together.
     - critical
     - Pre-warped tones at a fixed trapezoidal step (F1), and the cheaper run of F3.
     - `tests/test_quarter_step.py` and run_time_s of `system` (F1, F3).
   * - G2
     - The CI budget had no table, and the model's runs alone could fill it.
     - high
     - The core-minute table of the plan's CI section. `noise`, `p1db` and `dr` use one
       tuning search each, and `p1db` stops at compression.
     - `.ci/run` prints its elapsed time. The model's runs are not built yet.
   * - G3
     - A realistic tone hop in the tuning run would reopen its time budget.
     - high
     - tone_ready starts every tone window. Hops up to 1 us are supported, and a hop longer
       than 200 cycles ends the run out of range (S3).
     - `logic` bench cases hop_1us (5,576 cycles at tt, within 0.32% of f0 and 3.0% of Q)
       and hop_over_limit.
   * - G4
     - pm_min_deg measured an isolated integrator, not the core's common-mode loop.
     - high
     - As F8: each CMFB loop probed in place, in the assembled core.
     - `stability` at every corner (F8).
   * - G5
     - The suggested model fault would be absorbed by the model and the loop.
     - medium
     - The core is drawn, and every bench simulates the extracted bank, so a slip in
       `cells/svf_bank.spice` alone is not simulated. LVS holds the layout to it, and the
       planted fault `bank_unit_map` (a unit of bit 3 typed as bit 2 in the bank's unit map)
       fails LVS. The model fault (two bank bits crossed on one node of the top netlist,
       caught by `model_fpeak`) comes with the model, not built yet.
     - `signoff run signoff/svf_bank.toml` (lvs, faults). The model fault is listed in
       signoff/pending.

Later findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - After a 1 or 10 us power-up, both filter nodes locked into a 3 MHz common-mode
       oscillation.
     - high
     - Each integrator clamps its gates' common mode from above.
     - `startup` and `release` at every corner.
   * - L2
     - Q 20 missed at 300 MHz, 1.08 V, 105 C with tt (19.0) and ff (16.3) transistors.
     - high
     - Node A's flat loss made to grow as f squared; input-stage cascodes and vcp given room;
       high-Q taps spread.
     - `q_high_hot_low`; `stability` at ff_cold.
   * - L3
     - The model's loop Q error grew at tt, ss_cold and ff_cold after the high-Q taps were
       spread.
     - medium
     - High-Q steering widened to even the Q law; the model adds the integrators' reverse
       admittance.
     - `loop_q_err`; `qrange`; model tests.
   * - L4
     - The worst-sample comparator offset still moved the model's Q decision about one code.
     - medium
     - det_sq's squarer at 100 uA, twice K; the model fits K where the loop decides.
     - `loop_q_err`, `loop_q_err_300_ff_cold`; model tests.
