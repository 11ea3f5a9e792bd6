* Common mode of node A and node B over the last 0.5 us of the run that ends at t_end (const
* plot): peak to peak and the distance of the mean from vdd/2, each the larger of the two nodes.
* A run that stops short of t_end prints no figure, because meas reads zero outside the data.
let t_last = time[length(time) - 1]
if t_last < t_end*(1 - 1e-9)
  echo "Error: the transient ended at $&t_last s, short of $&t_end s"
else
  let cma = (v(xdut.ap) + v(xdut.an))/2
  let cmb = (v(xdut.bp) + v(xdut.bn))/2
  let t_from = t_end - 0.5e-6
  meas tran m_ppa pp cma from=$&t_from to=$&t_end
  meas tran m_ppb pp cmb from=$&t_from to=$&t_end
  meas tran m_avga avg cma from=$&t_from to=$&t_end
  meas tran m_avgb avg cmb from=$&t_from to=$&t_end
  meas tran m_vdd avg v(vdd) from=$&t_from to=$&t_end
  let swing_a_mv = 1e3*m_ppa
  let swing_b_mv = 1e3*m_ppb
  let offset_a_mv = 1e3*(m_avga - m_vdd/2)
  let offset_b_mv = 1e3*(m_avgb - m_vdd/2)
  let cm_swing_mv = max(swing_a_mv, swing_b_mv)
  let cm_offset_mv = max(abs(offset_a_mv), abs(offset_b_mv))
  print swing_a_mv swing_b_mv offset_a_mv offset_b_mv
  print cm_swing_mv cm_offset_mv
end
