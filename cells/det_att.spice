.subckt det_att inp inn outp outn att_en vdd vss

* CONTROL
xinvn att_b att_en vss vss sg13_lv_nmos w=0.5u l=0.13u
xinvp att_b att_en vdd vdd sg13_lv_pmos w=1u l=0.13u

* LADDER
* the mux reads the input or the tap, so the output stage sees the same load in both states
xrap inp tapp vss rppd w=1u l=6.34u
xrbp tapp mid vss rppd w=1u l=16.46u
xrbn mid tapn vss rppd w=1u l=16.46u
xran tapn inn vss rppd w=1u l=6.34u
xccp inp tapp cap_cmim w=9.5u l=9.5u   ; cancels the tilt from the mux and squarer load on the tap
xccn inn tapn cap_cmim w=9.5u l=9.5u

* DIRECT PATH, ATT_EN LOW
xdnp inp att_b outp vss sg13_lv_nmos w=2u l=0.13u
xdpp inp att_en outp vdd sg13_lv_pmos w=4u l=0.13u
xdnn inn att_b outn vss sg13_lv_nmos w=2u l=0.13u
xdpn inn att_en outn vdd sg13_lv_pmos w=4u l=0.13u

* TAP PATH, ATT_EN HIGH
xtnp tapp att_en outp vss sg13_lv_nmos w=2u l=0.13u
xtpp tapp att_b outp vdd sg13_lv_pmos w=4u l=0.13u
xtnn tapn att_en outn vss sg13_lv_nmos w=2u l=0.13u
xtpn tapn att_b outn vdd sg13_lv_pmos w=4u l=0.13u
.ends det_att
