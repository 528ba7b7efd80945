#!/usr/bin/env tclsh
# Liberty entries at the smallest load, re-simulated at fine time steps on
# the extracted flip-flops

set cinder_resimulate_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $cinder_resimulate_root char char.tcl]
source [file join $cinder_resimulate_root char verilog.tcl]

namespace eval cinder::resimulate {
    variable root $::cinder_resimulate_root

    variable cells {cinder_tgff_1b cinder_lrff_1b cinder_lrffdt_1b}
    variable corners {tt_025C_1v80 ss_100C_1v60}

    # Every deck runs twice, at the largest step and at half of it (s), and
    # an entry is decided only where the halving moves it by at most moved.
    # Trapezoidal integration, so that the figures do not share the
    # characteriser's method.
    variable step 2e-12
    variable moved 0.5e-12
    variable integration "method=trap"

    # An entry agrees with the Liberty within share of the published value
    # or floor, whichever is larger
    variable share 0.05
    variable floor 2e-12

    # Each capture follows 5 ns of CLK low, with D moved 4 ns before the
    # edge; D and the first CLK edge have 50 ps transitions
    variable phase 5e-9
    variable settle 4e-9
    variable data_slew 50e-12

    # Constraints re-simulated as {cell corner kind edge clock_slew
    # data_slew}: setup or hold of D rising or falling, or the least CLK
    # high or low (kind high or low, edge and data_slew -). Each runs the
    # characteriser's own trials, with its history and pass rule, at the
    # published value plus and less the error allowed, with Q judged keep
    # (s) after the edge so that a capture undone while CLK stays high
    # fails. A CLK width runs every capture that the characteriser searches
    # it with.
    variable constraints {
        {cinder_lrff_1b ss_100C_1v60 hold fall 0.5e-9 0.5e-9}
        {cinder_lrffdt_1b ss_100C_1v60 hold fall 0.05e-9 0.05e-9}
        {cinder_lrffdt_1b ss_100C_1v60 hold fall 0.05e-9 0.5e-9}
        {cinder_lrffdt_1b ss_100C_1v60 hold fall 0.5e-9 0.05e-9}
        {cinder_lrffdt_1b ss_100C_1v60 hold fall 0.5e-9 0.5e-9}
        {cinder_lrffdt_1b tt_025C_1v80 hold fall 0.05e-9 0.05e-9}
        {cinder_lrffdt_1b tt_025C_1v80 hold fall 0.05e-9 0.5e-9}
        {cinder_lrffdt_1b tt_025C_1v80 hold fall 0.5e-9 0.05e-9}
        {cinder_lrffdt_1b tt_025C_1v80 hold fall 0.5e-9 0.5e-9}
    }
    variable keep 12e-9
}

proc cinder::resimulate::fail {message} {
    return -code error -errorcode {CINDER RESIMULATE} "resimulate: $message"
}

proc cinder::resimulate::picoseconds {seconds} {
    return [format %.1f [expr {$seconds * 1e12}]]
}

# Decks

# Name of a constraint's row
proc cinder::resimulate::search_name {constraint} {
    lassign $constraint cell corner kind edge clock_slew data_slew
    set clock [format %.0f [expr {$clock_slew * 1e12}]]
    if {$kind in {high low}} {
        return "width_${kind}_$clock"
    }
    return "${kind}_[string index $edge 0]_${clock}_[format %.0f [expr {$data_slew * 1e12}]]"
}

# The value that a constraint's trials capture: a setup of D rising and a
# hold of D falling capture 1
proc cinder::resimulate::captured {kind edge} {
    if {$kind ni {setup hold} || $edge ni {rise fall}} {
        fail "no constraint '$kind $edge'"
    }
    return [expr {($kind eq "setup") == ($edge eq "rise")}]
}

# The captures that a constraint's trials make, as {value load_index}: a
# setup or hold one, the least CLK low either value at the smallest load,
# and the least CLK high either value at the smallest and the largest, as
# the characteriser searches them
proc cinder::resimulate::captures {cell kind edge} {
    switch -- $kind {
        low {return {{1 0} {0 0}}}
        high {
            set largest [expr {[llength [cinder::char::cell_loads $cell]] - 1}]
            return [list {1 0} {0 0} [list 1 $largest] [list 0 $largest]]
        }
        default {return [list [list [captured $kind $edge] 0]]}
    }
}

