# cinder_fill_1: filler slice, 1 site wide
source [file join [file dirname [file normalize [info script]]] draw.tcl]

cinder::fill_cell cinder_fill_1 1
