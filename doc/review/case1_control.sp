* shared control: DC point at CLK = 0, D = 0, then the eight hold states

.control
set num_threads=1

op
foreach s low_q0 low_q1
  let isup = -1e9 * i(v$s)
  let vm = v(m_$s)
  let vmb = v(mb_$s)
  let vf = v(f_$s)
  let vs = v(s_$s)
  let vq = v(q_$s)
  echo "op $s  I(VPWR) $&isup nA  M $&vm  MB $&vmb  F $&vf  S $&vs  Q $&vq"
end

tran 0.1n 1u

* a stored 1 lost while CLK is low (no crossing when it holds)
meas tran lost_c0d0q1 when v(q_c0d0q1)=0.9 td=7.5n fall=1

foreach s c0d0q0 c0d0q1 c0d1q0 c0d1q1 c1d0q0 c1d0q1 c1d1q0 c1d1q1
  meas tran isup_$s avg i(v$s) from=0.9u to=1u
  meas tran end_m_$s find v(m_$s) at=1u
  meas tran end_mb_$s find v(mb_$s) at=1u
  meas tran end_f_$s find v(f_$s) at=1u
  meas tran end_s_$s find v(s_$s) at=1u
  meas tran end_q_$s find v(q_$s) at=1u
end

echo "state   I(VPWR)/nA  M  MB  F  S  Q"
foreach s c0d0q0 c0d0q1 c0d1q0 c0d1q1 c1d0q0 c1d0q1 c1d1q0 c1d1q1
  let isup = -1e9 * isup_$s
  let vm = end_m_$s
  let vmb = end_mb_$s
  let vf = end_f_$s
  let vs = end_s_$s
  let vq = end_q_$s
  echo "hold $s  $&isup  $&vm  $&vmb  $&vf  $&vs  $&vq"
end
.endc
