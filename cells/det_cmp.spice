.subckt det_cmp vdet vstore clk out nbias det_en vdd vss

* CLOCK GATE
xgn1 clkb clk gx vss sg13_lv_nmos w=2u l=0.13u
xgn2 gx det_en vss vss sg13_lv_nmos w=2u l=0.13u
xgp1 clkb clk vdd vdd sg13_lv_pmos w=2u l=0.13u
xgp2 clkb det_en vdd vdd sg13_lv_pmos w=2u l=0.13u
xcin ck clkb vss vss sg13_lv_nmos w=8u l=0.13u
xcip ck clkb vdd vdd sg13_lv_pmos w=16u l=0.13u

* KICKBACK MATCH
* Each evaluation kicks both gates down. vstore sits on a 1.35 pF store half, so the vdet
* input gets the same capacitance behind about 5 kOhm, and the two kicks cancel.
xrk vdet vdc vss rppd w=1u l=20u
xck vdc vss cap_cmim w=30u l=30u

* TAIL BIAS
* filtered, so that the tail's switching does not kick nbias
xrbc nbias vbc vss rppd w=0.5u l=100u
xcbc vbc vss cap_cmim w=20u l=20u

* STRONGARM
* The tail is a current source behind the clock switch. With a bare switch the pair's overdrive
* followed the input level, and the offset at 0.75 V reached 5.7 mV (det_cmp block bench, tt,
* sample 7, schematic).
xtail tail ck ts vss sg13_lv_nmos w=40u l=0.13u ng=8
xtcs ts vbc vss vss sg13_lv_nmos w=36u l=0.5u ng=18   ; 18 units, 900 uA while deciding
xin1 dp vdc tail vss sg13_lv_nmos w=40u l=0.5u ng=8
xin2 dn vstore tail vss sg13_lv_nmos w=40u l=0.5u ng=8
xln1 lp ln dp vss sg13_lv_nmos w=24u l=0.5u ng=4
xln2 ln lp dn vss sg13_lv_nmos w=24u l=0.5u ng=4
xlp1 lp ln vdd vdd sg13_lv_pmos w=16u l=0.4u ng=2
xlp2 ln lp vdd vdd sg13_lv_pmos w=16u l=0.4u ng=2
xpr1 lp ck vdd vdd sg13_lv_pmos w=2u l=0.2u
xpr2 ln ck vdd vdd sg13_lv_pmos w=2u l=0.2u
xpr3 dp ck vdd vdd sg13_lv_pmos w=4u l=0.13u
xpr4 dn ck vdd vdd sg13_lv_pmos w=4u l=0.13u

* LATCH BUFFERS
* two inverters keep the latch nodes off the NAND inputs, whose gate load depends on the stored state and showed up as offset
xb1n lpb lp vss vss sg13_lv_nmos w=1u l=0.13u
xb1p lpb lp vdd vdd sg13_lv_pmos w=2u l=0.13u
xb2n lnb ln vss vss sg13_lv_nmos w=1u l=0.13u
xb2p lnb ln vdd vdd sg13_lv_pmos w=2u l=0.13u
xb3n sp lpb vss vss sg13_lv_nmos w=1u l=0.13u
xb3p sp lpb vdd vdd sg13_lv_pmos w=2u l=0.13u
xb4n sn lnb vss vss sg13_lv_nmos w=1u l=0.13u
xb4p sn lnb vdd vdd sg13_lv_pmos w=2u l=0.13u

* SR LATCH
* sp falls when vdet wins, which sets q
xs1n1 q sp s1 vss sg13_lv_nmos w=1u l=0.13u
xs1n2 s1 qb vss vss sg13_lv_nmos w=1u l=0.13u
xs1p1 q sp vdd vdd sg13_lv_pmos w=1u l=0.13u
xs1p2 q qb vdd vdd sg13_lv_pmos w=1u l=0.13u
xs2n1 qb sn s2 vss sg13_lv_nmos w=1u l=0.13u
xs2n2 s2 q vss vss sg13_lv_nmos w=1u l=0.13u
xs2p1 qb sn vdd vdd sg13_lv_pmos w=1u l=0.13u
xs2p2 qb q vdd vdd sg13_lv_pmos w=1u l=0.13u

* OUTPUT
xobn out qb vss vss sg13_lv_nmos w=1u l=0.13u
xobp out qb vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends det_cmp
