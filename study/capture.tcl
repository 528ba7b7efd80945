#!/usr/bin/env tclsh
# Capture bench: supply current of each kind of capture, and who fights the write

source [file join [file dirname [file normalize [info script]]] study.tcl]

namespace eval cinder::study::capture {
    variable cells {cinder_lrff_1b cinder_tcff_1b}
    variable corners {tt_025C_1v80 ss_100C_1v60}

    # Kinds as {stored captured}, in the order of the copies
    variable kinds {{0 0} {0 1} {1 0} {1 1}}

    # Loading edges at 1 and 2 ns, D moves at 2.6 ns and the capture edge
    # is at 3 ns. CLK then stays high, so the hold that follows the capture
    # is the CLK-high state it left, measured from 2.0 to 2.4 ns after it.
    variable rises {1e-9 2e-9}
    variable period 1e-9
    variable move 2.6e-9
    variable edge 3e-9
    variable hold_from 5.0e-9
    variable stop 5.4e-9

    # Charge window around the edge
    variable before 50e-12
    variable after 600e-12

    # The supply current is judged as its mean over 50 ps windows every
    # 10 ps, because the trapezoidal integration rings on a source's
    # current by tens of nA from one time step to the next.
    variable span 50e-12
    variable stride 10e-12

    variable share 0.1

    # A device that still fights a write at S's midpoint may carry at most
    # this share of the writer's current. In a ratioed write the keeper
    # stays fully on until the node flips, and it carries a large share of
    # the writer's current at the midpoint.
    variable fight 0.25
}

proc cinder::study::capture::options {arguments} {
    variable cells
    variable corners
    return [cinder::study::options capture.tcl $arguments $cells $corners]
}

proc cinder::study::capture::kind_name {kind} {
    lassign $kind stored captured
    return "$captured over $stored"
}

# Window centres in s relative to the edge, from the first window that
# starts at the charge window's start to the last that ends at its end
proc cinder::study::capture::centres {} {
    variable before
    variable after
    variable span
    variable stride
    set result {}
    set count [expr {int(round(($after + $before - $span) / $stride))}]
    for {set index 0} {$index <= $count} {incr index} {
        lappend result [expr {-$before + $span / 2.0 + $index * $stride}]
    }
    return $result
}

proc cinder::study::capture::seconds {value} {
    return [format %.6g $value]
}

# Devices with a channel terminal on S, each as {name kind other} where
# other is the net at the far end of the channel
proc cinder::study::capture::on_storage {cdl cell} {
    set result {}
    foreach device [cinder::study::devices $cdl $cell] {
        dict with device {
            if {$drain eq "S" && $source eq "S"} continue
            if {$drain ne "S" && $source ne "S"} continue
            set kind [dict get $cinder::study::kinds $model]
            lappend result [list $name $kind [expr {$drain eq "S" ? $source : $drain}] $model]
        }
    }
    if {[llength $result] == 0} {
        cinder::study::fail "$cell in $cdl has no device on S"
    }
    return $result
}

# A net of copy index as ngspice names it
proc cinder::study::capture::net {index name} {
    switch -- $name {
        VGND {return 0}
        VPWR {return vpwr$index}
        D {return d$index}
        CLK {return clk}
        Q {return q$index}
    }
    return x$index.[string tolower $name]
}