# The error allowed at a published value (s)
proc cinder::resimulate::allowed {published} {
    variable share
    variable floor
    return [expr {max($share * abs($published), $floor)}]
}

# One ngspice deck: the table run at the smallest load, a run at each
# other load that a CLK width captures at, for its settled clock-to-Q, and
# each constraint's trials at its published value, from published (name
# -> s), plus and less the error allowed
proc cinder::resimulate::deck {cell subckt corner options step constraints published} {
    variable integration
    variable keep
    variable phase
    variable settle
    variable data_slew
    set slews [lmap slew $cinder::char::clock_slews {expr {$slew * 1e-9}}]
    set loads [cinder::char::cell_loads $cell]
    set load [expr {[lindex $loads 0] * 1e-12}]
    lassign $corner name process vdd temp
    set half [expr {$vdd / 2.0}]
    set low [expr {0.2 * $vdd}]
    set high [expr {0.8 * $vdd}]
    lassign [cinder::char::table_stimulus $slews $data_slew $data_slew $phase $settle] clock data measured stop

    set number cinder::char::number
    set lines [list [cinder::study::header "$cell at [$number $step] s steps" $corner $options]]
    lappend lines $subckt "" \
        "VPWR vpwr 0 {vdd}" \
        "VCLK clk 0 [cinder::char::pwl [cinder::char::edges_pwl 0 $clock $vdd]]" \
        "VD d 0 [cinder::char::pwl [cinder::char::edges_pwl 0 $data $vdd]]" \
        "X0 d clk q vpwr 0 $cell" \
        "CL q 0 [$number $load]" \
        ".save v(q) v(clk) v(d)" \
        "" .control "set num_threads=1" "option noinit $integration" \
        "tran 1p [$number $stop] 0 [$number $step]"
    foreach edge $measured {
        lassign $edge kind index time slew
        set direction [expr {$kind eq "rise" ? "RISE" : "FALL"}]
        set from [$number [expr {$time - 1e-9}]]
        set first [expr {$kind eq "rise" ? $low : $high}]
        set second [expr {$kind eq "rise" ? $high : $low}]
        set label "[string index $kind 0]_$index"
        lappend lines \
            "meas tran delay_$label TRIG v(clk) VAL=[$number $half] TD=$from RISE=1 TARG v(q) VAL=[$number $half] TD=$from $direction=1" \
            "meas tran slew_$label TRIG v(q) VAL=[$number $first] TD=$from $direction=1 TARG v(q) VAL=[$number $second] TD=$from $direction=1" \
            "meas tran before_$label FIND v(q) AT=[$number [expr {$time - [cinder::char::ramp $slew] / 2.0 - 10e-12}]]" \
            "meas tran after_$label FIND v(q) AT=[$number [expr {$time + $phase - [cinder::char::ramp $slew] / 2.0 - 10e-12}]]"
    }

    # Each capture's settled clock-to-Q, set as ref_NAME_COUNT after the
    # table run at its load, before any trial replaces that run's vectors
    set captures {}
    foreach constraint $constraints {
        lassign $constraint - - kind edge constraint_clock
        set index [cinder::char::index_of $slews $constraint_clock "the constraint CLK transition"]
        set name [search_name $constraint]
        set count 0
        foreach capture [captures $cell $kind $edge] {
            lassign $capture value load_index
            lappend captures [list $constraint $name $count $value $load_index \
                delay_[expr {$value ? "r" : "f"}]_$index[expr {$load_index ? "_l$load_index" : ""}]]
            incr count
        }
    }
    foreach capture $captures {
        lassign $capture - name count - load_index measure
        if {$load_index == 0} {
            lappend lines "set ref_${name}_$count = \"\$&$measure\""
        }
    }
    set others [lsort -integer -unique [lmap capture $captures {
        expr {[lindex $capture 4] ? [lindex $capture 4] : [continue]}
    }]]
    foreach load_index $others {
        lappend lines "alter CL [$number [expr {[lindex $loads $load_index] * 1e-12}]]" \
            "tran 1p [$number $stop] 0 [$number $step]"
        foreach edge $measured {
            lassign $edge kind index time
            set direction [expr {$kind eq "rise" ? "RISE" : "FALL"}]
            set from [$number [expr {$time - 1e-9}]]
            lappend lines "meas tran delay_[string index $kind 0]_${index}_l$load_index TRIG v(clk) VAL=[$number $half] TD=$from RISE=1 TARG v(q) VAL=[$number $half] TD=$from $direction=1"
        }
        foreach capture $captures {
            lassign $capture - name count - capture_load measure
            if {$capture_load == $load_index} {
                lappend lines "set ref_${name}_$count = \"\$&$measure\""
            }
        }
    }

    # each capture's trials over and short of the published value by the
    # error allowed
    foreach capture $captures {
        lassign $capture constraint name count value load_index
        lassign $constraint - - kind edge constraint_clock constraint_data
        if {$kind in {high low}} {
            set constraint_data $constraint_clock
        }
        if {![dict exists $published $name]} {
            fail "no published value of $name"
        }
        set value_published [dict get $published $name]
        set over [expr {$value_published + [allowed $value_published]}]
        set short [expr {$value_published - [allowed $value_published]}]
        set ref ref_${name}_$count
        lappend lines "alter CL [$number [expr {[lindex $loads $load_index] * 1e-12}]]"
        foreach x [list $over $short] which {over short} {
            lappend lines "set xv = [$number $x]" \
                {*}[cinder::char::trial_lines $kind $value $constraint_clock $constraint_data $vdd "\$$ref" $step $keep] \
                "echo \"trial $name/$count/$which \$xv \$&qb \$&qe \$&delay \$$ref \$&pass\""
        }
    }
    lappend lines "rusage time" quit .endc .end
    return [join $lines \n]
}

