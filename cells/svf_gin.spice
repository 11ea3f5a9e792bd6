.subckt svf_gin inp inn outp outn vcm vdd vss

* INPUT COUPLING
* 0.5 pF against 31 kOhm puts the high-pass corner near 10 MHz.
xccp inp gp cap_cmim w=18u l=18u
xccn inn gn cap_cmim w=18u l=18u
xrbp vcm gp vss rppd w=0.5u l=60u
xrbn vcm gn vss rppd w=0.5u l=60u

* INPUT PAIR
xmp outn gp vss vss sg13_lv_nmos w=10u l=0.13u ng=5 ; half an integrator half, 0.25 mA
xmn outp gn vss vss sg13_lv_nmos w=10u l=0.13u ng=5

* PMOS SOURCES
xrep pb vcm vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; local replica, 50 uA
xpd pb pb vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
xpp outp pb vdd vdd sg13_lv_pmos w=10u l=0.5u ng=5
xpn outn pb vdd vdd sg13_lv_pmos w=10u l=0.5u ng=5
.ends svf_gin
