# cinder_fill_8: filler slice, 8 sites wide
source [file join [file dirname [file normalize [info script]]] draw.tcl]

cinder::fill_cell cinder_fill_8 8
