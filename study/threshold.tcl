#!/usr/bin/env tclsh
# Fast and slow device types of the dual-threshold LRFF

source [file join [file dirname [file normalize [info script]]] study.tcl]

namespace eval cinder::study::threshold {
    variable fast {n nfet_01v8_lvt p pfet_01v8}
    variable slow {n nfet_01v8 p pfet_01v8_hvt}

    # A device stays fast when its slow type alone pushes either edge's
    # clock-to-Q past this share of the all-fast cell's
    variable tolerance 0.02

    variable period 1e-9
}

proc cinder::study::threshold::kind {model} {
    set kinds $cinder::study::kinds
    if {![dict exists $kinds $model]} {
        cinder::study::fail "unknown model $model"
    }
    return [dict get $kinds $model]
}

# Models for every device, all fast, with the named devices slow
proc cinder::study::threshold::models {devices slowed} {
    variable fast
    variable slow
    set names [lmap device $devices {dict get $device name}]
    foreach name $slowed {
        if {$name ni $names} {
            cinder::study::fail "no device $name to make slow"
        }
    }
    set result [dict create]
    foreach device $devices {
        set kind [kind [dict get $device model]]
        set table [expr {[dict get $device name] in $slowed ? $slow : $fast}]
        dict set result [dict get $device name] [dict get $table $kind]
    }
    return $result
}

# Copies: {label cdl cell models}. All fast, each device slow alone and all
# slow, on the dual-threshold cell's own netlist and widths once it exists
# (on the single-threshold LRFF's before), then both cells as drawn.
proc cinder::study::threshold::copies {} {
    set root $cinder::study::root
    lassign [base] base cell
    set devices [cinder::study::devices $base $cell]
    set names [lmap device $devices {dict get $device name}]
    set result [list [list all_fast $base $cell [models $devices {}]]]
    foreach name $names {
        lappend result [list slow_$name $base $cell [models $devices [list $name]]]
    }
    lappend result [list all_slow $base $cell [models $devices $names]]
    set lrff [file join $root cells cinder_lrff_1b.cdl]
    lappend result [list lrff $lrff cinder_lrff_1b {}]
    set dual [file join $root cells cinder_lrffdt_1b.cdl]
    if {[file exists $dual]} {
        lappend result [list lrffdt $dual cinder_lrffdt_1b {}]
    }
    return $result
}

# The netlist whose devices are slowed one at a time: {cdl cell}
proc cinder::study::threshold::base {} {
    set root $cinder::study::root
    set dual [file join $root cells cinder_lrffdt_1b.cdl]
    if {[file exists $dual]} {
        return [list $dual cinder_lrffdt_1b]
    }
    return [list [file join $root cells cinder_lrff_1b.cdl] cinder_lrff_1b]
}

# Deck

# Two captures of 0 load a known value, then 1 is captured at the third
# edge (rise) and 0 at the fourth (fall), as in the sizing sweep.
proc cinder::study::threshold::deck {copies corner options} {
    variable period
    lassign $corner name process vdd temp
    lassign [cinder::study::reference cinder_lrff_1b_imbalance] slew load
    set ramp [expr {$slew / 0.6}]

    set lines [list [cinder::study::header "cinder_lrff_1b device types against clock-to-Q" $corner $options]]
    set index 0
    foreach copy $copies {
        lassign $copy label cdl cell models
        lappend lines [cinder::study::subckt $cdl $cell dut$index {} $models]
        incr index
    }
    lappend lines "VPWR vpwr 0 {vdd}"

    lappend lines "VCLK clk 0 [cinder::study::clock 4 $period $ramp]"
    set up [expr {2.5 * $period - $ramp / 2.0}]
    set down [expr {3.5 * $period - $ramp / 2.0}]
    lappend lines "VD d 0 PWL(0 0 [format %.4e $up] 0 [format %.4e [expr {$up + $ramp}]] {vdd} [format %.4e $down] {vdd} [format %.4e [expr {$down + $ramp}]] 0)"

    set half [expr {$vdd / 2.0}]
    set measures {}
    set index 0
    foreach copy $copies {
        lappend lines "X$index d clk q$index vpwr 0 dut$index" "C$index q$index 0 $load"
        lappend measures "meas tran rise_$index TRIG v(clk) VAL=$half RISE=3 TARG v(q$index) VAL=$half RISE=1 TD=[format %.4e [expr {2.95 * $period}]]"
        lappend measures "meas tran fall_$index TRIG v(clk) VAL=$half RISE=4 TARG v(q$index) VAL=$half FALL=1 TD=[format %.4e [expr {3.95 * $period}]]"
        lappend measures "meas tran before_$index FIND v(q$index) AT=[format %.4e [expr {2.95 * $period}]]"
        lappend measures "meas tran between_$index FIND v(q$index) AT=[format %.4e [expr {3.95 * $period}]]"
        lappend measures "meas tran after_$index FIND v(q$index) AT=[format %.4e [expr {4.9 * $period}]]"
        incr index
    }
    lappend lines ".control" "set num_threads=1" "set rndseed=1" \
        "tran 1p [format %.4e [expr {5 * $period}]]" {*}$measures "quit" ".endc" ".end"
    return [join $lines \n]
}