proc cinder::study::capture::deck {cell cdl corner} {
    variable kinds
    variable rises
    variable period
    variable move
    variable edge
    variable hold_from
    variable stop
    variable before
    variable after
    variable span
    lassign $corner name - vdd
    lassign [cinder::study::reference cinder_lrff_1b_imbalance] slew load
    set ramp [expr {$slew / 0.6}]
    set half [expr {$ramp / 2.0}]
    set devices [on_storage $cdl $cell]

    set lines [list [cinder::study::header "$cell capture currents" $corner [cinder::spice_options]]]
    lappend lines [cinder::study::subckt $cdl $cell $cell] ""
    set points {0 0}
    foreach rise $rises {
        set fall [expr {$rise + $period / 2.0}]
        lappend points [expr {$rise - $half}] 0 [expr {$rise + $half}] $vdd \
            [expr {$fall - $half}] $vdd [expr {$fall + $half}] 0
    }
    lappend points [expr {$edge - $half}] 0 [expr {$edge + $half}] $vdd
    lappend lines "VCLK clk 0 PWL([join [lmap point $points {seconds $point}]])" ""

    set saves [list v(clk)]
    set measures {}
    set index 0
    foreach kind $kinds {
        lassign $kind stored captured
        set from [expr {$stored * $vdd}]
        set to [expr {$captured * $vdd}]
        lappend lines "VPWR$index vpwr$index 0 {vdd}"
        lappend lines "VD$index d$index 0 PWL(0 $from [seconds [expr {$move - $half}]] $from [seconds [expr {$move + $half}]] $to)"
        lappend lines "X$index d$index clk q$index vpwr$index 0 $cell"
        lappend lines "C$index q$index 0 [format %g $load]"
        lappend saves v(q$index) i(vpwr$index)

        set supply "i(vpwr$index)"
        set start [seconds [expr {$edge - $before}]]
        set end [seconds [expr {$edge + $after}]]
        lappend measures ".meas tran loaded_$index FIND v(q$index) AT=$start"
        lappend measures ".meas tran captured_$index FIND v(q$index) AT=[seconds [expr {$edge + $period / 2.0 - $half}]]"
        lappend measures ".meas tran charge_$index INTEG $supply FROM=$start TO=$end"
        lappend measures ".meas tran peak_$index MIN $supply FROM=$start TO=$end"
        lappend measures ".meas tran hold_$index AVG $supply FROM=[seconds $hold_from] TO=[seconds $stop]"
        set number 0
        foreach centre [centres] {
            set low [seconds [expr {$edge + $centre - $span / 2.0}]]
            set high [seconds [expr {$edge + $centre + $span / 2.0}]]
            lappend measures ".meas tran window_${index}_$number INTEG $supply FROM=$low TO=$high"
            incr number
        }
        incr index
    }

    # Device listing of the two captures that move S, at S's midpoint
    set listing {}
    set index 0
    foreach kind $kinds {
        lassign $kind stored captured
        if {$stored != $captured} {
            set storage [net $index S]
            lappend saves v($storage)
            set start [seconds [expr {$edge - $before}]]
            set end [seconds [expr {$edge + $period / 2.0 - $half}]]
            lappend listing "meas tran first_$index FIND v($storage) AT=$start" \
                "meas tran last_$index FIND v($storage) AT=$end" \
                "let middle_$index = (first_$index + last_$index) / 2" \
                "meas tran cross_$index WHEN v($storage)=\$&middle_$index CROSS=1 TD=$start"
            foreach device $devices {
                lassign $device device_name - other model
                set path [cinder::study::device_path X$index $device_name $model]
                set label [string tolower $device_name]
                foreach probe {vgs vds vth id} {
                    lappend saves "@$path\[$probe\]"
                    lappend listing "meas tran ${probe}_${index}_$label FIND @$path\[$probe\] AT=\$&cross_$index"
                }
                set far [net $index $other]
                if {$far ne "0" && ![string match vpwr* $far]} {
                    lappend saves v($far)
                    lappend listing "meas tran far_${index}_$label FIND v($far) AT=\$&cross_$index"
                }
            }
        }
        incr index
    }

    lappend lines "" ".save [join [lsort -unique $saves]]" ".tran 1p [seconds $stop]" "" {*}$measures ""
    lappend lines .control "set num_threads=1" "set rndseed=1" run {*}$listing "rusage time" quit .endc .end
    return [join $lines \n]
}

# Judging

# Settle time in s after the edge: the centre of the last window whose mean
# current is at least twice the hold current, 0 when none is, and empty
# when the last window is still above (did not settle)
proc cinder::study::capture::settle {windows hold} {
    if {![string is double -strict $hold] || $hold <= 0} {
        cinder::study::fail "hold current '$hold' is not a positive number"
    }
    if {[llength $windows] == 0} {
        cinder::study::fail "no current window to judge"
    }
    set last ""
    set previous ""
    foreach window $windows {
        lassign $window centre current
        if {![string is double -strict $centre] || ![string is double -strict $current]} {
            cinder::study::fail "garbled current window '$window'"
        }
        if {$previous ne "" && $centre <= $previous} {
            cinder::study::fail "current windows out of order at $centre s"
        }
        set previous $centre
        if {$current >= 2.0 * $hold} {
            set last $centre
        }
    }
    if {$last eq ""} {
        return 0
    }
    if {$last == [lindex $windows end 0]} {
        return ""
    }
    return [expr {max(0.0, $last)}]
}

proc cinder::study::capture::at_rail {voltage value vdd} {
    variable share
    if {$value} {
        return [expr {$voltage >= (1.0 - $share) * $vdd}]
    }
    return [expr {$voltage <= $share * $vdd}]
}

# ngspice gives a pfet's vgs, vds and vth source to gate, as for an
# nfet, and the threshold of the conducting direction, so a device
# conducts when the larger of vgs and vgd exceeds vth.
proc cinder::study::capture::conducts {vgs vds vth} {
    return [expr {max($vgs, $vgs - $vds) > $vth}]
}

