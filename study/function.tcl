#!/usr/bin/env tclsh
# Function bench: capture with D moving at many offsets, and Q through the falling edge

source [file join [file dirname [file normalize [info script]]] study.tcl]
source [file join [file dirname [file normalize [info script]]] setup.tcl]

namespace eval cinder::study::function {
    variable cells {cinder_lrff_1b cinder_tcff_1b}
    variable corners {tt_025C_1v80 ss_100C_1v60}

    # Rising edges at 1, 2, 3 and 4 ns. The first two load the opposite
    # value, the third is the one under test and the fourth must take D.
    variable rises {1e-9 2e-9 3e-9 4e-9}
    variable period 1e-9
    variable tested 3e-9
    variable stop 5e-9

    # Offsets of D's 50 % point from the tested edge's, in ps
    variable reach 950
    variable step 25

    # Samples sit this far ahead of a clock edge's 50 % point, so before its
    # ramp starts. The quiet interval starts this long after a rising edge.
    variable lead 50e-12
    variable quiet 0.4e-9

    variable share 0.1

    # Offsets that measure setup in the same run. Longer ones move D inside
    # the window of the edge before, so they can't serve as the reference.
    variable settled 700
}

# Options

proc cinder::study::function::options {arguments} {
    variable cells
    variable corners
    return [cinder::study::options function.tcl $arguments $cells $corners]
}

# Stimulus

# PWL points of a signal that starts at initial and moves to each value of
# transitions ({time value} with time at the 50 % point) on a straight ramp
proc cinder::study::function::wave {initial transitions ramp vdd} {
    set level [expr {$initial ? $vdd : 0}]
    set points [list 0 $level]
    foreach transition $transitions {
        lassign $transition time value
        set start [expr {$time - $ramp / 2.0}]
        if {$start <= [lindex $points end-1]} {
            cinder::study::fail "transitions at [lindex $points end-1] s and $time s overlap"
        }
        lappend points $start $level
        set level [expr {$value ? $vdd : 0}]
        lappend points [expr {$time + $ramp / 2.0}] $level
    }
    return "PWL([join [lmap point $points {format %.6g $point}]])"
}

proc cinder::study::function::offsets {} {
    variable reach
    variable step
    set result {}
    for {set offset [expr {-$reach}]} {$offset <= $reach} {incr offset $step} {
        lappend result $offset
    }
    return $result
}

# Sample times in order: before the falling edge, then before the next
# rising edge, for each rising edge
proc cinder::study::function::samples {} {
    variable rises
    variable period
    variable lead
    set result {}
    foreach rise $rises {
        lappend result [expr {$rise + $period / 2.0 - $lead}] [expr {$rise + $period - $lead}]
    }
    return $result
}

# Copies as {index value offset}, both values over every offset
proc cinder::study::function::copies {} {
    set result {}
    set index 0
    foreach value {0 1} {
        foreach offset [offsets] {
            lappend result [list $index $value $offset]
            incr index
        }
    }
    return $result
}

proc cinder::study::function::deck {cell cdl corner copies} {
    variable rises
    variable period
    variable tested
    variable stop
    variable lead
    variable quiet
    lassign $corner name - vdd
    lassign [cinder::study::reference cinder_lrff_1b_imbalance] slew load
    set ramp [expr {$slew / 0.6}]

    set lines [list [cinder::study::header "$cell function at [llength $copies] D offsets" $corner [cinder::spice_options]]]
    lappend lines [cinder::study::subckt $cdl $cell $cell] ""
    lappend lines "VPWR vpwr 0 {vdd}"
    set clock {}
    foreach rise $rises {
        lappend clock [list $rise 1] [list [expr {$rise + $period / 2.0}] 0]
    }
    lappend lines "VCLK clk 0 [wave 0 $clock $ramp $vdd]" ""

    # D holds the opposite value through the two loading edges
    set measures {}
    foreach copy $copies {
        lassign $copy index value offset
        set move [expr {$tested + $offset * 1e-12}]
        lappend lines "VD$index d$index 0 [wave [expr {!$value}] [list [list $move $value]] $ramp $vdd]"
        lappend lines "X$index d$index clk q$index vpwr 0 $cell"
        lappend lines "C$index q$index 0 [format %g $load]"
        set number 0
        foreach time [samples] {
            lappend measures ".meas tran sample_${index}_$number FIND v(q$index) AT=[format %.6g $time]"
            incr number
        }
        if {$offset < 0} {
            set sense [expr {$value ? "RISE" : "FALL"}]
            lappend measures ".meas tran cross_$index WHEN v(q$index)=[expr {$vdd / 2.0}] $sense=1 TD=[format %.6g [expr {$tested - $lead}]]"
        }
        set number 0
        foreach rise $rises {
            set from [format %.6g [expr {$rise + $quiet}]]
            set to [format %.6g [expr {$rise + $period - $lead}]]
            lappend measures ".meas tran high_${index}_$number MAX v(q$index) FROM=$from TO=$to"
            lappend measures ".meas tran low_${index}_$number MIN v(q$index) FROM=$from TO=$to"
            incr number
        }
    }
    lappend lines "" ".save [join [lmap copy $copies {string cat v(q [lindex $copy 0] )}]]"
    lappend lines ".tran 10p [format %g $stop]" "" {*}$measures ""
    lappend lines .control "set num_threads=1" "set rndseed=1" run "rusage time" quit .endc .end
    return [join $lines \n]
}