# Judging

# Push-out of each edge against the all-fast copy, as {rise fall} shares
proc cinder::study::threshold::pushout {edges reference} {
    lassign $edges rise fall
    lassign $reference base_rise base_fall
    foreach value [list $rise $fall $base_rise $base_fall] {
        if {![string is double -strict $value] || $value <= 0} {
            cinder::study::fail "clock-to-Q '$value' is not a positive number"
        }
    }
    return [list [expr {$rise / $base_rise - 1.0}] [expr {$fall / $base_fall - 1.0}]]
}

# The assignment from a dict device -> {corner -> {rise fall}} of push-outs:
# slow where no edge at any corner is pushed past the tolerance.
proc cinder::study::threshold::assign {pushouts} {
    variable tolerance
    if {[dict size $pushouts] == 0} {
        cinder::study::fail "no device to assign"
    }
    set result [dict create]
    dict for {device corners} $pushouts {
        if {[dict size $corners] == 0} {
            cinder::study::fail "$device has no corner"
        }
        set worst ""
        dict for {corner shares} $corners {
            if {[llength $shares] != 2} {
                cinder::study::fail "$device at $corner has '$shares', not a rise and a fall"
            }
            foreach share $shares {
                if {![string is double -strict $share]} {
                    cinder::study::fail "$device at $corner has push-out '$share'"
                }
                if {$worst eq "" || $share > $worst} {
                    set worst $share
                }
            }
        }
        dict set result $device [expr {$worst > $tolerance ? "fast" : "slow"}]
    }
    return $result
}

# Devices whose type in the dual-threshold CDL differs from the assignment,
# after checking that the two CDLs differ in device types and widths alone.
proc cinder::study::threshold::mismatches {lrff_cdl dual_cdl assignment} {
    variable fast
    variable slow
    set single [cinder::study::devices $lrff_cdl cinder_lrff_1b]
    set dual [cinder::study::devices $dual_cdl cinder_lrffdt_1b]
    if {[llength $single] != [llength $dual]} {
        cinder::study::fail "cinder_lrffdt_1b has [llength $dual] devices and cinder_lrff_1b [llength $single]"
    }
    if {[cinder::study::ports $lrff_cdl cinder_lrff_1b] ne [cinder::study::ports $dual_cdl cinder_lrffdt_1b]} {
        cinder::study::fail "cinder_lrffdt_1b and cinder_lrff_1b have different ports"
    }
    set result {}
    foreach one $single other $dual {
        set name [dict get $one name]
        # The widths may differ: the dual-threshold cell is sized on its own
        foreach key {name drain gate source body length} {
            if {[dict get $one $key] ne [dict get $other $key]} {
                cinder::study::fail "$name differs in $key between the two cells ([dict get $one $key], [dict get $other $key])"
            }
        }
        set kind [kind [dict get $one model]]
        if {[kind [dict get $other model]] ne $kind} {
            cinder::study::fail "$name changes kind between the two cells"
        }
        if {![dict exists $assignment $name]} {
            cinder::study::fail "$name has no assignment"
        }
        set wanted [dict get [expr {[dict get $assignment $name] eq "fast" ? $fast : $slow}] $kind]
        if {[dict get $other model] ne $wanted} {
            lappend result $name
        }
    }
    return $result
}

# Runs

proc cinder::study::threshold::measure_corner {copies corner options} {
    set folder [file join $cinder::study::root build study threshold]
    set path [file join $folder [lindex $corner 0].sp]
    set log [lindex [cinder::study::run [dict create $path [deck $copies $corner $options]] 1] 0]
    set measures [cinder::sizing::parse_measures [cinder::study::read_log $log]]
    set result [dict create]
    set index 0
    foreach copy $copies {
        lassign [cinder::sizing::copy_edges $measures $index [lindex $corner 2]] rise fall
        dict set result [lindex $copy 0] [list $rise $fall]
        incr index
    }
    return $result
}

