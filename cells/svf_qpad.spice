.subckt svf_qpad inp inn outp outn qt0 qt1 qt2 qt3 qt4 qt5 qt6 qt7 qt8 qt9 qt10 qt11 qt12 qt13 qt14 qt15 qs0 qs1 vpg vcn vcp vdd vss

* CODE
* The controller decodes the 6-bit Q code: qt[k] is high for k = qcode/4 (integer division)
* and low for every other k, qs0 = qcode bit 0 and qs1 = qcode bit 1. Q rises with the code.
* Taps 0 to 4 ground the low-Q pair's strings, taps 5 to 15 the high-Q pair's, and a pair
* with no tap closed carries no current.

* INPUT COUPLING
xccp inp gp cap_cmim w=21.45u l=21.45u
xccn inn gn cap_cmim w=21.45u l=21.45u
xrbp vpg gp vss rppd w=0.5u l=400u
xrbn vpg gn vss rppd w=0.5u l=400u

* LOW-Q PAIR
* Weak inversion. Each side's source returns to ground through its own string, so the source
* drop, not a tail, sets the current, and the degeneration is close to the string's value.
xmlp kp gp slp vss sg13_lv_nmos w=65.2u l=0.26u ng=39
xmln kn gn sln vss sg13_lv_nmos w=65.2u l=0.26u ng=39
xalp0 d0p gp slp vss sg13_lv_nmos w=1.667u l=0.26u ng=1
xaln0 d0n gn sln vss sg13_lv_nmos w=1.667u l=0.26u ng=1
xalp1 d1p gp slp vss sg13_lv_nmos w=3.346u l=0.26u ng=2
xaln1 d1n gn sln vss sg13_lv_nmos w=3.346u l=0.26u ng=2
xslsp psen gp slp vss sg13_lv_nmos w=1.667u l=0.26u ng=1
xslsn psen gn sln vss sg13_lv_nmos w=1.667u l=0.26u ng=1

* HIGH-Q PAIR
* The steered devices take 2.65% (qs0) and 5.25% (qs1) of the side's 62.79 um where the low-Q
* pair's take 1/42 and 2/42: from tap 5 on each tap is 3% further from the last, and these
* shares spread that ratio over the tap's four codes (steps of 5.2 to 6.6% in Q at ff_cold,
* 300 MHz, taps 6 to 15, where they had been 4.7 to 8.3%; qrange, extracted core).
xmhp kp gp shp vss sg13_lv_nmos w=57.83u l=0.26u ng=39
xmhn kn gn shn vss sg13_lv_nmos w=57.83u l=0.26u ng=39
xahp0 d0p gp shp vss sg13_lv_nmos w=1.664u l=0.26u ng=1
xahn0 d0n gn shn vss sg13_lv_nmos w=1.664u l=0.26u ng=1
xahp1 d1p gp shp vss sg13_lv_nmos w=3.296u l=0.26u ng=2
xahn1 d1n gn shn vss sg13_lv_nmos w=3.296u l=0.26u ng=2
xshsp psen gp shp vss sg13_lv_nmos w=1.495u l=0.26u ng=1
xshsn psen gn shn vss sg13_lv_nmos w=1.495u l=0.26u ng=1

* DRAIN STEERING
* In the low-Q pair three of a side's 42 fingers reach the cascodes through switches, one
* finger on qs0 and two on qs1; the high-Q pair's steered devices are a little wider (above).
* A steered device delivers its current to the other side, so the low-Q side's signal scales
* by (42 - 2s)/42 while each side's DC stays put. The switches sit in the drain
* path, where they need no headroom at mid-rail.
xw0pa kp qsb0 d0p vss sg13_lv_nmos w=2.3u l=0.13u
xw0pb kn qs0 d0p vss sg13_lv_nmos w=2.3u l=0.13u
xw0na kn qsb0 d0n vss sg13_lv_nmos w=2.3u l=0.13u
xw0nb kp qs0 d0n vss sg13_lv_nmos w=2.3u l=0.13u
xw1pa kp qsb1 d1p vss sg13_lv_nmos w=4.6u l=0.13u ng=2
xw1pb kn qs1 d1p vss sg13_lv_nmos w=4.6u l=0.13u ng=2
xw1na kn qsb1 d1n vss sg13_lv_nmos w=4.6u l=0.13u ng=2
xw1nb kp qs1 d1n vss sg13_lv_nmos w=4.6u l=0.13u ng=2

