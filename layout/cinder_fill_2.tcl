# cinder_fill_2: filler slice, 2 sites wide
source [file join [file dirname [file normalize [info script]]] draw.tcl]

cinder::fill_cell cinder_fill_2 2
