# Place and route of the demonstration block, run by openroad from the project root
source rules/rules.tcl
set rules [cinder::rules::load]
set site [dict get $rules site_name]
set out build/block
file mkdir $out

proc fail {message} {
    puts "BLOCK FAILED: $message"
    exit 1
}

# Technology, site and cells
set techlef $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
if {![file readable $techlef]} {
    fail "no technology LEF at $techlef"
}
read_lef $techlef
read_lef build/lef/$site.lef
set fills [lmap sites [dict get $rules fill_sites] {string cat cinder_fill_ $sites}]
foreach cell [list cinder_endtap cinder_tgff_1b cinder_lrff_1b cinder_lrffdt_1b {*}$fills] {
    if {![file readable build/lef/$cell.lef]} {
        fail "no LEF for $cell; run make views first"
    }
    read_lef build/lef/$cell.lef
}
read_verilog block/cinder_demo.v
link_design cinder_demo
read_sdc block/cinder_demo.sdc

# Floorplan: ten rows of 112 sites, about 45 % filled by the flip-flops.
# The margin is one bit, so that the rows start on the bit pitch.
set pitch [dict get $rules pitch]
set rows 10
set core_width [expr {112 * [dict get $rules site_width]}]
set margin $pitch
set core [list $margin $margin [expr {$margin + $core_width}] [expr {$margin + $rows * $pitch}]]
set die [list 0 0 [expr {$core_width + 2 * $margin}] [expr {($rows + 2) * $pitch}]]
initialize_floorplan -site $site -die_area $die -core_area $core

# The kit's routing tracks
make_tracks li1 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.17 -y_pitch 0.34
make_tracks met1 -x_offset 0.17 -x_pitch 0.34 -y_offset 0.17 -y_pitch 0.34
make_tracks met2 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.23 -y_pitch 0.46
make_tracks met3 -x_offset 0.34 -x_pitch 0.68 -y_offset 0.34 -y_pitch 0.68
make_tracks met4 -x_offset 0.46 -x_pitch 0.92 -y_offset 0.46 -y_pitch 0.92
make_tracks met5 -x_offset 1.70 -x_pitch 3.40 -y_offset 1.70 -y_pitch 3.40

# End-caps at both ends of every row
place_endcaps -left_edge cinder_endtap -right_edge cinder_endtap

# Placement, with the block pins set between a first and a second pass
global_placement -skip_io -density 0.6
place_pins -hor_layers met3 -ver_layers met2 -corner_avoidance 4.0 -min_distance 2
global_placement -density 0.6
detailed_placement
check_placement -verbose

# Power: the met1 rails of every row, joined by one met4 strap for each
# supply over the end-cap columns, VPWR on the left and VGND on the right.
# The end-caps have no met2, so the via stacks there meet no cell's pins.
add_global_connection -net VPWR -pin_pattern {^VPWR$} -power
add_global_connection -net VGND -pin_pattern {^VGND$} -ground
global_connect
set_voltage_domain -power VPWR -ground VGND
define_pdn_grid -name core -pins met4
set endcap [[ord::get_db] findMaster cinder_endtap]
set column [expr {[ord::dbu_to_microns [$endcap getWidth]] / 2.0}]
set strap 0.48
set span [expr {[ord::dbu_to_microns [[ord::get_db_core] dx]]}]
add_pdn_stripe -grid core -layer met1 -width [dict get $rules rail_width] -followpins
add_pdn_stripe -grid core -layer met4 -width $strap -nets VPWR -number_of_straps 1 -pitch $span \
    -offset $column -extend_to_boundary
add_pdn_stripe -grid core -layer met4 -width $strap -nets VGND -number_of_straps 1 -pitch $span \
    -offset [expr {$span - $column}] -extend_to_boundary
add_pdn_connect -grid core -layers {met1 met4}
pdngen

# Filler in every gap
filler_placement $fills
check_placement -verbose

# Routing
set_routing_layers -signal met1-met4
global_route
detailed_route -or_seed 1 -output_drc $out/route_drc.rpt
write_db $out/cinder_demo.odb
write_def $out/cinder_demo.def
write_verilog $out/cinder_demo.v
puts "BLOCK DONE"
