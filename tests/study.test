# LRFF study: shared library, setup search, device types and the report

set study_test_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $study_test_root study setup.tcl]
source [file join $study_test_root study threshold.tcl]
source [file join $study_test_root study report.tcl]
set study_cases [file join $study_test_root tests cases]

# Corners and the reference point

tcltest::test study-corners-1 {corners with their process, supply and temperature} -body {
    cinder::study::corners [file join $study_cases study_corners.toml]
} -result {tt_025C_1v80 {tt_025C_1v80 tt 1.8 25} ss_100C_1v60 {ss_100C_1v60 ss 1.6 100}}

tcltest::test study-corners-2 {a supply that is not a number is an error} -body {
    cinder::study::corners [file join $study_cases study_corners_garbled.toml]
} -returnCodes error -match glob -result {*has vdd 'high', not a number}

tcltest::test study-corners-3 {a corner without a supply is an error} -body {
    cinder::study::corners [file join $study_cases study_corners_short.toml]
} -returnCodes error -match glob -result {*has no vdd}

tcltest::test study-corners-4 {a file without corners is an error} -body {
    cinder::study::corners [file join $study_cases study_no_corner.toml]
} -returnCodes error -match glob -result {study: no corner in *}

tcltest::test study-corners-5 {a missing file is an error} -body {
    cinder::study::corners [file join $study_cases study_absent.toml]
} -returnCodes error -match glob -result {study: cannot read *}

tcltest::test study-corners-6 {an unknown corner name is an error} -body {
    cinder::study::corner nokit_corner [file join $study_cases study_corners.toml]
} -returnCodes error -result {study: no corner named nokit_corner}

tcltest::test study-reference-1 {slew and load of a row, in seconds and farads} -body {
    lmap value [cinder::study::reference cinder_lrff_1b_imbalance [file join $study_cases study_corners.toml]] {format %.3g $value}
} -result {5e-11 5e-15}

tcltest::test study-reference-2 {a reference point without a load is an error} -body {
    cinder::study::reference cinder_lrff_1b_imbalance [file join $study_cases study_no_corner.toml]
} -returnCodes error -match glob -result {study: cannot read the reference point*}

tcltest::test study-reference-3 {a row that is not there is an error} -body {
    cinder::study::reference cinder_nokit_imbalance [file join $study_cases study_corners.toml]
} -returnCodes error -match glob -result {study: no reference point for row cinder_nokit_imbalance*}

tcltest::test study-reference-4 {the locked row gives the reference point of the imbalance rows} -body {
    lmap value [cinder::study::reference cinder_lrff_1b_imbalance] {format %.3g $value}
} -result {5e-11 5e-15}

# Subcircuits

tcltest::test study-subckt-1 {devices map to the kit's subcircuits} -body {
    cinder::study::subckt [file join $study_cases study_pair.cdl] pair dut
} -result {.subckt dut A Y VPWR VGND
XMP1 Y A VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XMN1 Y A VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
.ends dut}

tcltest::test study-subckt-2 {a width and a model replaced by device} -body {
    lrange [split [cinder::study::subckt [file join $study_cases study_pair.cdl] pair dut {MN1 0.5} {MP1 pfet_01v8_hvt}] \n] 1 2
} -result {{XMP1 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15} {XMN1 Y A VGND VGND sky130_fd_pr__nfet_01v8 W=0.5 L=0.15}}

tcltest::test study-subckt-3 {an nfet can't become a pfet} -body {
    cinder::study::subckt [file join $study_cases study_pair.cdl] pair dut {} {MN1 pfet_01v8_hvt}
} -returnCodes error -result {study: MN1 is a nfet_01v8 and cannot become a pfet_01v8_hvt}

tcltest::test study-subckt-4 {a width for a device that is not there is an error} -body {
    cinder::study::subckt [file join $study_cases study_pair.cdl] pair dut {MN7 0.5}
} -returnCodes error -result {study: no device MN7 in pair to give a width}

tcltest::test study-subckt-5 {a width that is not a number is an error} -body {
    cinder::study::subckt [file join $study_cases study_pair.cdl] pair dut {MN1 wide}
} -returnCodes error -result {study: MN1 has width 'wide'}

tcltest::test study-subckt-6 {a cell that is not in the file is an error} -body {
    cinder::study::subckt [file join $study_cases study_pair.cdl] nokit_pair dut
} -returnCodes error -match glob -result {study: * has no .SUBCKT nokit_pair}

tcltest::test study-equal-1 {equal widths by kind} -body {
    cinder::study::equal_widths [file join $study_cases study_pair.cdl] pair 0.42 0.84
} -result {MP1 0.84 MN1 0.42}

