#!/usr/bin/env tclsh
# Pulse-width bench: the CLK-high width a capture needs at each load

source [file join [file dirname [file normalize [info script]]] study.tcl]

namespace eval cinder::study::pulse {
    variable cells {cinder_lrff_1b cinder_tcff_1b}
    variable corners {tt_025C_1v80 ss_100C_1v60}

    # Widths in ps, 50 % to 50 %. The grid is fine where the present cells
    # need their width and reaches 3 ns because the Q-keeper variant needs
    # about 1 ns at tt and more at ss.
    variable widths {40 50 60 70 80 90 100 120 140 160 180 200 250 300 400 500 600 700 800 900 1000 1200 1400 1700 2000 2500 3000}
    variable loads {5e-15 50e-15}

    # Two loading cycles with 3 ns of CLK high, so that even the slowest
    # variant at 160 fF is loaded, then D moves and the pulse rises at 9 ns.
    variable loading {{0.5e-9 3.5e-9} {4.5e-9 7.5e-9}}
    variable move 8e-9
    variable rise 9e-9

    # Q is judged 5 ns after the widest pulse falls and again at the end.
    # At 160 fF the output alone can take more than 2 ns to come within
    # 10 % of its rail, so an earlier look would count a slow Q as lost.
    variable settled 17e-9
    variable stop 19e-9

    variable share 0.1
}

proc cinder::study::pulse::options {arguments} {
    variable cells
    variable corners
    if {[llength $arguments] % 2} {
        cinder::study::fail "usage: pulse.tcl ?-cells LIST? ?-corners LIST? ?-jobs N? ?-cdl CELL=PATH ...?"
    }
    set others {}
    set files [dict create]
    foreach {key value} $arguments {
        if {$key ne "-cdl"} {
            lappend others $key $value
            continue
        }
        if {![regexp {^(\w+)=(.+)$} $value -> cell path]} {
            cinder::study::fail "-cdl wants CELL=PATH, not '$value'"
        }
        dict set files $cell [file normalize $path]
    }
    set result [cinder::study::options pulse.tcl $others $cells $corners]
    dict set result cdl $files
    dict for {cell path} $files {
        if {$cell ni [dict get $result cells]} {
            dict lappend result cells $cell
        }
    }
    return $result
}

proc cinder::study::pulse::all_loads {} {
    variable loads
    return [list {*}$loads $cinder::study::largest_load]
}

# Stimulus

# PWL points of one CLK-high pulse with its 50 % points at start and
# start + width. A pulse narrower than the ramp is a triangle that falls
# before it reaches VDD, with the same slopes.
proc cinder::study::pulse::pulse_points {start width ramp vdd} {
    if {$width <= 0} {
        cinder::study::fail "pulse width $width is not positive"
    }
    set half [expr {$ramp / 2.0}]
    if {$width >= $ramp} {
        return [list [expr {$start - $half}] 0 [expr {$start + $half}] $vdd \
            [expr {$start + $width - $half}] $vdd [expr {$start + $width + $half}] 0]
    }
    set peak [expr {$vdd * ($width + $ramp) / (2.0 * $ramp)}]
    return [list [expr {$start - $half}] 0 [expr {$start + $width / 2.0}] $peak \
        [expr {$start + $width + $half}] 0]
}

proc cinder::study::pulse::clock {width ramp vdd} {
    variable loading
    variable rise
    set points {0 0}
    foreach cycle $loading {
        lassign $cycle up down
        lappend points {*}[pulse_points $up [expr {$down - $up}] $ramp $vdd]
    }
    lappend points {*}[pulse_points $rise $width $ramp $vdd]
    return "PWL([join [lmap point $points {format %.6g $point}]])"
}

# Copies as {index load value width}, value being the one captured
proc cinder::study::pulse::copies {} {
    variable widths
    set result {}
    set index 0
    foreach load [all_loads] {
        foreach value {1 0} {
            foreach width $widths {
                lappend result [list $index $load $value $width]
                incr index
            }
        }
    }
    return $result
}

