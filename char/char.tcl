#!/usr/bin/env tclsh
# Characterisation of the one-bit flip-flops on their extracted netlists

set cinder_char_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $cinder_char_root study study.tcl]

namespace eval cinder::char {
    variable root $::cinder_char_root

    # Table grid: CLK transition (20 to 80 %, ns) by load on Q (pF). The
    # reference point of the balance rows (50 ps, 5 fF) is one of the points.
    variable clock_slews {0.01 0.05 0.15 0.5}
    variable loads {0.0005 0.005 0.02 0.06 0.16}

    # Each cell's grid ends at its max_capacitance, the load at which its Q
    # transition at ss_100C_1v60 stays within 1.5 ns (the kit's
    # default_max_transition). The TGFF reads 1.64 ns at 160 fF. The LRFF
    # cells drive Q high through a pfet sized for balance at 5 fF and read
    # 1.79 ns at 60 fF.
    variable cell_loads {
        cinder_tgff_1b {0.0005 0.005 0.02 0.06 0.14}
        cinder_lrff_1b {0.0005 0.005 0.015 0.045}
        cinder_lrffdt_1b {0.0005 0.005 0.015 0.045}
    }

    # Setup and hold grid: CLK transition by D transition (ns). The CLK
    # transitions must be points of the table grid, whose delays are the
    # settled references of the searches.
    variable constraint_slews {0.05 0.5}
    variable data_slews {0.05 0.5}

    # Settled phases (s): CLK high and low for 3 ns, D moved 2.7 ns before
    # the edge it is captured at. The table runs hold each phase for 4 ns,
    # so that Q settles at the largest load before CLK falls.
    variable phase 3e-9
    variable table_phase 4e-9
    variable settle 2.7e-9

    # A search trial passes when Q reaches the new value with clock-to-Q at
    # most this share past its settled value
    variable push 0.1

    # Q is judged this long after the edge of a search trial (s), so that a
    # capture that is undone while CLK stays high fails. With D falling just
    # inside its hold, the dual-threshold LRFF at ss_100C_1v60 leaves DB
    # part-way up at the edge, MN2 drains M, and Q falls back to 0; the
    # later D falls, the later Q is lost (3.7 ns after the edge with D
    # falling 104 ps before it, in the characterisation note).
    variable keep 12e-9

    # Searches as kind -> {lower upper iterations}, in s. Every trial at
    # upper must pass and the bisection keeps the passing side, so setup
    # and hold are bisected to 1.2 ps, within the 2 ps that the Liberty may
    # be off.
    variable searches {
        setup {-0.4e-9 2.0e-9 11}
        hold {-1.0e-9 1.4e-9 11}
        high {0 1.2e-9 7}
        low {0 2.0e-9 8}
    }

    # Integration and the largest transient step (s). ngspice's default
    # chgtol of 1e-14 C is more charge than a node of the cell moves, so
    # the truncation error seldom limits a step and Q's edge at 0.5 fF
    # gets few points: transitions read 5 to 9 % slow. At 3e-16 C the
    # steps follow the edges. Gear's rule, because the trapezoidal rule
    # rings at long steps in a quiet state and reads sub-nA leakage off by
    # about 1 nA.
    variable integration "method=gear trtol=0.15 chgtol=3e-16"
    variable step_limit 100e-12

    # Leakage: each state is held this long and its current averaged over
    # the last part (s). Nodes that only leakage moves settle over tens of
    # us: the dual-threshold LRFF's c0d0q0 reads 28.3 pA after 0.4 us,
    # 23.3 pA after 4 us and 18.1 pA after 40 us, against 18.5 pA at the
    # DC operating point.
    variable leakage_hold 100e-6
    variable leakage_average 10e-6
    variable leakage_step 1e-6

    # Energy of a table edge is integrated from its start over this
    # window (s), which ends before the next CLK edge of the slowest ramp
    variable energy_window 3.5e-9

    variable cells {cinder_tgff_1b cinder_lrff_1b cinder_lrffdt_1b}
    variable corners {tt_025C_1v80 ss_100C_1v60}
    variable states {c0d0q0 c0d0q1 c0d1q0 c0d1q1 c1d0q0 c1d0q1 c1d1q0 c1d1q1}
}

proc cinder::char::fail {message} {
    return -code error -errorcode {CINDER CHAR} "char: $message"
}

# Numbers

# A straight ramp's full length for a 20 to 80 % transition
proc cinder::char::ramp {slew} {
    return [expr {$slew / 0.6}]
}

proc cinder::char::number {value} {
    return [format %.6g $value]
}

# Piece-wise linear points {time value ...} as ngspice takes them in a
# netlist and in alter. Times must rise.
proc cinder::char::pwl_check {points} {
    if {[llength $points] % 2 || [llength $points] < 2} {
        fail "PWL points '$points' are not pairs"
    }
    set last ""
    foreach {time value} $points {
        if {$last ne "" && $time <= $last} {
            fail "PWL time [number $time] does not follow [number $last]"
        }
        set last $time
    }
}

proc cinder::char::pwl {points} {
    pwl_check $points
    return "PWL([join [lmap point $points {number $point}]])"
}

proc cinder::char::pwl_alter {source points} {
    pwl_check $points
    return "alter @$source\[pwl\] = \[ [join [lmap point $points {number $point}]] \]"
}

