.subckt svf_qpad inp inn outp outn qt0 qt1 qt2 qt3 qt4 qt5 qt6 qt7 qt8 qt9 qt10 qt11 qt12 qt13 qt14 qt15 qs0 qs1 vpg vcp vdd vss

* CODE
* The controller decodes the 6-bit Q code: qt[k] is high for k = qcode/4 (integer division)
* and low for every other k, qs0 = qcode bit 0 and qs1 = qcode bit 1. Q rises with the code.
* Taps 0 to 4 ground the low-Q pair's strings, taps 5 to 15 the high-Q pair's, and a pair
* with no tap closed carries no current.

* INPUT COUPLING
xccp inp gp cap_cmim w=20u l=20u
xccn inn gn cap_cmim w=20u l=20u
xrbp vpg gp vss rppd w=0.5u l=200u
xrbn vpg gn vss rppd w=0.5u l=200u

* LOW-Q PAIR
* Weak inversion. Each side's source returns to ground through its own string, so the source
* drop, not a tail, sets the current, and the degeneration is close to the string's value.
xmlp outp gp slp vss sg13_lv_nmos w=59.6u l=0.26u ng=41
xmln outn gn sln vss sg13_lv_nmos w=59.6u l=0.26u ng=41
xalp0 outp gp0 slp vss sg13_lv_nmos w=1.45u l=0.26u ng=1
xaln0 outn gn0 sln vss sg13_lv_nmos w=1.45u l=0.26u ng=1
xalp1 outp gp1 slp vss sg13_lv_nmos w=2.91u l=0.26u ng=2
xaln1 outn gn1 sln vss sg13_lv_nmos w=2.91u l=0.26u ng=2
xslsp psen gp slp vss sg13_lv_nmos w=1.6u l=0.26u ng=1
xslsn psen gn sln vss sg13_lv_nmos w=1.6u l=0.26u ng=1

* HIGH-Q PAIR
* Weak inversion. Each side's source returns to ground through its own string, so the source
* drop, not a tail, sets the current, and the degeneration is close to the string's value.
xmhp outp gp shp vss sg13_lv_nmos w=48.1u l=0.26u ng=37
xmhn outn gn shn vss sg13_lv_nmos w=48.1u l=0.26u ng=37
xahp0 outp gp0 shp vss sg13_lv_nmos w=1.3u l=0.26u ng=1
xahn0 outn gn0 shn vss sg13_lv_nmos w=1.3u l=0.26u ng=1
xahp1 outp gp1 shp vss sg13_lv_nmos w=2.6u l=0.26u ng=2
xahn1 outn gn1 shn vss sg13_lv_nmos w=2.6u l=0.26u ng=2
xshsp psen gp shp vss sg13_lv_nmos w=1.3u l=0.26u ng=1
xshsn psen gn shn vss sg13_lv_nmos w=1.3u l=0.26u ng=1

* GATE STEERING
* A steered finger takes its gate from the other input. The shared source then follows the
* mean gate signal, so the whole side scales by (40 - 2s)/40 at every tap, with the DC unchanged.
xt0pa gp0 qsb0 gp vss sg13_lv_nmos w=4u l=0.13u ng=2
xt0pb gp0 qs0 gp vdd sg13_lv_pmos w=8u l=0.13u ng=2
xt0pc gp0 qs0 gn vss sg13_lv_nmos w=4u l=0.13u ng=2
xt0pd gp0 qsb0 gn vdd sg13_lv_pmos w=8u l=0.13u ng=2
xt0na gn0 qsb0 gn vss sg13_lv_nmos w=4u l=0.13u ng=2
xt0nb gn0 qs0 gn vdd sg13_lv_pmos w=8u l=0.13u ng=2
xt0nc gn0 qs0 gp vss sg13_lv_nmos w=4u l=0.13u ng=2
xt0nd gn0 qsb0 gp vdd sg13_lv_pmos w=8u l=0.13u ng=2
xt1pa gp1 qsb1 gp vss sg13_lv_nmos w=4u l=0.13u ng=2
xt1pb gp1 qs1 gp vdd sg13_lv_pmos w=8u l=0.13u ng=2
xt1pc gp1 qs1 gn vss sg13_lv_nmos w=4u l=0.13u ng=2
xt1pd gp1 qsb1 gn vdd sg13_lv_pmos w=8u l=0.13u ng=2
xt1na gn1 qsb1 gn vss sg13_lv_nmos w=4u l=0.13u ng=2
xt1nb gn1 qs1 gn vdd sg13_lv_pmos w=8u l=0.13u ng=2
xt1nc gn1 qs1 gp vss sg13_lv_nmos w=4u l=0.13u ng=2
xt1nd gn1 qsb1 gp vdd sg13_lv_pmos w=8u l=0.13u ng=2

