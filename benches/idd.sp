dansvf supply current after power-up, detector off
.include lib/fixture.sp
vftarget ftarget 0 300e6
vqtarget qtarget 0 10
.control
* supply ramps from 0 V over 1 us, bank at mid-scale, no tone, Q code 0, where the pad draws most
let vsup = @vvdd[dc]
alter @vvdd[pwl] = [ 0 0 1e-6 $&vsup 4e-6 $&vsup ]
alter vb4 dc = $&vsup
tran 1e-9 3e-6
meas tran m_i avg i(vvdd) from=2.5e-6 to=3e-6
let idd_ma = -1e3*m_i
print idd_ma
.endc
.end
