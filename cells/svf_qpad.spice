.subckt svf_qpad inp inn outp outn q0 q1 q2 q3 q4 q5 vcm vdd vss

* DAMPING PAIR
xmp outp inp sp vss sg13_lv_nmos w=80u l=0.26u ng=40 ; 0.2 mA, L=0.26u has the lower threshold
xmn outn inn sn vss sg13_lv_nmos w=80u l=0.26u ng=40

* SPLIT TAILS
xtp sp gtp vss vss sg13_lv_nmos w=60u l=1u ng=12
xtn sn gtn vss vss sg13_lv_nmos w=60u l=1u ng=12
xrgp nb gtp vss rppd w=0.5u l=40u
xrgn nb gtn vss rppd w=0.5u l=40u

* TAIL CROSS-COUPLING
* Each tail gate is driven from the opposite source through a small MIM cap. Above 30 MHz this cancels the tail's own
* drain-gate feedback and its output conductance, which at 0.2 V of headroom would otherwise shunt the degeneration.
xccp sn gtp cap_cmim w=5.5u l=5.5u
xccn sp gtn cap_cmim w=5.5u l=5.5u

* PMOS SOURCES
xpp outp pb vdd vdd sg13_lv_pmos w=32u l=1u ng=8 ; four units, long L for low gds on node A
xpn outn pb vdd vdd sg13_lv_pmos w=32u l=1u ng=8

* LOCAL BIAS
* The tail replica sits under a replica input device so that its drain voltage, and so its current, follows the pad tails.
xrep pb vcm vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; 50 uA, integrator current density
xpd pb pb vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xpr nb pb vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xir nb vcm sr vss sg13_lv_nmos w=20u l=0.26u ng=10
xtr sr nb vss vss sg13_lv_nmos w=15u l=1u ng=3

* DEGENERATION STRING
* Each bit is split into equal halves on either side of mid, LSB innermost, so that the chain of closed
* low-bit switches always hangs on the virtual ground and the two sides see the same capacitance at every code.
* Switches widen towards mid, where their capacitance costs little, to keep the series on-resistance down.
xrp5 sp p5 vss rppd w=2u l=23.69u ; 95 Ohm a half per LSB, lengths corrected for switch on-resistance
xsp5 sp q5b p5 vss sg13_lv_nmos w=24u l=0.13u ng=8
xrp4 p5 p4 vss rppd w=2u l=11.80u
xsp4 p5 q4b p4 vss sg13_lv_nmos w=32u l=0.13u ng=8
xrp3 p4 p3 vss rppd w=2u l=5.81u
xsp3 p4 q3b p3 vss sg13_lv_nmos w=48u l=0.13u ng=16
xrp2 p3 p2 vss rppd w=2u l=2.82u
xsp2 p3 q2b p2 vss sg13_lv_nmos w=64u l=0.13u ng=16
xrp1 p2 p1 vss rppd w=2u l=1.30u
xsp1 p2 q1b p1 vss sg13_lv_nmos w=96u l=0.13u ng=32
xrp0 p1 mid vss rppd w=2u l=0.55u
xsp0 p1 q0b mid vss sg13_lv_nmos w=96u l=0.13u ng=32
xrn5 sn n5 vss rppd w=2u l=23.69u
xsn5 sn q5b n5 vss sg13_lv_nmos w=24u l=0.13u ng=8
xrn4 n5 n4 vss rppd w=2u l=11.80u
xsn4 n5 q4b n4 vss sg13_lv_nmos w=32u l=0.13u ng=8
xrn3 n4 n3 vss rppd w=2u l=5.81u
xsn3 n4 q3b n3 vss sg13_lv_nmos w=48u l=0.13u ng=16
xrn2 n3 n2 vss rppd w=2u l=2.82u
xsn2 n3 q2b n2 vss sg13_lv_nmos w=64u l=0.13u ng=16
xrn1 n2 n1 vss rppd w=2u l=1.30u
xsn1 n2 q1b n1 vss sg13_lv_nmos w=96u l=0.13u ng=32
xrn0 n1 mid vss rppd w=2u l=0.55u
xsn0 n1 q0b mid vss sg13_lv_nmos w=96u l=0.13u ng=32

* CODE INVERTERS
xi0p q0b q0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xi0n q0b q0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xi1p q1b q1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xi1n q1b q1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xi2p q2b q2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xi2n q2b q2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xi3p q3b q3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xi3n q3b q3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xi4p q4b q4 vdd vdd sg13_lv_pmos w=1u l=0.13u
xi4n q4b q4 vss vss sg13_lv_nmos w=0.5u l=0.13u
xi5p q5b q5 vdd vdd sg13_lv_pmos w=1u l=0.13u
xi5n q5b q5 vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends svf_qpad
