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
               svf_qpad (-gq)  svf_bank    svf_var               det_att (0 / 2.89 dB)
                     |            |           |                  |
                     +--[svf_int 1: +g]--> node B --+            det_sq (squarer, lowpass)
                     |                              |               |        \
                     +<-[svf_int 2: -g]-------------+            det_store   |
                                   svf_bank, svf_var on B           |        |
                                                                 det_cmp <---+
   svf_bias: vcm, nbias            svf_vdac: vtune                  |
                                                                 cmp_out --> svf_ctrl (rtl)
                                                                  bank, vtap, qcode, tone,
                                                                  detector controls
```

## Blocks

| Block | File | Function |
|---|---|---|
| svf_bias | cells/svf_bias.spice | Replica diode at the 100 uA reference (vcm), NMOS mirror bias (nbias) |
| svf_int | cells/svf_int.spice | Pseudo-differential NMOS transconductor, CMFB, cross-coupled loss cancellation |
| svf_gin | cells/svf_gin.spice | Input transconductor, gin = g/2, AC-coupled |
| svf_qpad | cells/svf_qpad.spice | Damping transconductor, split rppd degeneration, 6-bit code |
| svf_bank | cells/svf_bank.spice | 5-bit binary MIM bank with per-bit switches |
| svf_var | cells/svf_var.spice | SVaricap pair on each node |
| svf_vdac | cells/svf_vdac.spice | 32-tap rppd string and transmission-gate tree for vtune |
| svf_out | cells/svf_out.spice | Degenerated pair with rppd loads, gain about 0.2 |
| det_att | cells/det_att.spice | rppd ladder, 0 dB or 2.89 dB |
| det_sq | cells/det_sq.spice | Preamp, squarer with replica, two-pole lowpass |
| det_store | cells/det_store.spice | Two 1.35 pF store halves with samplers and a share switch |
| det_cmp | cells/det_cmp.spice | StrongARM comparator with SR latch |
| svf_ctrl | rtl/svf_ctrl.sv | Tuning controller (SystemVerilog) |

`cells/dansvf.spice` wires the blocks together and carries an estimated wire load for each
block until it is drawn.

## Results

RESULTS_TABLE

## Using it

| Command | What it does |
|---|---|
| `make` | Builds the controller for the whole-circuit bench (Icarus) |
| `make sim CORNER=ss TEMP=-40` | Runs every bench at one corner (tt 27, ss 105, ss -40, ff -40) |
| `make test` | The test command: the unit tests of the measurement script, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |
| `make tune`, `make layout drc lvs pex`, `make flow`, `make tester` | Not built yet, listed in `signoff/pending` |

The benches are plain ngspice decks in `benches/`. Each tunes the filter to its target by AC
searches of the codes (`benches/lib/tune.ctl`), drives tones through 100 Ohm differential
and loads the output with the mixer fixture of `benches/lib/mixer.sp`. The `system` bench is
a script (`benches/system.py`) that powers the whole circuit up from 0 V with the controller
running in ngspice's d_cosim (Icarus), lets it tune, and then measures f0 and Q by AC at the
codes it left. Block testbenches are in `benches/blocks/`.

## Sign-off

The project needs the `signoff` command of this machine, which judges every row of the
specification's limits (`signoff/dansvf.limits.toml`, an identical copy of the locked file)
through the configuration `signoff/dansvf.toml`. Its last line is the verdict, and only
SIGNOFF PASS is signed off. While any row or part stands in `signoff/pending` the verdict is
at best SIGNOFF OPEN. CI (`.ci/run`) builds everything from source, runs `make test`, and
fails on SIGNOFF FAIL or ERROR.

Tools used as installed on the machine: ngspice 45 with the IHP SG13G2 models, Icarus
Verilog 13, Python 3 and `signoff`.
