.subckt det_sq inp inn vdet fbtop nbias det_en vdd vss

* ENABLE
xinvn en_b det_en vss vss sg13_lv_nmos w=0.5u l=0.13u
xinvp en_b det_en vdd vdd sg13_lv_pmos w=1u l=0.13u

* PREAMP, FIRST STAGE
* rsil loads rise with temperature about as fast as the pair's gm falls, so the preamp gain
* stays near flat from -40 to 105 C. The capacitive degeneration puts a zero near 600 MHz that
* cancels the roll-off of both stages between the edge tones. Its resistor is rsil too, so
* the zero moves with temperature as the load poles do.
xpa1 p1n inp pt1a vss sg13_lv_nmos w=20u l=0.13u ng=4
xpa2 p1p inn pt1b vss sg13_lv_nmos w=20u l=0.13u ng=4
xrl1p vdd p1p vss rsil w=0.5u l=100u
xrl1n vdd p1n vss rsil w=0.5u l=100u
xrs1 pt1a pt1b vss rsil w=1u l=75u
xcs1 pt1a pt1b cap_cmim w=18u l=18u
xpt1sa pt1a det_en pt1na vss sg13_lv_nmos w=20u l=0.13u ng=4
xpt1ma pt1na nbias vss vss sg13_lv_nmos w=8u l=0.5u ng=4   ; 4 units, 200 uA
xpt1sb pt1b det_en pt1nb vss sg13_lv_nmos w=20u l=0.13u ng=4
xpt1mb pt1nb nbias vss vss sg13_lv_nmos w=8u l=0.5u ng=4

* INTERSTAGE COUPLING
* The second stage takes only the first stage's common mode, so the first stage's offset
* stays out of the squarer, where its square would add to vdet.
xrc1p p1p c1 vss rppd w=0.5u l=40u
xrc1n p1n c1 vss rppd w=0.5u l=40u
xcc1p p1p g2p cap_cmim w=23u l=23u
xcc1n p1n g2n cap_cmim w=23u l=23u
xrb2p c1 g2p vss rppd w=0.5u l=60u
xrb2n c1 g2n vss rppd w=0.5u l=60u

* PREAMP, SECOND STAGE
xpb1 pan g2p pt2 vss sg13_lv_nmos w=20u l=0.13u ng=4
xpb2 pap g2n pt2 vss sg13_lv_nmos w=20u l=0.13u ng=4
xrl2p vdd pap vss rsil w=0.5u l=110u
xrl2n vdd pan vss rsil w=0.5u l=110u
xpt2s pt2 det_en pt2n vss sg13_lv_nmos w=40u l=0.13u ng=8
xpt2m pt2n nbias vss vss sg13_lv_nmos w=16u l=0.5u ng=8   ; 8 units, 400 uA

* LEVEL SHIFT FOR THE LOWER PAIR
* Dividers to three quarters of the CM. The capacitor is sized with the lower pair's gate
* load to give the same ratio as the resistors, so that the divider stays flat over both bands.
xr1p pap g3p vss rppd w=0.5u l=60u
xr1n pan g3n vss rppd w=0.5u l=60u
xc1p pap g3p cap_cmim w=13.2u l=13.2u
xc1n pan g3n cap_cmim w=13.2u l=13.2u
xr2p g3p lsb vss rppd w=0.5u l=180u
xr2n g3n lsb vss rppd w=0.5u l=180u
xlsw lsb det_en vss vss sg13_lv_nmos w=2u l=0.13u

