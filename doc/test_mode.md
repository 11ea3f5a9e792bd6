# Test mode

With tm_en high the controller hands the filter's codes and detector controls to a set of
serial registers, so that a production tester can force the codes, run one comparator decision
at a time and read back the decision and the result of the last tuning run. The port is a
16-bit SPI slave in mode 0 (sclk idle low, sdi taken and sdo read on the rising edge), MSB
first. Every frame carries a read bit, a 3-bit address and 12 data bits.

| Bit | 15 | 14:12 | 11:0 |
|---|---|---|---|
| Field | read (1) or write (0) | address | data (write) or don't care (read) |

tm_en, sclk and sdi are sampled by two-flop synchronisers on the 50 MHz clock. A bit is taken
at each detected rising edge of sclk, and sdo moves on the clock after that detection, so it
is stable long before the tester's next rising edge. In a read frame the register is sampled
at the fourth rising edge, when the address is complete, and its bits 11 to 0 are presented
for rising edges 5 to 16. sdo is low at every other time.

## Frames and timing

A frame ends when sclk has had no edge for 32 clock cycles. Only then is a write applied, and
only if the frame held exactly 16 bits, so a frame with a missing or extra bit writes nothing
and the next frame starts cleanly. The bit counter also clears whenever tm_en is low.

| Figure | Min | Max |
|---|---|---|
| sclk high time and low time | 80 ns (clk/8) | 500 ns |
| sclk rate | 1 MHz | 6.25 MHz |
| sclk low between frames (idle gap) | 1 us | |
| tm_en high before the first rising edge of sclk | 100 ns | |
| sdo valid after a rising edge of sclk | | 80 ns |
| Write applied after the last falling edge of its frame | | 0.76 us |

The 500 ns limit keeps every sclk level shorter than the idle time (640 ns) with room for the
synchroniser, so a slow frame is never cut in two. Frames must be separated by the idle gap,
because a rising edge that comes earlier is counted as a 17th bit and both frames are lost.

## Register map

Unused bits read 0. Writes to the read-only addresses do nothing.

| Address | Name | Access | Bits | Reset |
|---|---|---|---|---|
| 0 | CODES | read/write | 4:0 bank, 9:5 vtap | 0x200 (bank 0, vtap 16) |
| 1 | QCODE | read/write | 5:0 qcode, 9:6 tone_lvl | 0x000 |
| 2 | DETECTOR | read/write | 1:0 tone, 2 att_en, 3 det_en | 0x000 |
| 3 | SETTLE | read/write | 5:0 tone settle count, 11:6 code settle count (cycles) | 0x20A (10 and 8) |
| 4 | DECIDE | write | 0 kind of decision (0 frequency, 1 Q); a write starts it | |
| 4 | DECIDE | read | 0 decision, 1 valid, 2 busy, 3 tone timeout, 4 kind | 0x000 |
| 5 | RUN_CODES | read | 4:0 bank, 9:5 vtap of the last tuning run | 0x200 |
| 6 | RUN_STATUS | read | 5:0 qcode of the last run, 6 done, 7 oor, 8 busy | 0x000 |
| 7 | | read | reads 0 | 0x000 |

The test registers keep their values when tm_en falls and are cleared only by rst_n.

## Forced outputs

While tm_en is high, bank, vtap, qcode and tone_lvl come from CODES and QCODE, and tone and
att_en from DETECTOR. det_en follows DETECTOR bit 3 and is also on while a decision runs.
samp1, samp2, share and cmp_clk stay low except during a decision. start is ignored.

Entering test mode stops a tuning run in progress (busy falls, done and oor stay low). The
result of a finished run is kept, so RUN_CODES and RUN_STATUS read the tuned codes, done and
oor, and the tuned codes return to the outputs when tm_en falls.

## Decisions

A write to DECIDE runs one whole decision at the forced codes, sequenced as in a tuning run:
a warm-up of 25 cycles with both store halves tracking, then the tones in turn, each window
counted from the synthesizer's tone_ready, then the compare. The lower edge window is the
longer of the two settle counts, and every tone window is at least 4 cycles. DECIDE reads busy
until the decision is over, then valid with the decision. A write to DECIDE while a decision
runs is ignored.

| Kind | Tones | Decision 1 means |
|---|---|---|
| Frequency | lower edge stored, upper edge compared | upper edge larger, so f0 is above the target |
| Q | both edges stored and shared, attenuated centre compared | attenuated centre larger, so Q is at or above the target |

With the default settle counts and a synthesizer that answers in one cycle, a frequency
decision is over 1.8 us and a Q decision 2.0 us after the last falling edge of sclk in the
DECIDE frame. A tone
that is not ready within 200 cycles ends the decision with tone timeout set and the decision
bit low. The tester vectors (`tests/cases/tester_vectors.txt`, from
`tests/gen_tester_vectors.py`) wait 8 us before reading DECIDE.
