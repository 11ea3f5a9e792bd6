dansvf phase margin of the integrators' common-mode loops
vvdd vdd 0 {vdd}
vvss vss 0 0
iref vdd ibias 100u
.include lib/mixer.sp
xbias ibias vcm nbias vss vdd vss svf_bias

* ONE INTEGRATOR, INPUTS AT VCM
* Both integrators are the same cell, so one loop at the least and the most node load
* covers both. T = H/(1-H), where H is the output CM against the reference on the vcm pin,
* because the reference enters the CMFB amplifier exactly as the sensed CM does.
ebuf vcmb 0 vcm 0 1
vref ref vcmb dc 0 ac 1
xint vcmb vcmb outp1 outn1 ref vdd vss svf_int
cloadp outp1 vss 1.1p
cloadn outn1 vss 1.1p

* ASSEMBLED CORE
* The wiring of cells/dansvf.spice with a probe source in integrator 1's vcm line. For
* common mode the two integrators form a positive-feedback loop, which the CMFB loops must
* hold, so a common-mode kick must die away.
vprobe vcm1 vcm dc 0 pulse(0 20m 5n 100p 100p 2n 1)
xgin inp inn ap an vcm vdd vss svf_gin
xint1 ap an bp bn vcm1 vdd vss svf_int
xint2 bp bn an ap vcm vdd vss svf_int
xqpad ap an ap an vss vss vss vss vss vss vcm vdd vss svf_qpad
xbanka ap an vss vss vss vss vss vdd vss svf_bank
xbankb bp bn vss vss vss vss vss vdd vss svf_bank
xvara ap an vtune vss svf_var
xvarb bp bn vtune vss svf_var
xvdac vss vss vss vss vss vtune vdd vss svf_vdac
xout ap an outp outn nbias vdd vss svf_out
xmix outp outn vddmix vss mixer
vvddmix vddmix 0 {vdd}
rinp inp vcm 50
rinn inn vcm 50
.nodeset v(ap)=0.6 v(an)=0.6 v(bp)=0.6 v(bn)=0.6 v(vcm)=0.62

.control
let pm_min_deg = 180
let pm = 0
let load = 0
let cm_decay = 0

* least and most node load
while load < 2
  ac dec 100 1e5 1e10
  let m_h = (v(outp1) + v(outn1))/2
  let m_t = m_h/(1 - m_h)
  let m_tmag = abs(m_t)
  let m_ph = 180/pi*cph(m_t)
  meas ac m_fc when m_tmag=1 fall=1
  meas ac m_phc find m_ph at=m_fc
  let const.pm = 180 + m_phc
  print load m_fc pm
  if pm < pm_min_deg
    let const.pm_min_deg = pm
  end
  alter cloadp = 7.2p
  alter cloadn = 7.2p
  let const.load = load + 1
end

* common-mode kick of the assembled core at bank code 0
tran 0.02n 150n 0 0.02n
let m_cm = (v(bp) + v(bn))/2 - (v(bp)[0] + v(bn)[0])/2
meas tran m_early pp m_cm from=10n to=40n
meas tran m_late pp m_cm from=110n to=140n
let const.cm_decay = m_late/m_early
setplot const
print pm_min_deg cm_decay
.endc
.end
