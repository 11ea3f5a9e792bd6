.subckt svf_qpad inp inn outp outn qt0 qt1 qt2 qt3 qt4 qt5 qt6 qt7 qt8 qt9 qt10 qt11 qt12 qt13 qt14 qt15 qs0 qs1 vcm vdd vss

* INPUT COUPLING
xccp inp gp cap_cmim w=20u l=20u
xccn inn gn cap_cmim w=20u l=20u
xrbp vcm gp vss rppd w=0.5u l=200u
xrbn vcm gn vss rppd w=0.5u l=200u

* LOW-Q PAIR
xmlp outp gp slp vss sg13_lv_nmos w=59.2u l=0.26u ng=37
xmln outn gn sln vss sg13_lv_nmos w=59.2u l=0.26u ng=37
xalp0 dlp0 gp slp vss sg13_lv_nmos w=1.6u l=0.26u ng=1
xaln0 dln0 gn sln vss sg13_lv_nmos w=1.6u l=0.26u ng=1
xalp1 dlp1 gp slp vss sg13_lv_nmos w=3.2u l=0.26u ng=2
xaln1 dln1 gn sln vss sg13_lv_nmos w=3.2u l=0.26u ng=2
xslp0a outp qsb0 dlp0 vss sg13_lv_nmos w=1u l=0.13u
xslp0b outn qs0 dlp0 vss sg13_lv_nmos w=1u l=0.13u
xsln0a outn qsb0 dln0 vss sg13_lv_nmos w=1u l=0.13u
xsln0b outp qs0 dln0 vss sg13_lv_nmos w=1u l=0.13u
xslp1a outp qsb1 dlp1 vss sg13_lv_nmos w=1u l=0.13u
xslp1b outn qs1 dlp1 vss sg13_lv_nmos w=1u l=0.13u
xsln1a outn qsb1 dln1 vss sg13_lv_nmos w=1u l=0.13u
xsln1b outp qs1 dln1 vss sg13_lv_nmos w=1u l=0.13u

* HIGH-Q PAIR
xmhp outp gp shp vss sg13_lv_nmos w=59.2u l=0.26u ng=37
xmhn outn gn shn vss sg13_lv_nmos w=59.2u l=0.26u ng=37
xahp0 dhp0 gp shp vss sg13_lv_nmos w=1.6u l=0.26u ng=1
xahn0 dhn0 gn shn vss sg13_lv_nmos w=1.6u l=0.26u ng=1
xahp1 dhp1 gp shp vss sg13_lv_nmos w=3.2u l=0.26u ng=2
xahn1 dhn1 gn shn vss sg13_lv_nmos w=3.2u l=0.26u ng=2
xshp0a outp qsb0 dhp0 vss sg13_lv_nmos w=1u l=0.13u
xshp0b outn qs0 dhp0 vss sg13_lv_nmos w=1u l=0.13u
xshn0a outn qsb0 dhn0 vss sg13_lv_nmos w=1u l=0.13u
xshn0b outp qs0 dhn0 vss sg13_lv_nmos w=1u l=0.13u
xshp1a outp qsb1 dhp1 vss sg13_lv_nmos w=1u l=0.13u
xshp1b outn qs1 dhp1 vss sg13_lv_nmos w=1u l=0.13u
xshn1a outn qsb1 dhn1 vss sg13_lv_nmos w=1u l=0.13u
xshn1b outp qs1 dhn1 vss sg13_lv_nmos w=1u l=0.13u

* STEERING INVERTERS
xi0p qsb0 qs0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xi0n qsb0 qs0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xi1p qsb1 qs1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xi1n qsb1 qs1 vss vss sg13_lv_nmos w=0.5u l=0.13u

