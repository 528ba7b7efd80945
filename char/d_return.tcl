#!/usr/bin/env tclsh
# Captures of a D that leaves the stored value while CLK is low and returns
# before the edge, on the extracted flip-flops

set cinder_d_return_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $cinder_d_return_root char char.tcl]
source [file join $cinder_d_return_root char verilog.tcl]

namespace eval cinder::d_return {
    variable root $::cinder_d_return_root

    # The cases. Each runs one copy of a cell per deck. The mismatch case
    # draws the kit's mismatch at ss_100C_1v60, a fresh draw for each seed,
    # with D returning at the Liberty's published setup; the cold case runs
    # the nominal ss devices at -40 C and 1.6 V with D back 4 ns before the
    # edge after 30 ns of CLK low. A case is {name process vdd temp low
    # returns seeds}: CLK low in s, returns as the time before the edge in s
    # (or "setup" for the published one) and the seeds, one deck each.
    variable cases {
        mismatch {ss_100C_1v60 ss_mm 1.6 100 8e-9 setup {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18}}
        cold {ss_n40C_1v60 ss 1.6 -40 30e-9 4e-9 {1}}
    }
    variable setup_library cinder_ss_100C_1v60.lib

    variable cells {cinder_tgff_1b cinder_lrff_1b cinder_lrffdt_1b}

    # Timeline: CLK starts low and rises first at 2 ns, each high phase
    # lasts 3 ns, D leaves 0.2 ns after CLK falls, CLK and D ramps are 50 ps
    # (20 to 80 %) and Q carries 0.5 fF
    variable first 2e-9
    variable high 3e-9
    variable leave 0.2e-9
    variable slew 50e-12
    variable load 0.5e-15

    # The five edges and what each captures: a loading 1, a 1 after D left
    # and returned, a plain 0, a 0 after D left and returned, a plain 1
    variable edges {
        load 1
        return_rise 1
        plain_fall 0
        return_fall 0
        plain_rise 1
    }

    # Q counts as captured within this share of VDD of its rail, read just
    # before CLK falls
    variable share 0.1
    variable step_limit 20e-12
}

proc cinder::d_return::fail {message} {
    return -code error -errorcode {CINDER D_RETURN} "d_return: $message"
}

# Stimulus

# CLK edges, D edges and the times that Q is read, for CLK low low and D
# back rise before the edge where it rises and fall where it falls (s).
# Edges are {time level slew}, as cinder::char::edges_pwl takes them.
proc cinder::d_return::stimulus {low rise fall} {
    variable first
    variable high
    variable leave
    variable slew
    set ramp [cinder::char::ramp $slew]
    foreach {name value} [list low $low rise $rise fall $fall] {
        if {![string is double -strict $value] || $value <= 0} {
            fail "$name time '$value' is not a positive time"
        }
    }
    foreach back [list $rise $fall] {
        if {$low - $leave - $back < 2 * $ramp} {
            fail "D back [cinder::char::number $back] s before the edge leaves no time after it left, in [cinder::char::number $low] s of CLK low"
        }
    }
    set clock {}
    set reads {}
    set rises {}
    set falls {}
    set edge $first
    for {set index 0} {$index < 5} {incr index} {
        set down [expr {$edge + $high}]
        lappend clock [list $edge 1 $slew] [list $down 0 $slew]
        lappend rises $edge
        lappend falls $down
        lappend reads [expr {$down - $ramp}]
        set edge [expr {$down + $low}]
    }
    set stop [expr {[lindex $reads end] + $ramp}]
    set data [list \
        [list [expr {[lindex $falls 0] + $leave}] 0 $slew] \
        [list [expr {[lindex $rises 1] - $rise}] 1 $slew] \
        [list [expr {[lindex $rises 2] - $fall}] 0 $slew] \
        [list [expr {[lindex $falls 2] + $leave}] 1 $slew] \
        [list [expr {[lindex $rises 3] - $fall}] 0 $slew] \
        [list [expr {[lindex $rises 4] - $rise}] 1 $slew]]
    return [list $clock $data $reads $stop]
}

