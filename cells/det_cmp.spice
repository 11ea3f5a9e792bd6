.subckt det_cmp vdet vstore clk out det_en vdd vss

* CLOCK GATE
xgn1 clkb clk gx vss sg13_lv_nmos w=2u l=0.13u
xgn2 gx det_en vss vss sg13_lv_nmos w=2u l=0.13u
xgp1 clkb clk vdd vdd sg13_lv_pmos w=2u l=0.13u
xgp2 clkb det_en vdd vdd sg13_lv_pmos w=2u l=0.13u
xcin ck clkb vss vss sg13_lv_nmos w=8u l=0.13u
xcip ck clkb vdd vdd sg13_lv_pmos w=16u l=0.13u

* KICKBACK MATCH
* The tail's fall at each evaluation kicks both gates down. vstore sits on a 1.35 pF store
* half, so the vdet input gets the same capacitance behind 2 kOhm, and the two kicks cancel.
xrk vdet vdc vss rppd w=1u l=7.7u
xck vdc vss cap_cmim w=30u l=30u

* STRONGARM
xtail tail ck vss vss sg13_lv_nmos w=40u l=0.13u ng=8
* The kit draws the same 2 nm of length mismatch for every device, whatever its area. The input pair
* and latch NMOS therefore get long channels as well as area, because the latch NMOS at L 0.2 um set most of the offset.
xin1 dp vdc tail vss sg13_lv_nmos w=40u l=0.5u ng=8   ; WL 20 um2, kicks the store 65 mV (system bench, tt)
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