* DEGENERATION STRINGS
xrp0 slp p0 vss rppd w=2u l=1.69u
xsp0 p0 qt0 vss vss sg13_lv_nmos w=40u l=0.13u ng=10
xrp1 p0 p1 vss rppd w=4u l=0.8945u
xsp1 p1 qt1 vss vss sg13_lv_nmos w=30.8u l=0.13u ng=8
xrp2 p1 p2 vss rppd w=4u l=1.198u
xsp2 p2 qt2 vss vss sg13_lv_nmos w=23.9u l=0.13u ng=6
xrp3 p2 p3 vss rppd w=4u l=1.575u
xsp3 p3 qt3 vss vss sg13_lv_nmos w=18.7u l=0.13u ng=5
xrp4 p3 p4 vss rppd w=4u l=2.049u
xsp4 p4 qt4 vss vss sg13_lv_nmos w=14.6u l=0.13u ng=4
xrp5 shp p5 vss rppd w=1u l=3.145u
xsp5 p5 qt5 vss vss sg13_lv_nmos w=11.5u l=0.13u ng=3
xrp6 p5 p6 vss rppd w=2u l=1.558u
xsp6 p6 qt6 vss vss sg13_lv_nmos w=9.06u l=0.13u ng=2
xrp7 p6 p7 vss rppd w=2u l=2.009u
xsp7 p7 qt7 vss vss sg13_lv_nmos w=7.17u l=0.13u ng=2
xrp8 p7 p8 vss rppd w=1u l=1.186u
xsp8 p8 qt8 vss vss sg13_lv_nmos w=5.66u l=0.13u ng=1
xrp9 p8 p9 vss rppd w=1u l=1.546u
xsp9 p9 qt9 vss vss sg13_lv_nmos w=4.49u l=0.13u ng=1
xrp10 p9 p10 vss rppd w=1u l=2.027u
xsp10 p10 qt10 vss vss sg13_lv_nmos w=3.55u l=0.13u ng=1
xrp11 p10 p11 vss rppd w=1u l=2.662u
xsp11 p11 qt11 vss vss sg13_lv_nmos w=2.81u l=0.13u ng=1
xrp12 p11 p12 vss rppd w=1u l=3.514u
xsp12 p12 qt12 vss vss sg13_lv_nmos w=2.21u l=0.13u ng=1
xrp13 p12 p13 vss rppd w=1u l=4.723u
xsp13 p13 qt13 vss vss sg13_lv_nmos w=1.72u l=0.13u ng=1
xrp14 p13 p14 vss rppd w=1u l=6.522u
xsp14 p14 qt14 vss vss sg13_lv_nmos w=1.33u l=0.13u ng=1
xrp15 p14 p15 vss rppd w=1u l=9.545u
xsp15 p15 qt15 vss vss sg13_lv_nmos w=0.997u l=0.13u ng=1
xrn0 sln n0 vss rppd w=2u l=1.69u
xsn0 n0 qt0 vss vss sg13_lv_nmos w=40u l=0.13u ng=10
xrn1 n0 n1 vss rppd w=4u l=0.8945u
xsn1 n1 qt1 vss vss sg13_lv_nmos w=30.8u l=0.13u ng=8
xrn2 n1 n2 vss rppd w=4u l=1.198u
xsn2 n2 qt2 vss vss sg13_lv_nmos w=23.9u l=0.13u ng=6
xrn3 n2 n3 vss rppd w=4u l=1.575u
xsn3 n3 qt3 vss vss sg13_lv_nmos w=18.7u l=0.13u ng=5
xrn4 n3 n4 vss rppd w=4u l=2.049u
xsn4 n4 qt4 vss vss sg13_lv_nmos w=14.6u l=0.13u ng=4
xrn5 shn n5 vss rppd w=1u l=3.145u
xsn5 n5 qt5 vss vss sg13_lv_nmos w=11.5u l=0.13u ng=3
xrn6 n5 n6 vss rppd w=2u l=1.558u
xsn6 n6 qt6 vss vss sg13_lv_nmos w=9.06u l=0.13u ng=2
xrn7 n6 n7 vss rppd w=2u l=2.009u
xsn7 n7 qt7 vss vss sg13_lv_nmos w=7.17u l=0.13u ng=2
xrn8 n7 n8 vss rppd w=1u l=1.186u
xsn8 n8 qt8 vss vss sg13_lv_nmos w=5.66u l=0.13u ng=1
xrn9 n8 n9 vss rppd w=1u l=1.546u
xsn9 n9 qt9 vss vss sg13_lv_nmos w=4.49u l=0.13u ng=1
xrn10 n9 n10 vss rppd w=1u l=2.027u
xsn10 n10 qt10 vss vss sg13_lv_nmos w=3.55u l=0.13u ng=1
xrn11 n10 n11 vss rppd w=1u l=2.662u
xsn11 n11 qt11 vss vss sg13_lv_nmos w=2.81u l=0.13u ng=1
xrn12 n11 n12 vss rppd w=1u l=3.514u
xsn12 n12 qt12 vss vss sg13_lv_nmos w=2.21u l=0.13u ng=1
xrn13 n12 n13 vss rppd w=1u l=4.723u
xsn13 n13 qt13 vss vss sg13_lv_nmos w=1.72u l=0.13u ng=1
xrn14 n13 n14 vss rppd w=1u l=6.522u
xsn14 n14 qt14 vss vss sg13_lv_nmos w=1.33u l=0.13u ng=1
xrn15 n14 n15 vss rppd w=1u l=9.545u
xsn15 n15 qt15 vss vss sg13_lv_nmos w=0.997u l=0.13u ng=1
.ends svf_qpad
