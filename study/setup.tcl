#!/usr/bin/env tclsh
# Setup time of the LRFF against the TCFF at equal sizes

source [file join [file dirname [file normalize [info script]]] study.tcl]

namespace eval cinder::study::setup {
    # Equal sizes for the comparison, the first derivation run's widths
    variable nfet 0.42
    variable pfet 0.84

    # D-to-CLK offsets in ps before the edge, coarse pass then fine
    variable longest 600
    variable coarse 20
    variable fine 2

    # Clock-to-Q push-out that defines setup
    variable pushout 0.10

    # The capture edge, and the edges before it that load the opposite value
    variable period 1e-9
    variable edge 3e-9
}

# Cases: {label cdl cell widths}. The study's cells at equal sizes, both
# LRFF cells at their CDL sizes, and the variants kept for comparison.
proc cinder::study::setup::cases {} {
    variable nfet
    variable pfet
    set root $cinder::study::root
    set lrff [file join $root cells cinder_lrff_1b.cdl]
    set tcff [file join $root cells cinder_tcff_1b.cdl]
    set candidate [file join $root study variants lrff_candidate.cdl]
    set m_to_y [file join $root study variants lrff_m_to_y.cdl]
    set db_hold [file join $root study variants lrff_db_hold.cdl]
    set dual [file join $root cells cinder_lrffdt_1b.cdl]
    return [list \
        [list lrff_equal $lrff cinder_lrff_1b [cinder::study::equal_widths $lrff cinder_lrff_1b $nfet $pfet]] \
        [list tcff_equal $tcff cinder_tcff_1b [cinder::study::equal_widths $tcff cinder_tcff_1b $nfet $pfet]] \
        [list lrff_sized $lrff cinder_lrff_1b {}] \
        [list lrffdt_sized $dual cinder_lrffdt_1b {}] \
        [list candidate_equal $candidate lrff_candidate [cinder::study::equal_widths $candidate lrff_candidate $nfet $pfet]] \
        [list m_to_y_equal $m_to_y lrff_m_to_y [cinder::study::equal_widths $m_to_y lrff_m_to_y $nfet $pfet]] \
        [list db_hold_equal $db_hold lrff_db_hold [cinder::study::equal_widths $db_hold lrff_db_hold $nfet $pfet]] \
        [list db_hold_sized $db_hold lrff_db_hold {}]]
}

# Deck

# One copy per offset and value. Each copy loads the opposite value at the
# two edges before the capture edge, then D moves offset ps before it.
proc cinder::study::setup::deck {label cdl cell widths corner options offsets} {
    variable period
    variable edge
    lassign $corner name process vdd temp
    lassign [cinder::study::reference cinder_lrff_1b_imbalance] slew load
    set ramp [expr {$slew / 0.6}]

    set lines [list [cinder::study::header "$label setup search" $corner $options]]
    lappend lines [cinder::study::subckt $cdl $cell dut $widths]
    lappend lines "VPWR vpwr 0 {vdd}"

    lappend lines "VCLK clk 0 [cinder::study::clock 4 $period $ramp]"

    set measures {}
    foreach value {1 0} {
        set from [expr {$value ? 0 : "{vdd}"}]
        set to [expr {$value ? "{vdd}" : 0}]
        set sense [expr {$value ? "rise" : "fall"}]
        foreach offset $offsets {
            set copy d${value}_$offset
            set start [expr {$edge - $offset * 1e-12 - $ramp / 2.0}]
            lappend lines "VD$copy d$copy 0 PWL(0 $from [format %.5e $start] $from [format %.5e [expr {$start + $ramp}]] $to)"
            lappend lines "X$copy d$copy clk q$copy vpwr 0 dut"
            lappend lines "C$copy q$copy 0 $load"
            lappend measures "meas tran before_$copy find v(q$copy) at=[format %.4e [expr {$edge - 0.05e-9}]]"
            lappend measures "meas tran cross_$copy when v(q$copy)=[expr {$vdd / 2.0}] $sense=1 td=[format %.4e [expr {$edge - 0.05e-9}]]"
        }
    }
    lappend measures "meas tran clock_edge when v(clk)=[expr {$vdd / 2.0}] rise=3"

    lappend lines ".control" "set num_threads=1" "set rndseed=1" \
        "tran 5p [format %.4e [expr {$edge + 1.6 * $period}]]" {*}$measures "quit" ".endc" ".end"
    return [join $lines \n]
}

# Judging

