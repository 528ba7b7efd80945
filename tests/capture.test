# Capture bench: settle times, device roles and the judging of a cut-down run

set capture_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $capture_root study capture.tcl]
set capture_cases [file join $capture_root tests cases]
set capture_lrff [file join $capture_root cells cinder_lrff_1b.cdl]

proc capture_case {name} {
    set channel [open [file join $::capture_cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# Settle time

tcltest::test capture-settle-1 {the centre of the last window at or above twice the hold current} -body {
    cinder::study::capture::settle {{0 5e-6} {1e-11 2e-9} {2e-11 1.99e-9} {3e-11 1e-9}} 1e-9
} -result 1e-11

tcltest::test capture-settle-2 {a last window still above did not settle} -body {
    cinder::study::capture::settle {{0 5e-6} {1e-11 1e-9} {2e-11 2e-9}} 1e-9
} -result {}

tcltest::test capture-settle-3 {a current never above twice the hold settles at once} -body {
    cinder::study::capture::settle {{-1e-11 1e-9} {0 1.5e-9} {1e-11 1e-9}} 1e-9
} -result 0

tcltest::test capture-settle-4 {a hold current that is not positive is an error} -body {
    cinder::study::capture::settle {{0 5e-6} {1e-11 1e-9}} -2e-10
} -returnCodes error -result {study: hold current '-2e-10' is not a positive number}

tcltest::test capture-settle-5 {a garbled window is an error} -body {
    cinder::study::capture::settle {{0 5e-6} {1e-11 1e-9e}} 1e-9
} -returnCodes error -result {study: garbled current window '1e-11 1e-9e'}

tcltest::test capture-settle-6 {windows out of order are an error} -body {
    cinder::study::capture::settle {{1e-11 5e-6} {0 1e-9}} 1e-9
} -returnCodes error -result {study: current windows out of order at 0 s}

tcltest::test capture-settle-7 {no window is an error} -body {
    cinder::study::capture::settle {} 1e-9
} -returnCodes error -result {study: no current window to judge}

tcltest::test capture-centres-1 {50 ps windows every 10 ps across the charge window} -body {
    set centres [cinder::study::capture::centres]
    list [llength $centres] [format %.3g [lindex $centres 0]] [format %.3g [lindex $centres end]]
} -result {61 -2.5e-11 5.75e-10}

# Verdict from the listings

proc capture_write {kind writer fights} {
    set rows [list [dict create name $writer role writes share 1.0]]
    foreach {name share} $fights {
        lappend rows [dict create name $name role fights share $share]
    }
    return [dict create kind $kind listing [dict create writer $writer rows $rows]]
}

tcltest::test capture-verdict-1 {a fight of exactly a quarter of the writer's current passes} -body {
    cinder::study::capture::verdict [list [capture_write "0 over 1" MPS {MN7 0.25}]]
} -result {pass {MN7 fights 0 over 1 at S's midpoint with 25.0 % of MPS's current}}

tcltest::test capture-verdict-2 {25.1 % misses} -body {
    lindex [cinder::study::capture::verdict [list [capture_write "0 over 1" MPS {MN7 0.251}]]] 0
} -result miss

tcltest::test capture-verdict-3 {the hardest fight decides, in either order} -body {
    list [lindex [cinder::study::capture::verdict [list [capture_write "1 over 0" MN9 {MP7 0.05}] [capture_write "0 over 1" MPS {MN7 0.3}]]] 1] \
        [lindex [cinder::study::capture::verdict [list [capture_write "0 over 1" MPS {MN7 0.3}] [capture_write "1 over 0" MN9 {MP7 0.05}]]] 1]
} -result {{MN7 fights 0 over 1 at S's midpoint with 30.0 % of MPS's current} {MN7 fights 0 over 1 at S's midpoint with 30.0 % of MPS's current}}

tcltest::test capture-verdict-4 {no fight passes} -body {
    cinder::study::capture::verdict [list [capture_write "0 over 1" MPS {}]]
} -result {pass {no device fights either write of S at its midpoint}}

tcltest::test capture-verdict-5 {no capture that writes S is an error} -body {
    cinder::study::capture::verdict [list [dict create kind "0 over 0"]]
} -returnCodes error -result {study: no capture wrote S, so there is no listing to judge}

tcltest::test capture-verdict-6 {a garbled share is an error} -body {
    cinder::study::capture::verdict [list [capture_write "0 over 1" MPS {MN7 much}]]
} -returnCodes error -result {study: MN7 has share 'much'}

# Devices on S

tcltest::test capture-storage-1 {the LRFF's devices with a channel end on S} -body {
    lmap device [cinder::study::capture::on_storage $capture_lrff cinder_lrff_1b] {lrange $device 0 2}
} -result {{MN9 n F9} {MPS p X} {MP7 p X} {MN7 n W}}

tcltest::test capture-storage-2 {the TCFF's devices with a channel end on S} -body {
    lmap device [cinder::study::capture::on_storage [file join $capture_root cells cinder_tcff_1b.cdl] cinder_tcff_1b] {lrange $device 0 2}
} -result {{MP7 p X} {MN7 n VGND} {MN9 n FS}}

tcltest::test capture-role-1 {an on device pulling S the way it moves writes} -body {
    cinder::study::capture::device_role 1.48 0.53 0.83 9.3e-5 0.83 0.26 0
} -result writes

tcltest::test capture-role-2 {an on device pulling S the other way fights} -body {
    cinder::study::capture::device_role 1.13 0.83 0.91 7.7e-6 0.83 0.0 1
} -result fights

tcltest::test capture-role-3 {a device conducting from its drain side counts as on} -body {
    cinder::study::capture::device_role 0.56 -0.44 0.83 5.5e-6 0.83 0.39 0
} -result writes

tcltest::test capture-role-4 {a device below threshold both ways is off} -body {
    cinder::study::capture::device_role -0.17 0.83 0.78 1e-16 0.83 0.0 1
} -result off

tcltest::test capture-role-5 {a probe that is not a number is an error} -body {
    cinder::study::capture::device_role 1.48 0.53 failed 9.3e-5 0.83 0.26 0
} -returnCodes error -result {study: device probe 'failed' is not a number}

# Judging a cut-down run of cinder_lrff_1b at tt_025C_1v80

tcltest::test capture-judge-1 {charge and settle of each capture, and the row from the listing} -body {
    set result [cinder::study::capture::judge [cinder::sizing::parse_measures [capture_case capture_ok.out]] \
        cinder_lrff_1b $capture_lrff 1.8]
    list [lmap capture [dict get $result captures] {
        format "%s %.2f %s" [dict get $capture kind] [expr {[dict get $capture charge] * 1e15}] \
            [expr {[dict get $capture settle] eq "" ? "none" : [format %.0f [expr {[dict get $capture settle] * 1e12}]]}]
    }] [dict get $result row]
} -result {{{0 over 0 1.67 535} {1 over 0 16.33 515} {0 over 1 8.43 none} {1 over 1 0.24 375}} {pass {MN7 fights 0 over 1 at S's midpoint with 12.8 % of MPS's current}}}

tcltest::test capture-judge-2 {the device listing of both captures that move S} -body {
    set result [cinder::study::capture::judge [cinder::sizing::parse_measures [capture_case capture_ok.out]] \
        cinder_lrff_1b $capture_lrff 1.8]
    lmap capture [dict get $result captures] {
        if {![dict exists $capture listing]} continue
        list [dict get $capture kind] [dict get $capture listing writer] [lmap row [dict get $capture listing rows] {
            format "%s %s %.3f" [dict get $row name] [dict get $row role] [dict get $row share]
        }]
    }
} -result {{{1 over 0} MN9 {{MN9 writes 1.000} {MPS off 0.000} {MP7 writes 0.059} {MN7 off 0.000}}} {{0 over 1} MPS {{MN9 off 0.000} {MPS writes 1.000} {MP7 off 0.000} {MN7 fights 0.128}}}}

tcltest::test capture-judge-3 {a copy that did not capture is an error} -body {
    set text [regsub -line {^captured_2 .*$} [capture_case capture_ok.out] {captured_2 = 1.700000e+00}]
    cinder::study::capture::judge [cinder::sizing::parse_measures $text] cinder_lrff_1b $capture_lrff 1.8
} -returnCodes error -result {study: copy 0 over 1 did not capture, Q is 1.700000e+00 V at the end of the high phase}

tcltest::test capture-judge-4 {a missing window is an error} -body {
    set text [regsub -line {^window_1_30 .*$} [capture_case capture_ok.out] {}]
    cinder::study::capture::judge [cinder::sizing::parse_measures $text] cinder_lrff_1b $capture_lrff 1.8
} -returnCodes error -result {measure window_1_30 is missing from the ngspice output}

tcltest::test capture-judge-5 {a garbled probe is an error} -body {
    set text [regsub -line {^id_2_mn7 .*$} [capture_case capture_ok.out] {id_2_mn7            =  7.70e-}]
    cinder::study::capture::judge [cinder::sizing::parse_measures $text] cinder_lrff_1b $capture_lrff 1.8
} -returnCodes error -result {measure id_2_mn7 is missing from the ngspice output}

tcltest::test capture-judge-6 {a crossing ngspice could not find stops the run} -body {
    cinder::study::read_log [file join $capture_cases capture_failed.out]
} -returnCodes error -match glob -result {study: *capture_failed.out: ngspice reported 'Error: measure*}

tcltest::test capture-judge-7 {a hold current ngspice marks as failed is an error} -body {
    set text [regsub -line {^hold_3 .*$} [capture_case capture_ok.out] {hold_3 = failed}]
    cinder::study::capture::judge [cinder::sizing::parse_measures $text] cinder_lrff_1b $capture_lrff 1.8
} -returnCodes error -result {measure hold_3 failed in ngspice (failed)}

# Deck

tcltest::test capture-deck-1 {four copies on supplies of their own, with the probes saved} -body {
    set deck [cinder::study::capture::deck cinder_lrff_1b $capture_lrff [cinder::study::corner tt_025C_1v80]]
    list [regexp -all -line {^VPWR\d vpwr\d 0 \{vdd\}$} $deck] \
        [regexp -line {^\.save .*@m\.x1\.xmn7\.msky130_fd_pr__nfet_01v8\[vgs\]} $deck] \
        [regexp -line {^meas tran vth_2_mps FIND @m\.x2\.xmps\.msky130_fd_pr__pfet_01v8\[vth\] AT=\$&cross_2$} $deck] \
        [regexp -line {^set rndseed=1$} $deck] [string index $deck 0]
} -result {4 1 1 1 *}

tcltest::test capture-sizes-1 {the widths of the cell as its deck holds them} -body {
    cinder::study::deck_widths ".subckt pair A Y VPWR VGND\nXMN1 Y A VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15\nXMP1 Y A VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.84 L=0.15\n.ends pair\nX0 a y vpwr 0 pair"
} -result {MN1 0.42, MP1 0.84}

tcltest::test capture-sizes-2 {a deck without the cell's widths is an error} -body {
    cinder::study::deck_widths ".subckt pair A Y VPWR VGND\n.ends pair"
} -returnCodes error -result {study: no device widths in the deck}
