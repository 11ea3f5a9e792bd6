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
xfd yf cf vdd vdd sg13_lv_pmos w=64u l=0.5u ng=16

* LOADS
xfa yp cf vdd vdd sg13_lv_pmos w=51.2u l=0.5u ng=16 ; four fifths, the CMFB loads add the rest
xfb yn cf vdd vdd sg13_lv_pmos w=51.2u l=0.5u ng=16
xlp yp pg vdd vdd sg13_lv_pmos w=48u l=0.26u ng=12
xln yn pg vdd vdd sg13_lv_pmos w=48u l=0.26u ng=12
xqp outp vcp yp vdd sg13_lv_pmos w=96u l=0.26u ng=24
xqn outn vcp yn vdd sg13_lv_pmos w=96u l=0.26u ng=24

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
xcd pg pg vdd vdd sg13_lv_pmos w=12u l=0.26u ng=3
xcdm pm pm vdd vdd sg13_lv_pmos w=12u l=0.26u ng=3

* GAIN BOOST
* A weak cross-coupled pair on the amplifier loads raises its gain without moving the pole at
* pg, which must stay well above the loop crossover set by the output node.
xkp pg pm vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
xkm pm pg vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
xrt vcm tgate vss rppd w=0.5u l=96u
xctg tgate vss cap_cmim w=12u l=12u
.ends svf_int
