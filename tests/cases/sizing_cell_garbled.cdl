* second device has no width
.SUBCKT pair A Y VPWR VGND
MN1 B A VGND VGND nfet_01v8 W=0.42 L=0.15
MP1 B A VPWR VPWR pfet_01v8 L=0.15
.ENDS pair