* OUTPUT CASCODES
* Wide enough that at code 0 at ss_cold their sources leave the pair its drain voltage (q_low
* 1.87 there; 23 um gives 1.96), narrow enough that at code 63, hot at 1.08 V, where the current
* is least, they sit less deep in triode than wider ones.
xkp outp vcn kp vss sg13_lv_nmos w=27.6u l=0.13u ng=6
xkn outn vcn kn vss sg13_lv_nmos w=27.6u l=0.13u ng=6

* DC SUPPLY
* The two sense fingers carry 2/42 of a side's current into a PMOS mirror of 1:19, whose outputs
* return about 90% of the pad's current to node A. Both sides' sense signals cancel at psen, and
* the cap holds psen still above a few MHz. The integrator's CMFB on node A adds the rest.
xpq psen vcp yd vdd sg13_lv_pmos w=1.15u l=0.26u ng=1
xcpd vdd psen cap_cmim w=26u l=26u
xpd yd psen vdd vdd sg13_lv_pmos w=2.3u l=0.26u ng=1
xpop yp psen vdd vdd sg13_lv_pmos w=43.7u l=0.26u ng=19
xpon yn psen vdd vdd sg13_lv_pmos w=43.7u l=0.26u ng=19
xpcp outp vcp yp vdd sg13_lv_pmos w=23u l=0.26u ng=5
xpcn outn vcp yn vdd sg13_lv_pmos w=23u l=0.26u ng=5

* STEERING INVERTERS
xi0p qsb0 qs0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xi0n qsb0 qs0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xi1p qsb1 qs1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xi1n qsb1 qs1 vss vss sg13_lv_nmos w=0.5u l=0.13u