proc cinder::study::threshold::write {corners edges assignment mismatched} {
    variable tolerance
    set folder [file join $cinder::study::root build study]
    file mkdir $folder
    set names [lmap corner $corners {lindex $corner 0}]

    set lines {}
    lappend lines "## Device types"
    lappend lines ""
    lassign [base] base cell
    lappend lines "Each device of $cell, at its own widths, is made slow alone (nfet_01v8 for an nfet, pfet_01v8_hvt for a pfet) in a cell whose other devices are fast (nfet_01v8_lvt, pfet_01v8), and its clock-to-Q rise and fall at the reference point are compared with the all-fast cell's. A device stays fast when its slow type pushes either edge by more than [expr {round($tolerance * 100)}] % at any corner, and becomes slow otherwise, because a slow device leaks less in every state in which it is off. The off-state currents that this saves are in the hold-state tables."
    lappend lines ""
    set header "| Device | Kind |"
    set rule "|---|---|"
    foreach name $names {
        append header " Rise push-out at $name (%) | Fall push-out at $name (%) |"
        append rule "---|---|"
    }
    append header " Type |"
    append rule "---|"
    lappend lines $header $rule
    set devices [cinder::study::devices $base $cell]
    foreach device $devices {
        set name [dict get $device name]
        set row "| $name | [kind [dict get $device model]]fet |"
        foreach corner $names {
            lassign [pushout [dict get $edges $corner slow_$name] [dict get $edges $corner all_fast]] rise fall
            append row [format " %.2f | %.2f |" [expr {$rise * 100}] [expr {$fall * 100}]]
        }
        append row " [dict get $assignment $name] |"
        lappend lines $row
    }
    lappend lines ""
    lappend lines "| Cell | Corner | Rise (ps) | Fall (ps) |"
    lappend lines "|---|---|---|---|"
    foreach label {all_fast all_slow lrff lrffdt} description {"every device fast" "every device slow" "cinder_lrff_1b" "cinder_lrffdt_1b"} {
        foreach corner $names {
            if {![dict exists $edges $corner $label]} continue
            lassign [dict get $edges $corner $label] rise fall
            lappend lines [format "| %s | %s | %.1f | %.1f |" $description $corner [expr {$rise * 1e12}] [expr {$fall * 1e12}]]
        }
    }
    lappend lines ""
    if {[llength $mismatched] == 0} {
        lappend lines "cells/cinder_lrffdt_1b.cdl carries this assignment, and it differs from cells/cinder_lrff_1b.cdl in device types and widths alone."
    } else {
        lappend lines "cells/cinder_lrffdt_1b.cdl does not carry this assignment for [join $mismatched {, }]."
    }
    set channel [open [file join $folder threshold.md] w]
    puts $channel [join $lines \n]
    close $channel

    set verdict [expr {[llength $mismatched] == 0 ? "pass" : "miss"}]
    set figure [expr {[llength $mismatched] == 0 ? "[llength [lsearch -all [dict values $assignment] slow]] of [dict size $assignment] devices slow" : "differs at [join $mismatched {, }]"}]
    set channel [open [file join $folder threshold.rows] w]
    puts $channel [list threshold cinder_lrffdt_1b [join $names {, }] $verdict $figure]
    close $channel
}

proc cinder::study::threshold::main {arguments} {
    set corners {tt_025C_1v80 ss_100C_1v60}
    if {[llength $arguments] % 2} {
        error "usage: threshold.tcl ?-corners LIST?"
    }
    foreach {key value} $arguments {
        switch -- $key {
            -corners {set corners $value}
            default {error "usage: threshold.tcl ?-corners LIST?"}
        }
    }
    set options [cinder::spice_options]
    set copies [copies]
    set edges [dict create]
    set list {}
    foreach name $corners {
        set corner [cinder::study::corner $name]
        lappend list $corner
        dict set edges $name [measure_corner $copies $corner $options]
    }

    set pushouts [dict create]
    foreach copy $copies {
        set label [lindex $copy 0]
        if {![string match slow_* $label]} continue
        set device [string range $label 5 end]
        foreach name $corners {
            dict set pushouts $device $name [pushout [dict get $edges $name $label] [dict get $edges $name all_fast]]
        }
    }
    set assignment [assign $pushouts]

    set root $cinder::study::root
    set dual [file join $root cells cinder_lrffdt_1b.cdl]
    if {[file exists $dual]} {
        set mismatched [mismatches [file join $root cells cinder_lrff_1b.cdl] $dual $assignment]
    } else {
        set mismatched [dict keys $assignment]
    }
    write $list $edges $assignment $mismatched
    dict for {device type} $assignment {
        puts "$device $type"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    cinder::study::threshold::main $argv
}
