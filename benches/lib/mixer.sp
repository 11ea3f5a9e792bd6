* Mixer input pair that loads the filter output in every bench: 1 pF MIM coupling,
* two 10/0.13 NMOS biased at their own gate level, on a 2 mA NMOS tail mirror.
.subckt mixer inp inn vdd vss

* coupling
xcp inp gp cap_cmim w=25.8u l=25.8u
xcn inn gn cap_cmim w=25.8u l=25.8u

* gate bias: a pair replica at 1 mA over 350 Ohm, so the tail keeps 0.35 V
iref vdd nref 1m
xmref nref nref nsrc vss sg13_lv_nmos w=10u l=0.13u ng=2
xrs nsrc vss vss rppd w=4u l=5.3u
xrbp nref gp vss rppd w=1u l=20u
xrbn nref gn vss rppd w=1u l=20u

* tail mirror, 0.5 mA in, 2 mA out
itail vdd nt 0.5m
xmtr nt nt vss vss sg13_lv_nmos w=5u l=0.5u
xmt tail nt vss vss sg13_lv_nmos w=20u l=0.5u ng=4

* pair with resistive loads
xm1 dp gp tail vss sg13_lv_nmos w=10u l=0.13u ng=2
xm2 dn gn tail vss sg13_lv_nmos w=10u l=0.13u ng=2
xrlp vdd dp vss rppd w=4u l=3u
xrln vdd dn vss rppd w=4u l=3u
.ends mixer