* GILBERT SQUARER
* Both factors carry the same signal, so sq takes I(1 + tanh^2)/2 and rdiode the rest. The
* output saturates at the tail current, so large tones compress instead of clipping a rail.
* Short devices in weak inversion keep the pole at the quad's sources well above 500 MHz. The
* first squarer, 10/0.5 um devices at 25 uA, lost about 0.33 dB from 405 to 495 MHz on its own
* (det_flat against the preamp's AC response, tt, schematic).
* The tail is 100 uA, each device at the density that 50 uA had, so that near the target one Q
* code moves the compared levels 1.7 to 3.5 mV, above the comparator's worst-sample offset
* (model, sample 3 at tt, ss_hot and ff_cold).
xla xa g3p gtail vss sg13_lv_nmos w=16u l=0.13u ng=2
xlb xb g3n gtail vss sg13_lv_nmos w=16u l=0.13u ng=2
xua sq pap xa vss sg13_lv_nmos w=16u l=0.13u ng=2
xub rdiode pan xa vss sg13_lv_nmos w=16u l=0.13u ng=2
xuc rdiode pap xb vss sg13_lv_nmos w=16u l=0.13u ng=2
xud sq pan xb vss sg13_lv_nmos w=16u l=0.13u ng=2
xsts gtail det_en sten vss sg13_lv_nmos w=8u l=0.13u ng=2
xstm sten nbias vss vss sg13_lv_nmos w=4u l=0.5u ng=2   ; 2 units, 100 uA

* REST-CURRENT MIRROR, 15 TO 19
* About a quarter more than the rest current into the summing node puts quiescent vdet under
* the reference, so that the whole swing lies between the comparator's floor and vdd
* (747 mV quiescent at tt).
xmd rdiode rdiode vdd vdd sg13_lv_pmos w=60u l=1u ng=6
xmo sq rdiode vdd vdd sg13_lv_pmos w=76u l=1u ng=8
xmoff rdiode det_en vdd vdd sg13_lv_pmos w=1u l=0.13u

* REFERENCE
xrfs vref det_en rfn vss sg13_lv_nmos w=2u l=0.13u
xrfm rfn nbias vss vss sg13_lv_nmos w=1u l=0.5u
xrfd vref vref vdd vdd sg13_lv_pmos w=80u l=0.5u ng=16
xcref vref vss cap_cmim w=15u l=15u

* TRANSIMPEDANCE AMPLIFIER
xots otail det_en otn vss sg13_lv_nmos w=4u l=0.13u
xotm otn nbias vss vss sg13_lv_nmos w=4u l=0.5u ng=2   ; 100 uA
xo1 mirror fb otail vss sg13_lv_nmos w=20u l=0.5u ng=4
xo2 stage1 vref otail vss sg13_lv_nmos w=20u l=0.5u ng=4
xol1 mirror mirror vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2
xol2 stage1 mirror vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2
xos vdet stage1 vdd vdd sg13_lv_pmos w=64u l=0.5u ng=8   ; 200 uA, four times the load side
xols vdet det_en oln vss sg13_lv_nmos w=8u l=0.13u
xolm oln nbias vss vss sg13_lv_nmos w=8u l=0.5u ng=4
* Off, stage1 and vdet are pulled to vdd: the output device is off, no current flows through
* the feedback and the quad, and the filter's operating point has no floating node.
xoffp stage1 det_en vdd vdd sg13_lv_pmos w=1u l=0.13u
xoffv vdet det_en vdd vdd sg13_lv_pmos w=1u l=0.13u
xcc stage1 zero cap_cmim w=11u l=11u
xrz zero vdet vss rppd w=1u l=1.5u

* RIPPLE POLE
xrp sq sum vss rppd w=1u l=9u
xcp sq vss cap_cmim w=36u l=36u   ; 2f ripple 0.29% or less (ff_cold)

* LOWPASS
* Multiple feedback around the amplifier, so that the squarer's DC current flows through xrf
* alone and sum sits at the reference. A resistor from sum to fb with a capacitor on sum
* (the first cut's second pole) loaded the amplifier's input and gave a slow third pole.
* fbtop is tied to vdet at the top level, so that a probe can break the loop there.
xrf fbtop sum vss rppd w=1u l=113u
xr2 sum fb vss rppd w=1u l=10u
xc1 sum vss cap_cmim w=20u l=20u
xcf fbtop fb cap_cmim w=19u l=19u
.ends det_sq
