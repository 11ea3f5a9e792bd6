.subckt svf_gin inp inn outp outn vcm vcn vcp vdd vss

* INPUT COUPLING
* 0.5 pF against 31 kOhm puts the high-pass corner near 10 MHz.
xccp inp gp cap_cmim w=18u l=18u
xccn inn gn cap_cmim w=18u l=18u
xrbp vcm gp vss rppd w=0.5u l=60u
xrbn vcm gn vss rppd w=0.5u l=60u

* INPUT PAIR
xmp xn gp vss vss sg13_lv_nmos w=10u l=0.13u ng=5 ; half an integrator half
xmn xp gn vss vss sg13_lv_nmos w=10u l=0.13u ng=5
xcp outn vcn xn vss sg13_lv_nmos w=10u l=0.13u ng=5 ; half an integrator's cascode; at L 0.26 um it would sit in triode at 1.08 V, 105 C
xcn outp vcn xp vss sg13_lv_nmos w=10u l=0.13u ng=5

* PMOS SOURCES
* A cascoded copy of one input device at vcm sets the sources, a little short of the pair's
* current so that the CMFB of the integrator on node A always adds rather than removes.
xrep xr vcm vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xrc pb vcn xr vss sg13_lv_nmos w=2u l=0.13u ng=1 ; a fifth of a cascode, like xrep of the pair
xpq pb vcp yb vdd sg13_lv_pmos w=9.6u l=0.26u ng=2 ; a fifth of xqp
xpd yb pb vdd vdd sg13_lv_pmos w=12.8u l=0.5u ng=4
xpp yp pb vdd vdd sg13_lv_pmos w=61.4u l=0.5u ng=15
xpn yn pb vdd vdd sg13_lv_pmos w=61.4u l=0.5u ng=15
xqp outp vcp yp vdd sg13_lv_pmos w=48u l=0.26u ng=12 ; half an integrator's for half its current, which lifts yp
xqn outn vcp yn vdd sg13_lv_pmos w=48u l=0.26u ng=12
.ends svf_gin
