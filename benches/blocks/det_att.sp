det_att ratio over frequency
.include ../lib/mixer.sp

* SUPPLY AND SOURCE
vdd vdd 0 {vdd}
vatt att_en 0 0
vcm cm 0 {vdd-0.3}
vsp sp cm dc 0 ac 0.5
vsn sn cm dc 0 ac 0.5 180
rsp sp inp 300
rsn sn inn 300

* LOADS
xmix inp inn vdd 0 mixer
xatt inp inn outp outn att_en vdd 0 det_att
cldp outp 0 25f
cldn outn 0 25f

.control
op
print v(outp) v(outn) v(xatt.tapp)
ac lin 3 150e6 450e6
let vddv = op1.v(vdd)
alter vatt dc = $&vddv
op
ac lin 3 150e6 450e6
let a0 = mag(ac1.v(outp)-ac1.v(outn))
let a1 = mag(ac2.v(outp)-ac2.v(outn))
let r = a1/a0
let rdb = db(r)
let off150 = db(a0[0])
let off300 = db(a0[1])
let off450 = db(a0[2])
let on150 = db(a1[0])
let on300 = db(a1[1])
let on450 = db(a1[2])
let ratio150 = r[0]
let ratio300 = r[1]
let ratio450 = r[2]
let step150 = -rdb[0]
let step300 = -rdb[1]
let step450 = -rdb[2]
let tilt = vecmax(rdb) - vecmin(rdb)
print off150 off300 off450 on150 on300 on450
print ratio150 ratio300 ratio450 step150 step300 step450 tilt
.endc
.end
