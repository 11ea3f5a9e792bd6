det_sq quiescent vdet for mismatch seeds
.include ../lib/mixer.sp

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ven det_en 0 {vdd}
vatt att_en 0 0
inb vdd nbias 50u
xnb nbias nbias 0 0 sg13_lv_nmos w=2u l=0.5u

* SOURCE WITHOUT A TONE
vcm cm 0 {vdd-0.3}
rsp cm inp 300
rsn cm inn 300

* CHAIN
xmix inp inn vdd 0 mixer
xatt inp inn ap an att_en vdd 0 det_att
xsq ap an vdet nbias det_en vdd 0 det_sq

.control
op
let vdet_quiescent = v(vdet)
let preamp_offset_mv = 1000*(v(xsq.pap)-v(xsq.pan))
let fb_error_mv = 1000*(v(xsq.fb)-v(xsq.vref))
print vdet_quiescent preamp_offset_mv fb_error_mv
.endc
.end
