# cinder_fill_4: filler slice, 4 sites wide
source [file join [file dirname [file normalize [info script]]] draw.tcl]

cinder::fill_cell cinder_fill_4 4
