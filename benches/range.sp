dansvf centre frequency range and overlap of neighbouring bank codes
.include lib/fixture.sp
vftarget ftarget 0 300e6
vqtarget qtarget 0 5
.control
let vsup = @vvdd[dc]
let ftop = vector(32)
let fbottom = vector(32)
let b = 0
let t = 0
let volt = 0
let thr = 0
let gap = 0

* Q code 16 keeps a clear peak across the range
alter vq4 dc = $&vsup

* both varactor ends of every bank code
while b < 32
  let const.t = 0
  while t < 2
    foreach i 0 1 2 3 4
      let const.volt = vsup*(floor(b/2^$i) - 2*floor(b/2^($i+1)))
      alter vb$i dc = $&volt
      let const.volt = vsup*t
      alter vt$i dc = $&volt
    end
    ac dec 200 40e6 2.5e9
    meas ac m_pk max vdb(outd)
    let const.thr = m_pk - 3
    let m_fl = 0
    let m_fh = 0
    meas ac m_fl when vdb(outd)=$&thr rise=1
    meas ac m_fh when vdb(outd)=$&thr fall=last
    if t = 0
      let const.ftop[b] = sqrt(m_fl*m_fh)
    else
      let const.fbottom[b] = sqrt(m_fl*m_fh)
    end
    let const.t = t + 1
  end
  let const.b = b + 1
end

* overlap of code b+1's top with code b's bottom, where the pair reaches 150 to 450 MHz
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
setplot const
print ftop fbottom
print f_low_mhz f_high_mhz overlap_min_pct
.endc
.end