* DEGENERATION STRINGS
* One string a side and pair, tapped to ground. The tap switches scale with the tap's
* resistance, so their share of it is the same at every tap. From tap 5 on, each tap of the
* high-Q string carries 3% more resistance than a uniform law would give it (1.34 times at
* tap 15), which widens the code's range at the top, where the node loss hot at 1.08 V
* leaves the pad the least to give.
xrp0 slp p0 vss rppd w=2.3u l=1.247u
xsp0 p0 qt0 vss vss sg13_lv_nmos w=69u l=0.13u ng=15
xrp1 p0 p1 vss rppd w=4.6u l=0.6734u
xsp1 p1 qt1 vss vss sg13_lv_nmos w=51.52u l=0.13u ng=11
xrp2 p1 p2 vss rppd w=4.6u l=0.9027u
xsp2 p2 qt2 vss vss sg13_lv_nmos w=39.1u l=0.13u ng=8
xrp3 p2 p3 vss rppd w=4.6u l=1.221u
xsp3 p3 qt3 vss vss sg13_lv_nmos w=29.9u l=0.13u ng=7
xrp4 p3 p4 vss rppd w=4.6u l=1.64u
xsp4 p4 qt4 vss vss sg13_lv_nmos w=23.11u l=0.13u ng=5
xrp5 shp p5 vss rppd w=1.15u l=2.384u
xsp5 p5 qt5 vss vss sg13_lv_nmos w=18.63u l=0.13u ng=4
xrp6 p5 p6 vss rppd w=2.3u l=1.345u
xsp6 p6 qt6 vss vss sg13_lv_nmos w=13.95u l=0.13u ng=3
xrp7 p6 p7 vss rppd w=2.3u l=1.819u
xsp7 p7 qt7 vss vss sg13_lv_nmos w=10.48u l=0.13u ng=2
xrp8 p7 p8 vss rppd w=1.15u l=1.017u
xsp8 p8 qt8 vss vss sg13_lv_nmos w=7.935u l=0.13u ng=2
xrp9 p8 p9 vss rppd w=1.15u l=1.382u
xsp9 p9 qt9 vss vss sg13_lv_nmos w=6.028u l=0.13u ng=1
xrp10 p9 p10 vss rppd w=1.15u l=1.766u
xsp10 p10 qt10 vss vss sg13_lv_nmos w=4.613u l=0.13u ng=1
xrp11 p10 p11 vss rppd w=1.15u l=2.356u
xsp11 p11 qt11 vss vss sg13_lv_nmos w=3.544u l=0.13u ng=1
xrp12 p11 p12 vss rppd w=1.15u l=3.063u
xsp12 p12 qt12 vss vss sg13_lv_nmos w=2.73u l=0.13u ng=1
xrp13 p12 p13 vss rppd w=1.15u l=3.877u
xsp13 p13 qt13 vss vss sg13_lv_nmos w=2.097u l=0.13u ng=1
xrp14 p13 p14 vss rppd w=1.15u l=5.041u
xsp14 p14 qt14 vss vss sg13_lv_nmos w=1.604u l=0.13u ng=1
xrp15 p14 p15 vss rppd w=1.15u l=6.546u
xsp15 p15 qt15 vss vss sg13_lv_nmos w=1.215u l=0.13u ng=1
xrn0 sln n0 vss rppd w=2.3u l=1.247u
xsn0 n0 qt0 vss vss sg13_lv_nmos w=69u l=0.13u ng=15
xrn1 n0 n1 vss rppd w=4.6u l=0.6734u
xsn1 n1 qt1 vss vss sg13_lv_nmos w=51.52u l=0.13u ng=11
xrn2 n1 n2 vss rppd w=4.6u l=0.9027u
xsn2 n2 qt2 vss vss sg13_lv_nmos w=39.1u l=0.13u ng=8
xrn3 n2 n3 vss rppd w=4.6u l=1.221u
xsn3 n3 qt3 vss vss sg13_lv_nmos w=29.9u l=0.13u ng=7
xrn4 n3 n4 vss rppd w=4.6u l=1.64u
xsn4 n4 qt4 vss vss sg13_lv_nmos w=23.11u l=0.13u ng=5
xrn5 shn n5 vss rppd w=1.15u l=2.384u
xsn5 n5 qt5 vss vss sg13_lv_nmos w=18.63u l=0.13u ng=4
xrn6 n5 n6 vss rppd w=2.3u l=1.345u
xsn6 n6 qt6 vss vss sg13_lv_nmos w=13.95u l=0.13u ng=3
xrn7 n6 n7 vss rppd w=2.3u l=1.819u
xsn7 n7 qt7 vss vss sg13_lv_nmos w=10.48u l=0.13u ng=2
xrn8 n7 n8 vss rppd w=1.15u l=1.017u
xsn8 n8 qt8 vss vss sg13_lv_nmos w=7.935u l=0.13u ng=2
xrn9 n8 n9 vss rppd w=1.15u l=1.382u
xsn9 n9 qt9 vss vss sg13_lv_nmos w=6.028u l=0.13u ng=1
xrn10 n9 n10 vss rppd w=1.15u l=1.766u
xsn10 n10 qt10 vss vss sg13_lv_nmos w=4.613u l=0.13u ng=1
xrn11 n10 n11 vss rppd w=1.15u l=2.356u
xsn11 n11 qt11 vss vss sg13_lv_nmos w=3.544u l=0.13u ng=1
xrn12 n11 n12 vss rppd w=1.15u l=3.063u
xsn12 n12 qt12 vss vss sg13_lv_nmos w=2.73u l=0.13u ng=1
xrn13 n12 n13 vss rppd w=1.15u l=3.877u
xsn13 n13 qt13 vss vss sg13_lv_nmos w=2.097u l=0.13u ng=1
xrn14 n13 n14 vss rppd w=1.15u l=5.041u
xsn14 n14 qt14 vss vss sg13_lv_nmos w=1.604u l=0.13u ng=1
xrn15 n14 n15 vss rppd w=1.15u l=6.546u
xsn15 n15 qt15 vss vss sg13_lv_nmos w=1.215u l=0.13u ng=1
.ends svf_qpad
