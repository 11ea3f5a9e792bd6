dansvf input-referred noise at 300 MHz and Q 10
.include lib/fixture.sp
vftarget ftarget 0 300e6
vqtarget qtarget 0 10
.control
.include lib/tune.ctl
.include lib/noise.ctl
print f0m qm bankc vtapc qc
.endc
.end
