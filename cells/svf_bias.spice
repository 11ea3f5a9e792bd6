.subckt svf_bias ibias vcm nbias vmid vcn vcp det_en vdd vss wnc=1u wna=2.4u wpc=1u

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
xrm1 vdd vmid vss rppd w=0.5u l=40u
xrm2 vmid vss vss rppd w=0.5u l=40u
xcm vmid vss cap_cmim w=20u l=20u

* NMOS CASCODE BIAS
* A pair replica at vcm under a narrow cascode replica sets vcn, so that the pair drains sit
* one overdrive above the edge of saturation at every corner.
xpn vcn pmir vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2
xnc vcn vcn xr vss sg13_lv_nmos w={wnc} l=0.26u
xna xr vcm vss vss sg13_lv_nmos w={wna} l=0.13u

* PMOS CASCODE BIAS
xns vcp nbias vss vss sg13_lv_nmos w=2u l=0.5u
xpc vcp vcp vdd vdd sg13_lv_pmos w={wpc} l=0.26u

* DETECTOR ENABLE
* Nothing in this block serves the detector alone, so det_en only loads a small gate.
xden vss det_en vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends svf_bias
