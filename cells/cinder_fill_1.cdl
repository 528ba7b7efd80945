* cinder_fill_1: filler slice, 1 site wide, rails and n-well only
.SUBCKT cinder_fill_1 VPWR VGND
.ENDS cinder_fill_1
