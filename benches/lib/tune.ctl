* AC search of bank, vtap and qcode to the target held by vftarget and vqtarget.
* Leaves bankc, vtapc, qc, f0m (Hz), qm and pkdb (in-band gain, dB) in the const plot,
* with the codes applied. A vqtarget of 0 keeps qc as set before and searches frequency only.
* A search that finds no peak, or ends more than 1.5% from the target f0 or 10% from the
* target Q, prints an Error line, which voids the run.
* Control lines, included inside a deck's .control block. State lives in the const plot
* because every ac run opens a plot of its own.
setplot const
let vsup = @vvdd[dc]
let ft = @vftarget[dc]
let qt = @vqtarget[dc]
let bankc = 0
let vtapc = 16
if qt > 0
  let qc = 0
end
let stage = 1
let resteps = 0
let k = 4
let f0m = 0
let qm = 0
let pkdb = 0
let volt = 0
let thr = 0

* STAGES
* 1 bank, 2 vtap, 3 qcode, 4 vtap again at the final qcode, 5 measure the result
* (and back to 4 with the bank stepped, twice at most, where vtap ended at a limit)
while stage <= 5
  if stage = 1
    let const.bankc = bankc + 2^k
  end
  if stage = 2 or stage = 4
    if k = 4
      let const.vtapc = 0
    end
    let const.vtapc = vtapc + 2^k
  end
  if stage = 3
    let const.qc = qc + 2^k
  end

  * apply codes
  foreach i 0 1 2 3 4
    let const.volt = vsup*(floor(bankc/2^$i) - 2*floor(bankc/2^($i+1)))
    alter vb$i dc = $&volt
    let const.volt = vsup*(floor(vtapc/2^$i) - 2*floor(vtapc/2^($i+1)))
    alter vt$i dc = $&volt
  end
  foreach j 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let const.volt = vsup*($j eq floor(qc/4))
    alter vqt$j dc = $&volt
  end
  let const.volt = vsup*(qc - 2*floor(qc/2))
  alter vqs0 dc = $&volt
  let const.volt = vsup*(floor(qc/2) - 2*floor(qc/4))
  alter vqs1 dc = $&volt

  * centre and Q from the -3 dB points, finely around the result at the end
  if stage < 5 or f0m = 0
    ac dec 100 40e6 2.5e9
  else
    let fa = 0.6*f0m
    let fb = 1.6*f0m
    ac lin 500 $&fa $&fb
  end
  meas ac m_pk max vdb(outd)
  let const.thr = m_pk - 3
  let m_fl = 0
  let m_fh = 0
  meas ac m_fl when vdb(outd)=$&thr rise=1
  meas ac m_fh when vdb(outd)=$&thr fall=last
  let const.pkdb = m_pk
  if m_fl > 0 and m_fh > m_fl
    let const.f0m = sqrt(m_fl*m_fh)
    let const.qm = f0m/(m_fh - m_fl)
  else
    let const.f0m = 0
    let const.qm = 0
  end

  * keep or drop the trial bit
  if stage = 1 and f0m < ft
    let const.bankc = bankc - 2^k
  end
  if (stage = 2 or stage = 4) and f0m < ft
    let const.vtapc = vtapc - 2^k
  end
  if stage = 3 and qm > qt
    let const.qc = qc - 2^k
  end

  let const.k = k - 1
  if stage = 5
    let const.stage = 6

    * a vtap search that ends at a limit with f0 still beyond the target steps the bank
    if resteps < 2 and ((vtapc = 31 and f0m > ft and bankc < 31) or (vtapc = 0 and f0m < ft and bankc > 0))
      if vtapc = 31
        let const.bankc = bankc + 1
      else
        let const.bankc = bankc - 1
      end
      let const.resteps = resteps + 1
      let const.stage = 4
      let const.k = 4
    end
  end
  if k < 0
    let const.stage = stage + 1
    let const.k = 4
    if stage = 3
      let const.k = 5
      if qt <= 0
        let const.stage = 5
      end
    end
  end
end
setplot const

* RESULT CHECK
let f_err = 0
let q_err = 0
if f0m > 0
  let const.f_err = abs(f0m/ft - 1)
end
if qt > 0 and qm > 0
  let const.q_err = abs(qm/qt - 1)
end
if f0m <= 0 or qm <= 0
  echo "Error: tuning search found no peak (bank $&bankc, vtap $&vtapc, qcode $&qc)"
else
  if f_err > 0.015
    echo "Error: tuning search ended at $&f0m Hz for a target of $&ft Hz (bank $&bankc, vtap $&vtapc)"
  end
  if q_err > 0.1
    echo "Error: tuning search ended at Q $&qm for a target of $&qt (qcode $&qc)"
  end
end
