dansvf Q range at 300 MHz
.include lib/fixture.sp
vftarget ftarget 0 300e6
vqtarget qtarget 0 0
.control
setplot const
let qc = 0
.include lib/tune.ctl
setplot const
let q_low = qm
let f_at_low = f0m

* highest code whose ring-down decays after a 2 ns burst at the centre, in steps of 8
let qtop = 63
let q_high = 0
let tries = 0
while tries < 8
  let const.qc = qtop
.include lib/tune.ctl
  alter @vsrc[sin] = [ 0 0.05 $&f0m 0 5e8 ]
  tran 0.05n 200n 0 0.05n
  meas tran m_early pp v(outd) from=30n to=60n
  meas tran m_late pp v(outd) from=170n to=200n
  alter @vsrc[sin] = [ 0 0 300e6 0 0 ]
  if m_late < m_early
    let const.q_high = qm
    let const.tries = 8
  else
    let const.qtop = qtop - 8
    let const.tries = tries + 1
  end
end
setplot const
print q_low f_at_low q_high qtop
.endc
.end
