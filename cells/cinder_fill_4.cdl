* cinder_fill_4: filler slice, 4 sites wide, rails and n-well only
.SUBCKT cinder_fill_4 VPWR VGND
.ENDS cinder_fill_4
