* cinder_lrffdt_1b: dual-threshold LRFF, the same netlist as cinder_lrff_1b with slow devices off the clock-to-Q path
.SUBCKT cinder_lrffdt_1b D CLK Q VPWR VGND

* input stage
MP1 DB D X VPWR pfet_01v8_hvt W=0.84 L=0.15
MN1 DB D VGND VGND nfet_01v8 W=0.42 L=0.15

* master
MP2 M DB Y VPWR pfet_01v8_hvt W=1.26 L=0.15
MN2 M DB VGND VGND nfet_01v8 W=0.42 L=0.15
MP6 MB M VPWR VPWR pfet_01v8_hvt W=0.49 L=0.15
MN6 MB M VGND VGND nfet_01v8 W=0.42 L=0.15

* M held low while CLK is high, through a footer of its own
MNM M MB G VGND nfet_01v8 W=0.42 L=0.15
MNG G CLK VGND VGND nfet_01v8 W=0.42 L=0.15

* shared pull-ups
MP3 X M VPWR VPWR pfet_01v8 W=1.26 L=0.15
MP4 Y MB VPWR VPWR pfet_01v8_hvt W=0.84 L=0.15
MP5 X CLK Y VPWR pfet_01v8_hvt W=0.70 L=0.15

* hold and write: MNY and MN9 each have a clocked footer of their own, so that
* no path joins Y to S while CLK is low
MNX X CLK MB VGND nfet_01v8 W=0.42 L=0.15
MNY Y MB F VGND nfet_01v8_lvt W=0.70 L=0.15
MNF F CLK VGND VGND nfet_01v8_lvt W=0.42 L=0.15
MN9 S M F9 VGND nfet_01v8_lvt W=0.42 L=0.15
MNF9 F9 CLK VGND VGND nfet_01v8_lvt W=0.42 L=0.15
MPS S Y X VPWR pfet_01v8 W=1.05 L=0.15
MNW W Y VGND VGND nfet_01v8 W=0.42 L=0.15

* slave keeper, fed from its own inverter so that the load on Q stays out of the loop
MP7 S QK X VPWR pfet_01v8_hvt W=0.84 L=0.15
MN7 S QK W VGND nfet_01v8 W=0.42 L=0.15
MPK QK S VPWR VPWR pfet_01v8_hvt W=0.42 L=0.15
MNK QK S VGND VGND nfet_01v8 W=0.42 L=0.15

* output
MP9 Q S VPWR VPWR pfet_01v8 W=0.42 L=0.15
MN12 Q S VGND VGND nfet_01v8_lvt W=0.84 L=0.15
.ENDS cinder_lrffdt_1b
