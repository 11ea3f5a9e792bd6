det_store pedestal, droop and share
* vdet comes through 100 Ohm, about the squarer's output impedance, and the controls through
* 200 Ohm with 100 ps edges, as from the controller's drivers.
vdd vdd 0 {vdd}
vdt src 0 pwl(0 0.6 250n 0.6 260n 0.9 2300n 0.9 2310n 0.8)
rdt src vdet 100
vs1 s1 0 pwl(0 0 10n 0 10.1n {vdd} 200n {vdd} 200.1n 0)
rs1 s1 samp1 200
vs2 s2 0 pwl(0 0 2320n 0 2320.1n {vdd} 2500n {vdd} 2500.1n 0)
rs2 s2 samp2 200
vsh sh 0 pwl(0 0 2600n 0 2600.1n {vdd} 2800n {vdd} 2800.1n 0)
rsh sh share 200
iref vdd ibias 100u
xbias ibias vcm nbias vmid vcn vcp vpg vdd vdd 0 svf_bias
xst vdet samp1 samp2 share vstore vdd 0 det_store
xcmp vdet vstore 0 cmp_out nbias vdd vdd 0 det_cmp
cwst vstore 0 5f
cwsq vdet 0 10f

* ONE Q DECISION WITH 1 US TONE HOPS
* Windows of 10 cycles at 50 MHz. Half 1 takes the lower edge (0.7 V) and holds it from 200 ns
* to the strobe at 2600 ns. Half 2 samples through the first hop and the upper edge window
* (0.8 V) until 1400 ns, share closes then for the centre's hop and opens 40 ns into its window.
vdq srcq 0 pwl(0 0.65 50n 0.65 50.2n 0.7 300n 0.7 400n 0.8)
rdq srcq vdetq 100
vq1 q1 0 pwl(0 {vdd} 200n {vdd} 200.1n 0)
rq1 q1 samp1q 200
vq2 q2 0 pwl(0 0 200n 0 200.1n {vdd} 1400n {vdd} 1400.1n 0)
rq2 q2 samp2q 200
vqs qs 0 pwl(0 0 1400n 0 1400.1n {vdd} 2440n {vdd} 2440.1n 0)
rqs qs shareq 200
xstq vdetq samp1q samp2q shareq vstoreq vdd 0 det_store
xcmpq vdetq vstoreq 0 cmp_outq nbias vdd vdd 0 det_cmp
cwstq vstoreq 0 5f
cwsqq vdetq 0 10f

.control
save vstore xst.h2 vdet vstoreq
tran 0.5n 2.8u
meas tran vh1 find v(vstore) at=210n
meas tran vh1_late find v(vstore) at=2210n
meas tran v1 find v(vstore) at=2590n
meas tran v2 find v(xst.h2) at=2590n
meas tran vsh find v(vstore) at=2790n
let pedestal_mv = 1000*(vh1 - 0.6)
let droop_mv = 1000*(vh1_late - vh1)
let share_err_mv = 1000*(vsh - (v1 + v2)/2)
let match_pct = 100*4*(vsh - (v1 + v2)/2)/(v1 - v2)
let pedestal2_mv = 1000*(v2 - 0.8)
print pedestal_mv droop_mv pedestal2_mv share_err_mv match_pct

* Q decision: the compared mean against the mean of the two levels, and the part of it that is
* droop (half 1 alone until share closes, then the shared halves), pedestals taken out
meas tran q_h1 find v(vstoreq) at=210n
meas tran q_h1_late find v(vstoreq) at=1395n
meas tran q_shared find v(vstoreq) at=1420n
meas tran q_end find v(vstoreq) at=2599n
let q_error_mv = 1000*(q_end - 0.75)
let q_droop_mv = 1000*(q_end - q_shared + (q_h1_late - q_h1)/2)
print q_error_mv q_droop_mv
.endc
.end
