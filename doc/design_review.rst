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
     - `system` bench at every corner (450 MHz, Q 5) and at tt (300 MHz, Q 10); the loop
       finishes but leaves f0 3 to 4% high (open). The model rows and the controller bench
       case with f0 offset before the Q ramp are not built yet.
   * - R2
     - The Q error budget came to 15.9% against 10% (offset, pedestal and droop 6.4%,
       attenuator 3.5%, stop code 6%).
     - high
     - Tones near 200 mV/Q, comparator offset 3 mV or less, pedestal 0.5 mV, a second
       detector pole, attenuator held within 0.05 dB and set half a Q step short of 3.01 dB.
     - `system` q_err_pct, and the attenuator step in place at 150, 300 and 450 MHz, which the
       `system` bench prints at every corner (att_db_150, att_db_300, att_db_450). The model's
       loop_q_err row is not built yet.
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
       follows every bank or vtap change. The DAC's settling into the real varactor wells
       has not been simulated (its block bench uses a linear 3.2 pF).
     - `system` (the controller waits the code settle count after every code change). The
       model's DAC settling and its controller bench case are not built yet.
   * - R7
     - The serial port misread at clk/4 and never regained frame alignment.
     - medium
     - sclk at most clk/8, sdo changes right after each detected rising edge, the bit counter
       clears on tm_en low or 32 idle cycles, and only exact 16-bit frames write.
     - Not built yet: the test mode and its controller bench cases are on the pending list.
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
     - The controller asserts att_en for both edges of every frequency decision, which
       halves vdet there, and the squarer compresses monotonically above full scale.
     - `system` bench. The model's clipping is not built yet.
   * - S3
     - The controller gives the synthesizer no time to hop between tones, and bench tones
       that hop at once hide it.
     - medium
     - Open. A tone_ready input that starts the tone settle count, and a longest supported
       hop with the store's droop specified over it.
     - Listed in signoff/pending.
   * - S4
     - Test mode cannot produce a valid comparator decision, because no register selects a
       sample or a compare and the store droops over a serial frame.
     - medium
     - To be built with the test mode: one test request runs a whole frequency or Q decision
       at the forced codes, the controller sequencing tones, samples, share and compare.
     - Not built yet (signoff/pending).
   * - S5
     - Serial frames have no agreed gap, and an sclk slower than the idle timeout never
       completes a frame.
     - medium
     - To be built with the test mode: a write takes effect after the idle gap, frames must be
       separated by it, and a minimum sclk rate keeps the idle time longer than its period.
     - Not built yet (signoff/pending).
