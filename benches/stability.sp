dansvf phase margin of every feedback amplifier
.include lib/mixer.sp
.options noopiter

vvdd vdd 0 {vdd}
vvss vss 0 0
iref vdd ibias 100u

* ASSEMBLED CORE
* The wiring of cells/dansvf.spice up to the output, with each integrator's CMFB loop opened
* where its sensed CM (cm) enters its amplifier (cms). A voltage and a current injection there
* give the loop gain with both sides' loading, T = (Tv Ti - 1)/(Tv + Ti + 2). The two
* integrators form a positive-feedback loop for CM, so each loop is measured with the other
* one in place.
xbias ibias vcm nbias vmid vcn vcp vpg vss vdd vss svf_bias
vi1 cmb cmsb dc 0 ac 0 pulse(0 20m 5n 100p 100p 2n 1)
ikick ap an dc 0 pulse(0 20u 6n 100p 100p 1n 1)
ii1 0 cmsb dc 0 ac 0
vi2 cma cmsa dc 0 ac 0
ii2 0 cmsa dc 0 ac 0
xgin inp inn ap an vcm vcn vcp vdd vss svf_gin
xint1 ap an bp bn cmb cmsb vcm vmid vcn vcp vdd vss svf_int
xint2 bp bn an ap cma cmsa vcm vmid vcn vcp vdd vss svf_int
xqpad ap an ap an qt0 qt1 qt2 qt3 qt4 qt5 qt6 qt7 qt8 qt9 qt10 qt11 qt12 qt13 qt14 qt15
+ qs0 qs1 vpg vcn vcp vdd vss svf_qpad
xbanka ap an b0 b1 b2 b3 b4 vdd vss svf_bank
xbankb bp bn b0 b1 b2 b3 b4 vdd vss svf_bank
xvara ap an vtune vss svf_var
xvarb bp bn vtune vss svf_var
xvdac t0 t1 t2 t3 t4 vtune vdd vss svf_vdac
xout ap an outp outn nbias vdd vss svf_out
xmix outp outn vddmix vss mixer
vvddmix vddmix 0 {vdd}
vincm incm 0 {vdd/2}
rinp inp incm 50
rinn inn incm 50

* ESTIMATED WIRE LOADS
cwgin inp inn 5f
cwint1a ap vss 15f
cwint1b an vss 15f
cwint2a bp vss 15f
cwint2b bn vss 15f
cwqpad ap an 5f
cwbanka ap an 10f
cwbankb bp bn 10f
cwvar vtune vss 20f
cwvdac vtune vss 10f
cwout outp outn 10f

* DETECTOR TIA LOOP
* The probe sits between the amplifier's output (vdet, low impedance) and the feedback
* network (fbtop, high impedance), which the top level ties together. The output stage and
* mixer drive det_att as in the filter, with no tone. Both store halves sample while the
* probe runs, as through the warm-up, the heaviest load; pm_det_idle_deg repeats it with the
* store open.
xdout vcm vcm dsq_outp dsq_outn nbias vdd vss svf_out
xdmix dsq_outp dsq_outn vdd vss mixer
xdatt dsq_outp dsq_outn dsq_attp dsq_attn vss vdd vss det_att
xdsq dsq_attp dsq_attn dsq_vdet dsq_fbtop nbias vdd vdd vss det_sq
vdsq_probe dsq_fbtop dsq_vdet dc 0 ac 1
idsq_probe 0 dsq_fbtop dc 0 ac 0
vdsq_samp dsq_samp1 0 {vdd}
xdst dsq_vdet dsq_samp1 dsq_samp1 vss dsq_vstore vdd vss det_store
xdcmp dsq_vdet dsq_vstore vss dsq_cmp nbias vdd vdd vss det_cmp
cdsq_w1 dsq_attp dsq_attn 5f
cdsq_w2 dsq_vdet vss 10f
cdsq_w3 dsq_vstore vss 5f
cdsq_w4 dsq_cmp vss 5f

