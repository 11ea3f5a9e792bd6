det_att step over frequency in place
.include ../lib/mixer.sp

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vatt att_en 0 0
iref vdd ibias 100u
xbias ibias vcm nbias vmid vcn vcp vpg vdd vdd 0 svf_bias

* OUTPUT STAGE DRIVEN THROUGH 1 KOHM A SIDE
vtp tp vcm dc 0 ac 0.5
vtn tn vcm dc 0 ac -0.5
rtp tp ap 1k
rtn tn an 1k
xout ap an outp outn nbias vdd 0 svf_out
xmix outp outn vdd 0 mixer

* ATTENUATOR WITH THE SQUARER ON ITS OUTPUT
xatt outp outn attp attn att_en vdd 0 det_att
xsq attp attn vdet vdet nbias vdd vdd 0 det_sq
xst vdet 0 0 0 vstore vdd 0 det_store
xcmp vdet vstore 0 cmp_out nbias vdd vdd 0 det_cmp
cwatt attp attn 5f
cwsq vdet 0 10f

.control
let vddv = 0
op
let vddv = v(vdd)
ac lin 73 135e6 495e6
let through = mag(v(attp)-v(attn))/mag(v(outp)-v(outn))
alter vatt dc = $&vddv
ac lin 73 135e6 495e6
let tapped = mag(v(attp)-v(attn))/mag(v(outp)-v(outn))
let step_db = db(ac1.through) - db(tapped)
let step_135_db = step_db[0]
let step_150_db = step_db[3]
let step_300_db = step_db[33]
let step_450_db = step_db[63]
let step_495_db = step_db[72]
let step_spread_db = vecmax(step_db) - vecmin(step_db)
let through_spread_db = vecmax(db(ac1.through)) - vecmin(db(ac1.through))
print step_135_db step_150_db step_300_db step_450_db step_495_db step_spread_db through_spread_db
.endc
.end
