* LRFF candidate and two repairs of its M node
* Every variant brings out M, MB, F and S for probing.

* candidate, 19 devices
.subckt lrff_c19 D CLK Q VPWR VGND M MB F S
xcore D CLK Q VPWR VGND M MB F S lrff_core
.ends lrff_c19

* proposed repair, 20 devices: M held low into F while MB is high
.subckt lrff_c20 D CLK Q VPWR VGND M MB F S
xcore D CLK Q VPWR VGND M MB F S lrff_core
XNM M MB F VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends lrff_c20

* alternative, 21 devices: M held low into its own clocked footer
.subckt lrff_c21 D CLK Q VPWR VGND M MB F S
xcore D CLK Q VPWR VGND M MB F S lrff_core
XNM M MB G VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNG G CLK VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends lrff_c21

* candidate of the first derivation run
.subckt lrff_core D CLK Q VPWR VGND M MB F S
XP1 DB D X VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XN1 DB D VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP2 M DB Y VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XN2 M DB VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP6 MB M VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XN6 MB M VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP3 X M VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XP4 Y MB VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XP5 X CLK Y VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNX X CLK MB VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNY Y MB F VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNF F CLK VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN9 S M F VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPS S Y X VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNW W Y VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP7 S Q X VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XN7 S Q W VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP9 Q S VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XN12 Q S VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends lrff_core
