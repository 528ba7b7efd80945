# cinder_lrff_1b: one-bit logically reduced flip-flop slice
source [file join [file dirname [file normalize [info script]]] draw.tcl]
source [file join [file dirname [file normalize [info script]]] lrff_floorplan.tcl]

cinder::slice_cell cinder_lrff_1b [cinder::lrff_floorplan]