proc cinder::study::pulse::deck {cell cdl corner copies} {
    variable move
    variable rise
    variable settled
    variable stop
    variable loading
    lassign $corner name - vdd
    lassign [cinder::study::reference cinder_lrff_1b_imbalance] slew
    set ramp [expr {$slew / 0.6}]
    set half [expr {$ramp / 2.0}]

    set lines [list [cinder::study::header "$cell CLK-high pulse width, [llength $copies] copies" $corner [cinder::spice_options]]]
    lappend lines [cinder::study::subckt $cdl $cell $cell] ""
    lappend lines "VPWR vpwr 0 {vdd}"
    foreach value {1 0} {
        set points [list 0 [expr {$value ? 0 : $vdd}] [expr {$move - $half}] [expr {$value ? 0 : $vdd}] \
            [expr {$move + $half}] [expr {$value ? $vdd : 0}]]
        lappend lines "VD$value d$value 0 PWL([join [lmap point $points {format %.6g $point}]])"
    }
    lappend lines ""

    set measures {}
    set loaded [format %.6g [expr {$rise - $half - 0.1e-9}]]
    foreach copy $copies {
        lassign $copy index load value width
        set width [expr {$width * 1e-12}]
        lappend lines "VCLK$index clk$index 0 [clock $width $ramp $vdd]"
        lappend lines "X$index d$value clk$index q$index vpwr 0 $cell"
        lappend lines "C$index q$index 0 [format %g $load]"
        lappend measures ".meas tran loaded_$index FIND v(q$index) AT=$loaded"
        lappend measures ".meas tran settled_$index FIND v(q$index) AT=[format %g $settled]"
        lappend measures ".meas tran final_$index FIND v(q$index) AT=[format %g $stop]"
    }
    lappend lines "" ".save [join [lmap copy $copies {string cat v(q [lindex $copy 0] )}]]"
    lappend lines ".tran 10p [format %g $stop]" "" {*}$measures ""
    lappend lines .control "set num_threads=1" "set rndseed=1" run "rusage time" quit .endc .end
    return [join $lines \n]
}

# Judging

proc cinder::study::pulse::at_rail {voltage value vdd} {
    variable share
    if {![string is double -strict $voltage]} {
        cinder::study::fail "Q level '$voltage' is not a number"
    }
    if {$value} {
        return [expr {$voltage >= (1.0 - $share) * $vdd}]
    }
    return [expr {$voltage <= $share * $vdd}]
}

# Least swept width above which every wider pulse captures, from
# {width captured} pairs; empty when the widest pulse does not capture
proc cinder::study::pulse::needed {results} {
    if {[llength $results] == 0} {
        cinder::study::fail "no pulse width to judge"
    }
    foreach result $results {
        lassign $result width captured
        if {![string is double -strict $width] || ![string is boolean -strict $captured]} {
            cinder::study::fail "garbled pulse result '$result'"
        }
    }
    set needed ""
    foreach result [lsort -real -decreasing -index 0 $results] {
        lassign $result width captured
        if {!$captured} {
            break
        }
        set needed $width
    }
    return $needed
}

# The direction that needs the wider pulse from a dict direction -> width,
# where an empty width (no swept pulse captures) is the worst of all
proc cinder::study::pulse::worst {needs} {
    if {[dict size $needs] == 0} {
        cinder::study::fail "no direction to compare"
    }
    set worst ""
    dict for {direction width} $needs {
        if {$width ne "" && ![string is double -strict $width]} {
            cinder::study::fail "$direction has no width ($width)"
        }
        if {$worst eq ""} {
            set worst [list $direction $width]
        } elseif {[lindex $worst 1] ne ""} {
            if {$width eq "" || $width > [lindex $worst 1]} {
                set worst [list $direction $width]
            }
        }
    }
    return $worst
}

proc cinder::study::pulse::direction {value} {
    return [expr {$value ? "1 over 0" : "0 over 1"}]
}