# Judging

# 0 or 1 when the voltage is within share of VDD of that rail, else empty
proc cinder::study::function::level {voltage vdd} {
    variable share
    if {![string is double -strict $voltage]} {
        cinder::study::fail "Q level '$voltage' is not a number"
    }
    if {$voltage <= $share * $vdd} {
        return 0
    }
    if {$voltage >= (1.0 - $share) * $vdd} {
        return 1
    }
    return ""
}

# The value the tested edge should take, empty at offset 0 where D is
# halfway at the edge and either value is right
proc cinder::study::function::ideal {value offset} {
    if {$offset < 0} {
        return $value
    }
    if {$offset > 0} {
        return [expr {!$value}]
    }
    return ""
}

# One copy from its eight samples: the value the tested edge captured and
# every sample that is off a rail or off the value expected there. When
# D's move lies inside the window of the edge before (early) or after
# (late) the tested one, that edge may take either value. Samples listed
# in settling belong to a capture inside its setup window, which may still
# be resolving there, so they need not sit at a rail.
proc cinder::study::function::judge_copy {value offset voltages vdd {early 0} {late 0} {settling {}}} {
    if {[llength $voltages] != 8} {
        cinder::study::fail "copy at offset $offset has [llength $voltages] samples, not 8"
    }
    set levels [lmap voltage $voltages {level $voltage $vdd}]
    set old [expr {!$value}]
    set expected [list $old $old [expr {$early ? "" : $old}] [expr {$early ? "" : $old}] \
        "" "" [expr {$late ? "" : $value}] [expr {$late ? "" : $value}]]
    set faults {}
    foreach voltage $voltages level $levels want $expected number {0 1 2 3 4 5 6 7} {
        if {$level eq "" && $number in $settling} {
            continue
        }
        if {$level eq ""} {
            lappend faults "sample $number is [format %.3f $voltage] V, off both rails"
        } elseif {$want ne "" && $level != $want} {
            lappend faults "sample $number holds $level, not $want"
        }
    }
    foreach {first second} {0 1 2 3 4 5 6 7} {
        set pair [lrange $levels $first $second]
        if {"" ni $pair && [lindex $pair 0] != [lindex $pair 1]} {
            lappend faults "Q moved between samples $first and $second"
        }
    }
    return [dict create captured [lindex $levels 4] faults $faults]
}

# The setup and hold window of one value from {offset differs} pairs, as
# the span of the differing offsets and offset 0. It must be one unbroken
# run with a correct capture on both sides.
proc cinder::study::function::window {results} {
    if {[llength $results] == 0} {
        cinder::study::fail "no offset to find a window in"
    }
    set results [lsort -integer -index 0 $results]
    set offsets [lmap result $results {lindex $result 0}]
    if {0 ni $offsets} {
        cinder::study::fail "the offsets do not include the edge itself"
    }
    set low 0
    set high 0
    foreach result $results {
        lassign $result offset differs
        if {![string is boolean -strict $differs]} {
            cinder::study::fail "offset $offset has no verdict ($differs)"
        }
        if {$differs} {
            set low [expr {min($low, $offset)}]
            set high [expr {max($high, $offset)}]
        }
    }
    set fault ""
    foreach result $results {
        lassign $result offset differs
        if {$offset >= $low && $offset <= $high && $offset != 0 && !$differs} {
            set fault "the window is broken at $offset ps"
            break
        }
    }
    if {$fault eq "" && ($low == [lindex $offsets 0] || $high == [lindex $offsets end])} {
        set fault "the window reaches the end of the sweep"
    }
    return [dict create low $low high $high fault $fault]
}

