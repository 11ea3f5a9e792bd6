dansvf start-up: node common modes after a power-up ramp
.include lib/powerup.sp

* SUPPLIES
* Supply, reference, mixer supply, source common mode and code pins ramp together from 0 V
* over ramp_us, and the run goes on for 2 us after the ramp.
vvdd vdd 0 pwl(0 0 {ramp_us*1e-6} {vdd})
iref vdd ibias pwl(0 0 {ramp_us*1e-6} 100u)
vvddmix vddmix 0 pwl(0 0 {ramp_us*1e-6} {vdd})

.control
save v(vdd) v(xdut.ap) v(xdut.an) v(xdut.bp) v(xdut.bn)
let t_end = @vvdd[pwl][2] + 2e-6
tran 1n $&t_end 0 2n
.include lib/cm_settle.ctl
.endc
.end
