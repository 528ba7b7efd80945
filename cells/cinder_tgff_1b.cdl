* cinder_tgff_1b: transmission-gate master-slave D flip-flop, rising edge
.SUBCKT cinder_tgff_1b D CLK Q VPWR VGND

* local clocks, sized for the dense cell's clock wires
MN1 CKB CLK VGND VGND nfet_01v8 W=0.64 L=0.15
MP1 CKB CLK VPWR VPWR pfet_01v8 W=0.95 L=0.15
MN2 CKI CKB VGND VGND nfet_01v8 W=0.42 L=0.15
MP2 CKI CKB VPWR VPWR pfet_01v8 W=0.63 L=0.15

* input inverter
MN3 DB D VGND VGND nfet_01v8 W=0.42 L=0.15
MP3 DB D VPWR VPWR pfet_01v8 W=0.63 L=0.15

* master, transparent while CLK is low
MN4 MA CKB DB VGND nfet_01v8 W=0.42 L=0.15
MP4 MA CKI DB VPWR pfet_01v8 W=0.42 L=0.15
MN5 MB MA VGND VGND nfet_01v8 W=0.64 L=0.15
MP5 MB MA VPWR VPWR pfet_01v8 W=0.95 L=0.15
MN6 MF MB VGND VGND nfet_01v8 W=0.42 L=0.15
MP6 MF MB VPWR VPWR pfet_01v8 W=0.42 L=0.15
MN7 MA CKI MF VGND nfet_01v8 W=0.42 L=0.15
MP7 MA CKB MF VPWR pfet_01v8 W=0.42 L=0.15

* slave, transparent while CLK is high. MN8/MP8 and the master's MN5/MP5 are
* wide, so the data overrides the slave keeper quickly while CKI still lags CKB.
MN8 SA CKI MB VGND nfet_01v8 W=0.64 L=0.15
MP8 SA CKB MB VPWR pfet_01v8 W=0.64 L=0.15
MN9 SB SA VGND VGND nfet_01v8 W=0.43 L=0.15
MP9 SB SA VPWR VPWR pfet_01v8 W=1.26 L=0.15
MN10 SF SB VGND VGND nfet_01v8 W=0.42 L=0.15
MP10 SF SB VPWR VPWR pfet_01v8 W=0.42 L=0.15
MN11 SA CKB SF VGND nfet_01v8 W=0.42 L=0.15
MP11 SA CKI SF VPWR pfet_01v8 W=0.42 L=0.15

* output
MN12 Q SB VGND VGND nfet_01v8 W=0.84 L=0.15
MP12 Q SB VPWR VPWR pfet_01v8 W=1.18 L=0.15
.ENDS cinder_tgff_1b