# Needed widths of one cell at one corner as load -> direction -> width
proc cinder::study::pulse::judge {measures copies vdd} {
    set results [dict create]
    foreach copy $copies {
        lassign $copy index load value width
        set loaded [cinder::sizing::measure $measures loaded_$index]
        if {![at_rail $loaded [expr {!$value}] $vdd]} {
            cinder::study::fail "copy $index ([format %g $load] F, [direction $value], $width ps) was not loaded, Q is $loaded V"
        }
        set settled [at_rail [cinder::sizing::measure $measures settled_$index] $value $vdd]
        set final [at_rail [cinder::sizing::measure $measures final_$index] $value $vdd]
        set captured [expr {$settled && $final}]
        dict lappend results [list $load [direction $value]] [list $width $captured]
    }
    set needs [dict create]
    dict for {key pairs} $results {
        lassign $key load direction
        dict set needs $load $direction [needed $pairs]
    }
    return $needs
}

# Kit reference

# Text of the first group whose header matches pattern, from the brace
# after it to its matching brace
proc cinder::study::pulse::group {text pattern what} {
    if {![regexp -indices $pattern $text match]} {
        cinder::study::fail "no $what"
    }
    set open [string first "\{" $text [lindex $match 1]]
    if {$open < 0} {
        cinder::study::fail "$what has no body"
    }
    set depth 0
    for {set index $open} {$index < [string length $text]} {incr index} {
        switch -- [string index $text $index] {
            "\{" {incr depth}
            "\}" {
                incr depth -1
                if {$depth == 0} {
                    return [string range $text [expr {$open + 1}] [expr {$index - 1}]]
                }
            }
        }
    }
    cinder::study::fail "$what is not closed"
}

proc cinder::study::pulse::numbers {text what} {
    set values [lmap item [split $text ,] {string trim $item}]
    foreach value $values {
        if {![string is double -strict $value]} {
            cinder::study::fail "$what holds '$value', not a number"
        }
    }
    return $values
}

# min_pulse_width of a Liberty cell's pin, rise_constraint at the smallest
# transition index, in ps
proc cinder::study::pulse::kit_pulse {path cell pin} {
    if {![file readable $path]} {
        cinder::study::fail "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp {time_unit\s*:\s*"1ns"\s*;} $text]} {
        cinder::study::fail "$path does not give time in 1ns"
    }
    set cell_text [group $text "cell \\(\"$cell\"\\)" "cell $cell in $path"]
    set pin_text [group $cell_text "pin \\(\"$pin\"\\)" "pin $pin of $cell in $path"]

    set found {}
    set rest $pin_text
    while {[regexp -indices {timing \(\)\s*\{} $rest match]} {
        set timing [group $rest {timing \(\)} "timing of $pin"]
        if {[regexp {timing_type\s*:\s*"?min_pulse_width"?\s*;} $timing]} {
            lappend found $timing
        }
        set rest [string range $rest [expr {[lindex $match 1] + [string length $timing] + 2}] end]
    }
    if {[llength $found] != 1} {
        cinder::study::fail "pin $pin of $cell in $path has [llength $found] min_pulse_width timings, not one"
    }
    set rise [group [lindex $found 0] {rise_constraint \([^)]*\)} "rise_constraint of $cell $pin min_pulse_width in $path"]
    if {![regexp {index_1\s*\(\s*"([^"]*)"\s*\)\s*;} $rise -> index_text]} {
        cinder::study::fail "no index_1 in the min_pulse_width of $cell in $path"
    }
    if {![regexp {values\s*\(\s*"([^"]*)"\s*\)\s*;} $rise -> values_text]} {
        cinder::study::fail "no values in the min_pulse_width of $cell in $path"
    }
    set index [numbers $index_text "index_1 of $cell in $path"]
    set values [numbers $values_text "values of $cell in $path"]
    if {[llength $index] != [llength $values]} {
        cinder::study::fail "$cell in $path has [llength $index] index points and [llength $values] values"
    }
    set smallest 0
    for {set point 1} {$point < [llength $index]} {incr point} {
        if {[lindex $index $point] < [lindex $index $smallest]} {
            set smallest $point
        }
    }
    return [expr {[lindex $values $smallest] * 1e3}]
}

proc cinder::study::pulse::kit_path {corner} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        cinder::study::fail "PDK_ROOT is not set"
    }
    return [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__$corner.lib]
}

# Report

proc cinder::study::pulse::show {width} {
    return [expr {$width eq "" ? "none" : "$width"}]
}

