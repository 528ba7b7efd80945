#!/usr/bin/env tclsh
# Least CLK-low width of extracted register cells, one ngspice session per cell and corner

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root study study.tcl]
source [file join $here clock_charge.tcl]

namespace eval cinder::clock_low {
    variable root $::root

    # Steps of CLK low in ps. Narrower steps would leave the clock no flat
    # low part, and the widest step must stay under the settled phase, so the
    # count is capped where it would reach it.
    variable start 100
    variable step 50
    variable step_count 40
    variable settled 3000

    # Clock-to-Q may be this share off its settled value, and Q must be this
    # share of VDD from its rail to count as captured
    variable share 0.1

    # Timeline in ns, edges at their 50 % points. Two loading captures with
    # 3 ns of CLK low and high, D moves halfway through the second high
    # phase, the step's CLK low starts at 12 ns, and CLK stays high for 3 ns
    # after the capture edge.
    variable loading {3 9}
    variable move 10.5
    variable low 12
    variable high 3
    variable stop 20

    variable ports {D d CLK clk Q q VPWR vpwr VPB vpwr VGND 0 VNB 0}
    variable cells {cinder_tgff_1b cinder_lrff_1b cinder_lrffdt_1b sky130_fd_sc_hd__dfxtp_1}
    variable corners {tt_025C_1v80 ss_100C_1v60}
}

proc cinder::clock_low::fail {message} {
    return -code error -errorcode {CINDER CLOCK_LOW} "clock_low: $message"
}

# Steps and copies

# The swept widths: count steps from first, which a sweep may raise to skip
# widths that its cell can't meet anyway
proc cinder::clock_low::widths {count {first ""}} {
    variable start
    variable step
    variable settled
    if {$first eq ""} {
        set first $start
    }
    if {![string is integer -strict $first] || $first < $start || $first >= $settled} {
        fail "first width '$first' is not a whole number of ps from $start to [expr {$settled - 1}]"
    }
    set largest [expr {($settled - $first - 1) / $step + 1}]
    if {![string is integer -strict $count] || $count < 1 || $count > $largest} {
        fail "step count '$count' is not a whole number from 1 to $largest"
    }
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        lappend result [expr {$first + $index * $step}]
    }
    return $result
}

# Copies as {index value width}, value being the one captured. The last copy
# of each value is its settled reference.
proc cinder::clock_low::copies {widths} {
    variable start
    variable settled
    if {[llength $widths] == 0} {
        fail "no width to step"
    }
    foreach width $widths {
        if {![string is integer -strict $width] || $width < $start || $width >= $settled} {
            fail "width '$width' is not a whole number of ps from $start to [expr {$settled - 1}]"
        }
    }
    if {[llength [lsort -unique -integer $widths]] != [llength $widths]} {
        fail "widths '$widths' repeat a step"
    }
    set result {}
    set index 0
    foreach value {1 0} {
        foreach width [list {*}$widths $settled] {
            lappend result [list $index $value $width]
            incr index
        }
    }
    return $result
}

# Stimulus

proc cinder::clock_low::points {points} {
    return "PWL([join [lmap point $points {format %.6g $point}]])"
}

# CLK of one copy: high for 3 ns from each loading edge, then the capture
# edge width ps after the last fall
proc cinder::clock_low::clock {width ramp vdd} {
    variable loading
    variable low
    variable high
    set half [expr {$ramp / 2.0}]
    set edges {}
    foreach rise $loading {
        lappend edges [expr {$rise * 1e-9}] [expr {($rise + $high) * 1e-9}]
    }
    set capture [expr {$low * 1e-9 + $width * 1e-12}]
    lappend edges $capture [expr {$capture + $high * 1e-9}]
    set result {0 0}
    foreach {rise fall} $edges {
        lappend result [expr {$rise - $half}] 0 [expr {$rise + $half}] $vdd \
            [expr {$fall - $half}] $vdd [expr {$fall + $half}] 0
    }
    return [points $result]
}

proc cinder::clock_low::data {value ramp vdd} {
    variable move
    set half [expr {$ramp / 2.0}]
    set before [expr {$value ? 0 : $vdd}]
    set after [expr {$value ? $vdd : 0}]
    return [points [list 0 $before [expr {$move * 1e-9 - $half}] $before [expr {$move * 1e-9 + $half}] $after]]
}

