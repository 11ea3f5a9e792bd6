svf_vdac taps, frequency steps at bank code 0 and settling into the varactor wells
.include ../../cells/dansvf.spice
.include ../lib/mixer.sp
.options noopiter

vvdd vdd 0 {vdd}
vvss vss 0 0
iref vdd ibias 100u
vsrc tone 0 dc 0 ac 1
vsrccm srccm 0 0.6
esrcp srcp srccm tone 0 0.5
esrcn srcn srccm tone 0 -0.5
rsrcp srcp inp 50
rsrcn srcn inn 50
xdut inp inn outp outn ibias vss vss vss vss vss t0 t1 t2 t3 t4
+ vss vss vss vss vss vss qt6 vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss cmp_out vdd vss dansvf
vqt6 qt6 0 {vdd}
xmix outp outn vddmix vss mixer
vvddmix vddmix 0 {vdd}
eout outd 0 outp outn 1

* CODE LINES
* Driven through 1 kOhm with 100 ps edges, as from the controller's output buffers.
vc0 c0 0 dc 0 pulse(0 {vdd} 5n 100p 100p 200n 1)
vc1 c1 0 dc 0 pulse(0 {vdd} 5n 100p 100p 200n 1)
vc2 c2 0 dc 0 pulse(0 {vdd} 5n 100p 100p 200n 1)
vc3 c3 0 dc 0 pulse(0 {vdd} 5n 100p 100p 200n 1)
vc4 c4 0 dc 0 pulse(0 {vdd} 5n 100p 100p 200n 1)
rc0 c0 t0 1k
rc1 c1 t1 1k
rc2 c2 t2 1k
rc3 c3 t3 1k
rc4 c4 t4 1k

.control
setplot const
let vsup = @vvdd[dc]
let taps = vector(32)
let f0 = vector(32)
let volt = 0
let failed = 0
let settle_ns = 0

* TAPS AND CENTRE FREQUENCY AT BANK CODE 0, Q CODE 24
let c = 0
while c < 32
  foreach i 0 1 2 3 4
    let const.volt = vsup*(floor(c/2^$i) - 2*floor(c/2^($i+1)))
    alter vc$i dc = $&const.volt
  end
  op
  let const.taps[c] = v(xdut.vtune)
  destroy
  ac dec 150 150e6 1.5e9
  meas ac m_pk max vdb(outd)
  let thr = m_pk - 3
  let m_fl = 0
  let m_fh = 0
  meas ac m_fl when vdb(outd)=$&thr rise=1
  meas ac m_fh when vdb(outd)=$&thr fall=last
  if m_fl > 0 and m_fh > m_fl
    let const.f0[c] = sqrt(m_fl*m_fh)
  else
    let const.failed = 1
  end
  destroy
  let const.c = c + 1
end
setplot const
let vsteps = taps[0,30] - taps[1,31]
let fsteps = 100*(f0[0,30] - f0[1,31])/f0[1,31]
let step_min_mv = 1000*vecmin(real(vsteps))
let step_max_mv = 1000*vecmax(real(vsteps))
let fstep_max_pct = vecmax(fsteps)
let fstep_min_pct = vecmin(fsteps)
let f_tap0_mhz = f0[0]/1e6
let f_tap31_mhz = f0[31]/1e6
let tol_up = 0.1*real(vsteps[30])
let tol_dn = 0.1*real(vsteps[0])
let vtap_0 = real(taps[0])
let vtap_31 = real(taps[31])
print taps f0

* FULL-SCALE STEPS INTO BOTH NODES' VARACTOR WELLS
* Code 0 to 31 at 5 ns and back at 205 ns.
foreach i 0 1 2 3 4
  alter vc$i dc = 0
end
tran 0.1n 400n 0 0.1n
let err_up = abs(v(xdut.vtune) - const.vtap_31)
let err_dn = abs(v(xdut.vtune) - const.vtap_0)
let tu = const.tol_up
let td = const.tol_dn
meas tran t_up when err_up=tu fall=last from=5n to=200n
meas tran t_dn when err_dn=td fall=last from=205n to=400n
let const.settle_ns = 1e9*max(t_up - 5.1n, t_dn - 205.1n)
setplot const
if failed = 1
  echo "Error: a tap gave no -3 dB points"
else
  if step_min_mv <= 0
    echo "Error: the taps are not monotonic"
  else
    print vtap_0 vtap_31 step_min_mv step_max_mv f_tap0_mhz f_tap31_mhz fstep_min_pct fstep_max_pct settle_ns
  end
end
.endc
.end
