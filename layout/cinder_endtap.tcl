# cinder_endtap: end-cap tap slice
source [file join [file dirname [file normalize [info script]]] draw.tcl]

set rules [cinder::rules::load]
set grid [dict get $rules grid]
set pitch [dict get $rules pitch]

# Narrowest whole number of sites that keeps the taps side_margin from both sides
set need [expr {2 * [dict get $rules side_margin] + [dict get $rules tap_width]}]
set width [expr {ceil($need / $grid - 1e-6) * $grid}]
set left [expr {($width - [dict get $rules tap_width]) / 2.0}]

cinder::start cinder_endtap
cinder::rails $rules $width [list [expr {$width / 2.0}]]
cinder::taps $rules $left

set half [expr {[dict get $rules rail_width] / 2.0}]
cinder::pin VPWR metal1 0 [expr {$pitch - $half}] $width [expr {$pitch + $half}] 1 inout power
cinder::pin VGND metal1 0 -$half $width $half 2 inout ground
cinder::row_cell $rules $width "CORE WELLTAP"