# Clock-to-Q of every offset of one value from a session's measures. A copy
# that already shows the new value before the edge was not loaded, which is
# an error. A crossing after the next edge is a missed capture, held as "".
proc cinder::study::setup::delays {measures value offsets vdd} {
    variable period
    set clock [cinder::sizing::measure $measures clock_edge]
    set result [dict create]
    foreach offset $offsets {
        set copy d${value}_$offset
        set before [cinder::sizing::measure $measures before_$copy]
        if {($value && $before > 0.1 * $vdd) || (!$value && $before < 0.9 * $vdd)} {
            cinder::study::fail "copy $copy: Q is $before V before the capture edge, so the opposite value was not loaded"
        }
        set key [string tolower cross_$copy]
        if {![dict exists $measures $key]} {
            cinder::study::fail "measure cross_$copy is missing from the ngspice output"
        }
        if {[dict get $measures $key] eq "failed"} {
            dict set result $offset ""
            continue
        }
        set delay [expr {[cinder::sizing::measure $measures $key] - $clock}]
        dict set result $offset [expr {$delay > 0.9 * $period ? "" : $delay}]
    }
    return $result
}

# Setup from a dict offset -> clock-to-Q (or "" for a miss): the least
# offset from which every longer offset is within the push-out of the
# delay at the longest offset. The two longest offsets must agree within
# 1 %, or the reference itself was still pushed out.
proc cinder::study::setup::setup_time {delays} {
    variable pushout
    set offsets [lsort -real -decreasing [dict keys $delays]]
    if {[llength $offsets] < 2} {
        cinder::study::fail "setup search needs at least two offsets"
    }
    set reference [dict get $delays [lindex $offsets 0]]
    set next [dict get $delays [lindex $offsets 1]]
    if {$reference eq "" || $next eq ""} {
        cinder::study::fail "no capture at the longest offsets [lrange $offsets 0 1] ps"
    }
    if {abs($next - $reference) > 0.01 * $reference} {
        cinder::study::fail "clock-to-Q still moves at the longest offsets ([format %.1f [expr {$reference * 1e12}]] and [format %.1f [expr {$next * 1e12}]] ps)"
    }
    set limit [expr {(1.0 + $pushout) * $reference}]
    set setup ""
    foreach offset $offsets {
        set delay [dict get $delays $offset]
        if {$delay eq "" || $delay > $limit} {
            break
        }
        set setup $offset
    }
    if {$setup eq ""} {
        cinder::study::fail "the longest offset is already past the push-out"
    }
    return [list $setup $reference]
}

# The bracket of the coarse pass to search on the fine step: from the coarse
# setup to one coarse step below it, never under zero.
proc cinder::study::setup::fine_offsets {setup} {
    variable coarse
    variable fine
    set offsets {}
    for {set offset $setup} {$offset >= max(0, $setup - $coarse)} {incr offset -$fine} {
        lappend offsets $offset
    }
    return $offsets
}

# Runs

proc cinder::study::setup::sessions {name cases corner options offsets jobs} {
    set folder [file join $cinder::study::root build study setup]
    set decks [dict create]
    foreach item $cases {
        lassign $item label cdl cell widths
        set deck_offsets [expr {[dict exists $offsets $label] ? [dict get $offsets $label] : [dict get $offsets *]}]
        dict set decks [file join $folder [lindex $corner 0]_${label}_$name.sp] \
            [deck $label $cdl $cell $widths $corner $options $deck_offsets]
    }
    set logs [cinder::study::run $decks $jobs]
    set result [dict create]
    foreach item $cases log $logs {
        dict set result [lindex $item 0] [cinder::sizing::parse_measures [cinder::study::read_log $log]]
    }
    return $result
}

proc cinder::study::setup::measure_corner {cases corner options jobs} {
    variable longest
    variable coarse
    variable fine
    set vdd [lindex $corner 2]

    set coarse_offsets {}
    for {set offset $longest} {$offset >= 0} {incr offset -$coarse} {
        lappend coarse_offsets $offset
    }
    set first [sessions coarse $cases $corner $options [dict create * $coarse_offsets] $jobs]

    # one fine session per case, each over its own brackets of both values
    set brackets [dict create]
    set results [dict create]
    foreach item $cases {
        set label [lindex $item 0]
        set fine_set {}
        foreach value {1 0} {
            set delays [delays [dict get $first $label] $value $coarse_offsets $vdd]
            lassign [setup_time $delays] setup reference
            dict set results $label $value [list coarse $setup $reference $delays]
            lappend fine_set {*}[fine_offsets $setup]
        }
        dict set brackets $label [lsort -unique -integer -decreasing [concat [lrange $coarse_offsets 0 1] $fine_set]]
    }
    set second [sessions fine $cases $corner $options $brackets $jobs]

    # the fine pass reads its reference from the same two longest offsets
    foreach item $cases {
        set label [lindex $item 0]
        foreach value {1 0} {
            lassign [dict get $results $label $value] - coarse_setup - coarse_delays
            set delays [delays [dict get $second $label] $value [dict get $brackets $label] $vdd]
            dict for {offset delay} $coarse_delays {
                if {![dict exists $delays $offset]} {
                    dict set delays $offset $delay
                }
            }
            lassign [setup_time $delays] setup reference
            dict set results $label $value [list fine $setup $reference]
        }
    }
    return $results
}

