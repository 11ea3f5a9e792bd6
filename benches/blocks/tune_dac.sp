svf_vdac taps and settling
vsup vdd 0 {vdd}
vf0 f0 0 dc 0 pwl(0 0 5n 0 5.1n 1 205n 1 205.1n 0)
eb0 t0 0 f0 0 {vdd}
vf1 f1 0 dc 0 pwl(0 0 5n 0 5.1n 1 205n 1 205.1n 0)
eb1 t1 0 f1 0 {vdd}
vf2 f2 0 dc 0 pwl(0 0 5n 0 5.1n 1 205n 1 205.1n 0)
eb2 t2 0 f2 0 {vdd}
vf3 f3 0 dc 0 pwl(0 0 5n 0 5.1n 1 205n 1 205.1n 0)
eb3 t3 0 f3 0 {vdd}
vf4 f4 0 dc 0 pwl(0 0 5n 0 5.1n 1 205n 1 205.1n 0)
eb4 t4 0 f4 0 {vdd}
xdac t0 t1 t2 t3 t4 vtune vdd 0 svf_vdac

* varactor wells of nodes A and B
* Two svf_var per node present 1.8 to 3.1 pF at the well (tt, AC at 10 MHz). A linear 3.2 pF stands in
* for them, because the kit's varicap stalls the transient solver.
cwell vtune 0 3.2p

.control
let codes = vector(32)
let taps = codes*0
let steps = vector(31)*0
let i_string = 0
let tol_up = 0
let tol_dn = 0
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
  op
  let const.taps[k] = v(vtune)
  if k = 16
    let const.i_string = -i(vsup)
  end
  destroy op1
  let k = k + 1
end
setplot const
let steps = taps[0,30] - taps[1,31]
let step_min_mv = vecmin(steps)*1000
let step_max_mv = vecmax(steps)*1000
let monotonic = 0
if step_min_mv > 0
  let monotonic = 1
end
let tol_up = 0.1*steps[30]
let tol_dn = 0.1*steps[0]
let vtap_0 = taps[0]
let vtap_31 = taps[31]
let i_string_ua = i_string*1e6
print codes taps

* full-scale steps, code 0 to 31 at 5 ns and back at 205 ns
alter vf0 dc = 0
alter vf1 dc = 0
alter vf2 dc = 0
alter vf3 dc = 0
alter vf4 dc = 0
tran 0.05n 400n
let err_up = abs(v(vtune) - const.taps[31])
let err_dn = abs(v(vtune) - const.taps[0])
let tu = const.tol_up
let td = const.tol_dn
meas tran t_up when err_up=tu fall=last from=5n to=200n
meas tran t_dn when err_dn=td fall=last from=205n to=400n
let settle_up_ns = (t_up - 5.1n)*1e9
let settle_dn_ns = (t_dn - 205.1n)*1e9
let settle_ns = max(settle_up_ns, settle_dn_ns)
echo "RESULTS"
print const.vtap_0 const.vtap_31 const.step_min_mv const.step_max_mv const.monotonic const.i_string_ua
print settle_up_ns settle_dn_ns settle_ns
.endc
.end
