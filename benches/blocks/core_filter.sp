svf core filter bench
.param code=0 cnode=2.15p
.param b0={floor(code/1)-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)} b4={floor(code/16)-2*floor(code/32)} b5={floor(code/32)-2*floor(code/64)}
vdd vdd 0 {vdd}
iref vdd ibias 100u
xbias ibias vcm nbias 0 vdd 0 svf_bias

* INPUT, 50 OHM PER SIDE
vsp sp 0 dc {vdd/2} ac 0.5
vsn sn 0 dc {vdd/2} ac -0.5
rsp sp inp 50
rsn sn inn 50

* CORE
xgin inp inn ap an vcm vdd 0 svf_gin
xint1 ap an bp bn vcm vdd 0 svf_int
xint2 bp bn an ap vcm vdd 0 svf_int
xpad ap an ap an q0 q1 q2 q3 q4 q5 vcm vdd 0 svf_qpad
vq0 q0 0 {b0*vdd}
vq1 q1 0 {b1*vdd}
vq2 q2 0 {b2*vdd}
vq3 q3 0 {b3*vdd}
vq4 q4 0 {b4*vdd}
vq5 q5 0 {b5*vdd}

* NODE CAPACITANCE, Q OF 120 AT 300 MHZ
cap ap xap {cnode}
can an xan {cnode}
cbp bp xbp {cnode}
cbn bn xbn {cnode}
rap xap 0 {1/(6.2832*300e6*cnode*120)}
ran xan 0 {1/(6.2832*300e6*cnode*120)}
rbp xbp 0 {1/(6.2832*300e6*cnode*120)}
rbn xbn 0 {1/(6.2832*300e6*cnode*120)}

* TRANSCONDUCTANCE, OUTPUTS HELD AT VCM
vgp gp vcmb dc 0 ac 0.5
vgn gn vcmb dc 0 ac -0.5
xgm gp gn hp hn vcm vdd 0 svf_int
vhp hp vcmb 0
vhn hn vcmb 0

* PAD ALONE, AS CONNECTED IN THE CORE
ecm vcmb 0 vcm 0 1
vmp mp vcmb dc 0 ac 0.5
vmn mn vcmb dc 0 ac -0.5
vddm vddm 0 {vdd}
xpadm mp mn mp mn q0 q1 q2 q3 q4 q5 vcmb vddm 0 svf_qpad

* OUTPUT STAGE GATES
cop ap 0 30f
con an 0 30f

.control
set codes = ( 0 1 2 4 5 8 16 24 31 32 40 48 56 63 )
op
let vcm_v = v(vcm)
let va_cm = v(ap)
let vb_cm = v(bp)
let idd_ma = -1e3*i(vdd)
print vcm_v va_cm vb_cm idd_ma
ac lin 1 300e6 300e6
let g_ms = 1e3*real(i(vhp) - i(vhn))
print g_ms
set gval = "$&g_ms"
foreach c $codes
  alterparam code=$c
  reset
  ac lin 6000 100e6 700e6
  let mag = abs(v(ap)-v(an))
  let pk = vecmax(mag)
  let lvl = pk/sqrt(2)
  meas ac fl when mag=lvl rise=1
  meas ac fh when mag=lvl fall=1
  let f0 = sqrt(fl*fh)
  let q = f0/(fh-fl)
  let gq = -real(i(vmp)-i(vmn))
  meas ac gq300 find gq at=300e6
  echo "code $c"
  let gl_ms = $gval/q - 1e3*gq300
  print f0 q gq300 gl_ms
end
.endc
.end
