.subckt svf_bias ibias vcm nbias det_en vdd vss

* REPLICA
xrep ibias ibias vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ; one fifth of an integrator half

* VCM FILTER
xrf ibias vcm vss rppd w=0.5u l=20u
xcf vcm vss cap_cmim w=30u l=30u

* NBIAS MIRROR
xcopy pmir ibias vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; 50 uA from the replica
xpd pmir pmir vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2
xpo nbias pmir vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2
xnb nbias nbias vss vss sg13_lv_nmos w=2u l=0.5u

* DETECTOR ENABLE
* Nothing in this block serves the detector alone, so det_en only loads a small gate.
xden vss det_en vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends svf_bias