# Edges as {time level slew}, time at the 50 % point, into PWL points that
# start at level start
proc cinder::char::edges_pwl {start edges vdd} {
    set level $start
    set points [list 0 [expr {$level * $vdd}]]
    foreach edge $edges {
        lassign $edge time to slew
        if {$to == $level} {
            fail "edge at [number $time] does not change the level"
        }
        set half [expr {[ramp $slew] / 2.0}]
        lappend points [expr {$time - $half}] [expr {$level * $vdd}] [expr {$time + $half}] [expr {$to * $vdd}]
        set level $to
    }
    return $points
}

# Stimulus of the table runs

# One table run: a loading capture of 0, then for each CLK transition a
# capture of 1 (rise) and of 0 (fall), each after 4 ns of CLK high and low
# with D moved 2.7 ns before the edge, or after phase with D moved lead
# before it where those are given. Returns clock edges, data edges and the
# measured edges as {kind index time} with the stop time.
proc cinder::char::table_stimulus {slews reference_slew data_slew {phase ""} {lead ""}} {
    variable table_phase
    variable settle
    if {$phase eq ""} {
        set phase $table_phase
    }
    if {$lead eq ""} {
        set lead $settle
    }
    set first 0.5e-9
    set clock [list [list $first 1 $reference_slew] [list [expr {$first + $phase}] 0 $reference_slew]]
    set data {}
    set measured {}
    set time [expr {$first + 2 * $phase}]
    set index 0
    foreach slew $slews {
        foreach {kind value} {rise 1 fall 0} {
            lappend data [list [expr {$time - $lead}] $value $data_slew]
            lappend clock [list $time 1 $slew] [list [expr {$time + $phase}] 0 $slew]
            lappend measured [list $kind $index $time $slew]
            set time [expr {$time + 2 * $phase}]
        }
        incr index
    }
    return [list $clock $data $measured [expr {$time - $phase + 0.1e-9}]]
}

# The pins run: CLK edges with D and Q held at 0, one pair per CLK
# transition, then D edges while CLK is high and while it is low, one pair
# per D transition. Returns clock edges, data edges, the measured events as
# {pin kind index time state} and the stop time.
proc cinder::char::pins_stimulus {slews data_slews reference_slew} {
    variable phase
    set first 0.5e-9
    set clock [list [list $first 1 $reference_slew] [list [expr {$first + $phase}] 0 $reference_slew]]
    set data {}
    set events {}
    set time [expr {$first + 2 * $phase}]
    set index 0
    foreach slew $slews {
        lappend clock [list $time 1 $slew] [list [expr {$time + $phase}] 0 $slew]
        lappend events [list CLK rise $index $time c] [list CLK fall $index [expr {$time + $phase}] c]
        set time [expr {$time + 2 * $phase}]
        incr index
    }

    # D moves 2 ns apart, well clear of the CLK edges
    foreach state {high low} {
        if {$state eq "high"} {
            lappend clock [list $time 1 $reference_slew]
        } else {
            lappend clock [list $time 0 $reference_slew]
        }
        set move [expr {$time + 1e-9}]
        set index 0
        foreach slew $data_slews {
            lappend data [list $move 1 $slew] [list [expr {$move + 2e-9}] 0 $slew]
            lappend events [list D rise $index $move $state] [list D fall $index [expr {$move + 2e-9}] $state]
            set move [expr {$move + 4e-9}]
            incr index
        }
        set time [expr {$move + 1e-9}]
    }
    return [list $clock $data $events [expr {$time - 0.5e-9}]]
}

# The leakage run: a capture of 0, the four CLK and D states with Q low,
# a capture of 1 and the four states with Q high. Each step moves one pin
# and holds the state it reaches; D's move before the capture of 1 is held
# for 3 ns and not measured. Returns clock edges, data edges, each state as
# {name end} and the stop time.
proc cinder::char::leakage_stimulus {slew} {
    variable leakage_hold
    set steps {
        {clock 1 c1d0q0} {data 1 c1d1q0} {clock 0 c0d1q0} {data 0 c0d0q0}
        {data 1 {}} {clock 1 c1d1q1} {data 0 c1d0q1} {clock 0 c0d0q1} {data 1 c0d1q1}
    }
    set edges [dict create clock {} data {}]
    set states {}
    set time 0.5e-9
    foreach step $steps {
        lassign $step pin level state
        dict lappend edges $pin [list $time $level $slew]
        if {$state eq ""} {
            set time [expr {$time + 3e-9}]
            continue
        }
        set time [expr {$time + $leakage_hold}]
        lappend states [list $state $time]
    }
    return [list [dict get $edges clock] [dict get $edges data] $states $time]
}

# Search trials

