.subckt svf_bias ibias vcm nbias vmid vcn vcp vpg det_en vdd vss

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

* NODE COMMON MODE
* vmid sits at 2/3 vdd. Each integrator's CMFB compares it with (outp + outn + vdd)/3, which
* holds the filter nodes at vdd/2.
xrm1 vdd vmid vss rppd w=0.5u l=20u
xrm2 vmid vss vss rppd w=0.5u l=40u
xcm vmid vss cap_cmim w=20u l=20u

* NMOS CASCODE BIAS
* A pair replica at vcm under a narrow cascode replica. At ss_hot the replica sinks less than
* xpn delivers, so xpn sits at the edge of triode and its width, not the replica, sets vcn.
xpn vcn pmir vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2
xnc vcn vcn xr vss sg13_lv_nmos w=0.5u l=0.13u
xna xr vcm vss vss sg13_lv_nmos w=2.4u l=0.13u

* PMOS CASCODE BIAS
* At 1.08 V and 105 C the PMOS side of each transconductor has about 0.53 V for a source and a
* cascode. At 1.3 um vcp sits high enough that the cascodes get that room with tt and ff
* transistors, and the sources move a little toward triode at the cold corners, where the node
* loss is least and the added loss damps bank code 0.
xns vcp nbias vss vss sg13_lv_nmos w=2u l=0.5u
xpc vcp vcp vdd vdd sg13_lv_pmos w=1.3u l=0.26u

* Q PAD GATE BIAS
* A copy of the pad device at the density of its lowest tap, standing on 2 kOhm at 50 uA, so
* that the pad's sources sit about 0.1 V up at every corner.
xpq vpg pmir vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2
xnq vpg vpg sq vss sg13_lv_nmos w=11u l=0.26u ng=11
xrq sq vss vss rppd w=2u l=15.3u
xcq vpg vss cap_cmim w=10u l=10u

* DETECTOR ENABLE
* Nothing in this block serves the detector alone, so det_en only loads a small gate.
xden vss det_en vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends svf_bias
