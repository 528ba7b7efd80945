* cinder_endtap: end-cap tap slice, wells tied to the rails
.SUBCKT cinder_endtap VPWR VGND
.ENDS cinder_endtap
