#!/usr/bin/env tclsh
# Clock-to-Q balance of a drawn register cell at the corners of its two balance rows

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here sweep.tcl]
source [file join $root char char.tcl]

namespace eval cinder::recheck {
    # doubled phases must move every edge by less than this, in %
    variable shift_limit 0.5
}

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
        error "$path holds no wire resistance; the cells are extracted with parasitics = \"rc\""
    }
    return $text
}

# The sweep's deck of one point, the widths the CDL has now, at a clock
# period in ns (the settled one unless given)
proc cinder::recheck::deck {corner options {period ""}} {
    global root
    if {$period eq ""} {
        set period $cinder::sweep::settled
    }
    set widths [cinder::sweep::cdl_widths [file join $root cells $cinder::sweep::cell.cdl]]
    cinder::sweep::with_period $period {
        cinder::sweep::deck $corner [list $widths] $options 1p
    }
}

# How far doubling the phases moves a delay, in %, and whether that is
# under the limit
proc cinder::recheck::shift {settled doubled} {
    variable shift_limit
    set moved [cinder::sizing::phase_shift $settled $doubled]
    return [list $moved [expr {$moved < $shift_limit}]]
}

# One corner's edges from the measures of its settled and doubled runs
proc cinder::recheck::corner_edges {settled doubled vdd} {
    lassign [cinder::sizing::copy_edges $settled 0 $vdd] rise fall imbalance
    lassign [cinder::sizing::copy_edges $doubled 0 $vdd] doubled_rise doubled_fall
    lassign [shift $rise $doubled_rise] rise_shift rise_steady
    lassign [shift $fall $doubled_fall] fall_shift fall_steady
    return [dict create rise $rise fall $fall imbalance $imbalance \
        doubled_rise $doubled_rise doubled_fall $doubled_fall \
        rise_shift $rise_shift fall_shift $fall_shift steady [expr {$rise_steady && $fall_steady}]]
}

