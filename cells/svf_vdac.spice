.subckt svf_vdac t0 t1 t2 t3 t4 vtune vdd vss

* LEG DRIVERS
* Each inverter drives its 2R leg to the rail opposite its bit, so code 0 sits near vdd (least
* varactor C) and code 31 at vss. The on-resistances stay under 5% of a leg.
xn0 l0 t0 vss vss sg13_lv_nmos w=2u l=0.13u
xp0 l0 t0 vdd vdd sg13_lv_pmos w=5u l=0.13u
xn1 l1 t1 vss vss sg13_lv_nmos w=2u l=0.13u
xp1 l1 t1 vdd vdd sg13_lv_pmos w=5u l=0.13u
xn2 l2 t2 vss vss sg13_lv_nmos w=2u l=0.13u
xp2 l2 t2 vdd vdd sg13_lv_pmos w=5u l=0.13u
xn3 l3 t3 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xp3 l3 t3 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2
xn4 l4 t4 vss vss sg13_lv_nmos w=8u l=0.13u ng=2
xp4 l4 t4 vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4

* R-2R LADDER
* R is 4 kOhm, so the output settles into both varactor wells well within 100 ns.
xrt vss n0 vss rppd w=0.5u l=15.3u
xr0 l0 n0 vss rppd w=0.5u l=15.3u
xs0 n0 n1 vss rppd w=0.5u l=7.51u
xr1 l1 n1 vss rppd w=0.5u l=15.3u
xs1 n1 n2 vss rppd w=0.5u l=7.51u
xr2 l2 n2 vss rppd w=0.5u l=15.3u
xs2 n2 n3 vss rppd w=0.5u l=7.51u
xr3 l3 n3 vss rppd w=0.5u l=15.3u
xs3 n3 vtune vss rppd w=0.5u l=7.51u
xr4 l4 vtune vss rppd w=0.5u l=15.3u
.ends svf_vdac
