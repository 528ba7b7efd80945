# cinder_lrffdt_1b: one-bit dual-threshold LRFF slice, the LRFF's floorplan
# with the fast nfets in LVTN and the slow pfets in HVTP
source [file join [file dirname [file normalize [info script]]] draw.tcl]
source [file join [file dirname [file normalize [info script]]] lrff_floorplan.tcl]

# MP2, MP3 and MPS in fingers. MPS's finger beside the S column is the wider
# one, so that its strap reaches the S wire
set spec [cinder::lrff_floorplan {MP2 2 MP3 2 MPS {0.42 0.63}}]
dict set spec implants {
    nfetlvt {MNY MNF MN9 MNF9 MN12}
    pfethvt {MP1 MP2 MP6 MP4 MP5 MP7 MPK}
}
cinder::slice_cell cinder_lrffdt_1b $spec
