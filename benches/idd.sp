dansvf supply current after power-up, detector off
.include lib/fixture.sp
vftarget ftarget 0 300e6
vqtarget qtarget 0 10
.control
* supply ramps from 0 V over 1 us, codes mid-scale, no tone
let vsup = @vvdd[dc]
alter @vvdd[pwl] = [ 0 0 1e-6 $&vsup 4e-6 $&vsup ]
alter vb4 dc = $&vsup
alter vq3 dc = $&vsup
tran 1e-9 3e-6
meas tran m_i avg i(vvdd) from=2.5e-6 to=3e-6
let idd_ma = -1e3*m_i
print idd_ma
.endc
.end
