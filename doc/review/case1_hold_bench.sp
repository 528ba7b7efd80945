* eight hold states of an LRFF variant, each reached by capture and hold

.param vdd=1.8

* one cell with its own clock and data
* It captures the opposite value and then the stored one twice, stops the
* clock low at 6 ns or high at 7 ns, and moves D at 7.5 ns, which is 0.5 ns
* after the last rising edge.
.subckt hold_state VPWR M MB F S Q clk_stop=0 d_hold=0 q_stored=0
VCLK clk 0 PWL(0 0 1n 0 1.05n {vdd} 2n {vdd} 2.05n 0 3n 0 3.05n {vdd} 4n {vdd} 4.05n 0
+ 5n 0 5.05n {vdd} 6n {vdd} 6.05n 0 7n 0 7.05n {vdd*clk_stop})
VD data 0 PWL(0 {vdd*(1-q_stored)} 1.5n {vdd*(1-q_stored)} 1.55n {vdd*q_stored}
+ 7.5n {vdd*q_stored} 7.55n {vdd*d_hold})
Cload Q 0 5f
xdut data clk Q VPWR 0 M MB F S lrff_dut
.ends hold_state

* CLK = 0 and D = 0 as a DC point
* The nodeset only suggests the stored value, and the solver may pick the other one.
.subckt low_state VPWR M MB F S Q
VCLK clk 0 0
VD data 0 0
Cload Q 0 5f
xdut data clk Q VPWR 0 M MB F S lrff_dut
.ends low_state

Vlow_q0 vpwr_low_q0 0 {vdd}
xlow_q0 vpwr_low_q0 m_low_q0 mb_low_q0 f_low_q0 s_low_q0 q_low_q0 low_state
Vlow_q1 vpwr_low_q1 0 {vdd}
xlow_q1 vpwr_low_q1 m_low_q1 mb_low_q1 f_low_q1 s_low_q1 q_low_q1 low_state
.nodeset v(s_low_q0)=1.8 v(q_low_q0)=0 v(s_low_q1)=0 v(q_low_q1)=1.8

* states named cCdDqQ
Vc0d0q0 vpwr_c0d0q0 0 {vdd}
xc0d0q0 vpwr_c0d0q0 m_c0d0q0 mb_c0d0q0 f_c0d0q0 s_c0d0q0 q_c0d0q0 hold_state clk_stop=0 d_hold=0 q_stored=0
Vc0d0q1 vpwr_c0d0q1 0 {vdd}
xc0d0q1 vpwr_c0d0q1 m_c0d0q1 mb_c0d0q1 f_c0d0q1 s_c0d0q1 q_c0d0q1 hold_state clk_stop=0 d_hold=0 q_stored=1
Vc0d1q0 vpwr_c0d1q0 0 {vdd}
xc0d1q0 vpwr_c0d1q0 m_c0d1q0 mb_c0d1q0 f_c0d1q0 s_c0d1q0 q_c0d1q0 hold_state clk_stop=0 d_hold=1 q_stored=0
Vc0d1q1 vpwr_c0d1q1 0 {vdd}
xc0d1q1 vpwr_c0d1q1 m_c0d1q1 mb_c0d1q1 f_c0d1q1 s_c0d1q1 q_c0d1q1 hold_state clk_stop=0 d_hold=1 q_stored=1
Vc1d0q0 vpwr_c1d0q0 0 {vdd}
xc1d0q0 vpwr_c1d0q0 m_c1d0q0 mb_c1d0q0 f_c1d0q0 s_c1d0q0 q_c1d0q0 hold_state clk_stop=1 d_hold=0 q_stored=0
Vc1d0q1 vpwr_c1d0q1 0 {vdd}
xc1d0q1 vpwr_c1d0q1 m_c1d0q1 mb_c1d0q1 f_c1d0q1 s_c1d0q1 q_c1d0q1 hold_state clk_stop=1 d_hold=0 q_stored=1
Vc1d1q0 vpwr_c1d1q0 0 {vdd}
xc1d1q0 vpwr_c1d1q0 m_c1d1q0 mb_c1d1q0 f_c1d1q0 s_c1d1q0 q_c1d1q0 hold_state clk_stop=1 d_hold=1 q_stored=0
Vc1d1q1 vpwr_c1d1q1 0 {vdd}
xc1d1q1 vpwr_c1d1q1 m_c1d1q1 mb_c1d1q1 f_c1d1q1 s_c1d1q1 q_c1d1q1 hold_state clk_stop=1 d_hold=1 q_stored=1

.option gmin=1e-15 abstol=1e-15