* CODES
* Varactor at tap 16, bank and Q pad codes set below. Q code 0 is tap 0 without steering,
* code 63 is tap 15 with both steering bits.
vb b0 0 0
eb1 b1 0 b0 0 1
eb2 b2 0 b0 0 1
eb3 b3 0 b0 0 1
eb4 b4 0 b0 0 1
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 {vdd}
vq0 qt0 0 {vdd}
vq15 qt15 0 0
vqs qs0 0 0
eqs1 qs1 0 qs0 0 1
rq1 qt1 0 1
rq2 qt2 0 1
rq3 qt3 0 1
rq4 qt4 0 1
rq5 qt5 0 1
rq6 qt6 0 1
rq7 qt7 0 1
rq8 qt8 0 1
rq9 qt9 0 1
rq10 qt10 0 1
rq11 qt11 0 1
rq12 qt12 0 1
rq13 qt13 0 1
rq14 qt14 0 1

* TIME, FOR THE KICK TRANSIENT'S STOP (a B source sets no breakpoint)
btnow tnow 0 v=time

.control
let vsup = @vvdd[dc]
let pm_min_deg = 180
let pm = 0
let fc = 0
let case = 0
let m_tv = 0
let pm_det_deg = 0
let pm_det_idle_deg = 0
let fc_det_mhz = 0
let dsq_case = 0
let crossed = 0

* CMFB LOOPS OF BOTH INTEGRATORS
* Bank code 0 and 31 against Q code 0 and 63.
while case < 4
  if case = 0 or case = 2
    alter vb dc = 0
  else
    alter vb dc = $&vsup
  end
  if case < 2
    alter vq0 dc = $&vsup
    alter vq15 dc = 0
    alter vqs dc = 0
  else
    alter vq0 dc = 0
    alter vq15 dc = $&vsup
    alter vqs dc = $&vsup
  end
  foreach probe 1 2
    if $probe = 1
      setplot const
      alter @vi1[acmag] = 1
      ac dec 40 1e5 1e10
      let const.m_tv = -v(cmb)/v(cmsb)
      alter @vi1[acmag] = 0
      alter @ii1[acmag] = 1
      ac dec 40 1e5 1e10
      let m_ti = -i(vi1)/(1 + i(vi1))
      alter @ii1[acmag] = 0
    else
      setplot const
      alter @vi2[acmag] = 1
      ac dec 40 1e5 1e10
      let const.m_tv = -v(cma)/v(cmsa)
      alter @vi2[acmag] = 0
      alter @ii2[acmag] = 1
      ac dec 40 1e5 1e10
      let m_ti = -i(vi2)/(1 + i(vi2))
      alter @ii2[acmag] = 0
    end
    let m_t = (const.m_tv*m_ti - 1)/(const.m_tv + m_ti + 2)
    let m_tmag = abs(m_t)
    let m_ph = 180/pi*ph(m_t)
    let tdc = m_tmag[0]
    let m_idx = vector(length(m_tmag))
    let m_last = vecmax((m_tmag ge 1)*m_idx)
    if m_last > 0
      meas ac m_fc when m_tmag=1 fall=last
      meas ac m_phc find m_ph at=m_fc
      let pmc = 180 + m_phc
      let fcm = m_fc/1e6
      echo "loop of integrator $probe, case $&const.case: dc gain $&tdc, crossover $&fcm MHz, margin $&pmc deg"
      let const.crossed = 1
      if pmc < const.pm_min_deg
        let const.pm_min_deg = pmc
      end
    else
      echo "loop of integrator $probe, case $&const.case: loop gain $&tdc at dc, no crossover (under 1 above the lowest frequency)"
    end
  end
  let const.case = case + 1
end

