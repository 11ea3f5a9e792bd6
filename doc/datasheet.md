# dansvf datasheet

dansvf is a self-tuning Gm-C state-variable bandpass filter for IHP SG13G2, 150 to 450 MHz,
Q 2 to 20, on one 1.08 to 1.32 V supply from -40 to 105 C. A magnitude-detection loop tunes
its capacitor bank, varactor tap and Q pad against tones from the receiver's synthesizer.

## Analog macro pins (`cells/dansvf.spice`)

| Pin | Dir | Function |
|---|---|---|
| inp, inn | in | Signal input, AC-coupled inside, driven from 100 Ohm differential |
| outp, outn | out | Bandpass output, rppd loads to vdd, common mode about vdd - 0.3 V, for a mixer pair through 1 pF |
| ibias | in | 100 uA reference current, sunk |
| b0..b4 | in | Capacitor bank code, up means more capacitance |
| t0..t4 | in | Varactor tap, up means more capacitance |
| qt0..qt15 | in | Q pad tap, one-hot: qt[k] high for k = qcode/4 (integer division) |
| qs0, qs1 | in | Q pad gate steering, the two low bits of qcode |
| att_en | in | Detector attenuator, 2.89 dB when high |
| det_en | in | Detector power |
| samp1, samp2, share | in | Store half 1 and half 2 track while high; share joins them |
| cmp_clk | in | Comparator strobe, evaluates while high |
| cmp_out | out | High when vdet is above vstore at the strobe |
| vdd, vss | supply | 1.08 to 1.32 V |

Digital inputs swing between vss and vdd. The tuning controller (`rtl/svf_ctrl.sv`) drives
them and reads cmp_out.

## Power-up

The macro needs no start-up sequence. The supply, the reference current and the code pins
may come up together from 0 V at any rate, and node A and node B settle near vdd/2 within
2 us of the supply's arrival. They do the same after both nodes are pushed to opposite rails
with the supply up. Each integrator clamps the common mode of its input gates from above, so
a common-mode step on one filter node cannot drive the other node to a rail. The start-up
rows of the performance table hold the codes of 300 MHz, Q 10 at tt. Bank codes 0 and 31
with Q codes 0 and 63 also settled on the schematic core, outside CI.

## Controller ports (`rtl/svf_ctrl.sv`)

| Port | Dir | Function |
|---|---|---|
| clk, rst_n, start | in | 50 MHz clock, asynchronous reset with synchronous release, start of a tuning run |
| bank[4:0], vtap[4:0] | out | Codes to the macro (b0..b4, t0..t4) |
| qcode[5:0] | out | Q code; qcode[1:0] drives qs0 and qs1 |
| qtap[15:0] | out | One-hot Q pad tap, 1 << qcode[5:2], drives qt0..qt15 |
| tone[1:0], tone_lvl[3:0] | out | Synthesizer request: 0 off, 1 lower edge, 2 centre, 3 upper edge. tone_lvl 0 is 118 mV peak differential (EMF behind 100 Ohm), each level 3 dB less; the loop's figures are taken at that level |
| tone_ready | in | Synthesizer answer, a one-cycle pulse once the requested tone is present |
| att_en, det_en, samp1, samp2, share, cmp_clk | out | Detector controls |
| cmp_out | in | Comparator decision, through a two-flop synchroniser |
| done, oor, busy | out | Tuned, out of range, running |
| tm_en, sclk, sdi | in | Test mode and its serial port, through two-flop synchronisers |
| sdo | out | Serial read-back |

| Parameter | Default | Bench | Meaning |
|---|---|---|---|
| TONE_SETTLE | 10 | 8 | Cycles from a tone change to a sample or a compare |
| Q_LOW_SETTLE | 10 | 8 | Lower edge window of a Q decision |
| Q_SETTLE | 10 | 8 | Upper edge and centre windows of a Q decision, 4 or more |
| CODE_SETTLE | 8 | 3 | Cycles after a bank or vtap change |
| WARMUP | 25 | 20 | Cycles from det_en to the first sample, both store halves tracking |
| HOP_LIMIT | 200 | 200 | Cycles a tone request may wait for tone_ready |
| IDLE_LIMIT | 32 | 32 | Cycles without an sclk edge that end a serial frame |
| Q_START | 0 | 0 | First Q code |
| MAX_RESTEPS | 4 | 4 | Bank steps that one vtap search may take |
| LEVEL_EDGES | 2, 9, 16, 23, 29, 36, 43, 50, 58 | same | First Q code of each 3 dB tone level, on the pad's Q law at tt |