# One trial of a search at x (s), as clock and data edges, the measured
# edge, the value captured and the stop time, which lies keep (s) after
# the latest edge of the search. Q is loaded with the other value by a
# capture at 0.5 ns first.
#   setup: D moves to value x before the edge
#   hold:  D moves to value 2.7 ns before the edge and back x after it
#   high:  CLK stays high for x after the edge
#   low:   CLK stays low for x before the edge
proc cinder::char::trial {kind value x clock_slew data_slew {keep ""}} {
    variable phase
    variable settle
    variable searches
    if {![dict exists $searches $kind]} {
        fail "no search kind $kind"
    }
    if {$keep eq ""} {
        set keep $cinder::char::keep
    }
    set first 0.5e-9
    set other [expr {!$value}]
    set upper [lindex [dict get $searches $kind] 1]
    set clock [list [list $first 1 $clock_slew] [list [expr {$first + $phase}] 0 $clock_slew]]
    set edge [expr {$first + 2 * $phase}]
    set stop [expr {$edge + $keep}]
    switch -- $kind {
        setup {
            set data [list [list [expr {$edge - $x}] $value $data_slew]]
        }
        hold {
            set data [list [list [expr {$edge - $settle}] $value $data_slew] \
                [list [expr {$edge + $x}] $other $data_slew]]
        }
        high {
            if {$keep < $upper + 1.5e-9} {
                fail "a CLK-high trial judged [number $keep] s after its edge ends within 1.5 ns of its longest pulse"
            }
            set data [list [list [expr {$edge - $settle}] $value $data_slew]]
        }
        low {
            set edge [expr {$first + $phase + $x}]
            set stop [expr {$first + $phase + $upper + $keep}]
            set data [list [list [expr {$first + $phase / 2.0}] $value $data_slew]]
        }
        default {fail "no search kind $kind"}
    }
    lappend clock [list $edge 1 $clock_slew]
    if {$kind eq "high"} {
        lappend clock [list [expr {$edge + $x}] 0 $clock_slew]
    }
    return [list $clock $data $edge $stop]
}

# Deck

proc cinder::char::netlist {path cell} {
    if {![file readable $path]} {
        fail "no extracted netlist at $path; run make extract"
    }
    set text [cinder::read_text $path]
    if {![regexp -line "^\\.subckt $cell D CLK Q VPWR VGND\$" $text]} {
        fail "$path has no .subckt $cell D CLK Q VPWR VGND"
    }
    if {![regexp -line {^R\S* } $text]} {
        fail "$path holds no wire resistance; flip-flops are extracted with parasitics = \"rc\""
    }
    return $text
}

# Index of a grid point, to within rounding
proc cinder::char::index_of {list value what} {
    set index 0
    foreach point $list {
        if {abs($point - $value) <= 1e-9 * abs($point)} {
            return $index
        }
        incr index
    }
    fail "$what [number $value] is not a point of [join $list {, }]"
}

# Lines of one trial's control code: the sources are set for x, the run
# made, and pass set to 1 where Q went from the other value to value with
# clock-to-Q within push of the reference, held in the variable ref_NAME.
# Times that depend on x are written as x plus a constant, through $xv.
proc cinder::char::trial_lines {kind value clock_slew data_slew vdd ref {step ""} {keep ""}} {
    variable push
    variable step_limit
    if {$step eq ""} {
        set step $step_limit
    }
    set half [expr {$vdd / 2.0}]
    set low [number [expr {0.1 * $vdd}]]
    set high [number [expr {0.9 * $vdd}]]

    # Each PWL time is a + b x; a and b come from two trials at x = 0 and 1 ns
    lassign [trial $kind $value 0 $clock_slew $data_slew $keep] clock0 data0 edge0 stop
    lassign [trial $kind $value 1e-9 $clock_slew $data_slew $keep] clock1 data1 edge1
    set edge_slope [number [expr {($edge1 - $edge0) / 1e-9}]]

    # Q is read just before the measured edge
    set lines [list "let qbt = [number [expr {$edge0 - [ramp $clock_slew] / 2.0 - 20e-12}]] + $edge_slope * \$xv" \
        "set qbv = \"\$&qbt\""]
    foreach {source level edges0 edges1} [list VCLK 0 $clock0 $clock1 VD [expr {!$value}] $data0 $data1] {
        set points0 [edges_pwl $level $edges0 $vdd]
        set points1 [edges_pwl $level $edges1 $vdd]
        set words {}
        set count 0
        foreach {time0 level0} $points0 {time1 level1} $points1 {
            set slope [expr {($time1 - $time0) / 1e-9}]
            if {abs($slope) < 1e-9} {
                lappend words [number $time0]
            } else {
                lappend lines "let [string tolower $source]_$count = [number $time0] + [number $slope] * \$xv"
                lappend words "\$&[string tolower $source]_$count"
            }
            lappend words [number $level0]
            incr count
        }
        lappend lines "alter @$source\[pwl\] = \[ [join $words] \]"
    }
    set edge_expression [expr {$edge1 == $edge0 ? [number $edge0] : "[number $edge0] + $edge_slope * \$xv"}]
    set before [expr {$value ? "lt $low" : "gt $high"}]
    set after [expr {$value ? "gt $high" : "lt $low"}]
    lappend lines "tran 1p [number $stop] 0 [number $step]" \
        "let edge = $edge_expression" \
        "meas tran qb FIND v(q) AT=\$qbv" \
        "meas tran qe FIND v(q) AT=[number [expr {$stop - 10e-12}]]" \
        "let pass = 0" \
        "let delay = -1" \
        "if qb $before and qe $after" \
        "  meas tran tq WHEN v(q)=[number $half] CROSS=LAST" \
        "  let delay = tq - edge" \
        "  if delay le ($ref * [number [expr {1.0 + $push}]])" \
        "    let pass = 1" \
        "  end" \
        "end"
    return $lines
}