# Largest max - min of Q over {label high low} intervals, as {label swing}
proc cinder::study::function::largest_swing {intervals} {
    if {[llength $intervals] == 0} {
        cinder::study::fail "no interval to take a swing from"
    }
    set worst ""
    foreach interval $intervals {
        lassign $interval label high low
        foreach value [list $high $low] {
            if {![string is double -strict $value]} {
                cinder::study::fail "$label has no number ($value)"
            }
        }
        set swing [expr {$high - $low}]
        if {$worst eq "" || $swing > [lindex $worst 1]} {
            set worst [list $label $swing]
        }
    }
    return $worst
}

# Both rows of one cell at one corner from its measures. The windows come
# first, from the tested edge, because they decide which copies may take
# either value at the edge before or after it.
proc cinder::study::function::judge {measures copies vdd} {
    variable share
    variable rises
    variable period
    set samples [dict create]
    set differs [dict create 0 {} 1 {}]
    foreach copy $copies {
        lassign $copy index value offset
        set voltages {}
        for {set number 0} {$number < 8} {incr number} {
            lappend voltages [cinder::sizing::measure $measures sample_${index}_$number]
        }
        dict set samples $index $voltages
        set captured [level [lindex $voltages 4] $vdd]
        set ideal [ideal $value $offset]
        dict lappend differs $value [list $offset [expr {$ideal ne "" && $captured ne $ideal}]]
    }

    set faults {}
    set windows [dict create]
    set low 0
    set high 0
    foreach value {0 1} {
        set window [window [dict get $differs $value]]
        dict set windows $value $window
        if {[dict get $window fault] ne ""} {
            lappend faults "D=$value: [dict get $window fault]"
        }
        set low [expr {min($low, [dict get $window low])}]
        set high [expr {max($high, [dict get $window high])}]
    }

    # a value whose settled copies did not capture has no setup
    set delays [delays $measures $copies]
    set setups [dict create]
    set capture_faults {}
    foreach value {0 1} {
        lassign [setup_or_fault [dict get $delays $value] $value $samples $copies] setup fault
        dict set setups $value $setup
        if {$fault ne ""} {
            lappend capture_faults $fault
        }
    }
    set faults [list {*}$capture_faults {*}$faults]

    set step [expr {round($period * 1e12)}]
    set intervals {}
    set places [dict create]
    foreach copy $copies {
        lassign $copy index value offset
        set window [dict get $windows $value]
        set early [expr {$offset + $step <= [dict get $window high]}]
        set late [expr {$offset - $step >= [dict get $window low]}]

        # captures inside the setup window, at the tested edge or the next
        set setup [dict get $setups $value]
        set settling {}
        set exempt {}
        if {$setup ne "" && [inside $offset $setup [dict get $window high]]} {
            lappend settling 4
            lappend exempt 2
        }
        if {$setup ne "" && [inside [expr {$offset - $step}] $setup [dict get $window high]]} {
            lappend settling 6
            lappend exempt 3
        }
        set copy_result [judge_copy $value $offset [dict get $samples $index] $vdd $early $late $settling]
        foreach fault [dict get $copy_result faults] {
            lappend faults "D=$value at $offset ps: $fault"
        }
        for {set number 0} {$number < [llength $rises]} {incr number} {
            if {$number in $exempt} continue
            set label "$value at $offset ps after edge [expr {$number + 1}]"
            lappend intervals [list $label [cinder::sizing::measure $measures high_${index}_$number] \
                [cinder::sizing::measure $measures low_${index}_$number]]
            dict set places $label [lrange [dict get $samples $index] [expr {2 * $number}] [expr {2 * $number + 1}]]
        }
    }
    if {[llength $faults] == 0} {
        set function [list pass "setup and hold window $low to $high ps"]
    } else {
        set count [llength $faults]
        set function [list miss "[lindex $faults 0] ($count [expr {$count == 1 ? "fault" : "faults"}])"]
    }

    lassign [largest_swing $intervals] where swing
    set percent [expr {100.0 * $swing / $vdd}]
    set falling [list [expr {$swing <= $share * $vdd ? "pass" : "miss"}] \
        [format "largest Q swing %.1f mV (%.2f %% of VDD), D=%s" [expr {$swing * 1e3}] $percent $where]]
    return [dict create function $function falling_edge $falling windows $windows setups $setups \
        faults $faults swing $swing percent $percent where $where ends [dict get $places $where]]
}

