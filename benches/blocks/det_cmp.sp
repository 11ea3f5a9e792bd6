det_cmp offset by binary search and decision time
.param dv=0
.param vref=0.75

* SUPPLY AND INPUTS
vdd vdd 0 {vdd}
ven det_en 0 {vdd}
vst vstore 0 {vref}
vdt vdet 0 pwl(0 {vref-0.05} 4.5n {vref-0.05} 4.6n {vref+dv})
vck clk 0 pulse(0 {vdd} 1n 50p 50p 3n 6n)
xcmp vdet vstore clk out det_en vdd 0 det_cmp
cout out 0 10f

.control
save out clk
let lo = -0.01
let hi = 0.01
let k = 0
while k < 14
  let mid = (lo + hi)/2
  alterparam dv = $&mid
  reset
  tran 10p 11n
  meas tran vo find v(out) at=10.5n
  meas tran vfirst find v(out) at=3.5n
  if vo > 0.6
    let hi = mid
  else
    let lo = mid
  end
  let k = k + 1
end
let offset_mv = 1000*(lo + hi)/2
print offset_mv vfirst

* decision time at 1 mV past the offset
let dtest = (lo + hi)/2 + 0.001
alterparam dv = $&dtest
reset
tran 5p 11n
meas tran tdec trig v(clk) val=0.54 rise=2 targ v(out) val=0.54 rise=1
let tdec_ns = tdec*1e9
print tdec_ns
.endc
.end
