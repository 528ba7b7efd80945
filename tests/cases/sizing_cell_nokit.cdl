* device from a kit we do not have
.SUBCKT pair A Y VPWR VGND
MN1 Y A VGND VGND nokit_nfet W=0.42 L=0.15
.ENDS pair
