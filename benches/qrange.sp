dansvf Q range at 300 MHz
.include ../cells/dansvf.spice
.include lib/mixer.sp

vvdd vdd 0 {vdd}
vvss vss 0 0
iref vdd ibias 100u

* TONE SOURCE
vsrc tone 0 dc 0 ac 1 sin(0 0 300e6)
vsrccm srccm 0 0.6
esrcp srcp srccm tone 0 0.5
esrcn srcn srccm tone 0 -0.5
rsrcp srcp inp 50
rsrcn srcn inn 50

* DEVICE AND LOAD
xdut inp inn outp outn ibias b0 b1 b2 b3 b4 t0 t1 t2 t3 t4
+ qt0 qt1 qt2 qt3 qt4 qt5 qt6 qt7 qt8 qt9 qt10 qt11 qt12 qt13 qt14 qt15 qs0 qs1
+ vss vss vss vss vss vss cmp_out vdd vss dansvf
xmix outp outn vddmix vss mixer
vvddmix vddmix 0 {vdd}
eout outd 0 outp outn 1

* CODES
* The Q code arrives decoded as the controller drives it: one-hot tap qt[qcode/4], steering
* qs0 and qs1 from the two low bits.
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vqt0 qt0 0 {vdd}
vqt1 qt1 0 0
vqt2 qt2 0 0
vqt3 qt3 0 0
vqt4 qt4 0 0
vqt5 qt5 0 0
vqt6 qt6 0 0
vqt7 qt7 0 0
vqt8 qt8 0 0
vqt9 qt9 0 0
vqt10 qt10 0 0
vqt11 qt11 0 0
vqt12 qt12 0 0
vqt13 qt13 0 0
vqt14 qt14 0 0
vqt15 qt15 0 0
vqs0 qs0 0 0
vqs1 qs1 0 0

.options noopiter
.control
setplot const
let vsup = @vvdd[dc]
let volt = 0
let code = 32
let bank = 0
let vtap = 0
let k = 4
let f0m = 0
let fpk = 0
let ftol = 0.015
let qs = vector(64)
let fs = vector(64)
let failed = 0

* FREQUENCY SEARCH
* Bank then vtap, at Q code 32, for the largest codes whose peak stays at or above 300 MHz.
* The search must end within ftol of the target, or the run is void.
foreach j 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let const.volt = vsup*($j eq floor(code/4))
  alter vqt$j dc = $&const.volt
end
let const.volt = vsup*(code - 2*floor(code/2))
alter vqs0 dc = $&const.volt
let const.volt = vsup*(floor(code/2) - 2*floor(code/4))
alter vqs1 dc = $&const.volt
let stage = 0
while stage < 2
  let const.k = 4
  while k >= 0
    if stage = 0
      let const.bank = bank + 2^k
    else
      let const.vtap = vtap + 2^k
    end
    foreach i 0 1 2 3 4
      let const.volt = vsup*(floor(bank/2^$i) - 2*floor(bank/2^($i+1)))
      alter vb$i dc = $&const.volt
      let const.volt = vsup*(floor(vtap/2^$i) - 2*floor(vtap/2^($i+1)))
      alter vt$i dc = $&const.volt
    end
    ac dec 100 60e6 2e9
    let mag = abs(v(outd))
    let mk = mag ge vecmax(mag)
    let const.fpk = vecmax(mk*real(frequency))
    destroy
    if fpk < 300e6
      if stage = 0
        let const.bank = bank - 2^k
      else
        let const.vtap = vtap - 2^k
      end
    end
    let const.k = k - 1
  end
  let const.stage = stage + 1
end
foreach i 0 1 2 3 4
  let const.volt = vsup*(floor(bank/2^$i) - 2*floor(bank/2^($i+1)))
  alter vb$i dc = $&const.volt
  let const.volt = vsup*(floor(vtap/2^$i) - 2*floor(vtap/2^($i+1)))
  alter vt$i dc = $&const.volt
end

* Q AT EVERY CODE
* Each code is swept linearly over six bandwidths of the previous code's Q.
let qprev = 1.7
let code = 0
while code < 64
  foreach j 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let const.volt = vsup*($j eq floor(code/4))
    alter vqt$j dc = $&const.volt
  end
  let const.volt = vsup*(code - 2*floor(code/2))
  alter vqs0 dc = $&const.volt
  let const.volt = vsup*(floor(code/2) - 2*floor(code/4))
  alter vqs1 dc = $&const.volt
  let fa = 300e6*(1 - 3/qprev)
  if fa < 40e6
    let fa = 40e6
  end
  let fb = 300e6*(1 + 3/qprev)
  ac lin 121 $&fa $&fb
  let mag = vdb(outd)
  let pk = vecmax(mag)
  let thr = pk - 3
  let m_fl = 0
  let m_fh = 0
  meas ac m_fl when mag=$&thr rise=1
  meas ac m_fh when mag=$&thr fall=last
  if m_fl > 0 and m_fh > m_fl
    let const.fs[code] = sqrt(m_fl*m_fh)
    let const.qs[code] = const.fs[code]/(m_fh - m_fl)
    let const.qprev = const.qs[code]
  else
    let const.failed = 1
  end
  destroy
  let const.code = code + 1
end
setplot const
let f0_mhz = fs[32]/1e6
print qs
print fs

* RING-DOWN AT THE TOP CODE
* A 2 ns burst at the centre, then the output must decay over 150 ns.
let q_high = 0
let decay = 0
let f63 = fs[63]
alter @vsrc[sin] = [ 0 0.05 $&f63 0 5e8 ]
tran 0.05n 200n 0 0.05n
meas tran m_early pp v(outd) from=30n to=60n
meas tran m_late pp v(outd) from=170n to=200n
let const.decay = m_late/m_early
setplot const

* RESULTS
let q_low = qs[0]
let steps = qs[1,63]/qs[0,62]
let q_step_max_pct = 100*(vecmax(steps) - 1)
let q_step_min_pct = 100*(vecmin(steps) - 1)
if failed = 1
  echo "Error: a Q sweep found no -3 dB points"
else
  if abs(f0_mhz/300 - 1) > ftol
    echo "Error: the frequency search ended at $&f0_mhz MHz, outside 1.5% of 300 MHz"
  else
    if vecmin(steps) <= 1
      echo "Error: Q is not monotonic in the code (smallest step $&q_step_min_pct %)"
    else
      if decay < 1
        let q_high = qs[63]
        print q_low q_high q_step_max_pct q_step_min_pct f0_mhz decay bank vtap
      else
        echo "Error: the ring-down at code 63 does not decay (ratio $&decay)"
      end
    end
  end
end
.endc
.end
