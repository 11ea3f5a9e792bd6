det_cmp decisions at the tuning run's fixed step, with short and long windows of fine steps
.param dv=-0.0065 vcm=0.765 ts=40n tl=40n

* SUPPLY AND CONTROLS
vdd vdd 0 {vdd}
ven en 0 {vdd}
rden en det_en 200
iref vdd ibias 100u
xbias ibias vcm nbias vmid vcn vcp vpg det_en vdd 0 svf_bias
vs1 s1 0 pwl(0 {vdd} 15n {vdd} 15.1n 0)
rds1 s1 samp1 200
vck ck 0 pwl(0 0 40n 0 40.1n {vdd} 60n {vdd} 60.1n 0)
rdck ck clk 200

* VDET SOURCE
* the store samples vcm, and vdet then steps by dv
vsrc src 0 pwl(0 {vcm} 17n {vcm} 17.2n {vcm+dv})
rsrc src vdet 100
cwsq vdet 0 10f

* STORE AND COMPARATOR
xst vdet samp1 0 0 vstore vdd 0 det_store
xcmp vdet vstore clk out nbias det_en vdd 0 det_cmp
cwst vstore 0 5f
cout out 0 10f

* BREAKPOINTS AFTER THE STROBE
* The tuning run sets them from delayed copies of cmp_clk. Here each window is a source's
* corners, and a window is removed by moving it past the end of the run.
vshort brs 0 pwl(0 0 {ts} 0 {ts+0.04n} 0.001 {ts+0.08n} 0
+ {ts+0.12n} 0.001 {ts+0.16n} 0 {ts+0.20n} 0.001 {ts+0.24n} 0 {ts+0.28n} 0.001 {ts+0.32n} 0)
rshort brs 0 1k
vlong brl 0 pwl(0 0 {tl} 0 {tl+0.08n} 0.001 {tl+0.16n} 0
+ {tl+0.24n} 0.001 {tl+0.32n} 0 {tl+0.40n} 0.001 {tl+0.48n} 0 {tl+0.56n} 0.001 {tl+0.64n} 0
+ {tl+0.72n} 0.001 {tl+0.80n} 0 {tl+0.88n} 0.001 {tl+0.96n} 0 {tl+1.04n} 0.001 {tl+1.12n} 0
+ {tl+1.20n} 0.001 {tl+1.28n} 0 {tl+1.36n} 0.001 {tl+1.44n} 0 {tl+1.52n} 0.001 {tl+1.60n} 0
+ {tl+1.68n} 0.001 {tl+1.76n} 0 {tl+1.84n} 0.001 {tl+1.92n} 0 {tl+2.00n} 0.001 {tl+2.08n} 0
+ {tl+2.16n} 0.001 {tl+2.24n} 0 {tl+2.32n} 0.001 {tl+2.40n} 0 {tl+2.48n} 0.001 {tl+2.56n} 0
+ {tl+2.64n} 0.001 {tl+2.72n} 0 {tl+2.80n} 0.001 {tl+2.88n} 0 {tl+2.96n} 0.001 {tl+3.04n} 0)
rlong brl 0 1k

* the tuning run's integration: trapezoidal, a charge floor, and a fixed step set by tran
.options method=trap reltol=1e-3 chgtol=1e-11 abstol=1e-10 vntol=1e-5

.control
save out vdd
let half = 0
let wrong_short = 0
let wrong_long = 0
let wrong_fine = 0
let vo = 0
let d = 0
op
let const.half = v(vdd)/2
foreach x -0.008 -0.0072 -0.0064 -0.0056 -0.0048 -0.004 -0.0032 -0.0024 -0.0016 -0.0008 0.0008 0.0016 0.0024 0.0032 0.004 0.0048 0.0056 0.0064 0.0072 0.008
  alterparam dv = $x
  let const.d = $x

  * the tuning run's step at 300 MHz, Q 10, with the old and the new window
  alterparam tl = 1
  reset
  tran 396.35p 70n 0 396.35p
  let const.vo = v(out)[length(time) - 1]
  let const.wrong_short = const.wrong_short + ((const.vo gt const.half) ne (const.d gt 0))
  alterparam tl = 40n
  reset
  tran 396.35p 70n 0 396.35p
  let const.vo = v(out)[length(time) - 1]
  let const.wrong_long = const.wrong_long + ((const.vo gt const.half) ne (const.d gt 0))

  * reference at a step of 10 ps throughout
  alterparam tl = 1
  reset
  tran 10p 70n 0 10p
  let const.vo = v(out)[length(time) - 1]
  let const.wrong_fine = const.wrong_fine + ((const.vo gt const.half) ne (const.d gt 0))
end
setplot const
print wrong_short wrong_long wrong_fine
.endc
.end