# Deck

# Ports of the first .subckt of a netlist, and its name
proc cinder::clock_low::header {subckt} {
    foreach line [split $subckt \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $line -> name rest]} {
            set names {}
            foreach word $rest {
                if {[string first = $word] < 0} {
                    lappend names $word
                }
            }
            return [list $name $names]
        }
    }
    fail "no .subckt in the netlist"
}

proc cinder::clock_low::instance {index subckt params} {
    variable ports
    lassign [header $subckt] name names
    set nets {}
    foreach port $names {
        set key [string toupper $port]
        if {![dict exists $ports $key]} {
            fail "port $port of $name is none of [join [dict keys $ports] {, }]"
        }
        set net [dict get $ports $key]
        switch -- $key {
            D {set net d$index}
            CLK {set net clk$index}
            Q {set net q$index}
        }
        lappend nets $net
    }
    foreach port {D CLK Q} {
        if {$port ni [lmap item $names {string toupper $item}]} {
            fail "$name has no port $port"
        }
    }
    set words [list X$index {*}$nets $name]
    dict for {param setting} $params {
        lappend words $param=$setting
    }
    return [join $words]
}

# One session's deck: every copy of the cell with a clock and D of its own
proc cinder::clock_low::deck {subckt corner options widths {params {}}} {
    variable low
    variable high
    variable stop
    lassign $corner - - vdd
    lassign [cinder::study::reference cinder_lrff_1b_imbalance] slew load
    set ramp [expr {$slew / 0.6}]
    set half [expr {$ramp / 2.0}]
    set middle [format %g [expr {$vdd / 2.0}]]
    set copies [copies $widths]
    lassign [header $subckt] name

    set lines [list [cinder::study::header "$name CLK-low width, [llength $copies] copies" $corner $options]]
    lappend lines $subckt "" "VPWR vpwr 0 {vdd}"
    set measures {}
    set saved {}
    foreach copy $copies {
        lassign $copy index value width
        set capture [expr {$low * 1e-9 + $width * 1e-12}]
        set before [format %.6g [expr {$capture - $half - 10e-12}]]
        set held [format %.6g [expr {$capture + $high * 1e-9 - $half - 10e-12}]]
        set edge [expr {$value ? "RISE" : "FALL"}]
        lappend lines "VCLK$index clk$index 0 [clock $width $ramp $vdd]"
        lappend lines "VD$index d$index 0 [data $value $ramp $vdd]"
        lappend lines [instance $index $subckt $params]
        lappend lines "C$index q$index 0 [format %g $load]"
        lappend measures ".meas tran before_$index FIND v(q$index) AT=$before"
        lappend measures ".meas tran delay_$index TRIG v(clk$index) VAL=$middle TD=$before RISE=1 TARG v(q$index) VAL=$middle TD=$before $edge=1"
        lappend measures ".meas tran held_$index FIND v(q$index) AT=$held"
        lappend measures ".meas tran final_$index FIND v(q$index) AT=[format %g [expr {$stop * 1e-9}]]"
        lappend saved v(clk$index) v(q$index)
    }
    lappend lines "" ".save [join $saved]" ".tran 10p ${stop}n" "" {*}$measures ""
    lappend lines .control "set num_threads=1" "set rndseed=1" run "rusage time" quit .endc .end
    return [join $lines \n]
}

# Judging

# ngspice reports a TRIG/TARG measure that found no crossing on an Error
# line of its own, so those lines are taken as failed measures and every
# other error line fails the run. A log without the closing run time was
# cut short.
proc cinder::clock_low::read_log {path} {
    set text [cinder::read_text $path]
    foreach line [split $text \n] {
        if {[regexp {^Error: measure\s+delay_\d+\s} $line]} continue
        foreach pattern {{Error[: ]} {[Ff]atal} {Simulation interrupted} {[Tt]imestep too small} {singular matrix}} {
            if {[regexp $pattern $line]} {
                fail "$path: ngspice reported '[string trim $line]'"
            }
        }
    }
    if {![regexp {Total analysis time} $text]} {
        fail "$path ends before the run does"
    }
    return $text
}