# Control code of one bisection: the trial is run at upper first, which
# must pass, then iterations times between the bounds. Every trial prints
# a line "trial NAME x qb qe delay reference pass" and the search ends with
# "search NAME upper lower". A step, a count of iterations or a time
# after the edge at which Q is judged, given, replaces the characteriser's
# own.
proc cinder::char::search_lines {name kind value clock_slew data_slew vdd ref {step ""} {count ""} {keep ""}} {
    variable searches
    lassign [dict get $searches $kind] lower upper iterations
    if {$count ne ""} {
        set iterations $count
    }
    if {$kind in {high low}} {
        # the pulse must hold both of its ramps
        set lower [expr {[ramp $clock_slew] + 1e-12}]
    }
    set trial [trial_lines $kind $value $clock_slew $data_slew $vdd $ref $step $keep]
    set lines [list "* search $name" "set upper = [number $upper]" "set lower = [number $lower]"]
    lappend lines "set xv = \$upper" {*}$trial \
        "echo \"trial $name \$xv \$&qb \$&qe \$&delay $ref \$&pass\""
    lappend lines "repeat $iterations" \
        "  let x = (\$upper + \$lower) / 2" \
        "  set xv = \"\$&x\""
    foreach line $trial {
        lappend lines "  $line"
    }
    lappend lines "  echo \"trial $name \$xv \$&qb \$&qe \$&delay $ref \$&pass\"" \
        "  if pass eq 1" \
        "    set upper = \"\$xv\"" \
        "  else" \
        "    set lower = \"\$xv\"" \
        "  end" \
        "end" \
        "echo \"search $name \$upper \$lower\""
    return $lines
}

# Energy window of a pins-run edge (s): a CLK edge's ends half a ns before
# the next CLK edge can start, a D edge's before the next D edge
proc cinder::char::pin_window {pin} {
    variable phase
    return [expr {$pin eq "CLK" ? $phase - 0.5e-9 : 1.5e-9}]
}

# Name of a table measure: kind, CLK transition index, load index
proc cinder::char::table_name {what kind slew load} {
    return "${what}_[string index $kind 0]_${slew}_$load"
}

# The whole session of one cell at one corner
# The load grid of a cell (pF)
proc cinder::char::cell_loads {cell} {
    variable loads
    variable cell_loads
    if {[dict exists $cell_loads $cell]} {
        return [dict get $cell_loads $cell]
    }
    return $loads
}

