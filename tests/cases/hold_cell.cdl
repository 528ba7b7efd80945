* small cell for the hold bench tests
.SUBCKT hold_pair D CLK Q VPWR VGND
MP1 DB D VPWR VPWR pfet_01v8 W=0.84 L=0.15
MN1 DB D VGND VGND nfet_01v8 W=0.42 L=0.15
MP2 Q DB VPWR VPWR pfet_01v8 W=0.84 L=0.15
MN2 Q DB W VGND nfet_01v8 W=0.42 L=0.15
MN3 W CLK VGND VGND nfet_01v8 W=0.42 L=0.15
.ENDS hold_pair
