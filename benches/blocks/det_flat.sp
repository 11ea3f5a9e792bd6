det_sq gain flatness between the edge tones
.include ../lib/mixer.sp
.param amp=0 freq=450e6 tstart=20n

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ven en 0 {vdd}
rden en det_en 200
iref vdd ibias 100u
xbias ibias vcm nbias vmid vcn vcp vpg det_en vdd 0 svf_bias

* TONE INTO THE OUTPUT STAGE
* node A driven through 1 kOhm a side, about the filter's impedance at its peak
vtp tp vcm dc 0 ac 0.5 sin(0 {amp/2} {freq} {tstart})
vtn tn vcm dc 0 ac -0.5 sin(0 {-amp/2} {freq} {tstart})
rtp tp ap 1k
rtn tn an 1k
xout ap an outp outn nbias vdd 0 svf_out
xmix outp outn vdd 0 mixer

* DETECTOR CHAIN WITH ITS LOADS
vatt att_en 0 0
xatt outp outn attp attn att_en vdd 0 det_att
xsq attp attn vdet vdet nbias det_en vdd 0 det_sq
xst vdet 0 0 0 vstore vdd 0 det_store
xcmp vdet vstore 0 cmp_out nbias det_en vdd 0 det_cmp
cwatt attp attn 5f
cwsq vdet 0 10f
cwst vstore 0 5f
cwcmp cmp_out 0 5f

.control
save vdet outp outn
let vq = 0
let ratio = 0
let asrc = 0
let tend = 0
let tbeg = 0
let rise = vector(4)
let gain_db = vector(4)
let k = 0

op
let vq = v(vdet)

* vdet rise at 14 mV peak differential on det_att's input, averaged over whole tone periods
foreach f 135e6 165e6 405e6 495e6
  alterparam freq = $f
  reset
  ac lin 1 $f $f
  let ratio = mag(v(outp)-v(outn))
  let asrc = 0.014/ratio
  alterparam amp = $&asrc
  reset
  tran 40p 260n 0 40p
  let tend = 260e-9
  let tbeg = tend - floor(40e-9*$f)/$f
  meas tran vavg avg v(vdet) from=$&tbeg to=$&tend
  let rise[k] = vavg - vq
  let k = k + 1
end

let low_db = 10*log10(rise[1]/rise[0])
let high_db = 10*log10(rise[3]/rise[2])
let rise_135_mv = 1000*rise[0]
let rise_165_mv = 1000*rise[1]
let rise_405_mv = 1000*rise[2]
let rise_495_mv = 1000*rise[3]
if rise[0] > 0.005 & rise[2] > 0.005
  print rise_135_mv rise_165_mv rise_405_mv rise_495_mv low_db high_db
else
  echo "Error: vdet did not rise with the tone"
end
.endc
.end
