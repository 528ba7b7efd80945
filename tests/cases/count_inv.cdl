* Inverter at the least sizes for the device checks
.SUBCKT count_inv A Y VPWR VGND
MN1 Y A VGND VGND nfet_01v8 W=0.42 L=0.15
MP1 Y A VPWR VPWR pfet_01v8 W=0.84 L=0.15
.ENDS count_inv
