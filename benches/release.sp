dansvf start-up: node common modes after a release of both nodes from opposite rails
.include lib/powerup.sp

* SUPPLIES
vvdd vdd 0 {vdd}
iref vdd ibias 100u
vvddmix vddmix 0 {vdd}

* RELEASE
* The operating point is found with node A held at a_start times vdd and node B at the other
* rail, and the transient starts from there.
.ic v(xdut.ap)={a_start*vdd} v(xdut.an)={a_start*vdd}
+ v(xdut.bp)={(1-a_start)*vdd} v(xdut.bn)={(1-a_start)*vdd}

.control
save v(vdd) v(xdut.ap) v(xdut.an) v(xdut.bp) v(xdut.bn)
let t_end = 2e-6
tran 1n $&t_end 0 2n
.include lib/cm_settle.ctl
.endc
.end
