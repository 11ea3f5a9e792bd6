det_sq transimpedance loop gain by a Middlebrook probe
.include ../lib/mixer.sp

* SUPPLY AND BIAS
vvdd vdd 0 {vdd}
vvss vss 0 0
iref vdd ibias 100u
xbias ibias vcm nbias vmid vcn vcp vpg vdd vdd vss svf_bias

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

.control
let pm_min_deg = 180
let pm_det_deg = 0
let pm_det_idle_deg = 0
let fc_det_mhz = 0
let dsq_case = 0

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

print pm_det_deg pm_det_idle_deg fc_det_mhz pm_min_deg
.endc
.end
