* MN1 with its body on Q rather than VGND
.SUBCKT cinder_lrffdt_1b D CLK Q VPWR VGND
MP1 Q D VPWR VPWR pfet_01v8_hvt W=0.84 L=0.15
MN1 Q D F Q nfet_01v8 W=0.42 L=0.15
MNF F CLK VGND VGND nfet_01v8_lvt W=0.42 L=0.15
.ENDS cinder_lrffdt_1b
