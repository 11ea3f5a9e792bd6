* Input 1 dB compression at the tuned centre: transient gain against the tone's peak
* differential amplitude (at the source, ahead of its 100 Ohm), into p1db_in_mv. A result
* of 75 mV means no compression up to the largest amplitude run.
setplot const
let amps = vector(6)
let amps[0] = 0.005
let amps[1] = 0.015
let amps[2] = 0.025
let amps[3] = 0.035
let amps[4] = 0.050
let amps[5] = 0.075
let gains = vector(6)
let n = 0
let period = 1/f0m
let tstop = 100*period
let tfrom = 85*period
let tstep = period/25
let amp = 0
while n < 6
  let const.amp = amps[n]
  alter @vsrc[sin] = [ 0 $&amp $&f0m ]
  tran $&tstep $&tstop 0 $&tstep
  meas tran m_pp pp v(outd) from=$&tfrom to=$&tstop
  let const.gains[n] = 20*log10(m_pp/(2*amp))
  let const.n = n + 1
end

* first crossing of the small-signal gain less 1 dB, interpolated in dB
setplot const
let p1db_in_mv = amps[5]*1e3
let const.n = 1
while n < 6
  if gains[n] < gains[0] - 1 and p1db_in_mv = amps[5]*1e3
    let x0 = 20*log10(amps[n-1])
    let x1 = 20*log10(amps[n])
    let y0 = gains[n-1] - gains[0] + 1
    let y1 = gains[n] - gains[0] + 1
    let p1db_in_mv = 1e3*10^((x0 + (x1 - x0)*y0/(y0 - y1))/20)
  end
  let n = n + 1
end
print gains
print p1db_in_mv
