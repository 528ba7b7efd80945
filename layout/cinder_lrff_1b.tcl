# cinder_lrff_1b: one-bit logically reduced flip-flop slice
source [file join [file dirname [file normalize [info script]]] draw.tcl]
source [file join [file dirname [file normalize [info script]]] lrff_floorplan.tcl]

# MP3 and MPS in two fingers each, so that their split-gate halves keep the
# contact window that the split gates need
cinder::slice_cell cinder_lrff_1b [cinder::lrff_floorplan {MP3 2 MPS 2}]