* DC SUPPLY
* One extra finger a side carries a forty-first of the active pair's current into a PMOS mirror, whose
* outputs return 97% of the pad's current to node A at every tap. The two sense fingers' signals
* cancel at psen. The integrator's CMFB on node A adds the rest. The cap holds psen still above
* a few MHz, so the pad keeps damping node A's CM at the frequencies where the CM loops cross.
xpq psen vcp yd vdd sg13_lv_pmos w=8u l=0.26u ng=2
xcpd vdd psen cap_cmim w=26u l=26u
xpd yd psen vdd vdd sg13_lv_pmos w=2u l=0.26u ng=1
xpop yp psen vdd vdd sg13_lv_pmos w=39.8u l=0.26u ng=19
xpon yn psen vdd vdd sg13_lv_pmos w=39.8u l=0.26u ng=19
xpcp outp vcp yp vdd sg13_lv_pmos w=20u l=0.26u ng=5
xpcn outn vcp yn vdd sg13_lv_pmos w=20u l=0.26u ng=5

* STEERING INVERTERS
xi0p qsb0 qs0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xi0n qsb0 qs0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xi1p qsb1 qs1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xi1n qsb1 qs1 vss vss sg13_lv_nmos w=0.5u l=0.13u

* DEGENERATION STRINGS
* One string a side and pair, tapped to ground. The tap switches scale with the tap's
* resistance, so their share of it is the same at every tap.
xrp0 slp p0 vss rppd w=2u l=1.247u
xsp0 p0 qt0 vss vss sg13_lv_nmos w=60u l=0.13u ng=15
xrp1 p0 p1 vss rppd w=4u l=0.7558u
xsp1 p1 qt1 vss vss sg13_lv_nmos w=44.8u l=0.13u ng=11
xrp2 p1 p2 vss rppd w=4u l=1.025u
xsp2 p2 qt2 vss vss sg13_lv_nmos w=34u l=0.13u ng=8
xrp3 p2 p3 vss rppd w=4u l=1.37u
xsp3 p3 qt3 vss vss sg13_lv_nmos w=26u l=0.13u ng=7
xrp4 p3 p4 vss rppd w=4u l=1.798u
xsp4 p4 qt4 vss vss sg13_lv_nmos w=20.1u l=0.13u ng=5
xrp5 shp p5 vss rppd w=1u l=2.536u
xsp5 p5 qt5 vss vss sg13_lv_nmos w=16.2u l=0.13u ng=4
xrp6 p5 p6 vss rppd w=2u l=1.412u
xsp6 p6 qt6 vss vss sg13_lv_nmos w=12.5u l=0.13u ng=3
xrp7 p6 p7 vss rppd w=2u l=1.85u
xsp7 p7 qt7 vss vss sg13_lv_nmos w=9.67u l=0.13u ng=2
xrp8 p7 p8 vss rppd w=1u l=1.059u
xsp8 p8 qt8 vss vss sg13_lv_nmos w=7.54u l=0.13u ng=2
xrp9 p8 p9 vss rppd w=1u l=1.403u
xsp9 p9 qt9 vss vss sg13_lv_nmos w=5.9u l=0.13u ng=1
xrp10 p9 p10 vss rppd w=1u l=1.802u
xsp10 p10 qt10 vss vss sg13_lv_nmos w=4.65u l=0.13u ng=1
xrp11 p10 p11 vss rppd w=1u l=2.315u
xsp11 p11 qt11 vss vss sg13_lv_nmos w=3.68u l=0.13u ng=1
xrp12 p11 p12 vss rppd w=1u l=2.972u
xsp12 p12 qt12 vss vss sg13_lv_nmos w=2.92u l=0.13u ng=1
xrp13 p12 p13 vss rppd w=1u l=3.84u
xsp13 p13 qt13 vss vss sg13_lv_nmos w=2.31u l=0.13u ng=1
xrp14 p13 p14 vss rppd w=1u l=5.042u
xsp14 p14 qt14 vss vss sg13_lv_nmos w=1.82u l=0.13u ng=1
xrp15 p14 p15 vss rppd w=1u l=6.818u
xsp15 p15 qt15 vss vss sg13_lv_nmos w=1.42u l=0.13u ng=1
xrn0 sln n0 vss rppd w=2u l=1.247u
xsn0 n0 qt0 vss vss sg13_lv_nmos w=60u l=0.13u ng=15
xrn1 n0 n1 vss rppd w=4u l=0.7558u
xsn1 n1 qt1 vss vss sg13_lv_nmos w=44.8u l=0.13u ng=11
xrn2 n1 n2 vss rppd w=4u l=1.025u
xsn2 n2 qt2 vss vss sg13_lv_nmos w=34u l=0.13u ng=8
xrn3 n2 n3 vss rppd w=4u l=1.37u
xsn3 n3 qt3 vss vss sg13_lv_nmos w=26u l=0.13u ng=7
xrn4 n3 n4 vss rppd w=4u l=1.798u
xsn4 n4 qt4 vss vss sg13_lv_nmos w=20.1u l=0.13u ng=5
xrn5 shn n5 vss rppd w=1u l=2.536u
xsn5 n5 qt5 vss vss sg13_lv_nmos w=16.2u l=0.13u ng=4
xrn6 n5 n6 vss rppd w=2u l=1.412u
xsn6 n6 qt6 vss vss sg13_lv_nmos w=12.5u l=0.13u ng=3
xrn7 n6 n7 vss rppd w=2u l=1.85u
xsn7 n7 qt7 vss vss sg13_lv_nmos w=9.67u l=0.13u ng=2
xrn8 n7 n8 vss rppd w=1u l=1.059u
xsn8 n8 qt8 vss vss sg13_lv_nmos w=7.54u l=0.13u ng=2
xrn9 n8 n9 vss rppd w=1u l=1.403u
xsn9 n9 qt9 vss vss sg13_lv_nmos w=5.9u l=0.13u ng=1
xrn10 n9 n10 vss rppd w=1u l=1.802u
xsn10 n10 qt10 vss vss sg13_lv_nmos w=4.65u l=0.13u ng=1
xrn11 n10 n11 vss rppd w=1u l=2.315u
xsn11 n11 qt11 vss vss sg13_lv_nmos w=3.68u l=0.13u ng=1
xrn12 n11 n12 vss rppd w=1u l=2.972u
xsn12 n12 qt12 vss vss sg13_lv_nmos w=2.92u l=0.13u ng=1
xrn13 n12 n13 vss rppd w=1u l=3.84u
xsn13 n13 qt13 vss vss sg13_lv_nmos w=2.31u l=0.13u ng=1
xrn14 n13 n14 vss rppd w=1u l=5.042u
xsn14 n14 qt14 vss vss sg13_lv_nmos w=1.82u l=0.13u ng=1
xrn15 n14 n15 vss rppd w=1u l=6.818u
xsn15 n15 qt15 vss vss sg13_lv_nmos w=1.42u l=0.13u ng=1
.ends svf_qpad
