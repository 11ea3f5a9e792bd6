.subckt svf_int inp inn outp outn cm cms vcm vmid vcn vcp vdd vss

* INPUT COUPLING
* The pair is biased from vcm behind the coupling caps, so the node common mode can sit at
* vmid, where both cascodes have headroom at 1.08 V.
xccp inp gp cap_cmim w=18u l=18u
xccn inn gn cap_cmim w=18u l=18u
xrbp vcm gp vss rppd w=0.5u l=200u
xrbn vcm gn vss rppd w=0.5u l=200u

* SIGNAL PAIR
xmp xn gp vss vss sg13_lv_nmos w=20u l=0.13u ng=10
xmn xp gn vss vss sg13_lv_nmos w=20u l=0.13u ng=10
xcp outn vcn xn vss sg13_lv_nmos w=40u l=0.26u ng=10
xcn outp vcn xp vss sg13_lv_nmos w=40u l=0.26u ng=10

* COMMON-MODE FEEDFORWARD
* Half-size copies of the pair, cascoded like it, sense the input CM, and a PMOS mirror returns
* that current to both outputs. The two integrators form a positive-feedback loop for CM that
* the CMFB alone cannot hold at 100 MHz. The mirror also carries the pair's bias current.
xfp xf gp vss vss sg13_lv_nmos w=10u l=0.13u ng=5
xfn xf gn vss vss sg13_lv_nmos w=10u l=0.13u ng=5
xfc cf vcn xf vss sg13_lv_nmos w=20u l=0.26u ng=5
xfq cf vcp yf vdd sg13_lv_pmos w=96u l=0.26u ng=24
xfd yf cf vdd vdd sg13_lv_pmos w=32u l=0.26u ng=8

* LOADS
xfa yp cf vdd vdd sg13_lv_pmos w=31u l=0.26u ng=8 ; 97%: the CMFB loads add the rest, and the residual CM gain stays small
xfb yn cf vdd vdd sg13_lv_pmos w=31u l=0.26u ng=8
xlp yp pg vdd vdd sg13_lv_pmos w=18u l=0.13u ng=6
xln yn pg vdd vdd sg13_lv_pmos w=18u l=0.13u ng=6
xqp outp vcp yp vdd sg13_lv_pmos w=96u l=0.26u ng=24
xqn outn vcp yn vdd sg13_lv_pmos w=96u l=0.26u ng=24

* CM DAMPING
* A diode and a cross-coupled device on each output cancel for differential signals and add
* about 2 gm of CM conductance, which keeps the two integrators' residual CM gain from closing
* a loop above unity where the CMFB has little gain left.
xdap outp outp vss vss sg13_lv_nmos w=2u l=1u
xdbp outp outn vss vss sg13_lv_nmos w=2u l=1u
xdan outn outn vss vss sg13_lv_nmos w=2u l=1u
xdbn outn outp vss vss sg13_lv_nmos w=2u l=1u

* CMFB SENSE
* The sensed CM leaves on cm and returns on cms, which the top level ties together, so that
* a testbench can open the loop there.
xrsp outp cm vss rppd w=0.5u l=192u ; 100 kOhm
xrsn outn cm vss rppd w=0.5u l=192u
xcsp outp cm cap_cmim w=5u l=5u
xcsn outn cm cap_cmim w=5u l=5u

* CMFB AMPLIFIER
xcs pm cms tail vss sg13_lv_nmos w=80u l=0.13u ng=40
xcr pg vmid tail vss sg13_lv_nmos w=80u l=0.13u ng=40
xct tail tgate vss vss sg13_lv_nmos w=8u l=0.13u ng=4
* Diode loads keep the amplifier gain low and the pole at pg high, because the loop crossover
* rises as the node capacitance falls and bank code 0 leaves little of it.
xcd pg pg vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
xcdm pm pm vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
xrt vcm tgate vss rppd w=0.5u l=96u
xctg tgate vss cap_cmim w=12u l=12u
.ends svf_int
