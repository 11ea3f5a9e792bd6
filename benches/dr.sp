dansvf dynamic range at 300 MHz and Q 10
.include lib/fixture.sp
* trapezoidal: gear's numerical damping at 25 points a cycle would lower Q
.options method=trap
vftarget ftarget 0 300e6
vqtarget qtarget 0 10
.control
.include lib/tune.ctl
.include lib/noise.ctl
.include lib/p1db.ctl
* rms of the compression point over the rms noise in the 3 dB band
let dr_db = 20*log10(p1db_in_mv*1e3/sqrt(2)/vn_in_uv)
print dr_db
.endc
.end
