det_cmp offset, kickback on a store half and decision time
.param dv=0 pre=-0.05 vcm=0.7

* SUPPLY AND CONTROLS
* Controls come through 200 Ohm with 100 ps edges, as from the controller's drivers.
vdd vdd 0 {vdd}
ven en 0 {vdd}
rden en det_en 200
iref vdd ibias 100u
xbias ibias vcm nbias vmid vcn vcp vpg det_en vdd 0 svf_bias
vs1 s1 0 pwl(0 {vdd} 15n {vdd} 15.1n 0)
rds1 s1 samp1 200
vck ck 0 pwl(0 0 20n 0 20.1n {vdd} 40n {vdd} 40.1n 0 70n 0 70.1n {vdd} 110n {vdd} 110.1n 0)
rdck ck clk 200

* VDET SOURCE
* vdet holds vcm while half 1 samples it, steps to vcm + pre for a first strobe that leaves
* the latch in the state opposite to the expected one, and then to vcm + dv.
vsrc src 0 pwl(0 {vcm} 17n {vcm} 17.2n {vcm+pre} 42n {vcm+pre} 42.2n {vcm+dv})
rsrc src vdet 100
cwsq vdet 0 10f

* STORE AND COMPARATOR
xst vdet samp1 0 0 vstore vdd 0 det_store
xcmp vdet vstore clk out nbias det_en vdd 0 det_cmp
cwst vstore 0 5f
cout out 0 10f

.control
save out clk vstore vdd xcmp.vdc vdd#branch
let half = 0
let lo = 0
let hi = 0
let mid = 0
let pv = 0
let flip = 0
let dtest = 0
let offset_low_mv = 0
let offset_high_mv = 0
let kick_low_mv = 0
let kick_high_mv = 0
let kick_residual_mv = 0
let tdec_low_ns = 0
let tdec_high_ns = 0
let idd_clocked_ua = 0
let first = 1
let searchfail = 0
let k = 0
op
let half = v(vdd)/2

* offset search at the bottom and the top of the input range
foreach vc 0.45 0.9
  alterparam vcm = $vc
  let lo = -0.01
  let hi = 0.01
  let k = 0
  while k < 13
    let mid = (lo + hi)/2
    let pv = 0.05 - 0.1*(mid >= 0)
    alterparam dv = $&mid
    alterparam pre = $&pv
    reset
    tran 50p 120n
    meas tran vo find v(out) at=118n
    if vo > half
      let hi = mid
    else
      let lo = mid
    end
    let k = k + 1
  end

  * the flip point again, for the offset between the input nodes and the kick
  let flip = (lo + hi)/2
  if abs(flip) > 0.0099
    let searchfail = 1
  end
  let pv = 0.05 - 0.1*(flip >= 0)
  alterparam dv = $&flip
  alterparam pre = $&pv
  reset
  tran 50p 120n
  meas tran vd_flip find v(xcmp.vdc) at=69.9n
  meas tran vs_flip find v(vstore) at=69.9n
  meas tran vs_min min v(vstore) from=70n to=110n
  meas tran vs_after find v(vstore) at=118n
  if first > 0
    let offset_low_mv = 1000*(vd_flip - vs_flip)
    let kick_low_mv = 1000*(vs_flip - vs_min)
  else
    let offset_high_mv = 1000*(vd_flip - vs_flip)
    let kick_high_mv = 1000*(vs_flip - vs_min)
    let kick_residual_mv = 1000*(vs_after - vs_flip)
  end

  * decision time 1 mV past the flip, from the preset state that the search used there
  let pv = -0.05
  let dtest = flip + 0.001
  if flip < 0
    let pv = 0.05
    let dtest = flip - 0.001
  end
  alterparam dv = $&dtest
  alterparam pre = $&pv
  reset
  tran 50p 120n
  let tdec = -1
  if flip >= 0
    meas tran tdec trig v(clk) val=$&half rise=2 targ v(out) val=$&half rise=1
  else
    meas tran tdec trig v(clk) val=$&half rise=2 targ v(out) val=$&half fall=1
  end
  if tdec <= 0
    let searchfail = 1
  end
  if first > 0
    let tdec_low_ns = 1e9*tdec
  else
    let tdec_high_ns = 1e9*tdec
  end
  let first = 0
end

* supply current, clocked
alterparam vcm = 0.9
alterparam dv = 0.005
reset
tran 50p 120n
meas tran i_avg avg vdd#branch from=20n to=100n
let idd_clocked_ua = -1e6*i_avg
if searchfail > 0
  echo "Error: the offset search ended at its bound or the comparator did not decide"
else
  print offset_low_mv offset_high_mv kick_low_mv kick_high_mv kick_residual_mv tdec_low_ns tdec_high_ns idd_clocked_ua
end
.endc
.end
