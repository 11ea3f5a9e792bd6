.subckt svf_int inp inn outp outn cm cms vcm vmid vcn vcp vdd vss

* INPUT COUPLING
* The pair is biased from vcm behind the coupling caps, so the node common mode can sit at
* vdd/2, where both cascodes have headroom at 1.08 V.
xccp inp gp cap_cmim w=25u l=25u
xccn inn gn cap_cmim w=25u l=25u
xrbp vcm gp vss rppd w=0.5u l=400u
xrbn vcm gn vss rppd w=0.5u l=400u

* SIGNAL PAIR
xmp xn gp vss vss sg13_lv_nmos w=20u l=0.13u ng=10
xmn xp gn vss vss sg13_lv_nmos w=20u l=0.13u ng=10
xcp outn vcn xn vss sg13_lv_nmos w=20u l=0.13u ng=5
xcn outp vcn xp vss sg13_lv_nmos w=20u l=0.13u ng=5

* COMMON-MODE FEEDFORWARD
* Half-size copies of the pair, cascoded like it, sense the input CM, and a PMOS mirror returns
* that current to both outputs, so the pair's output CM current does not follow its input CM.
* For CM the two integrators form a positive-feedback loop that the CMFB alone cannot hold.
* The mirror also carries the pair's bias current.
xfp xf gp vss vss sg13_lv_nmos w=10u l=0.13u ng=5
xfn xf gn vss vss sg13_lv_nmos w=10u l=0.13u ng=5
xfc cf vcn xf vss sg13_lv_nmos w=20u l=0.13u ng=5
xfq cf vcp yf vdd sg13_lv_pmos w=96u l=0.26u ng=24
xfd yf cf vdd vdd sg13_lv_pmos w=32u l=0.26u ng=8
xlr yf pm vdd vdd sg13_lv_pmos w=6u l=0.26u ng=2 ; CMFB path through the mirror

* PHASE TRIM
* The caps from each gate to the opposite output make a negative output conductance that
* follows g, and the caps from each gate to its own side's load source add phase lead. Together
* they set the net node loss in place near zero at ff_cold, where it is least. Their sizes
* come from the in-place loss bench (core_loss). On the extracted core the long rppd lines act
* as RC lines and add about 0.05 mS of node loss at 300 MHz, so xnfp and xnfn grew from 2.5 to
* 3.5 um (gl_ms 0.083 to 0.001 at ff_cold, gtot_ms 0.201 to 0.139 at ss_hot, extracted).
xldp gp yp cap_cmim w=2.7u l=2.7u
xldn gn yn cap_cmim w=2.7u l=2.7u
xnfp outp gp cap_cmim w=3.5u l=3.5u
xnfn outn gn cap_cmim w=3.5u l=3.5u

* HIGH-FREQUENCY DAMPING
* A series RC across the outputs adds differential loss that grows as f squared, so it costs
* little Q at 300 MHz and damps bank code 0, where the phase of the loop leaves the nodes
* with negative loss and Q code 63 rang up at ff_cold.
xdcp outp dr1 cap_cmim w=4.2u l=4.2u
xdr dr1 dr2 vss rppd w=0.5u l=7.2u
xdcn dr2 outn cap_cmim w=4.2u l=4.2u

* LOADS
xfa yp cf vdd vdd sg13_lv_pmos w=32u l=0.26u ng=8
xfb yn cf vdd vdd sg13_lv_pmos w=32u l=0.26u ng=8
xlp yp pg vdd vdd sg13_lv_pmos w=6u l=0.26u ng=2
xln yn pg vdd vdd sg13_lv_pmos w=6u l=0.26u ng=2
xqp outp vcp yp vdd sg13_lv_pmos w=96u l=0.26u ng=24
xqn outn vcp yn vdd sg13_lv_pmos w=96u l=0.26u ng=24

* CMFB SENSE
* A third resistor to vdd lifts the sensed level to (outp + outn + vdd)/3, so the amplifier pair
* compares it with vmid at 2/3 vdd and the nodes settle at vdd/2. The sensed CM leaves on cm
* and returns on cms, which the top level ties together, so that a testbench can open the loop.
xrsp outp cm vss rppd w=0.5u l=384u
xrsn outn cm vss rppd w=0.5u l=384u
xrsu vdd cm vss rppd w=0.5u l=384u
xcsp outp cm cap_cmim w=5u l=5u
xcsn outn cm cap_cmim w=5u l=5u
xcsu vdd cm cap_cmim w=4u l=4u

* COMMON-MODE CLAMP
* A common-mode step on the input node reaches both gates through the coupling caps. More than
* about 0.1 V up, the pair outruns the feedforward mirror and the CMFB, and the two integrators
* then drive each other rail to rail. The feedforward current is copied against a tail copy, and
* the excess pulls both gates down. At the operating point the clamp draws about 1 nA.
xkc k cf vdd vdd sg13_lv_pmos w=1u l=0.26u                 ; 1/32 of xfd
xkr k tgate vss vss sg13_lv_nmos w=1u l=0.13u              ; trips at about 1.5 times xfd's current
xkd k k vss vss sg13_lv_nmos w=1u l=0.13u
xkp gp k vss vss sg13_lv_nmos w=2u l=0.13u ng=2            ; two fingers share the drain on the gate
xkn gn k vss vss sg13_lv_nmos w=2u l=0.13u ng=2

* CMFB AMPLIFIER
* Both loads are diodes, which keeps the gain low and the poles at pg and pm high. pg drives the
* load sources directly and pm steers the feedforward mirror.
xcs pm cms tail vss sg13_lv_nmos w=8u l=0.13u ng=4
xcr pg vmid tail vss sg13_lv_nmos w=8u l=0.13u ng=4
xct tail tgate vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xcd pg pg vdd vdd sg13_lv_pmos w=3u l=0.26u ng=1
xcdm pm pm vdd vdd sg13_lv_pmos w=3u l=0.26u ng=1
xrt vcm tgate vss rppd w=0.5u l=96u
xctg tgate vss cap_cmim w=12u l=12u
.ends svf_int
