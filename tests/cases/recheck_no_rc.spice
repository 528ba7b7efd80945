* cinder_tgff_1b, extracted by Magic
.subckt cinder_tgff_1b D CLK Q VPWR VGND
X0 Q D VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Cw0 Q VGND 0.2f
.ends cinder_tgff_1b
