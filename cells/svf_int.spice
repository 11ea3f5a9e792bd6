.subckt svf_int inp inn outp outn vcm vdd vss

* SIGNAL PAIR
xmp outn inp vss vss sg13_lv_nmos w=20u l=0.13u ng=10 ; five replicas, Vov near 0.2 V at 0.5 mA
xmn outp inn vss vss sg13_lv_nmos w=20u l=0.13u ng=10

* LOSS CANCELLATION
xxp outp outn vss vss sg13_lv_nmos w=2.5u l=0.13u ng=2 ; trimmed in the assembled core at tt
xxn outn outp vss vss sg13_lv_nmos w=2.5u l=0.13u ng=2

* COMMON-MODE FEEDFORWARD
* Half-size copies of the pair sense the input CM, and a PMOS mirror returns it to both
* outputs. The pair's output CM current then no longer follows its input CM, because the
* two integrators form a positive-feedback loop for CM that the CMFB alone cannot hold at
* 100 MHz. The mirror also carries the pair's bias current.
xfp cf inp vss vss sg13_lv_nmos w=10u l=0.13u ng=5
xfn cf inn vss vss sg13_lv_nmos w=10u l=0.13u ng=5
xfd cf cf vdd vdd sg13_lv_pmos w=80u l=0.26u ng=20
xfa outp cf vdd vdd sg13_lv_pmos w=80u l=0.26u ng=20
xfb outn cf vdd vdd sg13_lv_pmos w=80u l=0.26u ng=20

* LOADS
* The CMFB trims only what the mirror does not supply (cross-coupled pair, mismatch).
xlp outp pg vdd vdd sg13_lv_pmos w=16u l=0.26u ng=4
xln outn pg vdd vdd sg13_lv_pmos w=16u l=0.26u ng=4

* CMFB SENSE
* The bypass caps keep the sense node pole above the loop crossover.
xrsp outp cm vss rppd w=0.5u l=96u ; 50 kOhm
xrsn outn cm vss rppd w=0.5u l=96u
xcsp outp cm cap_cmim w=8.5u l=8.5u
xcsn outn cm cap_cmim w=8.5u l=8.5u

* CMFB AMPLIFIER
xcs pm cm tail vss sg13_lv_nmos w=80u l=0.13u ng=40 ; weak inversion, leaves the tail 0.2 V
xcr pg vcm tail vss sg13_lv_nmos w=80u l=0.13u ng=40
xct tail tgate vss vss sg13_lv_nmos w=8u l=0.13u ng=4 ; replica copy, 200 uA
xcd pg pg vdd vdd sg13_lv_pmos w=12u l=0.26u ng=3
xcdm pm pm vdd vdd sg13_lv_pmos w=12u l=0.26u ng=3

* GAIN BOOST
* A weak cross-coupled pair on the amplifier loads raises its gain by 1.5 for CM stability of the two-integrator loop.
xkp pg pm vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xkm pm pg vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* TAIL GATE FILTER
* The tail gate is filtered from vcm so that vcm acts on the loop only through xcr.
xrt vcm tgate vss rppd w=0.5u l=96u
xctg tgate vss cap_cmim w=12u l=12u
.ends svf_int