proc cinder::clock_low::measures {text} {
    set result [cinder::sizing::parse_measures $text]
    foreach line [split $text \n] {
        if {[regexp {^Error: measure\s+(\w+)\s} $line -> name]} {
            set name [string tolower $name]
            if {[dict exists $result $name] && [dict get $result $name] ne "failed"} {
                fail "measure $name both failed and gave [dict get $result $name]"
            }
            dict set result $name failed
        }
    }
    return $result
}

proc cinder::clock_low::at_rail {voltage value vdd} {
    variable share
    if {$value} {
        return [expr {$voltage >= (1.0 - $share) * $vdd}]
    }
    return [expr {$voltage <= $share * $vdd}]
}

# Every copy of one session as value -> list of {width captured delay seen},
# seen being Q at the end of the high phase. A copy whose Q was not the old
# value before its capture edge fails the whole session, because then the
# bench and not the step is at fault.
proc cinder::clock_low::steps {text widths vdd} {
    set measures [measures $text]
    set result [dict create 1 {} 0 {}]
    foreach copy [copies $widths] {
        lassign $copy index value width
        set before [cinder::sizing::measure $measures before_$index]
        if {![at_rail $before [expr {!$value}] $vdd]} {
            fail "copy $index ($value after $width ps) held $before V before its capture edge, not [expr {!$value}]"
        }
        set held [cinder::sizing::measure $measures held_$index]
        set final [cinder::sizing::measure $measures final_$index]
        set captured [expr {[at_rail $held $value $vdd] && [at_rail $final $value $vdd]}]
        set delay ""
        if {$captured} {
            set delay [cinder::sizing::measure $measures delay_$index]
            if {$delay <= 0} {
                fail "copy $index ($value after $width ps) has clock-to-Q $delay s"
            }
        } elseif {![dict exists $measures delay_$index]} {
            fail "measure delay_$index is missing from the ngspice output"
        }
        dict lappend result $value [list $width $captured $delay $held]
    }
    return $result
}

# Least width from which every wider step captures with clock-to-Q within
# share of the settled delay; empty when the widest step does not
proc cinder::clock_low::minimum {results settled} {
    variable share
    if {[llength $results] == 0} {
        fail "no step to judge"
    }
    foreach result $results {
        lassign $result width captured delay
        if {![string is double -strict $width] || ![string is boolean -strict $captured]
                || ($captured && ![string is double -strict $delay])} {
            fail "garbled step '$result'"
        }
    }
    if {![string is double -strict $settled] || $settled <= 0} {
        fail "settled clock-to-Q '$settled' is not a positive number"
    }
    set least ""
    foreach result [lsort -real -decreasing -index 0 $results] {
        lassign $result width captured delay
        if {!$captured || abs($delay - $settled) > $share * $settled} {
            break
        }
        set least $width
    }
    return $least
}

proc cinder::clock_low::first {results} {
    foreach result [lsort -real -increasing -index 0 $results] {
        lassign $result width captured
        if {$captured} {
            return $width
        }
    }
    return ""
}

# The longer of two widths, where an empty one (no step meets the rule)
# is longer than any
proc cinder::clock_low::worse {one other} {
    foreach value [list $one $other] {
        if {$value ne "" && ![string is double -strict $value]} {
            fail "width '$value' is not a number"
        }
    }
    if {$one eq "" || $other eq ""} {
        return ""
    }
    return [expr {$one >= $other ? $one : $other}]
}

