.subckt svf_out inp inn outp outn nbias vdd vss

* GATE BIAS
* The inputs are AC-coupled because node A sits at vcm (0.55 V at worst), which leaves a 1 mA tail
* under the pair no headroom. The gates are biased near 0.85 vdd from a divider instead.
xrb1 vdd vb vss rppd w=1u l=25u
xrb2 vb vss vss rppd w=1u l=142u
xcb vb vss cap_cmim w=25u l=25u
xcip inp gp cap_cmim w=18.26u l=18.26u      ; 0.5 pF, corner near 1 MHz with 0.32 MOhm
xcin inn gn cap_cmim w=18.26u l=18.26u
xrgp vb gp vss rhigh w=0.5u l=100u           ; 0.2 to 0.47 MOhm over corners, about 4 uS on node A
xrgn vb gn vss rhigh w=0.5u l=100u

* INPUT DAMPING
* A series RC across node A whose loss grows as f squared. Without it, node A's loss at bank
* code 0, Q code 63, ff_cold would be negative near 475 MHz; a flat loss that large would cost
* Q at code 63 at 300 MHz hot at 1.08 V. This one is 2.5 times smaller at 300 than at 475 MHz,
* and rhigh's resistance, which falls hot, makes it smaller still there.
xdcp inp dd1 cap_cmim w=6.4u l=6.4u
xddr dd1 dd2 vss rhigh w=1u l=3.4u
xdcn dd2 inn cap_cmim w=6.4u l=6.4u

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
