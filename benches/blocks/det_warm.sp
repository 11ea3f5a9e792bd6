det_sq and det_cmp settling after det_en
.include ../lib/mixer.sp
.param amp=0 freq=300e6 ton=20n

* SUPPLY AND BIAS
* svf_bias is up before det_en rises, as in the filter
vdd vdd 0 {vdd}
ven en 0 pwl(0 0 {ton} 0 {ton+0.1n} {vdd})
rden en det_en 200
iref vdd ibias 100u
xbias ibias vcm nbias vmid vcn vcp vpg det_en vdd 0 svf_bias

* TONE INTO THE OUTPUT STAGE
* the tone, when on, is there from the start
vtp tp vcm dc 0 ac 0.5 sin(0 {amp/2} {freq} 0)
vtn tn vcm dc 0 ac -0.5 sin(0 {-amp/2} {freq} 0)
rtp tp ap 1k
rtn tn an 1k
xout ap an outp outn nbias vdd 0 svf_out
xmix outp outn vdd 0 mixer

* DETECTOR CHAIN
* Both store halves track vdet through the warm-up, as the controller holds them.
vsamp samp 0 {vdd}
vatt att_en 0 0
xatt outp outn attp attn att_en vdd 0 det_att
xsq attp attn vdet vdet nbias det_en vdd 0 det_sq
xst vdet samp samp 0 vstore vdd 0 det_store
xcmp vdet vstore 0 cmp_out nbias det_en vdd 0 det_cmp
cwatt attp attn 5f
cwsq vdet 0 10f
cwst vstore 0 5f
cwcmp cmp_out 0 5f

.control
save vdet vstore xcmp.vdc xcmp.vbc outp outn
let ratio = 0
let asrc = 0
let vend = 0
let tset = 0
let ta = 0
let tb = 0
let werr = 0
let case = 0
let warm_off_ns = 0
let warm_on_ns = 0
let cmp_off_ns = 0
let cmp_on_ns = 0
let vdet_off_mv = 0
let vdet_on_mv = 0
let tcmp = 0

* Settled when vdet and the comparator's vdet input, averaged over one tone period, stay
* within 1 mV of their level at 0.9 to 1 us.
ac lin 1 300e6 300e6
let ratio = mag(v(outp)-v(outn))
while case < 2
  let asrc = 0.014*case/ratio
  alterparam amp = $&asrc
  reset
  tran 50p 1u 0 50p
  meas tran vend avg v(vdet) from=0.9u to=1u
  meas tran cend avg v(xcmp.vdc) from=0.9u to=1u
  let tset = 0
  let tcmp = 0
  let ta = 20e-9
  while ta < 0.9e-6
    let tb = ta + 3.3333e-9
    meas tran wv avg v(vdet) from=$&ta to=$&tb
    meas tran wc avg v(xcmp.vdc) from=$&ta to=$&tb
    if abs(wv - vend) > 0.001
      let tset = tb
    end
    if abs(wc - cend) > 0.001
      let tcmp = tb
    end
    let ta = ta + 5e-9
  end
  if case = 0
    let warm_off_ns = 1e9*tset - 20
    let cmp_off_ns = 1e9*tcmp - 20
    let vdet_off_mv = 1000*vend
  else
    let warm_on_ns = 1e9*tset - 20
    let cmp_on_ns = 1e9*tcmp - 20
    let vdet_on_mv = 1000*vend
  end
  let case = case + 1
end
if vdet_on_mv - vdet_off_mv > 5
  print warm_off_ns warm_on_ns cmp_off_ns cmp_on_ns vdet_off_mv vdet_on_mv
else
  echo "Error: vdet did not rise with the tone"
end
.endc
.end