# One session's figures: for each value its settled clock-to-Q, the least
# width by the rule, the first width that captures, every step, and a note
# of what was seen where no width meets the rule; and as both the longer of
# the two least widths. A least width that is the narrowest step is only a
# bound, so below says so.
proc cinder::clock_low::judge {text widths vdd} {
    variable settled
    set steps [steps $text $widths $vdd]
    set result [dict create]
    foreach value {1 0} {
        set all [dict get $steps $value]
        lassign [lindex $all end] - captured delay seen
        set figures [dict create settled "" least "" below 0 first "" steps [lrange $all 0 end-1] note ""]
        if {!$captured} {
            dict set figures note "no capture even after $settled ps of CLK low, Q at [format %.2f $seen] V"
            dict set result $value $figures
            continue
        }
        dict set figures settled $delay
        set swept [dict get $figures steps]
        dict set figures least [minimum $swept $delay]
        dict set figures first [first $swept]
        dict set figures below [expr {[dict get $figures least] eq [lindex $swept 0 0]}]
        lassign [lindex $swept end] widest captured late seen
        if {[dict get $figures least] eq ""} {
            if {$captured} {
                dict set figures note [format "%.0f %% off the settled clock-to-Q at %s ps" \
                    [expr {100.0 * ($late - $delay) / $delay}] $widest]
            } else {
                dict set figures note [format "no capture at %s ps, Q at %.2f V" $widest $seen]
            }
        }
        dict set result $value $figures
    }
    set both [worse [dict get $result 1 least] [dict get $result 0 least]]
    dict set result both $both
    dict set result below [expr {$both ne "" && $both == [lindex $widths 0]}]
    return $result
}

# Runs

proc cinder::clock_low::netlist {path} {
    if {![file readable $path]} {
        fail "no extracted netlist at $path; run make extract, or signoff extract for a kit cell"
    }
    return [cinder::read_text $path]
}

# The least CLK-low width of one subcircuit with ports D, CLK and Q at one
# corner, params being the values its .subckt line takes: one ngspice
# session in folder, judged
proc cinder::clock_low::run {subckt corner folder {widths ""} {params {}}} {
    if {$widths eq ""} {
        set widths [widths $cinder::clock_low::step_count]
    }
    set path [file join $folder [lindex $corner 0].sp]
    cinder::study::write_decks [dict create $path [deck $subckt $corner [cinder::spice_options] $widths $params]]
    cinder::spice_run [list $path] 1
    return [judge [read_log [file rootname $path].log] $widths [lindex $corner 2]]
}

# Report

proc cinder::clock_low::picoseconds {seconds} {
    return [format %.0f [expr {$seconds * 1e12}]]
}

proc cinder::clock_low::least_text {figures widest} {
    set least [dict get $figures least]
    if {$least ne ""} {
        return [expr {[dict get $figures below] ? "$least or less" : $least}]
    }
    return "none to $widest ([dict get $figures note])"
}

proc cinder::clock_low::first_text {figures widest} {
    set first [dict get $figures first]
    if {$first ne ""} {
        return $first
    }
    return "none to $widest"
}

proc cinder::clock_low::row {cell corner result widths} {
    set widest [lindex $widths end]
    set line "| $cell | $corner |"
    foreach value {1 0} {
        append line " [least_text [dict get $result $value] $widest] |"
    }
    set both [dict get $result both]
    if {$both eq ""} {
        set both none
    } elseif {[dict get $result below]} {
        append both " or less"
    }
    append line " $both |"
    foreach value {1 0} {
        append line " [first_text [dict get $result $value] $widest] |"
    }
    set settled {}
    foreach value {1 0} {
        set delay [dict get $result $value settled]
        lappend settled [expr {$delay eq "" ? "none" : [picoseconds $delay]}]
    }
    append line " [join $settled { / }] |"
    return $line
}

proc cinder::clock_low::table {results widths} {
    set lines [list "| Cell | Corner | Least CLK low, capture of 1 (ps) | Capture of 0 (ps) | Both (ps) |\
        First capture of 1 (ps) | First capture of 0 (ps) | Settled clock-to-Q, 1 / 0 (ps) |" \
        "|---|---|---|---|---|---|---|---|"]
    foreach {key result} $results {
        lassign $key cell corner
        lappend lines [row $cell $corner $result $widths]
    }
    return $lines
}

