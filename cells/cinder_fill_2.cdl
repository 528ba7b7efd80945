* cinder_fill_2: filler slice, 2 sites wide, rails and n-well only
.SUBCKT cinder_fill_2 VPWR VGND
.ENDS cinder_fill_2