proc cinder::char::deck {cell subckt corner options} {
    variable clock_slews
    variable constraint_slews
    variable data_slews
    variable energy_window
    variable leakage_average
    variable step_limit
    variable states
    lassign $corner name process vdd temp
    set loads [cell_loads $cell]
    lassign [cinder::study::reference cinder_lrff_1b_imbalance] reference_slew reference_load
    set reference_slew [expr {$reference_slew * 1e9}]
    set reference_load [expr {$reference_load * 1e12}]
    set reference_index [index_of $loads $reference_load "the reference load"]
    index_of $clock_slews $reference_slew "the reference CLK transition"
    index_of $data_slews $reference_slew "the reference D transition"
    set largest [expr {[llength $loads] - 1}]
    foreach slew $constraint_slews {
        index_of $clock_slews $slew "the constraint CLK transition"
    }
    set half [expr {$vdd / 2.0}]
    set low [expr {0.2 * $vdd}]
    set high [expr {0.8 * $vdd}]
    set ns 1e-9

    set lines [list [cinder::study::header "$cell characterisation" $corner $options]]
    lappend lines $subckt "" \
        "VPWR vpwr 0 {vdd}" \
        "VCLK clk 0 PWL(0 0 1 0)" \
        "VD d 0 PWL(0 0 1 0)" \
        "X0 d clk q vpwr 0 $cell" \
        "CL q 0 [number [expr {[lindex $loads 0] * 1e-12}]]" \
        ".save v(q) v(clk) v(d) i(vpwr) i(vclk) i(vd)" \
        "" .control "set num_threads=1" "set rndseed=1" "option noinit $cinder::char::integration"

    # Tables: one run per load
    set slews_s [lmap slew $clock_slews {expr {$slew * $ns}}]
    lassign [table_stimulus $slews_s [expr {$reference_slew * $ns}] [expr {$reference_slew * $ns}]] clock data measured stop
    lappend lines [pwl_alter VCLK [edges_pwl 0 $clock $vdd]] [pwl_alter VD [edges_pwl 0 $data $vdd]]
    foreach load $loads load_index [lsort -integer [lsearch -all $loads *]] {
        lappend lines "* table run at [number $load] pF" "alter CL [number [expr {$load * 1e-12}]]" \
            "tran 1p [number $stop] 0 [number $step_limit]"
        foreach edge $measured {
            lassign $edge kind index time slew
            set direction [expr {$kind eq "rise" ? "RISE" : "FALL"}]
            set from [number [expr {$time - 1e-9}]]
            set start [expr {$time - [ramp $slew] / 2.0 - 10e-12}]
            set first [expr {$kind eq "rise" ? $low : $high}]
            set second [expr {$kind eq "rise" ? $high : $low}]
            lappend lines \
                "meas tran [table_name delay $kind $index $load_index] TRIG v(clk) VAL=[number $half] TD=$from RISE=1 TARG v(q) VAL=[number $half] TD=$from $direction=1" \
                "meas tran [table_name slew $kind $index $load_index] TRIG v(q) VAL=[number $first] TD=$from $direction=1 TARG v(q) VAL=[number $second] TD=$from $direction=1" \
                "meas tran [table_name charge $kind $index $load_index] INTEG i(vpwr) FROM=[number $start] TO=[number [expr {$start + $energy_window}]]" \
                "meas tran [table_name before $kind $index $load_index] FIND v(q) AT=[number [expr {$start - 10e-12}]]" \
                "meas tran [table_name after $kind $index $load_index] FIND v(q) AT=[number [expr {$start + $energy_window}]]"
        }
        # settled references of the searches
        if {$load_index == 0 || $load_index == $largest} {
            foreach slew $constraint_slews {
                set index [index_of $clock_slews $slew "the constraint CLK transition"]
                foreach kind {rise fall} {
                    lappend lines "set ref_[string index $kind 0]_${index}_$load_index = \"\$&[table_name delay $kind $index $load_index]\""
                }
            }
        }
    }

    # Pins: CLK and D edges that do not move Q
    set data_s [lmap slew $data_slews {expr {$slew * $ns}}]
    lassign [pins_stimulus $slews_s $data_s [expr {$reference_slew * $ns}]] clock data events stop
    lappend lines "* pins run" "alter CL [number [expr {$reference_load * 1e-12}]]" \
        [pwl_alter VCLK [edges_pwl 0 $clock $vdd]] [pwl_alter VD [edges_pwl 0 $data $vdd]] \
        "tran 1p [number $stop] 0 [number $step_limit]"
    foreach event $events {
        lassign $event pin kind index time state
        set slew [expr {$pin eq "CLK" ? [lindex $slews_s $index] : [lindex $data_s $index]}]
        set start [expr {$time - [ramp $slew] / 2.0 - 10e-12}]
        set source [expr {$pin eq "CLK" ? "vclk" : "vd"}]
        set label "[string tolower $pin]_[string index $kind 0]_${index}_$state"
        set window [pin_window $pin]
        lappend lines \
            "meas tran supply_$label INTEG i(vpwr) FROM=[number $start] TO=[number [expr {$start + $window}]]" \
            "meas tran pin_$label INTEG i($source) FROM=[number $start] TO=[number [expr {$start + [ramp $slew] + 0.3e-9}]]" \
            "meas tran q_$label FIND v(q) AT=[number [expr {$start + $window}]]"
    }

    # Leakage
    lassign [leakage_stimulus [expr {$reference_slew * $ns}]] clock data ends stop
    lappend lines "* leakage run" [pwl_alter VCLK [edges_pwl 0 $clock $vdd]] [pwl_alter VD [edges_pwl 0 $data $vdd]] \
        "tran 1p [number $stop] 0 [number $cinder::char::leakage_step]"
    foreach item $ends {
        lassign $item state end
        lappend lines \
            "meas tran leak_$state AVG i(vpwr) FROM=[number [expr {$end - $leakage_average - 1e-9}]] TO=[number [expr {$end - 1e-9}]]" \
            "meas tran leak_clk_$state AVG i(vclk) FROM=[number [expr {$end - $leakage_average - 1e-9}]] TO=[number [expr {$end - 1e-9}]]" \
            "meas tran leak_d_$state AVG i(vd) FROM=[number [expr {$end - $leakage_average - 1e-9}]] TO=[number [expr {$end - 1e-9}]]" \
            "meas tran state_$state FIND v(q) AT=[number [expr {$end - 1e-9}]]"
    }

    # Searches at the smallest load, where a push-out is the largest share
    # of clock-to-Q, and CLK high also at the largest, where the capture
    # that a short high phase may undo is slowest (R10)
    lappend lines "alter CL [number [expr {[lindex $loads 0] * 1e-12}]]"
    foreach slew $constraint_slews {
        set clock_index [index_of $clock_slews $slew "the constraint CLK transition"]
        foreach data_slew $data_slews data_index [lsort -integer [lsearch -all $data_slews *]] {
            foreach kind {setup hold} {
                foreach value {1 0} {
                    # a hold of D rising is the hold of a captured 0
                    set edge [expr {$kind eq "setup" ? ($value ? "r" : "f") : ($value ? "f" : "r")}]
                    set name "${kind}_${edge}_${clock_index}_$data_index"
                    set ref "\$ref_[expr {$value ? "r" : "f"}]_${clock_index}_0"
                    lappend lines {*}[search_lines $name $kind $value [expr {$slew * $ns}] [expr {$data_slew * $ns}] $vdd $ref]
                }
            }
        }
    }
    set clock_index [index_of $clock_slews $reference_slew "the reference CLK transition"]
    foreach {kind load_index} [list low 0 high 0 high $largest] {
        lappend lines "alter CL [number [expr {[lindex $loads $load_index] * 1e-12}]]"
        foreach value {1 0} {
            set ref "\$ref_[expr {$value ? "r" : "f"}]_${clock_index}_$load_index"
            lappend lines {*}[search_lines "${kind}_[expr {$value ? "r" : "f"}]_$load_index" $kind $value \
                [expr {$reference_slew * $ns}] [expr {$reference_slew * $ns}] $vdd $ref]
        }
    }
    lappend lines "rusage time" quit .endc .end
    return [join $lines \n]
}

# Keys of the signoff/pending rows of one bench, study:BENCH:KEY, which
# make its failing rows known misses
proc cinder::char::listed {path bench} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set result {}
    foreach line [split [cinder::read_text $path] \n] {
        if {[regexp "^study:$bench:(\\S+)" $line -> key]} {
            lappend result $key
        }
    }
    return $result
}