# Every step of one session, for reading a figure back
proc cinder::clock_low::step_table {cell corner result} {
    variable share
    set lines [list "### $cell at $corner" "" \
        "| CLK low (ps) | Capture of 1 | Capture of 0 |" "|---|---|---|"]
    set columns {}
    foreach value {1 0} {
        set settled [dict get $result $value settled]
        set column {}
        foreach step [dict get $result $value steps] {
            lassign $step width captured delay seen
            if {!$captured} {
                lappend column [format "no capture, Q at %.2f V" $seen]
            } elseif {$settled eq ""} {
                lappend column "[picoseconds $delay] ps"
            } else {
                set off [expr {100.0 * ($delay - $settled) / $settled}]
                lappend column [format "%s ps, %+.1f %%%s" [picoseconds $delay] $off \
                    [expr {abs($off) > 100 * $share ? ", outside" : ""}]]
            }
        }
        lappend columns $column
    }
    foreach step [dict get $result 1 steps] one [lindex $columns 0] zero [lindex $columns 1] {
        lappend lines "| [lindex $step 0] | $one | $zero |"
    }
    return [join $lines \n]
}

# Main

proc cinder::clock_low::options {arguments} {
    variable cells
    variable corners
    variable step_count
    set usage "usage: clock_low.tcl ?-cells LIST? ?-corners LIST? ?-count N? ?-first PS? ?-jobs N? | -hand"
    set result [dict create cells $cells corners $corners count $step_count first $cinder::clock_low::start jobs 2 hand 0]
    if {$arguments eq "-hand"} {
        dict set result hand 1
        return $result
    }
    if {[llength $arguments] % 2} {
        fail $usage
    }
    foreach {key value} $arguments {
        switch -- $key {
            -cells - -corners - -count - -first - -jobs {dict set result [string range $key 1 end] $value}
            default {fail $usage}
        }
    }
    widths [dict get $result count] [dict get $result first]
    return $result
}

# The command line of a run, as a shell takes it
proc cinder::clock_low::command_text {settings} {
    set words {tclsh sizing/clock_low.tcl}
    dict for {key value} [dict remove $settings hand] {
        lappend words -$key [expr {[llength $value] > 1 ? "\"$value\"" : $value}]
    }
    return [join $words]
}

proc cinder::clock_low::main {arguments} {
    variable root
    set settings [options $arguments]
    if {[dict get $settings hand]} {
        hand_fixture
        return
    }
    set widths [widths [dict get $settings count] [dict get $settings first]]
    set folder [file join $root build clock_low]
    file mkdir $folder
    foreach path [glob -nocomplain -directory $folder *.sp *.log *.md results.txt] {
        file delete $path
    }
    set options [cinder::spice_options]

    set decks [dict create]
    set jobs {}
    foreach cell [dict get $settings cells] {
        set subckt [netlist [file join $root build extracted $cell.spice]]
        if {[lindex [header $subckt] 0] ne $cell} {
            fail "the netlist of $cell holds .subckt [lindex [header $subckt] 0]"
        }
        foreach name [dict get $settings corners] {
            set corner [cinder::study::corner $name]
            set path [file join $folder ${name}_$cell.sp]
            dict set decks $path [deck $subckt $corner $options $widths]
            lappend jobs [list $cell $corner $path]
        }
    }
    cinder::study::write_decks $decks
    cinder::spice_run [dict keys $decks] [dict get $settings jobs]

    set results {}
    set details {}
    foreach job $jobs {
        lassign $job cell corner path
        set name [lindex $corner 0]
        set text [read_log [file rootname $path].log]
        set result [judge $text $widths [lindex $corner 2]]
        dict set result seconds [cinder::study::analysis_time $text]
        lappend results [list $cell $name] $result
        lappend details [step_table $cell $name $result]
    }

    set command [command_text $settings]
    set lines [table $results $widths]
    set text [list "<!-- Written by sizing/clock_low.tcl -->" "# Least CLK-low width" "" {*}$lines ""]
    lappend text "CLK low was stepped from [lindex $widths 0] to [lindex $widths end] ps by\
        $cinder::clock_low::step, against settled references after $cinder::clock_low::settled ps,\
        on the extracted netlists [cinder::sizing::drawing $root], with options `$options`. Command: `$command`." ""
    set text [join $text \n]
    append text \n[join $details \n\n]\n
    set channel [open [file join $folder clock_low.md] w]
    puts $channel $text
    close $channel
    set channel [open [file join $folder results.txt] w]
    puts $channel [list widths $widths command $command results $results]
    close $channel
    puts [join $lines \n]
}

# Hand check

