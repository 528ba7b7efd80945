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
    # data_slew}, in the characteriser's own search with its history and
    # pass rule, bisected down to a fraction of a ps
    variable constraints {
        {cinder_lrff_1b ss_100C_1v60 hold fall 0.5e-9 0.5e-9}
    }
    variable iterations 14
}

proc cinder::resimulate::fail {message} {
    return -code error -errorcode {CINDER RESIMULATE} "resimulate: $message"
}

proc cinder::resimulate::picoseconds {seconds} {
    return [format %.1f [expr {$seconds * 1e12}]]
}

# Decks

# Name of a constraint's search
proc cinder::resimulate::search_name {constraint} {
    lassign $constraint cell corner kind edge clock_slew data_slew
    return "${kind}_[string index $edge 0]_[format %.0f [expr {$clock_slew * 1e12}]]_[format %.0f [expr {$data_slew * 1e12}]]"
}

# The value that a constraint's trials capture: a setup of D rising and a
# hold of D falling capture 1
proc cinder::resimulate::captured {kind edge} {
    if {$kind ni {setup hold} || $edge ni {rise fall}} {
        fail "no constraint '$kind $edge'"
    }
    return [expr {($kind eq "setup") == ($edge eq "rise")}]
}

proc cinder::resimulate::deck {cell subckt corner options step constraints} {
    variable integration
    variable iterations
    variable phase
    variable settle
    variable data_slew
    set slews [lmap slew $cinder::char::clock_slews {expr {$slew * 1e-9}}]
    set load [expr {[lindex [cinder::char::cell_loads $cell] 0] * 1e-12}]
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

    # constraints, each with its settled clock-to-Q from the run above
    foreach constraint $constraints {
        lassign $constraint - - kind edge constraint_clock constraint_data
        set value [captured $kind $edge]
        set index [cinder::char::index_of $slews $constraint_clock "the constraint CLK transition"]
        set name [search_name $constraint]
        lappend lines "set ref_$name = \"\$&delay_[expr {$value ? "r" : "f"}]_$index\""
        lappend lines {*}[cinder::char::search_lines $name $kind $value $constraint_clock $constraint_data $vdd "\$ref_$name" $step $iterations]
    }
    lappend lines "rusage time" quit .endc .end
    return [join $lines \n]
}

# Reading

# Figures of one deck's log as entry -> seconds. Table entries are
# ENTRY/SLEW with ENTRY rise_delay, rise_transition, fall_delay or
# fall_transition, and constraints go by their search names.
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
    set searches [cinder::char::search_results $text]
    foreach constraint $constraints {
        lassign $constraint - - kind edge
        set name [search_name $constraint]
        dict set result $name [cinder::char::search_value $searches $name [captured $kind $edge] $vdd]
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
        set group [cinder::verilog::timing $node D ${kind}_rising]
        set table [cinder::verilog::only [cinder::verilog::children $group ${edge}_constraint] "$kind ${edge}_constraint of $cell"]
        set value [cinder::verilog::lookup $table [list [expr {$clock_slew * 1e9}] [expr {$data_slew * 1e9}]]]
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
    variable share
    variable floor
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
    set limit [expr {max($share * abs($published), $floor)}]
    set figure "Liberty [picoseconds $published] ps, re-simulated [picoseconds $fine] ps, off by [picoseconds $error] ps where [picoseconds $limit] ps is allowed"
    if {abs($error) <= $limit} {
        if {$listed} {
            append figure "; listed in signoff/pending but passes"
        }
        return [list pass $figure]
    }
    return [list [expr {$listed ? "known" : "fail"}] $figure]
}

# Running

