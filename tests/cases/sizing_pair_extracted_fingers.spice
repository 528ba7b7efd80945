* pair in the form of Magic's extraction, with MP2 drawn in two fingers of 0.42 um, written for the tests
.subckt pair A Y VPWR VGND
X0 b__a_10_20t0 A__label0xt0 VGND__label3xt1 VGND__label3xt0 sky130_fd_pr__nfet_01v8 ad=0.1281 pd=1.03 as=0.1806 ps=1.7 w=0.42 l=0.15
X1 b__a_10_20t1 A__label0xt1 VPWR__label2xt1 VPWR__label2xt0 sky130_fd_pr__pfet_01v8 ad=0.19215 pd=1.24 as=0.2709 ps=2.12 w=0.63 l=0.15
X2 Y__label1xt0 b VGND__label3xt2 VGND__label3xt0 sky130_fd_pr__nfet_01v8 ad=0.1281 pd=1.03 as=0.1281 ps=1.03 w=0.42 l=0.15
X3 VPWR__label2xt3 b__a_10_20t2 Y__label1xt1 VPWR__label2xt0 sky130_fd_pr__pfet_01v8 ad=0.1 pd=0.9 as=0.15 ps=1.5 w=0.42 l=0.15
X5 Y__label1xt3 b__a_10_20t3 VPWR__label2xt4 VPWR__label2xt0 sky130_fd_pr__pfet_01v8 ad=0.12 pd=1.0 as=0.1 ps=0.9 w=0.42 l=0.15
Rw0 b__a_10_20t0 b 12.5
Cw0 b VGND 0.2f
.ends pair