namespace eval cinder::clock_low {
    # Zero-bias junction capacitance of the kit's ss models: bottom (F/m2),
    # sidewall away from the gate and sidewall along it (F/m)
    variable junctions {n {1.55e-3 4.22e-11 2.74e-10} p {7.87e-4 1.06e-10 2.55e-10}}

    # The LRFF master's pull-up after CLK falls, from VPWR, as pairs of a
    # device and the node it feeds. X is already at VPWR then, while Y and
    # M start at VGND.
    variable chain {MP3 X MP5 Y MP2 M}
    variable charged {Y M}
}

proc cinder::clock_low::plain {net} {
    return [string tolower [regsub {__.*$} $net {}]]
}

# Capacitance of one node of an extracted netlist in F, as wiring (its
# capacitors), gates (intrinsic oxide charge of the gates on it) and
# junctions (the diffusions on it at zero bias)
proc cinder::clock_low::node_capacitance {path node} {
    variable junctions
    set node [string tolower $node]
    set wiring 0.0
    set gates {}
    set junction 0.0
    set found 0
    foreach line [split [netlist $path] \n] {
        if {[regexp {^C\S*\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)\s*$} $line -> one other value]} {
            if {([plain $one] eq $node) != ([plain $other] eq $node)} {
                set wiring [expr {$wiring + $value}]
                set found 1
            }
            continue
        }
        if {![regexp {^X\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+sky130_fd_pr__(?:special_)?([np])fet_\S+\s+(.*)$} \
                $line -> drain gate source kind values]} {
            continue
        }
        set sizes [dict create]
        foreach pair $values {
            lassign [split $pair =] key value
            dict set sizes [string tolower $key] $value
        }
        foreach key {w l ad pd as ps} {
            if {![dict exists $sizes $key] || ![string is double -strict [dict get $sizes $key]]} {
                fail "no $key on '$line' in $path"
            }
        }
        set width [dict get $sizes w]
        if {[plain $gate] eq $node} {
            lappend gates $kind $width [dict get $sizes l]
            set found 1
        }
        lassign [dict get $junctions $kind] bottom side edge
        foreach {terminal end} [list $drain d $source s] {
            if {[plain $terminal] ne $node} continue
            set area [dict get $sizes a$end]
            set perimeter [expr {max(0.0, [dict get $sizes p$end] - $width)}]
            set junction [expr {$junction + $bottom * $area * 1e-12 + $side * $perimeter * 1e-6 + $edge * $width * 1e-6}]
            set found 1
        }
    }
    if {!$found} {
        fail "no node $node in $path"
    }
    set oxide [expr {$gates eq "" ? 0.0 : [cinder::charge::gate_estimate $gates] * 1e-15}]
    return [dict create wiring $wiring gates $oxide junctions $junction]
}

# Switching resistance 3/4 VDD / Idsat of each device of the chain alone at
# the corner, |Vgs| = |Vds| = VDD, in ohm, from one ngspice operating point
proc cinder::clock_low::switching_resistance {cdl cell corner folder} {
    variable chain
    set devices [dict create]
    foreach device [cinder::study::devices $cdl $cell] {
        dict set devices [dict get $device name] $device
    }
    set lines [list [cinder::study::header "$cell pull-up chain switching resistance" $corner [cinder::spice_options]]]
    lappend lines "VPWR vpwr 0 {vdd}"
    set names [dict keys $chain]
    set prints {}
    foreach name $names {
        if {![dict exists $devices $name]} {
            fail "no device $name in $cell"
        }
        dict with devices $name {
            if {![string match pfet* $model]} {
                fail "$name is a $model, not a pfet"
            }
            lappend lines "V$name vpwr s$name 0" "X$name 0 0 s$name vpwr sky130_fd_pr__$model W=$width L=$length"
        }
        lappend prints "let [string tolower $name] = i(v[string tolower $name])"
    }
    lappend lines .control "set num_threads=1" op {*}$prints "print [string tolower [join $names]]" "rusage time" quit .endc .end
    set path [file join $folder resistance.sp]
    cinder::study::write_decks [dict create $path [join $lines \n]]
    cinder::spice_run [list $path] 1
    set text [read_log [file rootname $path].log]
    set vdd [lindex $corner 2]
    set result [dict create]
    foreach name $names {
        if {![regexp -line "^[string tolower $name] = (\\S+)$" $text -> current]
                || ![string is double -strict $current] || $current <= 0} {
            fail "no current of $name in $path"
        }
        dict set result $name [expr {0.75 * $vdd / $current}]
    }
    return $result
}

