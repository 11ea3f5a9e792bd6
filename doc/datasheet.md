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

## Controller ports (`rtl/svf_ctrl.sv`)

| Port | Dir | Function |
|---|---|---|
| clk, rst_n, start | in | 50 MHz clock, asynchronous reset with synchronous release, start of a tuning run |
| bank[4:0], vtap[4:0] | out | Codes to the macro (b0..b4, t0..t4) |
| qcode[5:0] | out | Q code; qcode[1:0] drives qs0 and qs1 |
| qtap[15:0] | out | One-hot Q pad tap, 1 << qcode[5:2], drives qt0..qt15 |
| tone[1:0], tone_lvl[3:0] | out | Synthesizer request: 0 off, 1 lower edge, 2 centre, 3 upper edge, 3 dB a level |
| att_en, det_en, samp1, samp2, share, cmp_clk | out | Detector controls |
| cmp_out | in | Comparator decision, through a two-flop synchroniser |
| done, oor, busy | out | Tuned, out of range, running |
| tm_en, sclk, sdi, sdo | in, out | Test mode, not built yet (inputs ignored, sdo low) |

| Parameter | Default | Bench | Meaning |
|---|---|---|---|
| TONE_SETTLE | 10 | 8 | Cycles from a tone change to a sample or a compare |
| Q_LOW_SETTLE | 10 | 8 | Lower edge window of a Q decision |
| Q_SETTLE | 10 | 8 | Upper edge and centre windows of a Q decision |
| CODE_SETTLE | 8 | 3 | Cycles after a bank or vtap change |
| WARMUP | 25 | 20 | Cycles from det_en to the first sample, both store halves tracking |
| Q_START | 0 | 0 | First Q code |
| MAX_RESTEPS | 4 | 4 | Bank steps that one vtap search may take |
| LEVEL_EDGES | 2, 9, 16, 23, 30, 37, 45, 52, 61 | same | First Q code of each 3 dB tone level, on the pad's Q law at tt |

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

## Performance

The measured figures, each with the run that made it and its corner, are in the results
table of the README. They come from the extracted svf_int and svf_bank with every other block
a schematic. The tuning run of the whole circuit at tt, 450 MHz and Q 5, is drawn in
`tuning.png` (made by `doc/plot_tuning.py` from the system bench's transient); that run was on
the schematic core of commit 7d89ba9, before the core was drawn.