# Reading

# Figures of one deck's log by entry. Table entries are ENTRY/SLEW with
# ENTRY rise_delay, rise_transition, fall_delay or fall_transition, in s.
# Constraints go by their row names, each as {over PASSES short PASSES}, a
# trial's verdict (1 or 0) for each capture at the published value plus and
# less the error allowed.
proc cinder::resimulate::figures {text cell vdd constraints} {
    set measures [cinder::sizing::parse_measures $text]
    set result [dict create]
    set index 0
    foreach slew $cinder::char::clock_slews {
        set tag [format %.0fps [expr {$slew * 1e3}]]
        foreach kind {rise fall} {
            set label "[string index $kind 0]_$index"
            set to [expr {$kind eq "rise"}]
            set before [cinder::char::value $measures before_$label]
            set after [cinder::char::value $measures after_$label]
            if {![cinder::char::at_rail $before [expr {!$to}] $vdd] || ![cinder::char::at_rail $after $to $vdd]} {
                fail "$cell $kind at $tag: Q went from [cinder::char::number $before] to [cinder::char::number $after] V"
            }
            foreach what {delay slew} entry {delay transition} {
                set figure [cinder::char::value $measures ${what}_$label]
                if {$figure <= 0} {
                    fail "$cell $kind at $tag: $entry [cinder::char::number $figure] s"
                }
                dict set result ${kind}_$entry/$tag $figure
            }
        }
        incr index
    }
    set trials [cinder::char::search_results $text]
    foreach constraint $constraints {
        lassign $constraint - - kind edge
        set name [search_name $constraint]
        set verdicts [dict create over {} short {}]
        set count 0
        foreach capture [captures $cell $kind $edge] {
            set value [lindex $capture 0]
            foreach which {over short} {
                set key $name/$count/$which
                if {![dict exists $trials $key trials]} {
                    fail "trial $key is missing from the ngspice output"
                }
                set runs [dict get $trials $key trials]
                if {[llength $runs] != 1} {
                    fail "trial $key ran [llength $runs] times"
                }
                lassign [lindex $runs 0] x before after delay reference pass
                if {![cinder::char::at_rail $before [expr {!$value}] $vdd]} {
                    fail "trial $key: Q was [cinder::char::number $before] V before the edge, so the loading capture failed"
                }
                if {[cinder::char::trial_passes $value $before $after $delay $reference $vdd] != $pass} {
                    fail "trial $key: ngspice judged it [expr {$pass ? "a pass" : "a failure"}], against its figures"
                }
                dict lappend verdicts $which $pass
            }
            incr count
        }
        dict set result $name $verdicts
    }
    return $result
}

