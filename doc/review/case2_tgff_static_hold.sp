* TGFF static hold with one loop opened, D with and against the stored 1

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include case2_tgff_cells.sp

.param vdd=1.8
VPWR vpwr 0 {vdd}

* load 1 (capture 0, then 1 twice), then stop the clock
* D moves at 7.5 ns, after the hold time of the last edge.
Vclk_low clk_low 0 PWL(0 0 1n 0 1.05n {vdd} 2n {vdd} 2.05n 0 3n 0 3.05n {vdd} 4n {vdd} 4.05n 0
+ 5n 0 5.05n {vdd} 6n {vdd} 6.05n 0)
Vclk_high clk_high 0 PWL(0 0 1n 0 1.05n {vdd} 2n {vdd} 2.05n 0 3n 0 3.05n {vdd} 4n {vdd} 4.05n 0
+ 5n 0 5.05n {vdd} 6n {vdd} 6.05n 0 7n 0 7.05n {vdd})
Vd_one d_one 0 PWL(0 0 1.5n 0 1.55n {vdd})
Vd_zero d_zero 0 PWL(0 0 1.5n 0 1.55n {vdd} 7.5n {vdd} 7.55n 0)

* clock stopped low
xlow_open_d1 d_one clk_low q_low_open_d1 vpwr 0 tgff_open_slave
xlow_open_d0 d_zero clk_low q_low_open_d0 vpwr 0 tgff_open_slave
xlow_intact_d1 d_one clk_low q_low_intact_d1 vpwr 0 tgff_intact
xlow_intact_d0 d_zero clk_low q_low_intact_d0 vpwr 0 tgff_intact

* clock stopped high
xhigh_open_d1 d_one clk_high q_high_open_d1 vpwr 0 tgff_open_master
xhigh_open_d0 d_zero clk_high q_high_open_d0 vpwr 0 tgff_open_master
xhigh_intact_d1 d_one clk_high q_high_intact_d1 vpwr 0 tgff_intact
xhigh_intact_d0 d_zero clk_high q_high_intact_d0 vpwr 0 tgff_intact

Cq1 q_low_open_d1 0 5f
Cq2 q_low_open_d0 0 5f
Cq3 q_low_intact_d1 0 5f
Cq4 q_low_intact_d0 0 5f
Cq5 q_high_open_d1 0 5f
Cq6 q_high_open_d0 0 5f
Cq7 q_high_intact_d1 0 5f
Cq8 q_high_intact_d0 0 5f

.option gmin=1e-15 abstol=1e-15

.control
set num_threads=1

* Leakage through an open loop at 25 C is too small to move Q in 1 ms,
* so the same runs are repeated at 125 C (tt_125C_1v80).
foreach celsius 25 125
option temp=$celsius
tran 1n 1.01m 0 2u

* Q's distance from VDD over 1 ms after the stop, in % of VDD
foreach run low_open_d1 low_open_d0 low_intact_d1 low_intact_d0 high_open_d1 high_open_d0 high_intact_d1 high_intact_d0
  meas tran qmin_$run min v(q_$run) from=8n to=1.008m
  meas tran qmax_$run max v(q_$run) from=8n to=1.008m
  meas tran qend_$run find v(q_$run) at=1.008m
end
* slave node at the end, and when an opened copy loses Q
meas tran sa_open_d1 find v(xlow_open_d1.sa) at=1.008m
meas tran sa_open_d0 find v(xlow_open_d0.sa) at=1.008m
meas tran lost_low_open_d0 when v(q_low_open_d0)=0.9 td=7.5n fall=1
meas tran lost_high_open_d0 when v(q_high_open_d0)=0.9 td=7.5n fall=1

echo "temp $celsius C"
echo "run  error/%  Q_min  Q_max  Q_end"
foreach run low_open_d1 low_open_d0 low_intact_d1 low_intact_d0 high_open_d1 high_open_d0 high_intact_d1 high_intact_d0
  let qmin = qmin_$run
  let qmax = qmax_$run
  let qend = qend_$run
  let err = 100 * max(vecmax(1.8 - qmin), vecmax(qmax - 1.8)) / 1.8
  echo "hold $celsius $run  $&err  $&qmin  $&qmax  $&qend"
end
end
.endc
.end
