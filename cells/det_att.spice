.subckt det_att inp inn outp outn att_en vdd vss

* CONTROL
xinvn att_b att_en vss vss sg13_lv_nmos w=1u l=0.13u
xinvp att_b att_en vdd vdd sg13_lv_pmos w=2u l=0.13u

* LADDER
* The mux reads the input or the tap, so the output stage sees the same load in both states.
* The squarer's preamp loads both paths alike, and a ladder of about 450 Ohm a side keeps the
* tap's source impedance close to the output stage's, so the step stays flat in frequency.
xrap inp tapp vss rppd w=4u l=1.8u
xrbp tapp mid vss rppd w=4u l=5.0u
xrbn mid tapn vss rppd w=4u l=5.0u
xran tapn inn vss rppd w=4u l=1.8u

* DIRECT PATH, ATT_EN LOW
xdnp inp att_b outp vss sg13_lv_nmos w=8u l=0.13u ng=2
xdpp inp att_en outp vdd sg13_lv_pmos w=16u l=0.13u ng=4
xdnn inn att_b outn vss sg13_lv_nmos w=8u l=0.13u ng=2
xdpn inn att_en outn vdd sg13_lv_pmos w=16u l=0.13u ng=4

* TAP PATH, ATT_EN HIGH
xtnp tapp att_en outp vss sg13_lv_nmos w=8u l=0.13u ng=2
xtpp tapp att_b outp vdd sg13_lv_pmos w=16u l=0.13u ng=4
xtnn tapn att_en outn vss sg13_lv_nmos w=8u l=0.13u ng=2
xtpn tapn att_b outn vdd sg13_lv_pmos w=16u l=0.13u ng=4
.ends det_att
