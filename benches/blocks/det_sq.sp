det_sq gain curve, settling, ripple and current
.include /work/main/benches/lib/mixer.sp
.param amp=0 freq=300e6 enable=1

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vsq vsq 0 {vdd}
ven det_en 0 {enable*vdd}
vatt att_en 0 0
inb vdd nbias 50u
xnb nbias nbias 0 0 sg13_lv_nmos w=2u l=0.5u

* SOURCE, 300 OHM A SIDE, TONE FROM 50 NS
vcm cm 0 {vdd-0.3}
vsp sp cm dc 0 ac 0.5 sin(0 {amp/2} {freq} 50n)
vsn sn cm dc 0 ac -0.5 sin(0 {-amp/2} {freq} 50n)
rsp sp inp 300
rsn sn inn 300

* CHAIN
xmix inp inn vdd 0 mixer
xatt inp inn ap an att_en vdd 0 det_att
xsq ap an vdet nbias det_en vsq 0 det_sq
cload vdet 0 1.5p

.control
save vdet ap an vsq#branch

* source amplitude for a given peak differential at the squarer input
ac lin 1 300e6 300e6
let ratio300 = mag(v(ap)-v(an))
set r300 = $&ratio300
ac lin 1 150e6 150e6
let ratio150 = mag(v(ap)-v(an))
set r150 = $&ratio150
print ratio300 ratio150

* QUIESCENT AND CURRENT
op
let vdet_quiescent = v(vdet)
let idd_on_ma = -1000*i(vsq)
set vq = $&vdet_quiescent
print vdet_quiescent idd_on_ma

* GAIN CURVE AT 300 MHZ
foreach a 0 0.005 0.010 0.014 0.020 0.025
  let asrc = $a/$r300
  alterparam amp = $&asrc
  reset
  tran 20p 300n
  meas tran vfin avg vdet from=270n to=300n
  let ain_mv = 1000*$a
  let rise_mv = 1000*(vfin - $vq)
  print ain_mv rise_mv
  if $a = 0.014
    let level = vfin - 0.001*(vfin - $vq)
    meas tran tcross when v(vdet)=$&level cross=last
    let settle_ns = 1e9*tcross - 50
    print settle_ns
  end
end

* RIPPLE AT 150 MHZ
let asrc = 0.014/$r150
alterparam freq = 150e6
alterparam amp = $&asrc
reset
tran 20p 300n
meas tran vfin150 avg vdet from=260n to=300n
meas tran ripple pp vdet from=260n to=300n
let rise150_mv = 1000*(vfin150 - $vq)
let ripple_pct = 100*ripple/(vfin150 - $vq)
print rise150_mv ripple_pct

* DISABLED
alterparam enable = 0
reset
op
let idd_off_ua = -1e6*i(vsq)
print idd_off_ua
.endc
.end