proc cinder::study::pulse::report {results kit sizes} {
    variable widths
    variable rise
    variable settled
    variable stop
    lassign [cinder::study::reference cinder_lrff_1b_imbalance] slew
    set largest [format %.0f [expr {$cinder::study::largest_load * 1e15}]]
    set lines [list "## CLK-high pulse width" ""]
    lappend lines "Each copy of a cell has a clock of its own. Two loading cycles with 3 ns of CLK high store the opposite value,\
        D then moves and one CLK-high pulse of width tw (50 % to 50 %, [format %.0f [expr {$slew * 1e12}]] ps transitions) is followed by a long CLK low,\
        at loads of [join [lmap load [all_loads] {format %.0f [expr {$load * 1e15}]}] {, }] fF and in both directions."
    lappend lines "A capture holds when Q is within 10 % of the new rail [format %g [expr {($settled - $rise) * 1e9 - [lindex $widths end] * 1e-3}]] ns\
        after the widest pulse falls and again at the end of the run [format %g [expr {($stop - $settled) * 1e9}]] ns later,\
        and the needed width is the least swept tw above which every wider pulse holds. The widths swept are\
        [join $widths {, }] ps, so a needed width is known to the grid step below it, and the simulator options are the sign-off's, `[cinder::spice_options]`."
    lappend lines "The needed width at $largest fF, the largest load the tables claim, is what the study publishes as min_pulse_width.\
        The kit's sky130_fd_sc_hd__dfxtp_1 value is its rise_constraint at the smallest transition index." ""
    set loads [all_loads]
    set header "| Cell | Corner |"
    set rule "|---|---|"
    foreach load $loads {
        foreach value {1 0} {
            append header " [direction $value] at [format %.0f [expr {$load * 1e15}]] fF (ps) |"
            append rule "---|"
        }
    }
    append header " dfxtp_1 (ps) | Run (s) |"
    append rule "---|---|"
    lappend lines $header $rule
    foreach result $results {
        dict with result {
            set line "| $cell | $corner |"
            foreach load $loads {
                foreach value {1 0} {
                    append line " [show [dict get $needs $load [direction $value]]] |"
                }
            }
            append line " [format %.0f [dict get $kit $corner]] | [format %.0f $seconds] |"
            lappend lines $line
        }
    }
    lappend lines "" "A width of none means that even the widest pulse, [lindex $widths end] ps, did not leave the new value on Q."
    lappend lines {*}[cinder::study::widths_table $sizes]
    return [join $lines \n]
}

proc cinder::study::pulse::main {arguments} {
    set settings [options $arguments]
    set root $cinder::study::root
    set folder [file join $root build study pulse]
    set copies [copies]
    set largest $cinder::study::largest_load

    set kit [dict create]
    foreach name [dict get $settings corners] {
        dict set kit $name [kit_pulse [kit_path $name] sky130_fd_sc_hd__dfxtp_1 CLK]
    }

    lassign [cinder::study::run_cells $settings $folder cinder::study::pulse::deck [list $copies]] runs sizes

    # A cell run from another file is a comparison, so it gets no row
    set results {}
    set rows {}
    foreach run $runs {
        dict with run {
            lassign $corner name - vdd
            set needs [judge [cinder::sizing::parse_measures $text] $copies $vdd]
        }
        lappend results [dict create cell $cell corner $name needs $needs seconds $seconds]
        lassign [worst [dict get $needs $largest]] direction width
        if {[dict exists $settings cdl $cell]} continue
        set load_text "[format %.0f [expr {$largest * 1e15}]] fF"
        set kit_text "dfxtp_1 [format %.0f [dict get $kit $name]] ps"
        if {$width eq ""} {
            lappend rows [list pulse_width $cell $name miss "no swept width up to [lindex $cinder::study::pulse::widths end] ps captures $direction at $load_text ($kit_text)"]
        } else {
            lappend rows [list pulse_width $cell $name pass "needs $width ps of CLK high at $load_text, $direction ($kit_text)"]
        }
    }

    cinder::study::write_results pulse [report $results $kit $sizes] $rows
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    cinder::study::pulse::main $argv
}
