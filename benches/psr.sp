dansvf supply-tone rejection at 300 MHz and Q 10
.include lib/fixture.sp
vftarget ftarget 0 300e6
vqtarget qtarget 0 10
.control
.include lib/tune.ctl
* supply gain to the differential output, input source quiet
setplot const
let psr_db = 0
alter vsrc ac = 0
alter vvdd ac = 1
ac dec 50 1e6 500e6
meas ac m_supply max vdb(outd)
let const.psr_db = pkdb - m_supply
setplot const
print pkdb psr_db
.endc
.end
