svf_int block bench
vdd vdd 0 {vdd}
iref vdd ibias 100u
xbias ibias vcm nbias vmid vcn vcp vpg 0 vdd 0 svf_bias
emid midb 0 vdd 0 0.5

* FREE-RUNNING INTEGRATOR
vddf vddf 0 {vdd}
xfree midb midb fp fn fcm fcm vcm vmid vcn vcp vddf 0 svf_int
cfp fp 0 2p
cfn fn 0 2p

* TRANSCONDUCTANCE AND OUTPUT ADMITTANCE, OUTPUTS HELD AT VMID
vgp gp midb dc 0 ac 0.5
vgn gn midb dc 0 ac -0.5
xgm gp gn hp hn gcm gcm vcm vmid vcn vcp vdd 0 svf_int
vhp hp midb 0
vhn hn midb 0
vop op midb dc 0 ac 0.5
von on midb dc 0 ac -0.5
xout midb midb op on ocm ocm vcm vmid vcn vcp vdd 0 svf_int

* CMFB LOOP, OPENED BETWEEN ITS SENSE AND ITS AMPLIFIER
vi lcm lcms dc 0 ac 1
ii 0 lcms dc 0 ac 0
xloop midb midb lp ln lcm lcms vcm vmid vcn vcp vdd 0 svf_int
clp lp 0 2p
cln ln 0 2p

.control
let tv = 0
op
let vmid_v = v(vmid)
let vout_cm = (v(fp) + v(fn))/2
let vx = v(xfree.xp)
let vsd_source = v(vddf) - v(xfree.yp)
let vsd_cascode = v(xfree.yp) - v(fp)
let idd_ma = -1e3*i(vddf)
print vmid_v vout_cm vx vsd_source vsd_cascode idd_ma
ac lin 1 300e6 300e6
let g_ms = 1e3*real(i(vhp) - i(vhn))
let g_phase_deg = 180/pi*cph(i(vhp) - i(vhn))
let gout_ms = -1e3*real(i(vop) - i(von))
let cout_ff = -1e15*imag(i(vop) - i(von))/(2*pi*300e6)
let net_loss_ms = gout_ms + g_ms*sin(g_phase_deg*pi/180)
print g_ms g_phase_deg gout_ms cout_ff net_loss_ms
setplot const
ac dec 50 1e5 1e10
let const.tv = -v(lcm)/v(lcms)
alter @vi[acmag] = 0
alter @ii[acmag] = 1
ac dec 50 1e5 1e10
let ti = -i(vi)/(1 + i(vi))
let t = (const.tv*ti - 1)/(const.tv + ti + 2)
let tmag = abs(t)
meas ac fc when tmag=1 fall=last
let ph = 180/pi*cph(t)
meas ac phc find ph at=fc
let pm_deg = 180 + phc
let fc_mhz = fc/1e6
let t_dc = tmag[0]
print t_dc fc_mhz pm_deg
.endc
.end
