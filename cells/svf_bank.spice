.subckt svf_bank p n b0 b1 b2 b3 b4 vdd vss

* Every bit is built from one 125 fF MIM unit, with 6 um of switch a unit, so each bit's
* off capacitance scales with its units and the steps stay binary. The drawn bank's wiring
* and switch strips doubled its off capacitance, and 6 um a unit (against 12) brought the top
* of the range at ss_hot from 374 to 418 MHz (range, extracted core).
* Off bits have their bottom plates held at vdd by weak PMOS, so the switch junctions are
* reverse biased and off C stays low. On bits pull both plates to vss, so the switch sees VGS = vdd.

* BIT 0
xc0p p bp0 cap_cmim w=9.12u l=9.12u m=1     ; 125 fF unit
xc0n n bn0 cap_cmim w=9.12u l=9.12u m=1
xs0 bp0 b0 bn0 vss sg13_lv_nmos w=6u l=0.13u ng=1
xd0p bp0 b0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xd0n bn0 b0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xu0p bp0 b0 vdd vdd sg13_lv_pmos w=0.15u l=10u
xu0n bn0 b0 vdd vdd sg13_lv_pmos w=0.15u l=10u

* BIT 1
xc1p p bp1 cap_cmim w=9.12u l=9.12u m=2
xc1n n bn1 cap_cmim w=9.12u l=9.12u m=2
xs1 bp1 b1 bn1 vss sg13_lv_nmos w=12u l=0.13u ng=2
xd1p bp1 b1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xd1n bn1 b1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xu1p bp1 b1 vdd vdd sg13_lv_pmos w=0.15u l=10u
xu1n bn1 b1 vdd vdd sg13_lv_pmos w=0.15u l=10u

* BIT 2
xc2p p bp2 cap_cmim w=9.12u l=9.12u m=4
xc2n n bn2 cap_cmim w=9.12u l=9.12u m=4
xs2 bp2 b2 bn2 vss sg13_lv_nmos w=24u l=0.13u ng=4
xd2p bp2 b2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xd2n bn2 b2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xu2p bp2 b2 vdd vdd sg13_lv_pmos w=0.15u l=10u
xu2n bn2 b2 vdd vdd sg13_lv_pmos w=0.15u l=10u

* BIT 3
xc3p p bp3 cap_cmim w=9.12u l=9.12u m=8
xc3n n bn3 cap_cmim w=9.12u l=9.12u m=8
xs3 bp3 b3 bn3 vss sg13_lv_nmos w=48u l=0.13u ng=8
xd3p bp3 b3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xd3n bn3 b3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xu3p bp3 b3 vdd vdd sg13_lv_pmos w=0.15u l=10u
xu3n bn3 b3 vdd vdd sg13_lv_pmos w=0.15u l=10u

* BIT 4
xc4p p bp4 cap_cmim w=9.12u l=9.12u m=16
xc4n n bn4 cap_cmim w=9.12u l=9.12u m=16
xs4 bp4 b4 bn4 vss sg13_lv_nmos w=96u l=0.13u ng=16
xd4p bp4 b4 vss vss sg13_lv_nmos w=0.5u l=0.13u
xd4n bn4 b4 vss vss sg13_lv_nmos w=0.5u l=0.13u
xu4p bp4 b4 vdd vdd sg13_lv_pmos w=0.15u l=10u
xu4n bn4 b4 vdd vdd sg13_lv_pmos w=0.15u l=10u

.ends svf_bank
