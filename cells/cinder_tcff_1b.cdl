* cinder_tcff_1b: topologically compressed flip-flop (Kawai), rising edge
.SUBCKT cinder_tcff_1b D CLK Q VPWR VGND

* input stage
MP1 DB D X VPWR pfet_01v8 W=0.84 L=0.15
MN1 DB D VGND VGND nfet_01v8 W=0.42 L=0.15

* master
MP2 M DB Y VPWR pfet_01v8 W=0.84 L=0.15
MN2 M DB VGND VGND nfet_01v8 W=0.42 L=0.15
MN3 M MB FM VGND nfet_01v8 W=0.42 L=0.15
MN4 DB M FM VGND nfet_01v8 W=0.42 L=0.15
MN5 FM CLK VGND VGND nfet_01v8 W=0.42 L=0.15

* shared pull-ups
MP3 X M VPWR VPWR pfet_01v8 W=0.84 L=0.15
MP4 Y MB VPWR VPWR pfet_01v8 W=0.84 L=0.15
MP5 X CLK Y VPWR pfet_01v8 W=0.84 L=0.15

* master inverter
MP6 MB M VPWR VPWR pfet_01v8 W=0.84 L=0.15
MN6 MB M VGND VGND nfet_01v8 W=0.42 L=0.15

* slave
MP7 S SB X VPWR pfet_01v8 W=0.84 L=0.15
MN7 S SB VGND VGND nfet_01v8 W=0.42 L=0.15
MP8 SB S Y VPWR pfet_01v8 W=0.84 L=0.15
MN8 SB S VGND VGND nfet_01v8 W=0.42 L=0.15
MN9 S M FS VGND nfet_01v8 W=0.42 L=0.15
MN10 SB MB FS VGND nfet_01v8 W=0.42 L=0.15
MN11 FS CLK VGND VGND nfet_01v8 W=0.42 L=0.15

* output
MP9 Q S VPWR VPWR pfet_01v8 W=0.84 L=0.15
MN12 Q S VGND VGND nfet_01v8 W=0.42 L=0.15
.ENDS cinder_tcff_1b