# Report

proc cinder::study::setup::verdict {lrff tcff} {
    foreach value {1 0} {
        if {[lindex [dict get $lrff $value] 1] >= [lindex [dict get $tcff $value] 1]} {
            return miss
        }
    }
    return pass
}

proc cinder::study::setup::write {corners results options} {
    variable nfet
    variable pfet
    variable pushout
    variable fine
    set folder [file join $cinder::study::root build study]
    file mkdir $folder
    set descriptions {
        lrff_equal "cinder_lrff_1b at equal sizes"
        tcff_equal "cinder_tcff_1b at equal sizes"
        lrff_sized "cinder_lrff_1b at its CDL sizes"
        lrffdt_sized "cinder_lrffdt_1b at its CDL sizes"
        candidate_equal "19-device candidate at equal sizes"
        m_to_y_equal "23-device variant, M held to Y, at equal sizes"
        db_hold_equal "25-device variant, DB held by MND, at equal sizes"
        db_hold_sized "25-device variant, DB held by MND, at the LRFF's sizes"
    }

    set lines {}
    lappend lines "## Setup"
    lappend lines ""
    lappend lines "Setup is the D-to-CLK offset (50 % to 50 %) at which clock-to-Q has grown by [expr {round($pushout * 100)}] % over its value with D long settled, for D rising (capture 1) and falling (capture 0). Each copy first loads the opposite value at two edges, D then moves at one offset before the third edge, and the offsets run from 600 ps down to 0 in 20 ps steps, then in $fine ps steps across the coarse crossing. Equal sizes are nfets $nfet um and pfets $pfet um for every device. The clock transition and load are the reference point of the imbalance rows, and the options are `$options`."
    lappend lines ""
    lappend lines "| Circuit | Corner | Setup, capture 1 (ps) | Setup, capture 0 (ps) | Clock-to-Q rise, settled (ps) | Clock-to-Q fall, settled (ps) |"
    lappend lines "|---|---|---|---|---|---|"
    set rows {}
    dict for {label description} $descriptions {
        foreach corner $corners {
            set name [lindex $corner 0]
            if {![dict exists $results $name $label]} continue
            set one [dict get $results $name $label 1]
            set zero [dict get $results $name $label 0]
            lappend lines [format "| %s | %s | %d | %d | %.1f | %.1f |" $description $name \
                [lindex $one 1] [lindex $zero 1] [expr {[lindex $one 2] * 1e12}] [expr {[lindex $zero 2] * 1e12}]]
        }
    }
    foreach corner $corners {
        set name [lindex $corner 0]
        set lrff [dict get $results $name lrff_equal]
        set tcff [dict get $results $name tcff_equal]
        set figure [format "capture 1 %d against %d ps, capture 0 %d against %d ps" \
            [lindex [dict get $lrff 1] 1] [lindex [dict get $tcff 1] 1] [lindex [dict get $lrff 0] 1] [lindex [dict get $tcff 0] 1]]
        lappend rows [list setup cinder_lrff_1b $name [verdict $lrff $tcff] $figure]
    }

    set channel [open [file join $folder setup.md] w]
    puts $channel [join $lines \n]
    close $channel
    set channel [open [file join $folder setup.rows] w]
    puts $channel [join $rows \n]
    close $channel
    return $rows
}

proc cinder::study::setup::main {arguments} {
    set corners {tt_025C_1v80 ss_100C_1v60}
    set jobs 2
    set cases [cases]
    set labels [lmap item $cases {lindex $item 0}]
    set usage "usage: setup.tcl ?-corners LIST? ?-jobs N? ?-cases LIST?"
    if {[llength $arguments] % 2} {
        error $usage
    }
    foreach {key value} $arguments {
        switch -- $key {
            -corners {set corners $value}
            -jobs {set jobs $value}
            -cases {set labels $value}
            default {error $usage}
        }
    }

    # the row compares the LRFF with the TCFF, so both must run
    foreach label [concat $labels lrff_equal tcff_equal] {
        if {$label ni [lmap item $cases {lindex $item 0}]} {
            cinder::study::fail "no setup case $label"
        }
        if {$label ni $labels} {
            cinder::study::fail "the setup row needs case $label"
        }
    }
    set cases [lmap item $cases {expr {[lindex $item 0] in $labels ? $item : [continue]}}]
    set options [cinder::spice_options]
    set results [dict create]
    set list {}
    foreach name $corners {
        set corner [cinder::study::corner $name]
        lappend list $corner
        dict set results $name [measure_corner $cases $corner $options $jobs]
    }
    foreach row [write $list $results $options] {
        puts $row
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    cinder::study::setup::main $argv
}