# A bench's report, written to FOLDER/report.md
proc cinder::char::write_report {folder lines} {
    file mkdir $folder
    set channel [open [file join $folder report.md] w]
    puts $channel [join $lines \n]
    close $channel
}

# Prints a bench's rows {A B C verdict figure ...}, one a line, and returns
# 1 where any of them fails
proc cinder::char::print_rows {rows} {
    set failed 0
    foreach row $rows {
        lassign $row first second third verdict figure
        puts "$first $second $third: $verdict, $figure"
        if {$verdict eq "fail"} {
            set failed 1
        }
    }
    return $failed
}

# Reading a session

# Every line that ngspice prints about a problem fails the session, and so
# does a log that ends before the run does
proc cinder::char::read_log {path} {
    if {![file readable $path]} {
        fail "no ngspice log at $path"
    }
    set text [cinder::read_text $path]
    foreach line [split $text \n] {
        foreach pattern {{[Ee]rror} {[Ww]arning} {[Ff]atal} {[Ii]nterrupted} {[Tt]imestep too small} {singular matrix} {failed}} {
            if {[regexp $pattern $line]} {
                fail "$path: ngspice reported '[string trim $line]'"
            }
        }
    }
    if {![regexp {Total analysis time \(seconds\) = ([0-9.]+)} $text]} {
        fail "$path ends before the run does"
    }
    return $text
}

proc cinder::char::value {measures name} {
    if {![dict exists $measures $name]} {
        fail "measure $name is missing from the ngspice output"
    }
    set value [dict get $measures $name]
    if {![string is double -strict $value] || [string match -nocase *n* $value]} {
        fail "measure $name is '$value', not a number"
    }
    return $value
}

proc cinder::char::at_rail {voltage level vdd} {
    if {$level} {
        return [expr {$voltage >= 0.9 * $vdd}]
    }
    return [expr {$voltage <= 0.1 * $vdd}]
}

# Whether a trial passes: Q held the other value before the edge, reached
# value after it, and clock-to-Q is at most push past the reference
proc cinder::char::trial_passes {value before after delay reference vdd} {
    variable push
    foreach number [list $before $after $delay $reference] {
        if {![string is double -strict $number]} {
            fail "trial figure '$number' is not a number"
        }
    }
    if {$reference <= 0} {
        fail "settled clock-to-Q '$reference' is not positive"
    }
    if {![at_rail $before [expr {!$value}] $vdd] || ![at_rail $after $value $vdd]} {
        return 0
    }
    if {$delay <= 0} {
        fail "Q reached its value with clock-to-Q [number $delay] s"
    }
    return [expr {$delay <= (1.0 + $push) * $reference}]
}

# The trials and the end of every search in a log, as name -> dict of
# trials {x qb qe delay reference pass ...}, upper and lower
proc cinder::char::search_results {text} {
    set result [dict create]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            trial {
                if {[llength $words] != 8} {
                    fail "cannot read '$line'"
                }
                lassign $words - name x before after delay reference pass
                foreach number [list $x $before $after $delay $reference] {
                    if {![string is double -strict $number]} {
                        fail "cannot read '$line'"
                    }
                }
                if {$pass ni {0 1}} {
                    fail "cannot read '$line'"
                }
                set trials {}
                if {[dict exists $result $name trials]} {
                    set trials [dict get $result $name trials]
                }
                lappend trials [list $x $before $after $delay $reference $pass]
                dict set result $name trials $trials
            }
            search {
                if {[llength $words] != 4 || ![string is double -strict [lindex $words 2]]
                        || ![string is double -strict [lindex $words 3]]} {
                    fail "cannot read '$line'"
                }
                lassign $words - name upper lower
                if {[dict exists $result $name upper]} {
                    fail "search $name ends twice"
                }
                dict set result $name upper $upper
                dict set result $name lower $lower
            }
        }
    }
    return $result
}

# The published value of one search: the passing side of its bisection.
# Q must hold the other value before every trial's edge, each trial's
# verdict must be the one trial_passes gives, the first trial (at the upper
# bound) must pass and at least one must fail, or the search did not
# bracket the limit.
proc cinder::char::search_value {searches name value vdd} {
    if {![dict exists $searches $name trials] || ![dict exists $searches $name upper]} {
        fail "search $name is missing from the ngspice output"
    }
    set trials [dict get $searches $name trials]
    set failures 0
    foreach trial $trials {
        lassign $trial x before after delay reference pass
        if {![at_rail $before [expr {!$value}] $vdd]} {
            fail "search $name: Q was [number $before] V before the edge at x = $x, so the loading capture failed"
        }
        if {[trial_passes $value $before $after $delay $reference $vdd] != $pass} {
            fail "search $name: ngspice judged the trial at x = $x [expr {$pass ? "a pass" : "a failure"}], against its figures"
        }
        if {!$pass} {
            incr failures
        }
    }
    if {![lindex $trials 0 end]} {
        fail "search $name fails even at its upper bound [lindex $trials 0 0]"
    }
    if {$failures == 0} {
        fail "search $name passes at every trial down to [dict get $searches $name lower], so its range holds no limit"
    }
    set upper [dict get $searches $name upper]
    set passed 0
    foreach trial $trials {
        if {[lindex $trial end] && abs([lindex $trial 0] - $upper) <= 1e-6 * max(abs($upper), 1e-15)} {
            set passed 1
        }
    }
    if {!$passed} {
        fail "search $name ends at [number $upper], where no trial passed"
    }
    return $upper
}

