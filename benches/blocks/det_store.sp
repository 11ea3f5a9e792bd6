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

.control
save vstore xst.h2 vdet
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
.endc
.end
