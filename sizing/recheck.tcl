#!/usr/bin/env tclsh
# Clock-to-Q balance of a drawn register cell at the corners of its two balance rows

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here sweep.tcl]

namespace eval cinder::recheck {}

# The extracted netlist, refused unless it is the cell with its wire resistance
proc cinder::recheck::subckt {path {cell cinder_tgff_1b}} {
    if {![file readable $path]} {
        error "no extracted netlist at $path; run make extract first"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp -line "^\\.subckt $cell D CLK Q VPWR VGND\$" $text]} {
        error "$path has no .subckt $cell D CLK Q VPWR VGND"
    }
    if {![regexp -line {^Rw\d+ } $text]} {
        error "$path holds no wire resistance; the TGFF is extracted with parasitics = \"rc\""
    }
    return $text
}

# The sweep's deck of one point, the widths the CDL has now
proc cinder::recheck::deck {corner options} {
    global root
    set widths [cinder::sweep::cdl_widths [file join $root cells $cinder::sweep::cell.cdl]]
    return [cinder::sweep::deck $corner [list $widths] $options 1p]
}

# Which drawing was run: the commit, and whether the cell's sources differed from it
proc cinder::recheck::drawing {} {
    global root
    if {[catch {exec git -C $root rev-parse --short HEAD} commit]} {
        return "on a drawing outside git"
    }
    set changed [exec git -C $root status --porcelain -- cells layout rules]
    return "on the cell drawn at commit $commit[expr {$changed eq "" ? "" : " with local changes to its sources"}]"
}

proc cinder::recheck::main {arguments} {
    global root env
    set usage "usage: recheck.tcl ?-cell NAME?"
    set cell cinder_tgff_1b
    if {[llength $arguments] % 2} {
        error $usage
    }
    foreach {key value} $arguments {
        switch -- $key {
            -cell {set cell $value}
            default {error $usage}
        }
    }
    cinder::sweep::select $cell
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set options [cinder::spice_options [file join $root signoff cinder.toml]]
    set path [file join $root build extracted $cell.spice]
    subckt $path $cell
    set cinder::sweep::netlist $path
    set rows {}
    foreach name [list ${cell}_imbalance ${cell}_imbalance_skewed] {
        lappend rows $name [cinder::sizing::read_row [file join $root signoff cinder.limits.toml] $name]
    }

    set folder [file join $root build sizing recheck]
    file delete -force $folder
    file mkdir $folder
    set decks {}
    foreach {name row} $rows {
        foreach corner [dict get $row corners] {
            set path [file join $folder [lindex $corner 0].sp]
            set channel [open $path w]
            puts $channel [deck $corner $options]
            close $channel
            lappend decks $path
        }
    }
    file copy -force [file join $env(PDK_ROOT) sky130A libs.tech combined spinit] [file join $folder .spiceinit]
    cinder::sweep::run_all $decks 2

    set lines {}
    set verdicts {}
    set all 1
    foreach {name row} $rows {
        set limit [dict get $row max]
        set imbalances [dict create]
        foreach corner [dict get $row corners] {
            lassign $corner corner_name - vdd
            set channel [open [file join $folder $corner_name.log] r]
            set measures [cinder::sizing::parse_measures [read $channel]]
            close $channel
            lassign [cinder::sizing::copy_edges $measures 0 $vdd] rise fall imbalance
            dict set imbalances $corner_name $imbalance
            set within [cinder::sizing::meets [format %.2f $imbalance] $limit]
            lappend lines [format "| %s | %s | %.1f | %.1f | %.2f | %s | %s |" $name $corner_name \
                [expr {$rise * 1e12}] [expr {$fall * 1e12}] $imbalance $limit [expr {$within ? "yes" : "no"}]]
        }
        lassign [cinder::sizing::worst_corner $imbalances] worst largest
        set within [cinder::sizing::meets [format %.2f $largest] $limit]
        set all [expr {$all && $within}]
        lappend verdicts [format "For %s the worst corner is %s at %.2f %%, against the limit of %s %%." $name $worst $largest $limit]
    }
    set widths [cinder::sweep::cdl_widths [file join $root cells $cell.cdl]]
    set named [lmap device [dict keys $widths] {string cat "$device [dict get $widths $device]"}]
    set name [cinder::sweep::setting name]
    set command [expr {$cell eq "cinder_tgff_1b" ? "make recheck" : "make recheck CELL=$cell"}]

    set text {}
    lappend text "<!-- Written by sizing/recheck.tcl; run $command to renew it. -->"
    lappend text "# $name balance on the drawn cell"
    lappend text ""
    lappend text "The cell as drawn now ([join [lrange $named 0 end-1] {, }] and [lindex $named end] um) is extracted by `signoff extract` with parasitics = \"rc\" and run at the corners of the specification's two balance rows. The bench is the sizing sweep's: 50 ps clock transition (20 % to 80 % of a straight ramp), 5 fF on Q, delays from 50 % of CLK rising to 50 % of Q, after two captures of 0, with a clock period of [cinder::sweep::spoken 1]."
    lappend text ""
    lappend text "| Row | Corner | Rise (ps) | Fall (ps) | Imbalance (%) | Limit (%) | Within limit |"
    lappend text "|---|---|---|---|---|---|---|"
    lappend text {*}$lines
    lappend text ""
    lappend text "[join $verdicts { }] [expr {$all ? "The drawn cell meets both rows." : "The drawn cell misses a row, so that row stays on the pending list."}]"
    lappend text ""
    lappend text "Made on [clock format [clock seconds] -format %Y-%m-%d], [drawing], with `$command` (`tclsh sizing/recheck.tcl -cell $cell`, options `$options`), from the project root."
    set channel [open [file join $root doc [string tolower $name]_recheck.md] w]
    puts $channel [join $text \n]
    close $channel
    puts [join $lines \n]
    puts [join $verdicts \n]
}

if {[file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {cinder::recheck::main $argv} message]} {
        puts stderr "recheck: $message"
        exit 1
    }
}
