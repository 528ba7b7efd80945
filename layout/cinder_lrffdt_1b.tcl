# cinder_lrffdt_1b: one-bit dual-threshold LRFF slice, the LRFF's floorplan
# with the fast nfets in LVTN and the slow pfets in HVTP
source [file join [file dirname [file normalize [info script]]] draw.tcl]
source [file join [file dirname [file normalize [info script]]] lrff_floorplan.tcl]

set spec [cinder::lrff_floorplan]
dict set spec implants {
    nfetlvt {MNY MNF MN9 MN12}
    pfethvt {MP1 MP2 MP6 MP4 MP5 MP7 MPK}
}
cinder::slice_cell cinder_lrffdt_1b $spec