# The published setup for D rising and falling at the bench's transitions,
# in s, from the Liberty's setup tables
proc cinder::d_return::published_setup {lib cell} {
    variable slew
    if {![file readable $lib]} {
        fail "no Liberty at $lib; run make lib"
    }
    set figures [cinder::verilog::figures [cinder::verilog::parse [cinder::read_text $lib]] $cell [expr {$slew * 1e9}] 0.005]
    return [list [expr {[dict get $figures setup_rise] * 1e-9}] [expr {[dict get $figures setup_fall] * 1e-9}]]
}

proc cinder::d_return::deck {cell subckt corner options seed low rise fall} {
    variable load
    variable step_limit
    lassign $corner name process vdd temp
    lassign [stimulus $low $rise $fall] clock data reads stop
    set lines [list [cinder::study::header "$cell, D leaving and returning, seed $seed" $corner "seed=$seed $options"]]
    lappend lines $subckt "" \
        "VPWR vpwr 0 {vdd}" \
        "VCLK clk 0 [cinder::char::pwl [cinder::char::edges_pwl 0 $clock $vdd]]" \
        "VD d 0 [cinder::char::pwl [cinder::char::edges_pwl 1 $data $vdd]]" \
        "X0 d clk q vpwr 0 $cell" \
        "CL q 0 [cinder::char::number $load]" \
        ".save v(q)" \
        "" .control "set num_threads=1" "option noinit" \
        "tran 1p [cinder::char::number $stop] 0 [cinder::char::number $step_limit]"
    set index 0
    foreach time $reads {
        lappend lines "meas tran q$index FIND v(q) AT=[cinder::char::number $time]"
        incr index
    }
    lappend lines "rusage time" quit .endc .end
    return [join $lines \n]
}

# Judging

