.subckt det_sq inp inn vdet nbias det_en vdd vss

* ENABLE
xinvn en_b det_en vss vss sg13_lv_nmos w=0.5u l=0.13u
xinvp en_b det_en vdd vdd sg13_lv_pmos w=1u l=0.13u

* PREAMP
* the load drop sets the squarer gate level and must stay near 0.4 V, so the pair keeps VDS at ss_cold
xpa1 pan inp ptail vss sg13_lv_nmos w=120u l=0.13u ng=24
xpa2 pap inn ptail vss sg13_lv_nmos w=120u l=0.13u ng=24
xrlp vdd pap vss rppd w=4u l=34u
xrln vdd pan vss rppd w=4u l=34u
xpts ptail det_en pten vss sg13_lv_nmos w=40u l=0.13u ng=8
xptm pten nbias vss vss sg13_lv_nmos w=16u l=0.5u ng=8   ; 8 units, 400 uA

* CM TAP FOR THE REPLICA
xrcp pap pcm vss rppd w=0.5u l=39u
xrcn pan pcm vss rppd w=0.5u l=39u
xccm pcm vdd cap_cmim w=15u l=15u

* SQUARER AND REPLICA
* all four share one tail, so the squarer pair gains exactly what the replica pair loses
xsq1 sum pap sqtail vss sg13_lv_nmos w=24u l=0.35u ng=4
xsq2 sum pan sqtail vss sg13_lv_nmos w=24u l=0.35u ng=4
xrp1 rdiode pcm sqtail vss sg13_lv_nmos w=24u l=0.35u ng=4
xrp2 rdiode pcm sqtail vss sg13_lv_nmos w=24u l=0.35u ng=4
xsts sqtail det_en sten vss sg13_lv_nmos w=20u l=0.13u ng=4
xstm sten nbias vss vss sg13_lv_nmos w=8u l=0.5u ng=4   ; 200 uA
xmd rdiode rdiode vdd vdd sg13_lv_pmos w=40u l=0.5u ng=4
xmo sum rdiode vdd vdd sg13_lv_pmos w=40u l=0.5u ng=4
xmoff rdiode det_en vdd vdd sg13_lv_pmos w=1u l=0.13u

* SECOND POLE
xcs sum vss cap_cmim w=46u l=46u   ; 3.2 pF on about 5 kOhm
xrs sum fb vss rppd w=1u l=19u

* PMOS BIAS
xpbs pb det_en pbn vss sg13_lv_nmos w=2u l=0.13u
xpbm pbn nbias vss vss sg13_lv_nmos w=2u l=0.5u
xpbd pb pb vdd vdd sg13_lv_pmos w=4u l=0.5u
xpbo pb det_en vdd vdd sg13_lv_pmos w=1u l=0.13u

* REFERENCE
* vref copies the replica diode drop, so the squarer and replica drains sit at the same voltage at every corner
xrfs vref det_en rfn vss sg13_lv_nmos w=2u l=0.13u
xrfm rfn nbias vss vss sg13_lv_nmos w=2u l=0.5u
xrfd vref vref vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2
xcref vref vss cap_cmim w=15u l=15u

* TRANSIMPEDANCE AMPLIFIER
xots otail det_en otn vss sg13_lv_nmos w=2u l=0.13u
xotm otn nbias vss vss sg13_lv_nmos w=2u l=0.5u
xo1 mirror fb otail vss sg13_lv_nmos w=20u l=0.5u ng=4
xo2 stage1 vref otail vss sg13_lv_nmos w=20u l=0.5u ng=4
xol1 mirror mirror vdd vdd sg13_lv_pmos w=4u l=0.5u
xol2 stage1 mirror vdd vdd sg13_lv_pmos w=4u l=0.5u
xos vdet stage1 vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4
xols vdet det_en oln vss sg13_lv_nmos w=4u l=0.13u
xolm oln nbias vss vss sg13_lv_nmos w=4u l=0.5u ng=2
xcc stage1 zero cap_cmim w=14u l=14u
xrz zero vdet vss rppd w=1u l=8u

* FEEDBACK AND FIRST POLE
* Rf sets vdet = vref + Rf (Isquarer - Ireplica), so squarer and replica mismatch lands on vdet with the same gain.
* 50 kOhm keeps the strongest corner (ss_cold) out of clipping at 20 mV peak differential.
xrf vdet fb vss rppd w=0.5u l=96u   ; about 50 kOhm
xcf vdet fb cap_cmim w=14.5u l=14.5u
.ends det_sq
