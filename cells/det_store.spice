.subckt det_store vdet samp1 samp2 share vstore vdd vss

* CONTROL
xi1n s1b samp1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xi1p s1b samp1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xi2n s2b samp2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xi2p s2b samp2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xi3n shb share vss vss sg13_lv_nmos w=0.5u l=0.13u
xi3p shb share vdd vdd sg13_lv_pmos w=1u l=0.13u

* HALF 1
xs1n vdet samp1 vstore vss sg13_lv_nmos w=1u l=0.13u
xs1p vdet s1b vstore vdd sg13_lv_pmos w=2u l=0.13u
xd1n vstore s1b vstore vss sg13_lv_nmos w=0.5u l=0.13u   ; half-size dummies
xd1p vstore samp1 vstore vdd sg13_lv_pmos w=1u l=0.13u
xc1 vstore vss cap_cmim w=30u l=30u   ; 1.35 pF

* HALF 2
xs2n vdet samp2 h2 vss sg13_lv_nmos w=1u l=0.13u
xs2p vdet s2b h2 vdd sg13_lv_pmos w=2u l=0.13u
xd2n h2 s2b h2 vss sg13_lv_nmos w=0.5u l=0.13u
xd2p h2 samp2 h2 vdd sg13_lv_pmos w=1u l=0.13u
xc2 h2 vss cap_cmim w=30u l=30u

* SHARE
xshn vstore share h2 vss sg13_lv_nmos w=1u l=0.13u
xshp vstore shb h2 vdd sg13_lv_pmos w=2u l=0.13u
.ends det_store