# Setup search

proc setup_delays {pairs} {
    set result [dict create]
    foreach {offset delay} $pairs {
        dict set result $offset [expr {$delay eq "" ? "" : $delay * 1e-12}]
    }
    return $result
}

tcltest::test study-setup-1 {exactly ten percent of push-out still counts as settled} -body {
    cinder::study::setup::setup_time [setup_delays {600 100 580 100 560 110 540 120}]
} -result {560 1e-10}

tcltest::test study-setup-2 {just past ten percent ends the search} -body {
    lindex [cinder::study::setup::setup_time [setup_delays {600 100 580 100 560 110.1 540 105}]] 0
} -result 580

tcltest::test study-setup-3 {a missed capture ends the search even if later offsets capture} -body {
    lindex [cinder::study::setup::setup_time [setup_delays {600 100 580 100 560 {} 540 100}]] 0
} -result 580

tcltest::test study-setup-4 {the order of the input does not matter} -body {
    lindex [cinder::study::setup::setup_time [setup_delays {540 120 560 110 580 100 600 100}]] 0
} -result 560

tcltest::test study-setup-5 {a reference that still moves is an error} -body {
    cinder::study::setup::setup_time [setup_delays {600 100 580 101.1 560 102}]
} -returnCodes error -match glob -result {study: clock-to-Q still moves at the longest offsets*}

tcltest::test study-setup-6 {no capture at the longest offset is an error} -body {
    cinder::study::setup::setup_time [setup_delays {600 {} 580 100}]
} -returnCodes error -match glob -result {study: no capture at the longest offsets*}

tcltest::test study-setup-7 {one offset is not a search} -body {
    cinder::study::setup::setup_time [setup_delays {600 100}]
} -returnCodes error -result {study: setup search needs at least two offsets}

tcltest::test study-setup-8 {the fine offsets cover one coarse step below the coarse setup} -body {
    cinder::study::setup::fine_offsets 140
} -result {140 138 136 134 132 130 128 126 124 122 120}

tcltest::test study-setup-9 {the fine offsets stop at zero} -body {
    cinder::study::setup::fine_offsets 0
} -result 0

tcltest::test study-setup-verdict-1 {shorter for both values passes} -body {
    cinder::study::setup::verdict {1 {fine 200 1e-10} 0 {fine 120 1e-10}} {1 {fine 330 1e-10} 0 {fine 170 1e-10}}
} -result pass

tcltest::test study-setup-verdict-2 {equal setup for one value misses} -body {
    cinder::study::setup::verdict {1 {fine 200 1e-10} 0 {fine 170 1e-10}} {1 {fine 330 1e-10} 0 {fine 170 1e-10}}
} -result miss

tcltest::test study-setup-verdict-3 {longer for either value misses, whichever it is} -body {
    list [cinder::study::setup::verdict {1 {fine 340 1e-10} 0 {fine 120 1e-10}} {1 {fine 330 1e-10} 0 {fine 170 1e-10}}] \
        [cinder::study::setup::verdict {1 {fine 200 1e-10} 0 {fine 180 1e-10}} {1 {fine 330 1e-10} 0 {fine 170 1e-10}}]
} -result {miss miss}

tcltest::test study-setup-cases-1 {a case the bench does not have is an error} -body {
    cinder::study::setup::main {-cases {lrff_equal tcff_equal lrff_wide}}
} -returnCodes error -result {study: no setup case lrff_wide}

tcltest::test study-setup-cases-2 {cases without the TCFF can't give the row} -body {
    cinder::study::setup::main {-cases {lrff_equal lrff_sized}}
} -returnCodes error -result {study: the setup row needs case tcff_equal}

# Clock-to-Q of the setup copies from measures

proc setup_measures {pairs} {
    set result [dict create clock_edge 3.0e-9]
    foreach {name value} $pairs {
        dict set result $name $value
    }
    return $result
}

tcltest::test study-setup-delays-1 {a capture, a late crossing and a failed crossing} -body {
    set measures [setup_measures {before_d1_600 0.01 cross_d1_600 3.1e-9 before_d1_20 0.01 cross_d1_20 4.1e-9 before_d1_0 0.01 cross_d1_0 failed}]
    set result [cinder::study::setup::delays $measures 1 {600 20 0} 1.8]
    list [format %.3g [dict get $result 600]] [dict get $result 20] [dict get $result 0]
} -result {1e-10 {} {}}

