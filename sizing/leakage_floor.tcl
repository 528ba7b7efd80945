#!/usr/bin/env tclsh
# TGFF leakage per state at every corner, for the simulator floors

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here sizing.tcl]
source [file join $here sweep.tcl]

namespace eval cinder::floor {}

proc cinder::floor::deck {corner options} {
    global env root here
    lassign $corner name process vdd temp
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set library [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set subckt [cinder::sizing::cell_subckt [file join $root cells cinder_tgff_1b.cdl] cinder_tgff_1b {} cinder_tgff_1b]

    set copies {}
    set prints {}
    foreach state [states] {
        lassign $state clk d q
        set tag c${clk}d${d}q${q}
        lappend copies "Vp_$tag p_$tag 0 {vdd}"
        lappend copies "Vc_$tag c_$tag 0 [expr {$clk ? "{vdd}" : 0}]"
        lappend copies "Vd_$tag d_$tag 0 [expr {$d ? "{vdd}" : 0}]"
        lappend copies "X$tag d_$tag c_$tag q_$tag p_$tag 0 cinder_tgff_1b"
        set sets {}
        dict for {node value} [nodes $clk $d $q $vdd] {
            if {$node eq "Q"} {
                lappend sets "v(q_$tag)=$value"
            } else {
                lappend sets "v(x$tag.[string tolower $node])=$value"
            }
        }
        lappend copies ".nodeset [join $sets]"
        lappend prints "let leak_$tag = -1e12 * (v(p_$tag) * vp_$tag#branch + v(c_$tag) * vc_$tag#branch + v(d_$tag) * vd_$tag#branch)"
        lappend prints "let q_$tag = v(q_$tag)"
        lappend prints "print leak_$tag q_$tag"
    }

    set channel [open [file join $here tgff_leakage.sp.in] r]
    set template [read $channel]
    close $channel
    return [string map [list @CORNER@ $name @LIBRARY@ $library @PROCESS@ $process \
        @OPTIONS@ $options @TEMP@ $temp @VDD@ $vdd @SUBCKT@ $subckt \
        @COPIES@ [join $copies \n] @PRINTS@ [join $prints \n]] $template]
}

proc cinder::floor::device_deck {corner options} {
    global env here
    lassign $corner name process vdd temp
    set library [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set channel [open [file join $here floor_devices.sp.in] r]
    set template [read $channel]
    close $channel
    return [string map [list @CORNER@ $name @LIBRARY@ $library @PROCESS@ $process \
        @OPTIONS@ $options @TEMP@ $temp @VDD@ $vdd] $template]
}

proc cinder::floor::write {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

proc cinder::floor::slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Main

proc cinder::floor::main {arguments} {
    global root
    set usage "usage: leakage_floor.tcl -options STRING -looser STRING"
    if {[llength $arguments] != 4} {
        error $usage
    }
    foreach {key value} $arguments {
        switch -- $key {
            -options {set chosen $value}
            -looser {set looser $value}
            default {error $usage}
        }
    }
    if {![info exists chosen] || ![info exists looser]} {
        error $usage
    }
    set tight "gmin=1e-18 abstol=1e-18"
    set folder [file join $root build sizing floor]
    file mkdir $folder
    file copy -force [file join $::env(PDK_ROOT) sky130A libs.tech combined spinit] [file join $folder .spiceinit]

    # every corner of the specification, tight floors
    set limits [file join $root signoff cinder.limits.toml]
    set all {}
    foreach row {cinder_tgff_1b_imbalance cinder_tgff_1b_imbalance_skewed} {
        lappend all {*}[dict get [cinder::sizing::read_row $limits $row] corners]
    }
    set decks {}
    foreach corner $all {
        lappend decks [write [file join $folder leak_[lindex $corner 0].sp] [deck $corner $tight]]
    }
    cinder::sweep::run_all $decks 2

    set lowest ""
    foreach corner $all deck $decks {
        set values [leakage [slurp [file rootname $deck].log] [lindex $corner 2]]
        lassign [least_state $values] state least
        puts [format "%-14s least %-8s %8.3f pW   %s" [lindex $corner 0] $state $least $values]
        if {$lowest eq "" || $least < [lindex $lowest 2]} {
            set lowest [list $corner $state $least]
        }
    }
    lassign $lowest corner state least
    lassign $corner name - vdd
    puts "smallest state: $state at $name, [format %.3f $least] pW ([format %.3f [expr {$least / $vdd}]] pA from VDD)"

    # that corner again, under the chosen, looser and default floors, and the devices
    set runs {}
    foreach {tag options} [list chosen $chosen looser $looser default ""] {
        lappend runs [write [file join $folder leak_$tag.sp] [deck $corner $options]]
    }
    foreach {tag options} [list default "" looser $looser chosen $chosen tight $tight] {
        lappend runs [write [file join $folder devices_$tag.sp] [device_deck $corner $options]]
    }

    # one transient at the chosen floors, one at the defaults
    set point {MN9 0.42 MP9 0.81 MN12 0.45 MP12 1.26}
    foreach {tag options} [list chosen $chosen default ""] {
        lappend runs [write [file join $folder edges_$tag.sp] [cinder::sweep::deck $corner [list $point] $options 1p]]
    }
    cinder::sweep::run_all $runs 2

    foreach tag {chosen looser default} {
        set values [leakage [slurp [file join $folder leak_$tag.log]] $vdd]
        puts [format "cell, %-7s floors: %s" $tag $values]
        puts [format "  %s: %.3f pW, %.3f pW over the tight run" $state [dict get $values $state] [expr {[dict get $values $state] - $least}]]
    }
    foreach tag {default looser chosen tight} {
        set values [cinder::sizing::parse_measures [slurp [file join $folder devices_$tag.log]]]
        puts [format "devices, %-7s floors: nfet %.4f pA, pfet %.4f pA" $tag \
            [cinder::sizing::measure $values nfet_off_pa] [cinder::sizing::measure $values pfet_off_pa]]
    }
    foreach tag {chosen default} {
        set text [slurp [file join $folder edges_$tag.log]]
        if {[regexp -nocase {timestep too small|singular matrix|convergence problem|doAnalyses} $text match]} {
            error "transient at the $tag floors reports '$match'"
        }
        lassign [cinder::sizing::copy_edges [cinder::sizing::parse_measures $text] 0 $vdd] rise fall
        puts [format "transient, %-7s floors, %s: rise %.3f ps, fall %.3f ps" $tag $name [expr {$rise * 1e12}] [expr {$fall * 1e12}]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    cinder::floor::main $argv
}
