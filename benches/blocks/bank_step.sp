svf_bank capacitance steps at 300 MHz
vsup vdd 0 {vdd}

* BANK DRIVEN DIFFERENTIALLY ABOUT THE CORE COMMON MODE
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
xdut bp bn b0 b1 b2 b3 b4 vdd 0 svf_bank

.control
let w0 = 2*pi*300e6
let codes = vector(32)
let cp_ff = codes*0
let cn_ff = codes*0

* CAPACITANCE PER CODE, EACH SIDE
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
  let const.cp_ff[k] = imag(-i(vbp)/0.5)/w0*1e15
  let const.cn_ff[k] = imag(i(vbn)/0.5)/w0*1e15
  destroy ac1
  let k = k + 1
end

* STEPS AGAINST THE MEAN STEP
setplot const
let steps = cp_ff[1,31] - cp_ff[0,30]
let step_mean_ff = (cp_ff[31] - cp_ff[0])/31
if step_mean_ff <= 0
  echo "Error: the bank's capacitance does not rise with code"
  quit 1
end
let step_max_ratio = vecmax(steps)/step_mean_ff
let step_min_ratio = vecmin(steps)/step_mean_ff
let c_off_ff = cp_ff[0]
let c_on_ff = cp_ff[31]
let side_mismatch_pct = 100*vecmax(abs(cp_ff - cn_ff)/cp_ff)
print step_mean_ff step_max_ratio step_min_ratio c_off_ff c_on_ff side_mismatch_pct
.endc
.end