# One device at S's midpoint: its role against the write and its current.
# The channel current runs from the higher of S and the far net to the
# lower, so it pulls S toward the far net.
proc cinder::study::capture::device_role {vgs vds vth id storage far rising} {
    foreach value [list $vgs $vds $vth $id $storage $far] {
        if {![string is double -strict $value]} {
            cinder::study::fail "device probe '$value' is not a number"
        }
    }
    if {![conducts $vgs $vds $vth]} {
        return off
    }
    set pulls_up [expr {$far > $storage}]
    return [expr {$pulls_up == $rising ? "writes" : "fights"}]
}

proc cinder::study::capture::listing {measures index devices vdd} {
    set time [cinder::sizing::measure $measures cross_$index]
    set first [cinder::sizing::measure $measures first_$index]
    set last [cinder::sizing::measure $measures last_$index]
    set rising [expr {$last > $first}]
    set middle [expr {($first + $last) / 2.0}]
    set rows {}
    foreach device $devices {
        lassign $device name kind other
        set label [string tolower $name]
        set values [lmap probe {vgs vds vth id} {cinder::sizing::measure $measures ${probe}_${index}_$label}]
        switch -- $other {
            VGND {set far 0.0}
            VPWR {set far $vdd}
            default {set far [cinder::sizing::measure $measures far_${index}_$label]}
        }
        lassign $values vgs vds vth id
        set role [device_role $vgs $vds $vth $id $middle $far $rising]
        lappend rows [dict create name $name kind $kind other $other vgs $vgs vgd [expr {$vgs - $vds}] vth $vth \
            current [expr {abs($id)}] role $role]
    }

    # The writer is the on device that pulls S hardest the right way
    set writer ""
    foreach row $rows {
        if {[dict get $row role] eq "writes" && ($writer eq "" || [dict get $row current] > [dict get $writer current])} {
            set writer $row
        }
    }
    if {$writer eq ""} {
        cinder::study::fail "no device writes S in copy $index"
    }
    return [dict create time $time writer [dict get $writer name] rows [lmap row $rows {
        dict set row share [expr {[dict get $row current] / [dict get $writer current]}]
    }]]
}

proc cinder::study::capture::judge {measures cell cdl vdd} {
    variable kinds
    variable span
    set devices [on_storage $cdl $cell]
    set captures {}
    set index 0
    foreach kind $kinds {
        lassign $kind stored captured
        set loaded [cinder::sizing::measure $measures loaded_$index]
        if {![at_rail $loaded $stored $vdd]} {
            cinder::study::fail "copy [kind_name $kind] was not loaded, Q is $loaded V before the edge"
        }
        set taken [cinder::sizing::measure $measures captured_$index]
        if {![at_rail $taken $captured $vdd]} {
            cinder::study::fail "copy [kind_name $kind] did not capture, Q is $taken V at the end of the high phase"
        }
        set hold [expr {-[cinder::sizing::measure $measures hold_$index]}]
        set windows {}
        set number 0
        foreach centre [centres] {
            lappend windows [list $centre [expr {-[cinder::sizing::measure $measures window_${index}_$number] / $span}]]
            incr number
        }
        set capture [dict create kind [kind_name $kind] \
            charge [expr {-[cinder::sizing::measure $measures charge_$index]}] \
            peak [expr {-[cinder::sizing::measure $measures peak_$index]}] \
            hold $hold end [lindex $windows end 1] settle [settle $windows $hold]]
        if {$stored != $captured} {
            dict set capture listing [listing $measures $index $devices $vdd]
        }
        lappend captures $capture
        incr index
    }
    return [dict create captures $captures row [verdict $captures]]
}

# The row from the writes' listings: the device that fights hardest at S's
# midpoint, against the writer's current
proc cinder::study::capture::verdict {captures} {
    variable fight
    set worst ""
    set writes 0
    foreach capture $captures {
        if {![dict exists $capture listing]} continue
        incr writes
        set listing [dict get $capture listing]
        foreach row [dict get $listing rows] {
            if {[dict get $row role] ne "fights"} continue
            set share [dict get $row share]
            if {![string is double -strict $share]} {
                cinder::study::fail "[dict get $row name] has share '$share'"
            }
            if {$worst eq "" || $share > [lindex $worst 0]} {
                set worst [list $share [dict get $row name] [dict get $capture kind] [dict get $listing writer]]
            }
        }
    }
    if {$writes == 0} {
        cinder::study::fail "no capture wrote S, so there is no listing to judge"
    }
    if {$worst eq ""} {
        return [list pass "no device fights either write of S at its midpoint"]
    }
    lassign $worst share name kind writer
    return [list [expr {$share <= $fight ? "pass" : "miss"}] \
        [format "%s fights %s at S's midpoint with %.1f %% of %s's current" $name $kind [expr {$share * 100}] $writer]]
}

# Report