proc cinder::resimulate::options {arguments} {
    variable cells
    variable corners
    variable root
    set result [dict create cells $cells corners $corners jobs 2 \
        netlists [file join $root build extracted] lib [file join $root build lib] \
        pending [file join $root signoff pending] out [file join $root build resimulate]]
    if {[llength $arguments] % 2} {
        fail "usage: resimulate.tcl ?-cells LIST? ?-corners LIST? ?-jobs N? ?-netlists FOLDER? ?-lib FOLDER? ?-pending FILE? ?-out FOLDER?"
    }
    foreach {key value} $arguments {
        switch -- $key {
            -cells - -corners - -jobs - -netlists - -lib - -pending - -out {dict set result [string range $key 1 end] $value}
            default {fail "unknown option $key"}
        }
    }
    return $result
}

# The constraints of one cell and corner
proc cinder::resimulate::constraints_of {cell corner} {
    variable constraints
    return [lmap constraint $constraints {
        expr {[lindex $constraint 0] eq $cell && [lindex $constraint 1] eq $corner ? $constraint : [continue]}
    }]
}

# Runs every deck, writes OUT/report.md and returns the rows as {cell
# corner entry verdict figure coarse fine}
proc cinder::resimulate::run {settings} {
    variable step
    set options [cinder::spice_options]
    set steps [list $step [expr {$step / 2.0}]]
    set decks [dict create]
    set jobs {}
    foreach cell [dict get $settings cells] {
        set subckt [cinder::char::netlist [file join [dict get $settings netlists] $cell.spice] $cell]
        foreach name [dict get $settings corners] {
            set corner [cinder::study::corner $name]
            set constraints [constraints_of $cell $name]
            foreach size $steps label {coarse fine} {
                set path [file join [dict get $settings out] $cell $name $label.sp]
                file delete [file rootname $path].log
                dict set decks $path [deck $cell $subckt $corner $options $size $constraints]
            }
            lappend jobs [list $cell $name [lindex $corner 2] $constraints]
        }
    }
    cinder::study::write_decks $decks
    cinder::spice_run [dict keys $decks] [dict get $settings jobs]

    set listed [cinder::char::listed [dict get $settings pending] resimulate]
    set rows {}
    foreach job $jobs {
        lassign $job cell name vdd constraints
        set lib [file join [dict get $settings lib] cinder_$name.lib]
        if {![file readable $lib]} {
            fail "no Liberty at $lib; run make lib"
        }
        set library [cinder::verilog::parse [cinder::read_text $lib]]
        set folder [file join [dict get $settings out] $cell $name]
        foreach label {coarse fine} {
            set found($label) [figures [cinder::char::read_log [file join $folder $label.log]] $cell $vdd $constraints]
        }
        dict for {entry value} [published $library $cell $constraints] {
            set coarse [dict get $found(coarse) $entry]
            set fine [dict get $found(fine) $entry]
            lassign [row $value $coarse $fine [expr {"$cell/$name/$entry" in $listed}]] verdict figure
            lappend rows [list $cell $name $entry $verdict $figure $value $coarse $fine]
        }
    }
    report $settings $rows
    return $rows
}

proc cinder::resimulate::report {settings rows} {
    variable step
    set lines [list "# Liberty entries re-simulated at fine steps" "" \
        "Written by char/resimulate.tcl from the extracted netlists in [dict get $settings netlists] and the Liberty in [dict get $settings lib]." \
        "Each table entry is Q's capture of 1 (rise) or 0 (fall) at the smallest load after 5 ns of CLK low with D settled 4 ns, integrated by the trapezoidal rule at steps of [picoseconds $step] and [picoseconds [expr {$step / 2.0}]] ps. Constraints run the characteriser's search with its history and pass rule, bisected [set cinder::resimulate::iterations] times." "" \
        "| Cell | Corner | Entry | Liberty (ps) | [picoseconds $step] ps step | [picoseconds [expr {$step / 2.0}]] ps step | Result |" \
        "|---|---|---|---|---|---|---|"]
    foreach row $rows {
        lassign $row cell corner entry verdict figure published coarse fine
        lappend lines "| $cell | $corner | $entry | [picoseconds $published] | [picoseconds $coarse] | [picoseconds $fine] | $verdict |"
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
