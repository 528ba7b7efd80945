* clock_low_node, extracted by Magic
.subckt clock_low_node A Y VPWR VGND
X0 m__a_10_10t0 A VPWR__label1xt0 VPWR sky130_fd_pr__pfet_01v8 ad=0.2 pd=2.0 as=0.1 ps=1.0 w=1 l=0.15
X1 m__a_10_10t1 A VGND VGND sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.5 as=0.1 ps=1.5 w=0.5 l=0.15
X2 Y m VGND VGND sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.5 as=0.1 ps=1.5 w=0.5 l=0.15
X3 mb__a_20_10t0 A VGND VGND sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.5 as=0.1 ps=1.5 w=0.5 l=0.15
Rw0 m__a_10_10t0 m__a_10_10t1 100
Rw1 m m__a_10_10t0 20
Cw0 m__a_10_10t0 VGND 1e-15
Cw1 A m__a_10_10t1 2e-16
Cw2 m__a_10_10t0 m__a_10_10t1 5e-16
Cw3 Y VGND 3e-15
Cw4 mb__a_20_10t0 VGND 4e-15
.ends clock_low_node