* DETECTOR TRANSIMPEDANCE AMPLIFIER LOOP
* Middlebrook's double injection across the probe, voltage then current,
* T = (Tv Ti - 1)/(Tv + Ti + 2). Case 0 with both store halves sampling, case 1 with them open.
while const.dsq_case < 2
  alter @vdsq_probe[acmag] = 1
  alter @idsq_probe[acmag] = 0
  ac dec 50 1e4 1e10
  let dsq_tv = -v(dsq_vdet)/v(dsq_fbtop)
  set dsq_vplot = $curplot
  alter @vdsq_probe[acmag] = 0
  alter @idsq_probe[acmag] = 1
  ac dec 50 1e4 1e10
  let dsq_ix = -i(vdsq_probe)
  let dsq_ti = -dsq_ix/(dsq_ix + 1)
  let dsq_tv = {$dsq_vplot}.dsq_tv
  let dsq_t = (dsq_tv*dsq_ti - 1)/(dsq_tv + dsq_ti + 2)
  let dsq_tmag = abs(dsq_t)
  let dsq_ph = 180/pi*cph(dsq_t)
  let dsq_tdc = dsq_tmag[0]
  if dsq_tdc > 1
    meas ac dsq_fc when dsq_tmag=1 fall=last
    meas ac dsq_phc find dsq_ph at=dsq_fc
    let dsq_pm = 180 + dsq_phc
    let dsq_fcm = dsq_fc/1e6
    echo "loop of det_sq, case $&const.dsq_case: dc gain $&dsq_tdc, crossover $&dsq_fcm MHz, margin $&dsq_pm deg"
    if const.dsq_case = 0
      let const.pm_det_deg = dsq_pm
      let const.fc_det_mhz = dsq_fcm
    else
      let const.pm_det_idle_deg = dsq_pm
    end
    if dsq_pm < const.pm_min_deg
      let const.pm_min_deg = dsq_pm
    end
  else
    echo "Error: det_sq loop gain $&dsq_tdc at dc, no crossover"
  end
  alter vdsq_samp dc = 0
  let const.dsq_case = const.dsq_case + 1
end

* KICKS
* A 20 mV, 2 ns step on integrator 1's sensed CM and a 1 ns, 20 uA current pulse across
* node A, at bank 0 and Q code 63, where the damping is least and the frequency highest.
* The CM swing of both nodes 270 ns on must be under half of its first swing, and the
* differential ring at node A must be smaller late than early, or the run is void. The run
* stops at the first timepoint past 345 ns, after the last window, on tnow, which carries the
* time and sets no breakpoint: a step onto a breakpoint near the end (tstop at 340, 340.02 and
* 350 ns, or a stop on time at 345 ns) failed with "timestep too small" at one corner or
* another as the circuit changed.
alter vb dc = 0
alter vq0 dc = 0
alter vq15 dc = $&vsup
alter vqs dc = $&vsup
stop when v(tnow) > 345e-9
tran 0.04n 350n 0 0.04n
let m_cma = (v(ap) + v(an))/2
let m_cmb = (v(bp) + v(bn))/2
let m_dma = v(ap) - v(an)
meas tran m_ea pp m_cma from=10n to=40n
meas tran m_la pp m_cma from=280n to=310n
meas tran m_eb pp m_cmb from=10n to=40n
meas tran m_lb pp m_cmb from=280n to=310n
meas tran m_ed pp m_dma from=40n to=90n
meas tran m_ld pp m_dma from=290n to=340n
let cm_decay = max(m_la/m_ea, m_lb/m_eb)
let dm_decay = m_ld/m_ed
if crossed = 0
  echo "Error: no loop reached a loop gain of 1, so no phase margin was measured"
else
  if cm_decay >= 0.5
    echo "Error: the common-mode kick does not decay (late/early ratio $&cm_decay)"
  else
    if dm_decay >= 1
      echo "Error: the differential ring at bank 0, Q code 63 grows (late/early ratio $&dm_decay)"
    else
      print pm_min_deg pm_det_deg pm_det_idle_deg fc_det_mhz cm_decay dm_decay
    end
  end
end
.endc
.end
