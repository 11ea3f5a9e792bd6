.subckt det_store vdet samp1 samp2 share vstore vdd vss

* CONTROL
* Each switch takes its NMOS gate from a second inverter, so that both halves of every
* transmission gate and both dummies switch together. With samp1 on the NMOS gate directly,
* the PMOS turned off one inverter delay later, after the NMOS charge had gone back to vdet,
* and the dummies no longer cancelled.
xi1n s1b samp1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xi1p s1b samp1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xj1n s1d s1b vss vss sg13_lv_nmos w=0.5u l=0.13u
xj1p s1d s1b vdd vdd sg13_lv_pmos w=1u l=0.13u
xi2n s2b samp2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xi2p s2b samp2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xj2n s2d s2b vss vss sg13_lv_nmos w=0.5u l=0.13u
xj2p s2d s2b vdd vdd sg13_lv_pmos w=1u l=0.13u
xi3n shb share vss vss sg13_lv_nmos w=0.5u l=0.13u
xi3p shb share vdd vdd sg13_lv_pmos w=1u l=0.13u
xj3n shd shb vss vss sg13_lv_nmos w=0.5u l=0.13u
xj3p shd shb vdd vdd sg13_lv_pmos w=1u l=0.13u

* HALF 1
* At ss_cold both devices of a small gate are near threshold where vdet sits with no tone,
* so the NMOS is wide.
xs1n vdet s1d vstore vss sg13_lv_nmos w=8u l=0.13u
xs1p vdet s1b vstore vdd sg13_lv_pmos w=4u l=0.13u
xd1n vstore s1b vstore vss sg13_lv_nmos w=4u l=0.13u   ; half-size dummies
xd1p vstore s1d vstore vdd sg13_lv_pmos w=2u l=0.13u
xc1 vstore vss cap_cmim w=30u l=30u   ; 1.35 pF

* HALF 2
xs2n vdet s2d h2 vss sg13_lv_nmos w=8u l=0.13u
xs2p vdet s2b h2 vdd sg13_lv_pmos w=4u l=0.13u
xd2n h2 s2b h2 vss sg13_lv_nmos w=4u l=0.13u
xd2p h2 s2d h2 vdd sg13_lv_pmos w=2u l=0.13u
xc2 h2 vss cap_cmim w=30u l=30u
xc2t h2 vss cap_cmim w=6.6u l=6.6u   ; the comparator's input and the vstore wire on half 1

* SHARE
xshn vstore shd h2 vss sg13_lv_nmos w=1u l=0.13u
xshp vstore shb h2 vdd sg13_lv_pmos w=2u l=0.13u
.ends det_store
