* two inverters, the second nfet and the first pfet of other thresholds
.SUBCKT pair A Y VPWR VGND
MN1 B A VGND VGND nfet_01v8 W=0.42 L=0.15
MP1 B A VPWR VPWR pfet_01v8_hvt W=0.63 L=0.15
MN2 Y B VGND VGND nfet_01v8_lvt W=0.42 L=0.15
MP2 Y B VPWR VPWR pfet_01v8 W=0.84 L=0.15
.ENDS pair