proc cinder::study::capture::report {results sizes} {
    variable before
    variable after
    variable fight
    lassign [cinder::study::reference cinder_lrff_1b_imbalance] slew load
    set lines [list "## Capture currents" ""]
    lappend lines "Four copies of each cell, each on a supply of its own, are loaded with a value by two captures and then make one capture\
        (0 over 0, 1 over 0, 0 over 1, 1 over 1) at 3 ns with [format %.0f [expr {$slew * 1e12}]] ps clock and D transitions and\
        [format %.0f [expr {$load * 1e15}]] fF on Q, after which CLK stays high for 2.4 ns. The hold current is the supply current\
        of the same copy from 2.0 to 2.4 ns after the edge, and the charge and peak are taken from [format %.0f [expr {$before * 1e12}]] ps\
        before the edge to [format %.0f [expr {$after * 1e12}]] ps after it."
    lappend lines "Because the trapezoidal integration rings on a source's current, the current is judged as its mean over 50 ps windows every 10 ps.\
        A capture settles at the centre of the last window whose mean is at least twice the hold current. The settle times are\
        given for reading only, because exponential tails of a few nA (X recovering through MP3 after sharing charge with S, for\
        example) keep even a capture that writes nothing above twice its hold current for hundreds of ps. The simulator options\
        are the sign-off's, `[cinder::spice_options]`."
    lappend lines "The ratioed_write row is judged from the device listing of the two captures that write S. A device that conducts\
        and pulls S away from the new value at S's midpoint may carry at most [expr {round($fight * 100)}] % of the writer's current there.\
        A strict reading, in which no device of the opposite type may conduct at all during a write, fails both cells, because\
        each has a short overlap while its write path turns on (MPS and MNW while Y falls in the LRFF). The listing gives the shares." ""
    lappend lines "| Cell | Corner | Capture | Charge (fC) | Peak (uA) | Hold (nA) | End of window / hold | Settles (ps) |"
    lappend lines "|---|---|---|---|---|---|---|---|"
    foreach result $results {
        dict with result {
            foreach capture $captures {
                dict with capture {
                    set shown [expr {$settle eq "" ? "did not settle" : [format %.0f [expr {$settle * 1e12}]]}]
                    lappend lines [format "| %s | %s | %s | %.2f | %.1f | %.3f | %.1f | %s |" $cell $corner $kind \
                        [expr {$charge * 1e15}] [expr {$peak * 1e6}] [expr {$hold * 1e9}] [expr {$end / $hold}] $shown]
                }
            }
        }
    }
    lappend lines "" "| Cell | Corner | Verdict | Figure | Run (s) |" "|---|---|---|---|---|"
    foreach result $results {
        dict with result {
            lappend lines "| $cell | $corner | [lindex $row 0] | [lindex $row 1] | [format %.0f $seconds] |"
        }
    }

    lappend lines "" "The listing below gives every device with a channel end on S at the moment S is halfway through its swing.\
        Values of a pfet are source to gate, as ngspice reports them, and a device conducts when the larger of its VGS and VGD exceeds VTH.\
        A device fights when it conducts and pulls S away from the value being written, and its current is given against the writer's." ""
    lappend lines "| Cell | Corner | Capture | Device | Far end | VGS (V) | VGD (V) | VTH (V) | Current (uA) | Role | Of writer |"
    lappend lines "|---|---|---|---|---|---|---|---|---|---|---|"
    foreach result $results {
        dict with result {
            foreach capture $captures {
                if {![dict exists $capture listing]} continue
                foreach device [dict get $capture listing rows] {
                    dict with device {
                        lappend lines [format "| %s | %s | %s | %s | %s | %.3f | %.3f | %.3f | %.2f | %s | %.3f |" $cell $corner \
                            [dict get $capture kind] $name $other $vgs $vgd $vth [expr {$current * 1e6}] $role $share]
                    }
                }
            }
        }
    }
    lappend lines {*}[cinder::study::widths_table $sizes]
    return [join $lines \n]
}

proc cinder::study::capture::main {arguments} {
    set settings [options $arguments]
    set root $cinder::study::root
    set folder [file join $root build study capture]

    lassign [cinder::study::run_cells $settings $folder cinder::study::capture::deck] runs sizes

    set results {}
    set rows {}
    foreach run $runs {
        dict with run {
            lassign $corner name - vdd
            set result [judge [cinder::sizing::parse_measures $text] $cell $cdl $vdd]
        }
        dict set result cell $cell
        dict set result corner $name
        dict set result seconds $seconds
        lappend results $result
        lappend rows [list ratioed_write $cell $name {*}[dict get $result row]]
    }

    cinder::study::write_results capture [report $results $sizes] $rows
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    cinder::study::capture::main $argv
}