The bench column gives the values that the system bench builds with (Makefile).

## Tuning run

1. Warm-up: det_en rises and both store halves track vdet for WARMUP cycles.
2. Coarse frequency: binary search of the bank with vtap at 16, then of vtap. A vtap search
   that ends at 0 or 31 with the decision pointing outward steps the bank by one (MAX_RESTEPS
   times at most) and searches again.
3. Coarse Q: from the start code in steps of 8, with f0 tracked at each step, until the Q
   decision says the mean edge has fallen below the attenuated centre.
4. Fine Q: a binary search between the coarse bounds, with f0 tracked at the first fine code
   and again at the result.
5. A last vtap search, the Q decision at the final code and one below, then done.

After the first search, vtap is tracked from the present tap one step a decision while f0
stays on the same side, which ends on the same tap as a binary search.

A frequency decision stores the lower edge and compares the upper edge, both
unattenuated. A Q decision stores both edges unattenuated on the two store halves, shares
them, and compares the attenuated centre with their mean. A search that ends at a code
limit with the decision still pointing outward sets oor.

The synthesizer's tone at tone_lvl 0 is 118 mV peak differential, as the EMF behind the
100 Ohm source, and each level is 3 dB less. The loop's figures (Performance) are taken at
that level.

The codes hold the centre frequency and Q only at the supply and temperature at which the
loop ran. The detector is powered down once the filter is tuned and the codes stay put, but
the integrators' g moves with the supply and with temperature. After either moves, run the
loop again.

## Tone hops

Every tone window counts from tone_ready, not from the request, so the synthesizer may take
up to 1 us (50 cycles) to settle on a new tone. A request that is not answered within
HOP_LIMIT (200 cycles) abandons its decision, and the run ends with oor. The store holds the
lower edge through both hops of a Q decision. With 1 us hops its droop moves the compared
mean by 0.47 to 0.64 mV (det_store block bench, every corner, schematic), and the controller
on the model tunes 300 MHz at Q 10 within 0.19% of f0 and 1.5% of Q at tt with 1 us hops
(logic bench, case hop_1us).

## Test mode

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

### Frames and timing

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

### Register map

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

### Forced outputs

While tm_en is high, bank, vtap, qcode and tone_lvl come from CODES and QCODE, and tone and
att_en from DETECTOR. det_en follows DETECTOR bit 3 and is also on while a decision runs.
samp1, samp2, share and cmp_clk stay low except during a decision. start is ignored.

Entering test mode stops a tuning run in progress (busy falls, done and oor stay low). The
result of a finished run is kept, so RUN_CODES and RUN_STATUS read the tuned codes, done and
oor, and the tuned codes return to the outputs when tm_en falls.

### Decisions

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

## Performance

The results table and the curves below come from simulation of the extracted svf_int and
svf_bank with every other block a schematic. The table is from the `.ci/run` of commit e200197
(`signoff run`, 2026-12-22); the loop rows come from the real-number model with that run's
block tables, and the controller's rows from Icarus and the stock OpenROAD flow. The row at
1.08 V and 105 C with tt and ff transistors comes from the same run's `signoff run
signoff/dansvf_hot_low.toml`.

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

| Curve | Picture | Run |
|---|---|---|
| Centre frequency against bank code, both varactor ends, every corner | `fc_code.png` | range bench, CI run of 83b21ae |
| Q at 300 MHz against Q code, every corner | `q_code.png` | qrange bench, CI run of 83b21ae |
| Gain at 300 MHz, Q 10, against input level, every corner | `gain_level.png` | p1db bench, CI run of 83b21ae |
| Response at 150, 300 and 450 MHz, Q 10, tt | `response.png` | response bench (`benches/datasheet.toml`) at 9bb77a6 |
| Input noise density at the same codes, tt | `noise_density.png` | response bench at 9bb77a6 |
| Tuning run, 450 MHz, Q 5, tt, with the controller acting | `tuning.png` | system bench at 03adff4 |
| Layout of svf_int and svf_bank | `svf_int.png`, `svf_bank.png` | `make layout` |

`doc/plot_datasheet.py` draws the first five from the run folders (`make curves`), and
`doc/plot_tuning.py` draws the tuning run from the system bench's transient.