# Clock-to-Q at the tested edge of each value, value -> offset before the
# edge in ps -> delay in s, or "" for a copy that did not capture by the next
# edge. Only offsets that leave the edge before alone are taken.
proc cinder::study::function::delays {measures copies} {
    variable settled
    variable tested
    variable period
    set delays [dict create 0 {} 1 {}]
    foreach copy $copies {
        lassign $copy index value offset
        if {$offset >= 0 || -$offset > $settled} continue
        set key cross_$index
        if {![dict exists $measures $key]} {
            cinder::study::fail "measure $key is missing from the ngspice output"
        }
        if {[dict get $measures $key] eq "failed"} {
            dict set delays $value [expr {-$offset}] ""
            continue
        }
        set delay [expr {[cinder::sizing::measure $measures $key] - $tested}]
        dict set delays $value [expr {-$offset}] [expr {$delay > 0.9 * $period ? "" : $delay}]
    }
    return $delays
}

# Setup of each value in ps from the copies' clock-to-Q at the tested edge,
# by the setup bench's push-out rule
proc cinder::study::function::setups {measures copies} {
    set delays [delays $measures $copies]
    set result [dict create]
    foreach value {0 1} {
        dict set result $value [lindex [cinder::study::setup::setup_time [dict get $delays $value]] 0]
    }
    return $result
}

# Setup of one value, or empty with a fault when the copies that D left
# longest before the edge did not capture in time. The fault gives Q at the
# samples around the tested edge of the copy at the longest offset.
proc cinder::study::function::setup_or_fault {delays value samples copies} {
    # too few offsets is a fault of the bench, not of the cell
    if {[dict size $delays] < 2} {
        cinder::study::fail "setup search needs at least two offsets"
    }
    if {![catch {cinder::study::setup::setup_time $delays} result options]} {
        return [list [lindex $result 0] ""]
    }
    if {[dict get $options -errorcode] ne {CINDER STUDY}} {
        return -options $options $result
    }
    set longest [tcl::mathfunc::max {*}[dict keys $delays]]
    foreach copy $copies {
        lassign $copy index copy_value offset
        if {$copy_value == $value && $offset == -$longest} {
            set voltages [dict get $samples $index]
            return [list "" [format "D=%s: %s; with D moved %d ps before the tested edge, Q sat at %.3f V before it and %.3f V before the falling edge after it" \
                $value [string range $result [string length "study: "] end] $longest [lindex $voltages 3] [lindex $voltages 4]]]
        }
    }
    cinder::study::fail "no copy of D=$value at -$longest ps"
}

# Whether D's move at offset lies inside the capture window that runs from
# the setup time before the edge to the window's hold side
proc cinder::study::function::inside {offset setup high} {
    foreach value [list $offset $setup $high] {
        if {![string is double -strict $value]} {
            cinder::study::fail "window bound '$value' is not a number"
        }
    }
    return [expr {$offset > -$setup && $offset <= $high}]
}

# The measures of one run as text. A copy whose Q never crosses after the
# tested edge fails its cross measure, which ngspice reports as an error.
# That is a finding about the cell, so the pair of lines becomes a failed
# measure that judging reads. Any other error still stops the run.
proc cinder::study::function::read_run {path} {
    set lines [split [cinder::study::read_text $path] \n]
    set kept {}
    set failed {}
    for {set number 0} {$number < [llength $lines]} {incr number} {
        set line [lindex $lines $number]
        if {[regexp {^Error: measure\s+(cross_[0-9]+)\s+when\(WHEN\) : out of interval$} $line -> name]
                && [regexp -nocase "^\\s*\\.meas tran $name when .* failed!\\s*\$" [lindex $lines [expr {$number + 1}]]]} {
            lappend failed "$name = failed"
            incr number
            continue
        }
        lappend kept $line
    }
    set text [join $kept \n]
    cinder::study::check_log $path $text
    return [join [list $text {*}$failed] \n]
}

# Report