# The figures the hand check compares, read back from its fixture as a dict
# of resistance (device -> ohm), capacitance (node -> part -> F) and bench (s)
proc cinder::clock_low::hand_figures {path} {
    set result [dict create resistance {} capacitance {} bench ""]
    foreach line [split [cinder::read_text $path] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set words [split [regsub -all {\s+} $line " "]]
        set value [lindex $words end]
        if {![string is double -strict $value] || $value <= 0} {
            fail "cannot read '$line' in $path"
        }
        switch -- [lindex $words 0]/[llength $words] {
            resistance/3 {dict set result resistance [lindex $words 1] $value}
            capacitance/4 {dict set result capacitance [lindex $words 1] [lindex $words 2] $value}
            bench/2 {dict set result bench $value}
            default {fail "cannot read '$line' in $path"}
        }
    }
    foreach key {resistance capacitance bench} {
        if {[dict get $result $key] eq ""} {
            fail "no $key in $path"
        }
    }
    return $result
}

# Elmore time constant of the chain: each device's resistance times the
# capacitance of every node past it that starts at VGND
proc cinder::clock_low::hand_time {figures} {
    variable chain
    variable charged
    set devices [dict keys $chain]
    foreach device $devices {
        if {![dict exists $figures resistance $device]} {
            fail "no resistance of $device"
        }
    }
    set total 0.0
    foreach device $devices {
        set load 0.0
        foreach node [lrange [dict values $chain] [lsearch $devices $device] end] {
            if {$node ni $charged} continue
            foreach part {wiring gates junctions} {
                if {![dict exists $figures capacitance $node $part]} {
                    fail "no $part capacitance of $node"
                }
                set load [expr {$load + [dict get $figures capacitance $node $part]}]
            }
        }
        set total [expr {$total + [dict get $figures resistance $device] * $load}]
    }
    return $total
}

# Writes the hand check's fixture from the last make clock-low run
proc cinder::clock_low::hand_fixture {} {
    variable root
    variable charged
    set cell cinder_lrff_1b
    set name ss_100C_1v60
    set results [file join $root build clock_low results.txt]
    if {![file readable $results]} {
        fail "no $results; run make clock-low first"
    }
    set saved [cinder::read_text $results]
    set key [list $cell $name]
    if {![dict exists $saved results $key]} {
        fail "$results holds no run of $cell at $name"
    }
    set bench [dict get $saved results $key 1 least]
    if {$bench eq ""} {
        fail "$cell at $name meets the rule for a capture of 1 at no step, so there is nothing to compare"
    }
    set corner [cinder::study::corner $name]
    set netlist [file join $root build extracted $cell.spice]
    set resistance [switching_resistance [file join $root cells $cell.cdl] $cell $corner [file join $root build clock_low hand]]

    set lines [list "# Figures of the CLK-low hand check of $cell at $name, written by `tclsh sizing/clock_low.tcl -hand`" \
        "# on the cell [cinder::sizing::drawing $root], after `[dict get $saved command]`." \
        "# Resistance in ohm, 3/4 VDD over the current of each pfet alone at |Vgs| = |Vds| = VDD." \
        "# Capacitance in F from build/extracted/$cell.spice: wiring, gate oxide and zero-bias junctions." \
        "# Bench: the least CLK low for a capture of 1 by the 10 % rule, in s."]
    dict for {device value} $resistance {
        lappend lines [format "resistance %s %.4g" $device $value]
    }
    foreach node $charged {
        dict for {part value} [node_capacitance $netlist $node] {
            lappend lines [format "capacitance %s %s %.4g" $node $part $value]
        }
    }
    lappend lines [format "bench %.4g" [expr {$bench * 1e-12}]]
    set path [file join $root tests cases clock_low_hand.txt]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    puts [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {cinder::clock_low::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
