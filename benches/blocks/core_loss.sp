svf core node loss in place at 300 MHz
.include ../../cells/dansvf.spice
.include ../lib/mixer.sp
.options noopiter
.param qc=63 bk=0 vt=16
vvdd vdd 0 {vdd}
iref vdd ibias 100u
rsp inp srcp 50
rsn inn srcn 50
vsp srcp 0 0.6
vsn srcn 0 0.6
xdut inp inn outp outn ibias b0 b1 b2 b3 b4 t0 t1 t2 t3 t4
+ qt0 qt1 qt2 qt3 qt4 qt5 qt6 qt7 qt8 qt9 qt10 qt11 qt12 qt13 qt14 qt15 qs0 qs1
+ 0 0 0 0 0 0 cmp vdd 0 dansvf
xmix outp outn vddmix 0 mixer
vvddmix vddmix 0 {vdd}
vb0 b0 0 {vdd*(floor(bk/1)-2*floor(bk/2))}
vb1 b1 0 {vdd*(floor(bk/2)-2*floor(bk/4))}
vb2 b2 0 {vdd*(floor(bk/4)-2*floor(bk/8))}
vb3 b3 0 {vdd*(floor(bk/8)-2*floor(bk/16))}
vb4 b4 0 {vdd*(floor(bk/16)-2*floor(bk/32))}
vt0 t0 0 {vdd*(floor(vt/1)-2*floor(vt/2))}
vt1 t1 0 {vdd*(floor(vt/2)-2*floor(vt/4))}
vt2 t2 0 {vdd*(floor(vt/4)-2*floor(vt/8))}
vt3 t3 0 {vdd*(floor(vt/8)-2*floor(vt/16))}
vt4 t4 0 {vdd*(floor(vt/16)-2*floor(vt/32))}
vqt0 qt0 0 {vdd*(floor(qc/4)==0)}
vqt1 qt1 0 {vdd*(floor(qc/4)==1)}
vqt2 qt2 0 {vdd*(floor(qc/4)==2)}
vqt3 qt3 0 {vdd*(floor(qc/4)==3)}
vqt4 qt4 0 {vdd*(floor(qc/4)==4)}
vqt5 qt5 0 {vdd*(floor(qc/4)==5)}
vqt6 qt6 0 {vdd*(floor(qc/4)==6)}
vqt7 qt7 0 {vdd*(floor(qc/4)==7)}
vqt8 qt8 0 {vdd*(floor(qc/4)==8)}
vqt9 qt9 0 {vdd*(floor(qc/4)==9)}
vqt10 qt10 0 {vdd*(floor(qc/4)==10)}
vqt11 qt11 0 {vdd*(floor(qc/4)==11)}
vqt12 qt12 0 {vdd*(floor(qc/4)==12)}
vqt13 qt13 0 {vdd*(floor(qc/4)==13)}
vqt14 qt14 0 {vdd*(floor(qc/4)==14)}
vqt15 qt15 0 {vdd*(floor(qc/4)==15)}
vqs0 qs0 0 {vdd*(floor(qc/1)-2*floor(qc/2))}
vqs1 qs1 0 {vdd*(floor(qc/2)-2*floor(qc/4))}

* CURRENT PROBE INTO NODE A
* Re(I/V) where Im(I/V) crosses zero is GA + GB + gq at the resonance.
iap 0 xdut.ap dc 0 ac 0.5
ian 0 xdut.an dc 0 ac -0.5

* REPLICAS AT NODE A'S OPERATING POINT
emid midb 0 xdut.ap 0 1
vrp rpp midb dc 0 ac 0.5
vrn rpn midb dc 0 ac -0.5
xpadr rpp rpn rpp rpn qt0 qt1 qt2 qt3 qt4 qt5 qt6 qt7 qt8 qt9 qt10 qt11 qt12 qt13 qt14 qt15 qs0 qs1 xdut.vpg xdut.vcn xdut.vcp vdd 0 svf_qpad
vgp gp midb dc 0 ac 0.5
vgn gn midb dc 0 ac -0.5
xgr gp gn hp hn gcm gcm xdut.vcm xdut.vmid xdut.vcn xdut.vcp vdd 0 svf_int
vhp hp midb 0
vhn hn midb 0
vop op midb dc 0 ac 0.5
von on midb dc 0 ac -0.5
xor midb midb op on ocm ocm xdut.vcm xdut.vmid xdut.vcn xdut.vcp vdd 0 svf_int
.control
let volt = 0
set qcode = 63
foreach q $qcode
end
let vsup = @vvdd[dc]
* apply q code
let bkbest = 0
let fpk = 0
let b = 0
let k = 4
* binary search: largest bank with f >= 300 MHz at vtap 0, then largest vtap with f >= 300 MHz
foreach i 0 1 2 3 4
  alter vt$i dc = 0
end
while k >= 0
  let const.b = bkbest + 2^k
  foreach i 0 1 2 3 4
    let const.volt = vsup*(floor(b/2^$i) - 2*floor(b/2^($i+1)))
    alter vb$i dc = $&const.volt
  end
  ac lin 100 150e6 1.5e9
  let zm = abs(v(xdut.ap)-v(xdut.an))
  let mk = zm ge vecmax(zm)
  let const.fpk = vecmax(mk*real(frequency))
  destroy
  if fpk >= 300e6
    let const.bkbest = b
  end
  let const.k = k - 1
end
foreach i 0 1 2 3 4
  let const.volt = vsup*(floor(bkbest/2^$i) - 2*floor(bkbest/2^($i+1)))
  alter vb$i dc = $&const.volt
end
let vtbest = 0
let const.k = 4
while k >= 0
  let const.b = vtbest + 2^k
  foreach i 0 1 2 3 4
    let const.volt = vsup*(floor(b/2^$i) - 2*floor(b/2^($i+1)))
    alter vt$i dc = $&const.volt
  end
  ac lin 200 200e6 500e6
  let zm = abs(v(xdut.ap)-v(xdut.an))
  let mk = zm ge vecmax(zm)
  let const.fpk = vecmax(mk*real(frequency))
  destroy
  if fpk >= 300e6
    let const.vtbest = b
  end
  let const.k = k - 1
end
foreach i 0 1 2 3 4
  let const.volt = vsup*(floor(vtbest/2^$i) - 2*floor(vtbest/2^($i+1)))
  alter vt$i dc = $&const.volt
end
ac lin 3001 150e6 600e6
let z = v(xdut.ap)-v(xdut.an)
let y = 1/z
let yi = imag(y)
let yr = real(y)*1e3
meas ac fr when yi=0 cross=1
meas ac gtot find yr at=fr
let gqv = -real(i(vrp)-i(vrn))*1e3
let gv = real(i(vhp)-i(vhn))*1e3
meas ac gq find gqv at=fr
meas ac g find gv at=fr
let gl = gtot - gq
let goutv = -real(i(vop)-i(von))*1e3
let gphv = 180/pi*cph(i(vhp)-i(vhn))
meas ac gout find goutv at=fr
meas ac gph find gphv at=fr
let q = g/gtot
let glg = gl/g*150
let frm = fr/1e6
let bank = const.bkbest
let vtap = const.vtbest
let f_mhz = frm
let gtot_ms = gtot
let gq_ms = gq
let g_ms = g
let gl_ms = gl
let gout_ms = gout
let g_phase_deg = gph
let gl_in_g150 = glg
let q63 = q
print bank vtap f_mhz g_ms g_phase_deg gout_ms gq_ms gtot_ms gl_ms gl_in_g150 q63
.endc
.end
