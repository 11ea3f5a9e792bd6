dansvf input 1 dB compression at 300 MHz and Q 10
.include lib/fixture.sp
* trapezoidal: gear's numerical damping at 25 points a cycle would lower Q
.options method=trap
vftarget ftarget 0 300e6
vqtarget qtarget 0 10
.control
.include lib/tune.ctl
.include lib/p1db.ctl
print f0m qm bankc vtapc qc
.endc
.end