tcltest::test study-setup-delays-2 {a copy that was not loaded is an error} -body {
    cinder::study::setup::delays [setup_measures {before_d1_600 1.7 cross_d1_600 3.1e-9}] 1 600 1.8
} -returnCodes error -match glob -result {*so the opposite value was not loaded}

tcltest::test study-setup-delays-3 {a missing crossing is an error} -body {
    cinder::study::setup::delays [setup_measures {before_d0_600 1.79}] 0 600 1.8
} -returnCodes error -result {study: measure cross_d0_600 is missing from the ngspice output}

tcltest::test study-setup-delays-4 {a garbled clock edge is an error} -body {
    cinder::study::setup::delays {clock_edge failed before_d0_600 1.79 cross_d0_600 3.1e-9} 0 600 1.8
} -returnCodes error -match glob -result {measure clock_edge failed*}

# Device types

tcltest::test study-threshold-1 {push-out against the all-fast cell} -body {
    lmap share [cinder::study::threshold::pushout {102e-12 95e-12} {100e-12 100e-12}] {format %.3f $share}
} -result {0.020 -0.050}

tcltest::test study-threshold-2 {a missing delay is an error} -body {
    cinder::study::threshold::pushout {102e-12 {}} {100e-12 100e-12}
} -returnCodes error -match glob -result {*is not a positive number}

tcltest::test study-threshold-assign-1 {exactly at the tolerance is slow, just past it is fast} -body {
    cinder::study::threshold::assign {MN1 {tt {0.02 0.0}} MN2 {tt {0.0201 0.0}}}
} -result {MN1 slow MN2 fast}

tcltest::test study-threshold-assign-2 {the worst corner decides, whichever comes first} -body {
    cinder::study::threshold::assign {MN1 {tt {0.03 0.0} ss {0.0 0.0}} MN2 {tt {0.0 0.0} ss {0.0 0.03}}}
} -result {MN1 fast MN2 fast}

tcltest::test study-threshold-assign-3 {a garbled push-out is an error} -body {
    cinder::study::threshold::assign {MN1 {tt {0.0 slow}}}
} -returnCodes error -result {study: MN1 at tt has push-out 'slow'}

tcltest::test study-threshold-assign-4 {a corner with one edge is an error} -body {
    cinder::study::threshold::assign {MN1 {tt 0.0}}
} -returnCodes error -result {study: MN1 at tt has '0.0', not a rise and a fall}

tcltest::test study-threshold-assign-5 {nothing to assign is an error} -body {
    cinder::study::threshold::assign {}
} -returnCodes error -result {study: no device to assign}

tcltest::test study-threshold-models-1 {all fast but the named device} -body {
    cinder::study::threshold::models [cinder::study::devices [file join $study_cases threshold_single.cdl] cinder_lrff_1b] MN1
} -result {MP1 pfet_01v8 MN1 nfet_01v8 MNF nfet_01v8_lvt}

tcltest::test study-threshold-models-2 {slowing a device that is not there is an error} -body {
    cinder::study::threshold::models [cinder::study::devices [file join $study_cases threshold_single.cdl] cinder_lrff_1b] MN7
} -returnCodes error -result {study: no device MN7 to make slow}

tcltest::test study-threshold-cdl-1 {a dual-threshold cell that carries the assignment} -body {
    cinder::study::threshold::mismatches [file join $study_cases threshold_single.cdl] [file join $study_cases threshold_dual.cdl] \
        {MP1 slow MN1 slow MNF fast}
} -result {}

tcltest::test study-threshold-cdl-2 {devices whose type differs from the assignment} -body {
    cinder::study::threshold::mismatches [file join $study_cases threshold_single.cdl] [file join $study_cases threshold_dual.cdl] \
        {MP1 fast MN1 slow MNF slow}
} -result {MP1 MNF}

tcltest::test study-threshold-cdl-3 {a width of the dual-threshold cell's own is taken} -body {
    cinder::study::threshold::mismatches [file join $study_cases threshold_single.cdl] [file join $study_cases threshold_dual_width.cdl] \
        {MP1 slow MN1 slow MNF fast}
} -result {}

tcltest::test study-threshold-cdl-7 {a body that differs is an error} -body {
    cinder::study::threshold::mismatches [file join $study_cases threshold_single.cdl] [file join $study_cases threshold_dual_body.cdl] \
        {MP1 slow MN1 slow MNF fast}
} -returnCodes error -result {study: MN1 differs in body between the two cells (VGND, Q)}