# The Liberty's entries of one cell at the smallest load, as figures gives
# them, in s
proc cinder::resimulate::published {library cell constraints} {
    set node [cinder::verilog::only [cinder::verilog::children $library cell $cell] "cell $cell"]
    set arc [cinder::verilog::timing $node Q rising_edge]
    set load [lindex [cinder::char::cell_loads $cell] 0]
    set result [dict create]
    foreach slew $cinder::char::clock_slews {
        set tag [format %.0fps [expr {$slew * 1e3}]]
        foreach kind {rise fall} {
            foreach entry {delay transition} table [list cell_$kind ${kind}_transition] {
                set value [cinder::verilog::lookup [cinder::verilog::only [cinder::verilog::children $arc $table] "$table of $cell"] [list $slew $load]]
                dict set result ${kind}_$entry/$tag [expr {$value * 1e-9}]
            }
        }
    }
    foreach constraint $constraints {
        lassign $constraint - - kind edge clock_slew data_slew
        if {$kind in {high low}} {
            set group [cinder::verilog::timing $node CLK min_pulse_width]
            set side [expr {$kind eq "high" ? "rise" : "fall"}]
            set table [cinder::verilog::only [cinder::verilog::children $group ${side}_constraint] "min_pulse_width ${side}_constraint of $cell"]
            set value [cinder::verilog::lookup $table {}]
        } else {
            set group [cinder::verilog::timing $node D ${kind}_rising]
            set table [cinder::verilog::only [cinder::verilog::children $group ${edge}_constraint] "$kind ${edge}_constraint of $cell"]
            set value [cinder::verilog::lookup $table [list [expr {$clock_slew * 1e9}] [expr {$data_slew * 1e9}]]]
        }
        dict set result [search_name $constraint] [expr {$value * 1e-9}]
    }
    return $result
}

# Judging

# The row of one entry from the Liberty's figure and the re-simulations at
# the step and at half of it: fail where the halving moved the figure by
# more than moved, pass within the limit, known where the entry misses and
# signoff/pending lists it, fail otherwise. Returns {verdict figure}.
proc cinder::resimulate::row {published coarse fine listed} {
    variable moved
    foreach number [list $published $coarse $fine] {
        if {![string is double -strict $number] || [string match -nocase *n* $number]} {
            fail "figure '$number' is not a number"
        }
    }
    set shift [expr {abs($fine - $coarse)}]
    if {$shift > $moved} {
        return [list fail "halving the step moved it by [format %.2f [expr {$shift * 1e12}]] ps, more than [picoseconds $moved] ps, so it is not decided"]
    }
    set error [expr {$published - $fine}]
    set limit [allowed $published]
    set figure "Liberty [picoseconds $published] ps, re-simulated [picoseconds $fine] ps, off by [picoseconds $error] ps where [picoseconds $limit] ps is allowed"
    if {abs($error) <= $limit} {
        if {$listed} {
            append figure "; listed in signoff/pending but passes"
        }
        return [list pass $figure]
    }
    return [list [expr {$listed ? "known" : "fail"}] $figure]
}

