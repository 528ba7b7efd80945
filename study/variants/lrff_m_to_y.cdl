* M held to Y by one clocked nfet instead of a footered pair, 23 devices, keeper inverter on S, with MN9's own footer as in the cell
.SUBCKT lrff_m_to_y D CLK Q VPWR VGND
MP1 DB D X VPWR pfet_01v8 W=0.84 L=0.15
MN1 DB D VGND VGND nfet_01v8 W=0.42 L=0.15
MP2 M DB Y VPWR pfet_01v8 W=0.84 L=0.15
MN2 M DB VGND VGND nfet_01v8 W=0.42 L=0.15
MP6 MB M VPWR VPWR pfet_01v8 W=0.84 L=0.15
MN6 MB M VGND VGND nfet_01v8 W=0.42 L=0.15
MNM M CLK Y VGND nfet_01v8 W=0.42 L=0.15
MP3 X M VPWR VPWR pfet_01v8 W=0.84 L=0.15
MP4 Y MB VPWR VPWR pfet_01v8 W=0.84 L=0.15
MP5 X CLK Y VPWR pfet_01v8 W=0.84 L=0.15
MNX X CLK MB VGND nfet_01v8 W=0.42 L=0.15
MNY Y MB F VGND nfet_01v8 W=0.42 L=0.15
MNF F CLK VGND VGND nfet_01v8 W=0.42 L=0.15
MN9 S M F9 VGND nfet_01v8 W=0.42 L=0.15
MNF9 F9 CLK VGND VGND nfet_01v8 W=0.42 L=0.15
MPS S Y X VPWR pfet_01v8 W=0.84 L=0.15
MNW W Y VGND VGND nfet_01v8 W=0.42 L=0.15
MP7 S QK X VPWR pfet_01v8 W=0.84 L=0.15
MN7 S QK W VGND nfet_01v8 W=0.42 L=0.15
MPK QK S VPWR VPWR pfet_01v8 W=0.42 L=0.15
MNK QK S VGND VGND nfet_01v8 W=0.42 L=0.15
MP9 Q S VPWR VPWR pfet_01v8 W=0.84 L=0.15
MN12 Q S VGND VGND nfet_01v8 W=0.42 L=0.15
.ENDS lrff_m_to_y
