* Latch bit for the counting tests
.SUBCKT count_bit D CLK Q VPWR VGND
MN1 CKN CLK VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MP1 CKN CLK VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
MN2 LAT CLK D VGND nfet_01v8_lvt W=0.42 L=0.15
MP2 LAT CKN D VPWR pfet_01v8 W=0.42 L=0.15
MN3 Q LAT VGND VGND nfet_01v8 W=0.42 L=0.15
MP3 Q LAT VPWR VPWR pfet_01v8_hvt W=0.63 L=0.15
.ENDS count_bit
