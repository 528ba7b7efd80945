* Two-inverter clock buffer for the counting tests
.SUBCKT count_clkbuf CLK SPINE VPWR VGND
MN1 CKB CLK VGND VGND nfet_01v8 W=0.42 L=0.15
MP1 CKB CLK VPWR VPWR pfet_01v8 W=0.84 L=0.15
MN2 SPINE CKB VGND VGND nfet_01v8 W=0.84 L=0.15
MP2 SPINE CKB VPWR VPWR pfet_01v8
+ W=1.26 L=0.15
.ENDS count_clkbuf
