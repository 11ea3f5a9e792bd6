det_sq quiescent vdet and transfer for mismatch seeds
.include ../lib/mixer.sp
.param amp=0 freq=300e6 tstart=20n

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ven en 0 {vdd}
rden en det_en 200
iref vdd ibias 100u
xbias ibias vcm nbias vmid vcn vcp vpg det_en vdd 0 svf_bias

* TONE INTO THE OUTPUT STAGE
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
save vdet outp outn vdd xsq.pap xsq.pan
let vq = 0
let vddv = 0
let ratio = 0
let asrc = 0
let lvl = 0
let last = 0
let steps = 0
let least_step_mv = 1e9
let vdet_q_mv = 0
let preamp_offset_mv = 0
let headroom_25_mv = 0
let top = 0

op
let vq = v(vdet)
let vddv = v(vdd)
let vdet_q_mv = 1000*vq
let preamp_offset_mv = 1000*(v(xsq.pap) - v(xsq.pan))

* TRANSFER AT 300 MHZ
* Each level must raise vdet above the one before it, or the chain has a dead zone or clips.
ac lin 1 300e6 300e6
let ratio = mag(v(outp)-v(outn))
let last = vq
foreach a 2 7 14 20 25
  let asrc = 0.001*$a/ratio
  alterparam amp = $&asrc
  reset
  tran 50p 200n 0 50p
  meas tran vfin avg v(vdet) from=170n to=200n
  let lvl = 1000*(vfin - vq)
  echo "rise_mv_$a = $&lvl"
  let steps = 1000*(vfin - last)
  if steps < least_step_mv
    let least_step_mv = steps
  end
  let last = vfin
  let top = vfin
end
let headroom_25_mv = 1000*(vddv - top)
print vdet_q_mv preamp_offset_mv headroom_25_mv least_step_mv
.endc
.end