# Q at each read, from a log
proc cinder::d_return::readings {text} {
    variable edges
    set result {}
    for {set index 0} {$index < [dict size $edges]} {incr index} {
        if {![regexp -line "^q$index\\s+=\\s+(\\S+)" $text -> value]
            || ![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            fail "no reading of Q at edge $index"
        }
        lappend result $value
    }
    return $result
}

# Each edge's capture as right, wrong or mid (neither rail)
proc cinder::d_return::captures {readings vdd} {
    variable edges
    variable share
    if {[llength $readings] != [dict size $edges]} {
        fail "[llength $readings] readings of Q, not [dict size $edges]"
    }
    set result [dict create]
    foreach {name value} $edges voltage $readings {
        set near [expr {$share * $vdd}]
        if {abs($voltage - $value * $vdd) <= $near} {
            dict set result $name right
        } elseif {abs($voltage - (1 - $value) * $vdd) <= $near} {
            dict set result $name wrong
        } else {
            dict set result $name mid
        }
    }
    return $result
}

# A case's counts for one cell from each seed's captures: per direction the
# returns judged (loading capture and plain capture right), the wrong ones
# among them, and the seeds whose plain capture went wrong
proc cinder::d_return::tally {captures} {
    set result [dict create]
    foreach direction {rise fall} {
        dict set result $direction [dict create judged 0 wrong {} plain {}]
    }
    dict for {seed capture} $captures {
        foreach direction {rise fall} {
            if {[dict get $capture load] ne "right" || [dict get $capture plain_$direction] ne "right"} {
                dict with result $direction {
                    lappend plain $seed
                }
                continue
            }
            dict with result $direction {
                incr judged
                if {[dict get $capture return_$direction] ne "right"} {
                    lappend wrong $seed
                }
            }
        }
    }
    return $result
}

# The row of one direction: pass with no wrong return and at least one
# judged, known when it fails and signoff/pending lists it, fail otherwise
proc cinder::d_return::row {counts listed} {
    set judged [dict get $counts judged]
    set wrong [dict get $counts wrong]
    set plain [dict get $counts plain]
    set figure "[llength $wrong] wrong of $judged judged"
    if {[llength $wrong] > 0} {
        append figure " (seeds [join $wrong {, }])"
    }
    if {[llength $plain] > 0} {
        append figure "; loading or plain capture wrong at seeds [join $plain {, }], not judged"
    }
    if {$judged > 0 && [llength $wrong] == 0} {
        if {$listed} {
            append figure "; listed in signoff/pending but passes"
        }
        return [list pass $figure]
    }
    if {$judged == 0} {
        set figure "no seed judged; $figure"
    }
    return [list [expr {$listed ? "known" : "fail"}] $figure]
}

# Running

proc cinder::d_return::options {arguments} {
    variable cells
    variable cases
    variable root
    set result [dict create cells $cells cases [dict keys $cases] jobs 2 \
        netlists [file join $root build extracted] lib [file join $root build lib] \
        pending [file join $root signoff pending] out [file join $root build d_return]]
    if {[llength $arguments] % 2} {
        fail "usage: d_return.tcl ?-cells LIST? ?-cases LIST? ?-jobs N? ?-netlists FOLDER? ?-lib FOLDER? ?-pending FILE? ?-out FOLDER?"
    }
    foreach {key value} $arguments {
        switch -- $key {
            -cells - -cases - -jobs - -netlists - -lib - -pending - -out {dict set result [string range $key 1 end] $value}
            default {fail "unknown option $key"}
        }
    }
    foreach name [dict get $result cases] {
        if {![dict exists $cases $name]} {
            fail "no case named $name"
        }
    }
    return $result
}

proc cinder::d_return::picoseconds {seconds} {
    return [format %.1f [expr {$seconds * 1e12}]]
}

# Runs every deck, writes OUT/report.md and returns the rows as {cell case
# direction verdict figure}
proc cinder::d_return::run {settings} {
    variable cases
    variable setup_library
    set options [cinder::spice_options]
    set decks [dict create]
    set jobs {}
    set times [dict create]
    foreach cell [dict get $settings cells] {
        set subckt [cinder::char::netlist [file join [dict get $settings netlists] $cell.spice] $cell]
        foreach name [dict get $settings cases] {
            lassign [dict get $cases $name] corner process vdd temp low back seeds
            if {$back eq "setup"} {
                lassign [published_setup [file join [dict get $settings lib] $setup_library] $cell] rise fall
            } else {
                set rise $back
                set fall $back
            }
            dict set times $cell $name [list $low $rise $fall]
            foreach seed $seeds {
                set path [file join [dict get $settings out] $cell $name seed$seed.sp]
                file delete [file rootname $path].log
                dict set decks $path [deck $cell $subckt [list $corner $process $vdd $temp] $options $seed $low $rise $fall]
                lappend jobs [list $cell $name $seed $vdd $path]
            }
        }
    }
    cinder::study::write_decks $decks
    cinder::spice_run [dict keys $decks] [dict get $settings jobs]

    set captures [dict create]
    foreach job $jobs {
        lassign $job cell name seed vdd path
        dict set captures $cell $name $seed [captures [readings [cinder::char::read_log [file rootname $path].log]] $vdd]
    }
    set listed [cinder::char::listed [dict get $settings pending] d_return]
    set rows {}
    foreach cell [dict get $settings cells] {
        foreach name [dict get $settings cases] {
            set counts [tally [dict get $captures $cell $name]]
            foreach direction {rise fall} {
                set key $cell/$name/$direction
                lappend rows [list $cell $name $direction {*}[row [dict get $counts $direction] [expr {$key in $listed}]]]
            }
        }
    }
    report $settings $rows $times
    return $rows
}

proc cinder::d_return::report {settings rows times} {
    variable cases
    set lines [list "# D leaving and returning while CLK is low" "" \
        "Written by char/d_return.tcl from the extracted netlists in [dict get $settings netlists] and the Liberty in [dict get $settings lib]." \
        "Each deck holds one copy of a cell. Q holds 1, CLK falls, D falls 0.2 ns later and rises again a time T before the next edge; then the same with the values swapped. A plain capture of each value at the same T comes between them, and a return is judged only where the loading capture and the plain capture of its value are right." "" \
        "| Cell | Case | Corner | CLK low (ns) | T, D rising (ps) | T, D falling (ps) | Direction | Result | Figure |" \
        "|---|---|---|---|---|---|---|---|---|"]
    foreach row $rows {
        lassign $row cell name direction verdict figure
        lassign [dict get $times $cell $name] low rise fall
        lassign [dict get $cases $name] corner
        lappend lines "| $cell | $name | $corner | [format %g [expr {$low * 1e9}]] | [picoseconds $rise] | [picoseconds $fall] | $direction | $verdict | $figure |"
    }
    cinder::char::write_report [dict get $settings out] $lines
}

proc cinder::d_return::main {arguments} {
    if {[cinder::char::print_rows [run [options $arguments]]]} {
        fail "a row fails that signoff/pending does not list"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {cinder::d_return::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
