dansvf centre frequency range and overlap of neighbouring bank codes
.include ../cells/dansvf.spice
.include lib/mixer.sp
* as in lib/fixture.sp
.options noopiter gminsteps=10

vvdd vdd 0 {vdd}
vvss vss 0 0
iref vdd ibias 100u

* TONE SOURCE
vsrc tone 0 dc 0 ac 1
vsrccm srccm 0 0.6
esrcp srcp srccm tone 0 0.5
esrcn srcn srccm tone 0 -0.5
rsrcp srcp inp 50
rsrcn srcn inn 50

* DEVICE AND LOAD
xdut inp inn outp outn ibias b0 b1 b2 b3 b4 t0 t1 t2 t3 t4
+ qt0 qt1 qt2 qt3 qt4 qt5 qt6 qt7 qt8 qt9 qt10 qt11 qt12 qt13 qt14 qt15 qs0 qs1
+ vss vss vss vss vss vss cmp_out vdd vss dansvf
xmix outp outn vddmix vss mixer
vvddmix vddmix 0 {vdd}
eout outd 0 outp outn 1

* CODES
* Q code 24 (tap 6, no steering) keeps a clear peak across the range.
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vqt0 qt0 0 0
vqt1 qt1 0 0
vqt2 qt2 0 0
vqt3 qt3 0 0
vqt4 qt4 0 0
vqt5 qt5 0 0
vqt6 qt6 0 {vdd}
vqt7 qt7 0 0
vqt8 qt8 0 0
vqt9 qt9 0 0
vqt10 qt10 0 0
vqt11 qt11 0 0
vqt12 qt12 0 0
vqt13 qt13 0 0
vqt14 qt14 0 0
vqt15 qt15 0 0
vqs0 qs0 0 0
vqs1 qs1 0 0

.control
setplot const
let vsup = @vvdd[dc]
let ftop = vector(32)
let fbottom = vector(32)
let b = 0
let t = 0
let volt = 0
let thr = 0
let gap = 0
let failed = 0

* BOTH VARACTOR ENDS OF EVERY BANK CODE
while b < 32
  let const.t = 0
  while t < 2
    foreach i 0 1 2 3 4
      let const.volt = vsup*(floor(b/2^$i) - 2*floor(b/2^($i+1)))
      alter vb$i dc = $&const.volt
      let const.volt = vsup*t
      alter vt$i dc = $&const.volt
    end
    ac dec 150 50e6 1.5e9
    meas ac m_pk max vdb(outd)
    let const.thr = m_pk - 3
    let m_fl = 0
    let m_fh = 0
    meas ac m_fl when vdb(outd)=$&const.thr rise=1
    meas ac m_fh when vdb(outd)=$&const.thr fall=last
    if m_fl > 0 and m_fh > m_fl
      if t = 0
        let const.ftop[b] = sqrt(m_fl*m_fh)
      else
        let const.fbottom[b] = sqrt(m_fl*m_fh)
      end
    else
      let const.failed = 1
    end
    destroy
    let const.t = t + 1
  end
  let const.b = b + 1
end

* OVERLAP OF CODE b+1's TOP WITH CODE b's BOTTOM, WHERE THE PAIR REACHES 150 TO 450 MHZ
setplot const
let f_low_mhz = fbottom[31]/1e6
let f_high_mhz = ftop[0]/1e6
let overlap_min_pct = 100
let b = 0
while b < 31
  if fbottom[b] < 450e6 and ftop[b+1] > 150e6
    let const.gap = 100*(ftop[b+1] - fbottom[b])/fbottom[b]
    if gap < overlap_min_pct
      let const.overlap_min_pct = gap
    end
  end
  let const.b = b + 1
end
print ftop fbottom
if failed = 1
  echo "Error: a bank or varactor setting gave no -3 dB points between 50 MHz and 1.5 GHz"
else
  print f_low_mhz f_high_mhz overlap_min_pct
end
.endc
.end
