.subckt svf_out inp inn outp outn nbias vdd vss

* GATE BIAS
* The inputs are AC-coupled because node A sits at vcm (0.55 V at worst), which leaves a 1 mA tail
* under the pair no headroom. The gates are biased near 0.85 vdd from a divider instead.
xrb1 vdd vb vss rppd w=1u l=25u
xrb2 vb vss vss rppd w=1u l=142u
xcb vb vss cap_cmim w=25u l=25u
xcip inp gp cap_cmim w=18.26u l=18.26u      ; 0.5 pF, corner near 10 MHz with 30 kOhm
xcin inn gn cap_cmim w=18.26u l=18.26u
xrgp vb gp vss rppd w=0.5u l=57u
xrgn vb gn vss rppd w=0.5u l=57u

* INPUT PAIR
xm1 outn gp sp vss sg13_lv_nmos w=40u l=0.13u ng=8
xm2 outp gn sn vss sg13_lv_nmos w=40u l=0.13u ng=8
xrs sp sn vss rppd w=2u l=23.6u               ; sets the gain near 0.2

* TAILS
xt1 sp nbias vss vss sg13_lv_nmos w=40u l=0.5u ng=20    ; 20 units, 1 mA
xt2 sn nbias vss vss sg13_lv_nmos w=40u l=0.5u ng=20

* LOADS
xrlp vdd outp vss rppd w=4u l=4.4u             ; 300 Ohm, 0.3 V drop
xrln vdd outn vss rppd w=4u l=4.4u

.ends svf_out