# The row of one constraint from the Liberty's value and its trials at the
# step and at half of it, each {over PASSES short PASSES}: fail where the
# halving changed a verdict; pass where every capture passes at the
# published value plus the error allowed and one fails at that value less
# it, so that the limit lies within the error allowed of the published
# value; known where it misses and signoff/pending lists it, fail
# otherwise. Returns {verdict figure}.
proc cinder::resimulate::constraint_row {published coarse fine listed} {
    variable keep
    if {![string is double -strict $published] || [string match -nocase *n* $published]} {
        fail "figure '$published' is not a number"
    }
    foreach verdicts [list $coarse $fine] {
        if {[catch {dict keys $verdicts} keys] || [lsort $keys] ne {over short}
                || [llength [dict get $verdicts over]] == 0
                || [llength [dict get $verdicts over]] != [llength [dict get $verdicts short]]} {
            fail "trial verdicts '$verdicts' are not an over and a short list of equal length"
        }
        foreach pass [concat [dict get $verdicts over] [dict get $verdicts short]] {
            if {$pass ni {0 1}} {
                fail "trial verdict '$pass' is not 1 or 0"
            }
        }
    }
    foreach which {over short} {
        if {[dict get $coarse $which] ne [dict get $fine $which]} {
            return [list fail "halving the step changed a verdict ([verdict_text $coarse] against [verdict_text $fine]), so it is not decided"]
        }
    }
    set limit [allowed $published]
    set over [dict get $fine over]
    set short [dict get $fine short]
    set captures [llength $over]
    set lost [llength [lsearch -all $over 0]]
    set span "[picoseconds [expr {$published + $limit}]] ps"
    set early "[picoseconds [expr {$published - $limit}]] ps"
    if {$lost == 0 && 0 in $short} {
        set figure "Liberty [picoseconds $published] ps: [expr {$captures > 1 ? "every capture passes" : "the capture passes"}] at $span and [expr {$captures > 1 ? "one fails" : "fails"}] at $early, within the [picoseconds $limit] ps allowed"
        if {$listed} {
            append figure "; listed in signoff/pending but passes"
        }
        return [list pass $figure]
    }
    if {$lost} {
        set figure "Liberty [picoseconds $published] ps: $lost of $captures [expr {$captures > 1 ? "captures fail" : "capture fails"}] at $span, [picoseconds $limit] ps past it, with Q judged [format %g [expr {$keep * 1e9}]] ns after the edge"
    } else {
        set figure "Liberty [picoseconds $published] ps: [expr {$captures > 1 ? "every capture passes" : "the capture passes"}] at $early too, so the Liberty is more than the [picoseconds $limit] ps allowed pessimistic"
    }
    return [list [expr {$listed ? "known" : "fail"}] $figure]
}

# Trial verdicts {over PASSES short PASSES} as words
proc cinder::resimulate::verdict_text {verdicts} {
    set words {}
    foreach which {over short} {
        lappend words "$which [join [lmap pass [dict get $verdicts $which] {expr {$pass ? "pass" : "fail"}}] {, }]"
    }
    return [join $words {; }]
}

# Running

proc cinder::resimulate::options {arguments} {
    variable cells
    variable corners
    variable root
    set result [dict create cells $cells corners $corners jobs 2 constraints listed \
        netlists [file join $root build extracted] lib [file join $root build lib] \
        pending [file join $root signoff pending] out [file join $root build resimulate]]
    if {[llength $arguments] % 2} {
        fail "usage: resimulate.tcl ?-cells LIST? ?-corners LIST? ?-constraints listed|every? ?-jobs N? ?-netlists FOLDER? ?-lib FOLDER? ?-pending FILE? ?-out FOLDER?"
    }
    foreach {key value} $arguments {
        switch -- $key {
            -cells - -corners - -jobs - -netlists - -lib - -pending - -out {dict set result [string range $key 1 end] $value}
            -constraints {
                if {$value ni {listed every}} {
                    fail "-constraints is listed or every, not '$value'"
                }
                dict set result constraints $value
            }
            default {fail "unknown option $key"}
        }
    }
    return $result
}

# The constraints of one cell and corner: those of the constraints list, or
# every setup, hold and CLK width that the Liberty publishes
proc cinder::resimulate::constraints_of {cell corner {which listed}} {
    variable constraints
    if {$which eq "every"} {
        set result {}
        foreach clock_slew $cinder::char::constraint_slews {
            foreach data_slew $cinder::char::data_slews {
                foreach kind {setup hold} {
                    foreach edge {rise fall} {
                        lappend result [list $cell $corner $kind $edge [expr {$clock_slew * 1e-9}] [expr {$data_slew * 1e-9}]]
                    }
                }
            }
        }
        set reference [lindex [cinder::study::reference cinder_lrff_1b_imbalance] 0]
        foreach kind {high low} {
            lappend result [list $cell $corner $kind - $reference -]
        }
        return $result
    }
    return [lmap constraint $constraints {
        expr {[lindex $constraint 0] eq $cell && [lindex $constraint 1] eq $corner ? $constraint : [continue]}
    }]
}

