svf_int block bench
vdd vdd 0 {vdd}
iref vdd ibias 100u
xbias ibias vcm nbias 0 vdd 0 svf_bias
ecm vcmb 0 vcm 0 1

* FREE-RUNNING INTEGRATOR
vddf vddf 0 {vdd}
xfree vcmb vcmb fp fn vcm vddf 0 svf_int
cfp fp 0 2.6p
cfn fn 0 2.6p

* TRANSCONDUCTANCE, OUTPUTS HELD AT VCM
vgp gp vcmb dc 0 ac 0.5
vgn gn vcmb dc 0 ac -0.5
xgm gp gn hp hn vcm vdd 0 svf_int
vhp hp vcmb 0
vhn hn vcmb 0

* CMFB LOOP, BROKEN AT THE LOAD GATES
vref ref vcmb dc 0 ac 1
xloop vcmb vcmb lp ln ref vdd 0 svf_int
clp lp 0 2.6p
cln ln 0 2.6p
.control
op
let vcm_v = v(vcm)
let vout_cm = v(xfree.cm)
let vsd_load = @n.xfree.xlp.nsg13_lv_pmos[vds]
let i_load_ma = 1e3*@n.xfree.xlp.nsg13_lv_pmos[ids]
let idd_ma = -1e3*i(vddf)
print vcm_v vout_cm vsd_load i_load_ma idd_ma
ac lin 1 1e6 1e6
let g_ms = 1e3*real(i(vhp) - i(vhn))
print g_ms
ac dec 50 1e5 1e10
let h = (v(lp)+v(ln))/2
let t = h/(1-h)
let tmag = abs(t)
meas ac fc when tmag=1 fall=1
let ph = 180/pi*cph(t)
meas ac phc find ph at=fc
let pm_deg = 180 + phc
let fc_mhz = fc/1e6
print fc_mhz pm_deg
meas ac t_dc find tmag at=1e6
print t_dc
.endc
.end
