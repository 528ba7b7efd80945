* cinder_fill_8: filler slice, 8 sites wide, rails and n-well only
.SUBCKT cinder_fill_8 VPWR VGND
.ENDS cinder_fill_8