tcltest::test study-threshold-base-1 {devices are slowed on the dual-threshold cell's own widths once it exists} -setup {
    set saved_root $cinder::study::root
    set folder [file join [tcltest::temporaryDirectory] threshold_base]
    file delete -force $folder
    file mkdir [file join $folder cells]
    file copy [file join $study_cases threshold_single.cdl] [file join $folder cells cinder_lrff_1b.cdl]
    set cinder::study::root $folder
} -body {
    set before [lindex [cinder::study::threshold::copies] 0]
    file copy [file join $study_cases threshold_dual_width.cdl] [file join $folder cells cinder_lrffdt_1b.cdl]
    set after [cinder::study::threshold::copies]
    list [file tail [lindex $before 1]] [lindex $before 2] \
        [file tail [lindex $after 0 1]] [lindex $after 0 2] [lmap copy [lrange $after end-1 end] {lindex $copy 0}]
} -cleanup {
    set cinder::study::root $saved_root
    file delete -force $folder
} -result {cinder_lrff_1b.cdl cinder_lrff_1b cinder_lrffdt_1b.cdl cinder_lrffdt_1b {lrff lrffdt}}

tcltest::test study-threshold-cdl-4 {a net that differs is an error} -body {
    cinder::study::threshold::mismatches [file join $study_cases threshold_single.cdl] [file join $study_cases threshold_dual_net.cdl] \
        {MP1 slow MN1 slow MNF fast}
} -returnCodes error -result {study: MN1 differs in gate between the two cells (D, CLK)}

tcltest::test study-threshold-cdl-5 {a device that changes kind is an error} -body {
    cinder::study::threshold::mismatches [file join $study_cases threshold_single.cdl] [file join $study_cases threshold_dual_kind.cdl] \
        {MP1 slow MN1 slow MNF fast}
} -returnCodes error -result {study: MNF changes kind between the two cells}

tcltest::test study-threshold-cdl-6 {a device without an assignment is an error} -body {
    cinder::study::threshold::mismatches [file join $study_cases threshold_single.cdl] [file join $study_cases threshold_dual.cdl] \
        {MP1 slow MN1 slow}
} -returnCodes error -result {study: MNF has no assignment}

# Report

tcltest::test study-report-rows-1 {rows of five fields} -body {
    llength [cinder::study::report::rows [file join $study_cases report_rows.txt]]
} -result 3

tcltest::test study-report-rows-2 {a row of four fields is an error} -body {
    cinder::study::report::rows [file join $study_cases report_rows_short.txt]
} -returnCodes error -match glob -result {*:1: not a row of five fields}

tcltest::test study-report-rows-3 {an unknown requirement is an error} -body {
    cinder::study::report::rows [file join $study_cases report_rows_unknown.txt]
} -returnCodes error -match glob -result {*:1: unknown requirement speed}

tcltest::test study-report-rows-4 {a verdict other than pass, known or miss is an error} -body {
    cinder::study::report::rows [file join $study_cases report_rows_verdict.txt]
} -returnCodes error -match glob -result {*:1: verdict 'fine' is not pass, known or miss}

tcltest::test study-report-rows-5 {a file with no row is an error} -body {
    cinder::study::report::rows [file join $study_cases report_rows_empty.txt]
} -returnCodes error -match glob -result {study: * holds no row}

tcltest::test study-report-rows-6 {an unbalanced brace is an error} -body {
    cinder::study::report::rows [file join $study_cases report_rows_garbled.txt]
} -returnCodes error -match glob -result {*:1: not a row of five fields}

tcltest::test study-report-rows-7 {a missing file is an error} -body {
    cinder::study::report::rows [file join $study_cases report_rows_absent.txt]
} -returnCodes error -match glob -result {study: cannot read *}

tcltest::test study-report-sort-1 {rows follow the requirement table, then cell and corner} -body {
    lmap row [cinder::study::report::sort_rows [cinder::study::report::rows [file join $study_cases report_rows.txt]]] {lindex $row 0}
} -result {function rails setup}

tcltest::test study-report-count-1 {the count rows come from the CDL} -body {
    lmap row [cinder::study::report::count_rows] {lrange $row 0 3}
} -result {{count cinder_lrff_1b all miss} {clock cinder_lrff_1b all pass} {clocked cinder_lrff_1b all pass}}

tcltest::test study-clock-1 {two rising edges a period apart, each centred on its time} -body {
    cinder::study::clock 2 1e-9 100e-12
} -result {PWL(0 0 9.5000e-10 0 1.0500e-09 {vdd} 1.4500e-09 {vdd} 1.5500e-09 0 1.9500e-09 0 2.0500e-09 {vdd} 2.4500e-09 {vdd} 2.5500e-09 0)}
