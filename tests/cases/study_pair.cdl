* two devices for the deck writer
.SUBCKT pair A Y VPWR VGND
MP1 Y A VPWR VPWR pfet_01v8 W=0.84 L=0.15
MN1 Y A VGND VGND nfet_01v8 W=0.42 L=0.15
.ENDS pair