# Runs every deck, writes OUT/report.md and returns the rows as {cell
# corner entry verdict figure published coarse fine}
proc cinder::resimulate::run {settings} {
    variable step
    set options [cinder::spice_options]
    set steps [list $step [expr {$step / 2.0}]]
    set decks [dict create]
    set jobs {}
    set libraries [dict create]
    foreach name [dict get $settings corners] {
        set lib [file join [dict get $settings lib] cinder_$name.lib]
        if {![file readable $lib]} {
            fail "no Liberty at $lib; run make lib"
        }
        dict set libraries $name [cinder::verilog::parse [cinder::read_text $lib]]
    }
    foreach cell [dict get $settings cells] {
        set subckt [cinder::char::netlist [file join [dict get $settings netlists] $cell.spice] $cell]
        foreach name [dict get $settings corners] {
            set corner [cinder::study::corner $name]
            set constraints [constraints_of $cell $name [dict get $settings constraints]]
            set published [published [dict get $libraries $name] $cell $constraints]
            foreach size $steps label {coarse fine} {
                set path [file join [dict get $settings out] $cell $name $label.sp]
                file delete [file rootname $path].log
                dict set decks $path [deck $cell $subckt $corner $options $size $constraints $published]
            }
            lappend jobs [list $cell $name [lindex $corner 2] $constraints $published]
        }
    }
    cinder::study::write_decks $decks
    cinder::spice_run [dict keys $decks] [dict get $settings jobs]

    set listed [cinder::char::listed [dict get $settings pending] resimulate]
    set rows {}
    foreach job $jobs {
        lassign $job cell name vdd constraints published
        set folder [file join [dict get $settings out] $cell $name]
        foreach label {coarse fine} {
            set found($label) [figures [cinder::char::read_log [file join $folder $label.log]] $cell $vdd $constraints]
        }
        set names [lmap constraint $constraints {search_name $constraint}]
        dict for {entry value} $published {
            set coarse [dict get $found(coarse) $entry]
            set fine [dict get $found(fine) $entry]
            set known [expr {"$cell/$name/$entry" in $listed}]
            if {$entry in $names} {
                lassign [constraint_row $value $coarse $fine $known] verdict figure
            } else {
                lassign [row $value $coarse $fine $known] verdict figure
            }
            lappend rows [list $cell $name $entry $verdict $figure $value $coarse $fine]
        }
    }
    report $settings $rows
    return $rows
}

proc cinder::resimulate::report {settings rows} {
    variable step
    variable keep
    set lines [list "# Liberty entries re-simulated at fine steps" "" \
        "Written by char/resimulate.tcl from the extracted netlists in [dict get $settings netlists] and the Liberty in [dict get $settings lib]." \
        "Each table entry is Q's capture of 1 (rise) or 0 (fall) at the smallest load after 5 ns of CLK low with D settled 4 ns, integrated by the trapezoidal rule at steps of [picoseconds $step] and [picoseconds [expr {$step / 2.0}]] ps. Each constraint runs the characteriser's trials, with its history and pass rule and Q judged [format %g [expr {$keep * 1e9}]] ns after the edge, at the published value plus the error allowed (over), where every capture must pass, and less it (short), where one must fail, for each capture that the characteriser searches it with." "" \
        "| Cell | Corner | Entry | Liberty (ps) | [picoseconds $step] ps step | [picoseconds [expr {$step / 2.0}]] ps step | Result |" \
        "|---|---|---|---|---|---|---|"]
    foreach row $rows {
        lassign $row cell corner entry verdict figure published coarse fine
        if {[string is double -strict $coarse]} {
            set coarse [picoseconds $coarse]
            set fine [picoseconds $fine]
        } else {
            set coarse [verdict_text $coarse]
            set fine [verdict_text $fine]
        }
        lappend lines "| $cell | $corner | $entry | [picoseconds $published] | $coarse | $fine | $verdict |"
    }
    cinder::char::write_report [dict get $settings out] $lines
}

proc cinder::resimulate::main {arguments} {
    if {[cinder::char::print_rows [run [options $arguments]]]} {
        fail "a row fails that signoff/pending does not list"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {cinder::resimulate::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