# The greatest of a list of numbers
proc cinder::char::largest {values} {
    if {[llength $values] == 0} {
        fail "no value to pick the largest from"
    }
    set result ""
    foreach value $values {
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            fail "'$value' is not a number"
        }
        if {$result eq "" || $value > $result} {
            set result $value
        }
    }
    return $result
}

# Internal energy of one edge (J): what VPWR delivered over the window, in
# charge, less leakage over the window and, on a rising Q, what the load
# took. The load's share is C VDD times Q's rise over the window, not C VDD2,
# so that a tail still charging at the window's end is not counted as the
# cell's own.
proc cinder::char::edge_energy {charge vdd leak window load kind {swing 0}} {
    set energy [expr {-$vdd * $charge - $leak * $window}]
    switch -- $kind {
        rise {return [expr {$energy - $load * $vdd * $swing}]}
        fall - pin {return $energy}
    }
    fail "edge kind '$kind' is not rise, fall or pin"
}

# Pin capacitance (F) from the charge that its source delivered over one
# edge. A source's current is counted into its positive node, so a rising
# pin draws negative charge.
proc cinder::char::pin_capacitance {charge vdd kind} {
    switch -- $kind {
        rise {set capacitance [expr {-$charge / $vdd}]}
        fall {set capacitance [expr {$charge / $vdd}]}
        default {fail "edge kind '$kind' is not rise or fall"}
    }
    if {$capacitance <= 0} {
        fail "a $kind edge moved [number $charge] C, the wrong way for a capacitance"
    }
    return $capacitance
}

# Leakage power of one state (W): VPWR's current, and CLK's and D's where
# they are high
proc cinder::char::state_power {state supply clock data vdd} {
    if {![regexp {^c([01])d([01])q([01])$} $state -> clock_level data_level]} {
        fail "no state '$state'"
    }
    set power [expr {-$vdd * $supply}]
    if {$clock_level} {
        set power [expr {$power - $vdd * $clock}]
    }
    if {$data_level} {
        set power [expr {$power - $vdd * $data}]
    }
    if {$power <= 0} {
        fail "leakage state $state: the cell gives power back ([number $power] W)"
    }
    return $power
}

# Mean leakage of the eight states, for the energy windows (W)
proc cinder::char::mean_leakage {leakage} {
    set total 0.0
    dict for {state power} $leakage {
        set total [expr {$total + $power}]
    }
    return [expr {$total / [dict size $leakage]}]
}

