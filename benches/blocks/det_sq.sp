det_sq transfer, settling, ripple, tilt and current
.include ../lib/mixer.sp
.param amp=0 freq=300e6 enable=1 tstart=20n

* SUPPLY AND BIAS
* det_sq has a supply of its own, so that its current can be read
vdd vdd 0 {vdd}
vsq vsq 0 {vdd}
ven en 0 {enable*vdd}
rden en det_en 200
iref vdd ibias 100u
xbias ibias vcm nbias vmid vcn vcp vpg det_en vdd 0 svf_bias

* TONE INTO THE OUTPUT STAGE
* Node A is driven through 1 kOhm a side, about the filter's impedance at its peak.
vtp tp vcm dc 0 ac 0.5 sin(0 {amp/2} {freq} {tstart})
vtn tn vcm dc 0 ac -0.5 sin(0 {-amp/2} {freq} {tstart})
rtp tp ap 1k
rtn tn an 1k
xout ap an outp outn nbias vdd 0 svf_out
xmix outp outn vdd 0 mixer

* DETECTOR CHAIN WITH ITS LOADS
vatt att_en 0 0
xatt outp outn attp attn att_en vdd 0 det_att
xsq attp attn vdet vdet nbias det_en vsq 0 det_sq
xst vdet 0 0 0 vstore vdd 0 det_store
xcmp vdet vstore 0 cmp_out nbias det_en vdd 0 det_cmp
cwatt attp attn 5f
cwsq vdet 0 10f
cwst vstore 0 5f
cwcmp cmp_out 0 5f

.control
save vdet outp outn vdd vsq#branch
let vq = 0
let vddv = 0
let r10 = 0
let r18 = 0
let top = 0
let tset = 0
let ta = 0
let tb = 0
let ratio = 0
let asrc = 0
let lvl = 0

* QUIESCENT
op
let vq = v(vdet)
let vddv = v(vdd)
let vdet_q_mv = 1000*vq
let idd_on_ma = -1000*i(vsq)
print vdet_q_mv idd_on_ma

* TRANSFER AT 300 MHZ
* amplitudes are peak differential at det_att's input
ac lin 1 300e6 300e6
let ratio = mag(v(outp)-v(outn))
foreach a 2 5 10 14 18 25
  let asrc = 0.001*$a/ratio
  alterparam amp = $&asrc
  reset
  tran 50p 250n 0 50p
  meas tran vfin avg v(vdet) from=220n to=250n
  let lvl = 1000*(vfin - vq)
  echo "rise_mv_$a = $&lvl"
  if $a = 10
    let r10 = lvl
  end
  if $a = 18
    let r18 = lvl
  end
  if $a = 25
    let top = vfin
  end
end
let vdet_25_mv = 1000*top
let headroom_25_mv = 1000*(vddv - top)
let slope_14_mv_pct = (r18 - r10)/(100*ln(1.8))
print vdet_25_mv headroom_25_mv slope_14_mv_pct

* SETTLING, 0 TO 14 MV
* 0.1% of the step against the level at 600 ns, on averages over one tone period so that
* the ripple does not count
let asrc = 0.014/ratio
alterparam amp = $&asrc
reset
tran 50p 600n 0 50p
meas tran vend avg v(vdet) from=570n to=600n
let band = 0.001*(vend - vq)
let tset = 0
let ta = 30e-9
while ta < 500e-9
  let tb = ta + 3.3333e-9
  meas tran wv avg v(vdet) from=$&ta to=$&tb
  if abs(wv - vend) > band
    let tset = tb
  end
  let ta = ta + 2e-9
end
let settle_ns = 1e9*tset - 20
print settle_ns

* RIPPLE AT 150 MHZ, 14 MV
alterparam freq = 150e6
reset
ac lin 1 150e6 150e6
let ratio = mag(v(outp)-v(outn))
let asrc = 0.014/ratio
alterparam amp = $&asrc
reset
tran 50p 300n 0 50p
meas tran vr avg v(vdet) from=240n to=300n
meas tran rpp pp v(vdet) from=240n to=300n
let ripple_pct = 100*rpp/(vr - vq)
print ripple_pct

* POWERED DOWN
alterparam amp = 0
alterparam enable = 0
reset
tran 1n 2u
meas tran ioff avg vsq#branch from=1.8u to=2u
let idd_off_ua = -1e6*ioff
print idd_off_ua
.endc
.end