proc cinder::recheck::read_measures {path} {
    if {![file readable $path]} {
        error "no ngspice log at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [cinder::sizing::parse_measures $text]
}

proc cinder::recheck::report_path {cell} {
    global root
    if {![regexp {^cinder_(\w+)_1b$} $cell -> short]} {
        error "no report name for cell $cell"
    }
    return [file join $root doc ${short}_recheck.md]
}

# Writes the report. rows is a list of dicts with name, max and edges (a dict
# corner -> corner_edges). Returns whether every row is met and the edges
# that doubling the phases moved too far, as {corner edge shift}.
proc cinder::recheck::report {path cell rows options} {
    variable shift_limit
    global root

    set balance {}
    set shifts {}
    set verdicts {}
    set met 1
    set moved {}
    set largest ""
    foreach row $rows {
        set limit [dict get $row max]
        set imbalances [dict create]
        dict for {corner edges} [dict get $row edges] {
            dict with edges {}
            dict set imbalances $corner $imbalance
            set within [cinder::sizing::meets [format %.2f $imbalance] $limit]
            lappend balance [format "| %s | %s | %.1f | %.1f | %.2f | %s | %s |" [dict get $row name] $corner \
                [expr {$rise * 1e12}] [expr {$fall * 1e12}] $imbalance $limit [expr {$within ? "yes" : "no"}]]
            lappend shifts [format "| %s | %.1f | %.1f | %.3f | %.1f | %.1f | %.3f | %s |" $corner \
                [expr {$rise * 1e12}] [expr {$doubled_rise * 1e12}] $rise_shift \
                [expr {$fall * 1e12}] [expr {$doubled_fall * 1e12}] $fall_shift [expr {$steady ? "yes" : "no"}]]
            foreach edge {rise fall} value [list $rise_shift $fall_shift] {
                if {$value >= $shift_limit} {
                    lappend moved [list $corner $edge $value]
                }
                if {$largest eq "" || $value > [lindex $largest 2]} {
                    set largest [list $corner $edge $value]
                }
            }
        }
        lassign [cinder::sizing::worst_corner $imbalances] worst highest
        set within [cinder::sizing::meets [format %.2f $highest] $limit]
        set met [expr {$met && $within}]
        lappend verdicts [format "For %s the worst corner is %s at %.2f %%, against the limit of %s %%." [dict get $row name] $worst $highest $limit]
    }

    set widths [cinder::sweep::cdl_widths [file join $root cells $cell.cdl]]
    set named [lmap device [dict keys $widths] {string cat "$device [dict get $widths $device]"}]
    set command [expr {$cell eq "cinder_tgff_1b" ? "make recheck" : "make recheck CELL=$cell"}]
    set settled $cinder::sweep::settled
    set doubled [expr {2 * $settled}]
    lassign $largest largest_corner largest_edge largest_shift

    set text {}
    lappend text "<!-- Written by sizing/recheck.tcl; run $command to renew it. -->"
    lappend text "# [cinder::sweep::setting name] balance on the drawn cell"
    lappend text ""
    lappend text "The cell as drawn now ([join [lrange $named 0 end-1] {, }] and [lindex $named end] um) is extracted by `signoff extract` with parasitics = \"rc\" and run at the corners of the specification's two balance rows. The bench is the sizing sweep's: 50 ps clock transition (20 % to 80 % of a straight ramp), 5 fF on Q, delays from 50 % of CLK rising to 50 % of Q, after two captures of 0. Every measured edge follows [cinder::sweep::with_period $settled {cinder::sweep::phases}] (a clock period of [format %g $settled] ns)."
    lappend text ""
    lappend text "| Row | Corner | Rise (ps) | Fall (ps) | Imbalance (%) | Limit (%) | Within limit |"
    lappend text "|---|---|---|---|---|---|---|"
    lappend text {*}$balance
    lappend text ""
    lappend text "[join $verdicts { }] [expr {$met ? "The drawn cell meets both rows." : "The drawn cell misses a row, so that row stays on the pending list."}]"
    lappend text ""
    lappend text "## Doubled phases"
    lappend text ""
    lappend text "To show that the phases above are long enough, every corner is run again with each time of the stimulus doubled, so that the measured edges follow [cinder::sweep::with_period $doubled {cinder::sweep::phases}]. The shift is how far that moves an edge, in % of its delay at the settled phases, and it must stay under $shift_limit % for the edges above to count."
    lappend text ""
    lappend text "| Corner | Rise (ps) | Rise, doubled (ps) | Shift (%) | Fall (ps) | Fall, doubled (ps) | Shift (%) | Under $shift_limit % |"
    lappend text "|---|---|---|---|---|---|---|---|"
    lappend text {*}$shifts
    lappend text ""
    if {[llength $moved] == 0} {
        lappend text [format "The largest shift is %.3f %%, of the %s at %s, so the settled phases hold at every corner." $largest_shift $largest_edge $largest_corner]
    } else {
        set named_moves [lmap item $moved {format "the %s at %s (%.3f %%)" [lindex $item 1] [lindex $item 0] [lindex $item 2]}]
        lappend text "Doubling the phases moves [cinder::sweep::join_and $named_moves] by $shift_limit % or more, so the edges above are not settled and the recheck fails."
    }
    lappend text ""
    lappend text "Made on [clock format [clock seconds] -format %Y-%m-%d], on the cell drawn [cinder::sizing::drawing $root], with `$command` (`tclsh sizing/recheck.tcl -cell $cell`, options `$options`), from the project root."
    set channel [open $path w]
    puts $channel [join $text \n]
    close $channel
    puts [join $balance \n]
    puts [join $verdicts \n]
    puts [join $shifts \n]
    return [list $met $moved]
}

proc cinder::recheck::main {arguments} {
    global root env
    set usage "usage: recheck.tcl ?-cell NAME? ?-report FILE?"
    set cell cinder_tgff_1b
    set path ""
    if {[llength $arguments] % 2} {
        error $usage
    }
    foreach {key value} $arguments {
        switch -- $key {
            -cell {set cell $value}
            -report {set path $value}
            default {error $usage}
        }
    }
    cinder::sweep::select $cell
    if {$path eq ""} {
        set path [report_path $cell]
    }
    file mkdir [file dirname $path]
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set options [cinder::spice_options [file join $root signoff cinder.toml]]
    set netlist [file join $root build extracted $cell.spice]
    subckt $netlist $cell
    set cinder::sweep::netlist $netlist
    set rows {}
    foreach name [list ${cell}_imbalance ${cell}_imbalance_skewed] {
        set row [cinder::sizing::read_row [file join $root signoff cinder.limits.toml] $name]
        lappend rows [dict replace $row name $name]
    }

    # doubled runs first, as they take longest
    set folder [file join $root build sizing recheck $cell]
    file delete -force $folder
    file mkdir $folder
    set decks {}
    foreach {suffix period} [list _doubled [expr {2 * $cinder::sweep::settled}] "" $cinder::sweep::settled] {
        foreach row $rows {
            foreach corner [dict get $row corners] {
                set deck [file join $folder [lindex $corner 0]$suffix.sp]
                set channel [open $deck w]
                puts $channel [deck $corner $options $period]
                close $channel
                lappend decks $deck
            }
        }
    }
    file copy -force [file join $env(PDK_ROOT) sky130A libs.tech combined spinit] [file join $folder .spiceinit]
    cinder::sweep::run_all $decks 2

    set rows [lmap row $rows {
        set edges [dict create]
        foreach corner [dict get $row corners] {
            lassign $corner corner_name - vdd
            set settled [read_measures [file join $folder $corner_name.log]]
            set doubled [read_measures [file join $folder ${corner_name}_doubled.log]]
            dict set edges $corner_name [corner_edges $settled $doubled $vdd]
        }
        dict replace $row edges $edges
    }]
    lassign [report $path $cell $rows $options] met moved
    require_settled $moved
    set listed [cinder::char::listed [file join $root signoff pending] recheck]
    if {[cinder::char::print_rows [verdicts $cell $rows $listed]]} {
        error "a corner misses its balance row that signoff/pending does not list"
    }
}

# One row per corner of each balance row, as {cell corner row verdict
# figure}: pass within the row's limit, known where the corner misses and
# signoff/pending lists it as study:recheck:CELL/CORNER, fail otherwise.
# rows is report's list of dicts with name, max and edges.
proc cinder::recheck::verdicts {cell rows listed} {
    set result {}
    foreach row $rows {
        set limit [dict get $row max]
        dict for {corner edges} [dict get $row edges] {
            set imbalance [dict get $edges imbalance]
            foreach number [list $imbalance [dict get $edges rise] [dict get $edges fall]] {
                if {![string is double -strict $number] || [string match -nocase *n* $number]} {
                    error "$cell at $corner: '$number' is not a number"
                }
            }
            set figure [format "rise %.1f ps, fall %.1f ps, imbalance %.2f %% against %s %%" \
                [expr {[dict get $edges rise] * 1e12}] [expr {[dict get $edges fall] * 1e12}] $imbalance $limit]
            set known [expr {"$cell/$corner" in $listed}]
            if {[cinder::sizing::meets [format %.2f $imbalance] $limit]} {
                if {$known} {
                    append figure "; listed in signoff/pending but within"
                }
                lappend result [list $cell $corner [dict get $row name] pass $figure]
            } else {
                lappend result [list $cell $corner [dict get $row name] [expr {$known ? "known" : "fail"}] $figure]
            }
        }
    }
    return $result
}

# Stops the run when doubling the phases moved any edge, each given as {corner edge shift}
proc cinder::recheck::require_settled {moved} {
    variable shift_limit
    if {[llength $moved] > 0} {
        set named [lmap item $moved {format "the %s at %s by %.3f %%" [lindex $item 1] [lindex $item 0] [lindex $item 2]}]
        error "doubling the clock phases moved [cinder::sweep::join_and $named], not under $shift_limit %, so the settled phases are too short"
    }
}

if {[file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {cinder::recheck::main $argv} message]} {
        puts stderr "recheck: $message"
        exit 1
    }
}