# Figures of one session as a dict, in ns, pF, pJ and nW
proc cinder::char::figures {text cell corner} {
    variable clock_slews
    variable constraint_slews
    variable data_slews
    variable energy_window
    variable states
    lassign $corner name - vdd
    set loads [cell_loads $cell]
    set measures [cinder::sizing::parse_measures $text]
    set result [dict create cell $cell corner $name vdd $vdd \
        clock_slews $clock_slews loads $loads constraint_slews $constraint_slews data_slews $data_slews]

    # leakage first, for the energy windows
    set leakage [dict create]
    foreach state $states {
        set q [string index $state end]
        set level [value $measures state_$state]
        if {![at_rail $level $q $vdd]} {
            fail "leakage state $state: Q is [number $level] V"
        }
        dict set leakage $state [state_power $state [value $measures leak_$state] \
            [value $measures leak_clk_$state] [value $measures leak_d_$state] $vdd]
    }
    set leak [mean_leakage $leakage]
    dict set result leakage [dict map {state power} $leakage {expr {$power * 1e9}}]

    # tables
    foreach kind {rise fall} {
        foreach what {delay slew energy} {
            set table($what) {}
        }
        foreach slew $clock_slews slew_index [lsort -integer [lsearch -all $clock_slews *]] {
            foreach what {delay slew energy} {
                set row($what) {}
            }
            foreach load $loads load_index [lsort -integer [lsearch -all $loads *]] {
                set before [value $measures [table_name before $kind $slew_index $load_index]]
                set after [value $measures [table_name after $kind $slew_index $load_index]]
                set to [expr {$kind eq "rise"}]
                if {![at_rail $before [expr {!$to}] $vdd] || ![at_rail $after $to $vdd]} {
                    fail "$kind at [number $slew] ns and [number $load] pF: Q went from [number $before] to [number $after] V"
                }
                set delay [value $measures [table_name delay $kind $slew_index $load_index]]
                set transition [value $measures [table_name slew $kind $slew_index $load_index]]
                if {$delay <= 0 || $transition <= 0} {
                    fail "$kind at [number $slew] ns and [number $load] pF: delay [number $delay] s, transition [number $transition] s"
                }
                set energy [edge_energy [value $measures [table_name charge $kind $slew_index $load_index]] \
                    $vdd $leak $energy_window [expr {$load * 1e-12}] $kind [expr {$after - $before}]]
                lappend row(delay) [expr {$delay * 1e9}]
                lappend row(slew) [expr {$transition * 1e9}]
                lappend row(energy) [expr {$energy * 1e12}]
            }
            foreach what {delay slew energy} {
                lappend table($what) $row($what)
            }
        }
        foreach what {delay slew energy} {
            dict set result ${kind}_$what $table($what)
        }
    }

    # pins
    lassign [cinder::study::reference cinder_lrff_1b_imbalance] reference_slew
    set reference_index [index_of $clock_slews [expr {$reference_slew * 1e9}] "the reference CLK transition"]
    set data_reference [index_of $data_slews [expr {$reference_slew * 1e9}] "the reference D transition"]
    foreach pin {CLK D} slews [list $clock_slews $data_slews] reference [list $reference_index $data_reference] \
            pin_states {{c} {high low}} {
        set lower [string tolower $pin]
        foreach kind {rise fall} {
            set energies {}
            foreach slew $slews index [lsort -integer [lsearch -all $slews *]] {
                set state_energies {}
                foreach state $pin_states {
                    set label "${lower}_[string index $kind 0]_${index}_$state"
                    set q [value $measures q_$label]
                    if {![at_rail $q 0 $vdd]} {
                        fail "$pin $kind at [number $slew] ns ($state) moved Q to [number $q] V"
                    }
                    set window [pin_window $pin]
                    lappend state_energies [expr {[edge_energy [value $measures supply_$label] $vdd $leak $window 0 pin] * 1e12}]
                    if {$index == $reference} {
                        lappend capacitances($pin,$kind) \
                            [expr {[pin_capacitance [value $measures pin_$label] $vdd $kind] * 1e12}]
                    }
                }
                # the pin's dearer state
                lappend energies [largest $state_energies]
            }
            dict set result power $pin $kind $energies
            dict set result capacitance $pin $kind [largest $capacitances($pin,$kind)]
        }
    }

    # searches
    set searches [search_results $text]
    foreach kind {setup hold} {
        foreach edge {r f} {
            set value [expr {$kind eq "setup" ? $edge eq "r" : $edge eq "f"}]
            set grid {}
            foreach slew $constraint_slews {
                set clock_index [index_of $clock_slews $slew "the constraint CLK transition"]
                set points {}
                foreach data_index [lsort -integer [lsearch -all $data_slews *]] {
                    lappend points [expr {[search_value $searches ${kind}_${edge}_${clock_index}_$data_index $value $vdd] * 1e9}]
                }
                lappend grid $points
            }
            dict set result ${kind}_[expr {$edge eq "r" ? "rise" : "fall"}] $grid
        }
    }
    set largest_load [expr {[llength $loads] - 1}]
    foreach {kind load_indices} [list low {0} high [list 0 $largest_load]] {
        set widths {}
        foreach load_index $load_indices {
            foreach edge {r f} {
                set found [search_value $searches ${kind}_${edge}_$load_index [expr {$edge eq "r"}] $vdd]
                dict set result pulse_searches ${kind}_${edge}_$load_index [expr {$found * 1e9}]
                lappend widths $found
            }
        }
        # the longest phase that either value and load needs
        dict set result pulse_$kind [expr {[largest $widths] * 1e9}]
    }
    dict set result seconds [cinder::study::analysis_time $text]
    return $result
}

# Runs

proc cinder::char::options {arguments} {
    variable cells
    variable corners
    set result [dict create cells $cells corners $corners jobs 2 netlists [file join $cinder::char::root build extracted] \
        out [file join $cinder::char::root build char]]
    if {[llength $arguments] % 2} {
        fail "usage: char.tcl ?-cells LIST? ?-corners LIST? ?-jobs N? ?-netlists FOLDER? ?-out FOLDER?"
    }
    foreach {key value} $arguments {
        switch -- $key {
            -cells - -corners - -jobs - -netlists - -out {dict set result [string range $key 1 end] $value}
            default {fail "unknown option $key"}
        }
    }
    return $result
}

# One session per cell and corner, at most jobs at a time, each in a run
# folder of its own, OUT/CELL/CORNER, with its figures in
# OUT/CELL/CORNER.results. A session that fails leaves no results behind.
proc cinder::char::main {arguments} {
    set settings [options $arguments]
    set options [cinder::spice_options]
    set decks [dict create]
    set jobs {}
    foreach cell [dict get $settings cells] {
        set subckt [netlist [file join [dict get $settings netlists] $cell.spice] $cell]
        set folder [file join [dict get $settings out] $cell]
        foreach name [dict get $settings corners] {
            set corner [cinder::study::corner $name]
            set path [file join $folder $name session.sp]
            file delete [file join $folder $name.results] [file join $folder $name session.log]
            dict set decks $path [deck $cell $subckt $corner $options]
            lappend jobs [list $cell $corner $path]
        }
    }
    cinder::study::write_decks $decks
    set failures {}
    if {[catch {cinder::spice_run [dict keys $decks] [dict get $settings jobs]} message]} {
        lappend failures $message
    }
    foreach job $jobs {
        lassign $job cell corner path
        set log [file rootname $path].log
        if {[catch {figures [read_log $log] $cell $corner} result]} {
            lappend failures "$cell at [lindex $corner 0]: $result"
            continue
        }
        set channel [open [file dirname $path].partial w]
        puts $channel $result
        close $channel
        file rename -force [file dirname $path].partial [file dirname $path].results
        puts [format "%s at %s: %.1f s of analysis" $cell [lindex $corner 0] [dict get $result seconds]]
    }
    if {[llength $failures] > 0} {
        fail [join $failures \n]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {cinder::char::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
