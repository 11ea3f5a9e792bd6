* Input 1 dB compression at the tuned centre: transient gain against the tone's peak
* differential amplitude (at the source, ahead of its 100 Ohm), into p1db_in_mv.
* Amplitudes rise until the gain has fallen 1 dB. If the largest amplitude still has not
* compressed, that amplitude is printed as a bound, with a line that says so.
setplot const
let amps = vector(9)
let amps[0] = 0.005
let amps[1] = 0.015
let amps[2] = 0.025
let amps[3] = 0.035
let amps[4] = 0.050
let amps[5] = 0.070
let amps[6] = 0.100
let amps[7] = 0.140
let amps[8] = 0.200
let gains = vector(9)*0
let count = 9
let n = 0
let period = 1/f0m
let tstop = 40*period
let tfrom = 32*period
let tstep = period/25
let amp = 0
let p1db_in_mv = 0

* settled after 32 periods: the ring-down time constant is Q/pi periods
while n < count
  let const.amp = amps[n]
  alter @vsrc[sin] = [ 0 $&amp $&f0m ]
  tran $&tstep $&tstop 0 $&tstep
  meas tran m_pp pp v(outd) from=$&tfrom to=$&tstop
  let const.gains[n] = 20*log10(m_pp/(2*amp))
  destroy
  if n > 0 and const.gains[n] < const.gains[0] - 1
    let const.count = n + 1
  end
  let const.n = n + 1
end
alter @vsrc[sin] = [ 0 0 300e6 ]

* first crossing of the small-signal gain less 1 dB, interpolated in dB
setplot const
let last = count - 1
if gains[last] < gains[0] - 1
  let x0 = 20*log10(amps[last-1])
  let x1 = 20*log10(amps[last])
  let y0 = gains[last-1] - gains[0] + 1
  let y1 = gains[last] - gains[0] + 1
  let p1db_in_mv = 1e3*10^((x0 + (x1 - x0)*y0/(y0 - y1))/20)
else
  let p1db_in_mv = amps[last]*1e3
  echo "p1db: no compression up to the largest amplitude, $&p1db_in_mv mV, printed as a bound"
end
print gains
print p1db_in_mv
