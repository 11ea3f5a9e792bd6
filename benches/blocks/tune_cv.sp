varactor C-V and bank C per code at 300 MHz
vsup vdd 0 {vdd}

* varactor alone, node DC at vdd/2 (the core common mode)
vvp vp 0 dc {vdd/2} ac 0.5
vvn vn 0 dc {vdd/2} ac -0.5
vfr fr 0 dc 0
evt vtune 0 fr 0 {vdd}
xvar vp vn vtune 0 svf_var

* bank alone
vbp bp 0 dc {vdd/2} ac 0.5
vbn bn 0 dc {vdd/2} ac -0.5
vf0 f0 0 0
eb0 b0 0 f0 0 {vdd}
vf1 f1 0 0
eb1 b1 0 f1 0 {vdd}
vf2 f2 0 0
eb2 b2 0 f2 0 {vdd}
vf3 f3 0 0
eb3 b3 0 f3 0 {vdd}
vf4 f4 0 0
eb4 b4 0 f4 0 {vdd}
xbank bp bn b0 b1 b2 b3 b4 vdd 0 svf_bank

.control
let w0 = 2*pi*300e6
let fracs = vector(13)/12
let cvar_ff = fracs*0
let codes = vector(32)
let cbank_ff = codes*0
let qbank = codes*0

* VARACTOR C-V
let k = 0
while k < 13
  alter vfr dc = fracs[k]
  ac lin 1 300e6 300e6
  let y = -i(vvp)/0.5
  let const.cvar_ff[k] = imag(y)/w0*1e15
  destroy ac1
  let k = k + 1
end

* BANK PER CODE
let k = 0
while k < 32
  let c = codes[k]
  let bv = floor(c/1) - 2*floor(c/2)
  alter vf0 dc = bv
  let bv = floor(c/2) - 2*floor(c/4)
  alter vf1 dc = bv
  let bv = floor(c/4) - 2*floor(c/8)
  alter vf2 dc = bv
  let bv = floor(c/8) - 2*floor(c/16)
  alter vf3 dc = bv
  let bv = floor(c/16) - 2*floor(c/32)
  alter vf4 dc = bv
  ac lin 1 300e6 300e6
  let y = -i(vbp)/0.5
  let const.cbank_ff[k] = imag(y)/w0*1e15
  let const.qbank[k] = imag(y)/real(y)
  destroy ac1
  let k = k + 1
end

setplot const
print fracs cvar_ff
print codes cbank_ff qbank
let steps = cbank_ff[1,31] - cbank_ff[0,30]
let c_min_pf = cvar_ff[12]/1000
let c_max_pf = cvar_ff[0]/1000
let c_span_pf = c_max_pf - c_min_pf
let bank_off_pf = cbank_ff[0]/1000
let bank_unit_ff = (cbank_ff[31] - cbank_ff[0])/31
let bank_step_min_ff = vecmin(steps)
let bank_step_max_ff = vecmax(steps)
let bank_q_min = vecmin(qbank[1,31])
let overlap_units = c_span_pf*1000/bank_step_max_ff
echo "RESULTS"
print c_min_pf c_max_pf c_span_pf
print bank_unit_ff bank_off_pf bank_step_min_ff bank_step_max_ff bank_q_min overlap_units
.endc
.end