proc cinder::study::function::report {results sizes} {
    variable reach
    variable step
    variable settled
    lassign [cinder::study::reference cinder_lrff_1b_imbalance] slew load
    set lines [list "## Function and the falling edge" ""]
    lappend lines "Each cell is run as [llength [copies]] copies on one clock of 1 ns period, each loaded with the opposite value by two captures\
        and then given D at an offset from the third rising edge, every $step ps from -$reach to +$reach ps, for both values\
        ([format %.0f [expr {$slew * 1e12}]] ps clock and D transitions, [format %.0f [expr {$load * 1e15}]] fF on Q, the sign-off's simulator options `[cinder::spice_options]`)."
    lappend lines "Q is sampled just before every clock edge and must sit within 10 % of a rail, hold the value D had at the tested edge\
        outside one unbroken setup and hold window, and hold D one edge later whatever the offset. The exception is an offset\
        that puts D's move inside the window of the next edge (or of the edge before), which that edge is then free to miss,\
        because it is a capture inside the window of its own."
    lappend lines "From 0.4 ns after each rising edge to just before the next one, which takes in the falling edge and the whole low phase,\
        Q may move by no more than 10 % of VDD."
    lappend lines "A capture whose D moved inside the setup window of its edge may still be resolving 0.45 ns later, as in any flip-flop,\
        so for such a copy the sample before that edge's falling edge need not sit at a rail and the swing after that edge is not\
        judged. Its captured value still counts in the window, and Q must be at a rail before the next rising edge. The setup\
        window is measured in the same run by the setup bench's rule (clock-to-Q 10 % over its value with D settled $settled ps\
        before the edge)." ""
    lappend lines "| Cell | Corner | Window D=1 (ps) | Window D=0 (ps) | Setup D=1 (ps) | Setup D=0 (ps) | Function | Largest swing (mV) | Falling edge | Run (s) |"
    lappend lines "|---|---|---|---|---|---|---|---|---|---|"
    foreach result $results {
        dict with result {
            set spans [lmap value {1 0} {
                set span [dict get $windows $value]
                format "%d to %d" [dict get $span low] [dict get $span high]
            }]
            lappend lines [format "| %s | %s | %s | %s | %s | %s | %s | %.1f (%.2f %%) | %s | %.0f |" $cell $corner \
                {*}$spans {*}[lmap value {1 0} {expr {[dict get $setups $value] eq "" ? "no capture" : [dict get $setups $value]}}] \
                [lindex $function 0] [expr {$swing * 1e3}] $percent [lindex $falling_edge 0] $seconds]
        }
    }
    set notes {}
    foreach result $results {
        dict with result {
            foreach fault [lrange $faults 0 5] {
                lappend notes "| $cell | $corner | $fault |"
            }
            if {[llength $faults] > 6} {
                lappend notes "| $cell | $corner | and [expr {[llength $faults] - 6}] more |"
            }
        }
    }
    if {[llength $notes] > 0} {
        lappend lines "" "| Cell | Corner | Fault |" "|---|---|---|" {*}$notes
    }
    lappend lines "" "| Cell | Corner | Largest swing in | Q before the falling edge (V) | Q before the next rising edge (V) |"
    lappend lines "|---|---|---|---|---|"
    foreach result $results {
        dict with result {
            lappend lines [format "| %s | %s | D=%s | %.3f | %.3f |" $cell $corner $where {*}$ends]
        }
    }
    lappend lines "" "A window is the span of offsets whose capture differs from D at the edge, together with the edge itself,\
        so a negative edge is the setup side and a positive one the hold side. The last table shows where the largest swing\
        of each run lies and what Q was just before and just after the falling edge of that interval, so a capture that is\
        still completing can be told from one that the falling edge undoes."
    lappend lines {*}[cinder::study::widths_table $sizes]
    return [join $lines \n]
}

proc cinder::study::function::main {arguments} {
    set settings [options $arguments]
    set root $cinder::study::root
    set folder [file join $root build study function]
    set copies [copies]

    lassign [cinder::study::run_cells $settings $folder cinder::study::function::deck [list $copies] \
        cinder::study::function::read_run] runs sizes

    set results {}
    set rows {}
    foreach run $runs {
        dict with run {
            lassign $corner name - vdd
            set result [judge [cinder::sizing::parse_measures $text] $copies $vdd]
        }
        dict set result cell $cell
        dict set result corner $name
        dict set result seconds $seconds
        lappend results $result
        foreach key {function falling_edge} {
            lappend rows [list $key $cell $name {*}[dict get $result $key]]
        }
    }

    cinder::study::write_results function [report $results $sizes] $rows
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    cinder::study::function::main $argv
}
