#!/usr/bin/env tclsh
# Figures for the characteriser's hand checks, written to tests/cases/char_hand.txt

set cinder_hand_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $cinder_hand_root sizing clock_low.tcl]

namespace eval cinder::hand {
    variable root $::cinder_hand_root
    variable cell cinder_lrff_1b
    variable corner tt_025C_1v80

    # A grid point away from the reference, where rise and fall differ
    variable slew 0.15e-9
    variable load 15e-15

    # Gate overlap per side (F/m), cgso = cgdo of the kit's combined models
    variable overlap {
        nfet_01v8 2.449068e-10 nfet_01v8_lvt 2.392894e-10
        pfet_01v8 5.248925e-11 pfet_01v8_hvt 5.932020e-11
    }
}

proc cinder::hand::fail {message} {
    return -code error -errorcode {CINDER HAND} "hand: $message"
}

# A plain deck of the extracted cell: PULSE sources with 4 ns CLK phases
# and D moved 2.7 ns before each edge, two captures of 0 and then 1 at the
# third rising edge and 0 at the fourth
proc cinder::hand::deck {subckt name corner} {
    variable slew
    variable load
    lassign $corner corner_name process vdd temp
    set ramp [expr {$slew / 0.6}]
    set half [expr {$vdd / 2.0}]
    return [join [list \
        [cinder::study::header "$name clock-to-Q, plain run" $corner [cinder::spice_options]] \
        $subckt \
        "VPWR vpwr 0 {vdd}" \
        "VCLK clk 0 PULSE(0 {vdd} [expr {4e-9 - $ramp / 2}] $ramp $ramp [expr {4e-9 - $ramp}] 8e-9)" \
        "VD d 0 PULSE(0 {vdd} [expr {2 * 8e-9 + 4e-9 - 2.7e-9 - 41.6667e-12}] 83.3333e-12 83.3333e-12 [expr {8e-9 - 83.3333e-12}] 32e-9)" \
        "X0 d clk q vpwr 0 $name" \
        "CL q 0 $load" \
        ".tran 1p 36e-9 0 20p" \
        ".meas tran rise TRIG v(clk) VAL=$half TD=19n RISE=1 TARG v(q) VAL=$half TD=19n RISE=1" \
        ".meas tran fall TRIG v(clk) VAL=$half TD=27n RISE=1 TARG v(q) VAL=$half TD=27n FALL=1" \
        ".control" "set num_threads=1" run quit ".endc" ".end"] \n]
}

# CLK's capacitance parts of the extracted cell (F): wiring, intrinsic gate
# oxide and the overlap of every device whose gate is CLK
proc cinder::hand::clock_parts {path} {
    variable overlap
    set parts [cinder::clock_low::node_capacitance $path clk]
    set total 0.0
    foreach line [split [cinder::read_text $path] \n] {
        if {![regexp {^X\S+\s+\S+\s+(\S+)\s+\S+\s+\S+\s+sky130_fd_pr__(\S+)\s+(.*)$} $line -> gate model values]} {
            continue
        }
        if {[cinder::clock_low::plain $gate] ne "clk"} {
            continue
        }
        if {![dict exists $overlap $model]} {
            fail "no overlap figure for $model"
        }
        if {![regexp -nocase {(?:^|\s)w=([0-9.eE+-]+)} $values -> width]} {
            fail "no width on '$line'"
        }
        set total [expr {$total + 2 * $width * 1e-6 * [dict get $overlap $model]}]
    }
    if {$total == 0} {
        fail "no device with its gate on CLK in $path"
    }
    dict set parts overlap $total
    return $parts
}

proc cinder::hand::main {} {
    variable root
    variable cell
    variable corner
    variable slew
    variable load
    set netlist [file join $root build extracted $cell.spice]
    set corner_list [cinder::study::corner $corner]
    set folder [file join $root build char hand]
    set path [file join $folder plain.sp]
    cinder::study::write_decks [dict create $path [deck [cinder::clock_low::netlist $netlist] $cell $corner_list]]
    cinder::spice_run [list $path] 1
    set measures [cinder::sizing::parse_measures [cinder::study::read_log [file rootname $path].log]]
    set rise [cinder::sizing::measure $measures rise]
    set fall [cinder::sizing::measure $measures fall]

    set lines [list "# Figures of the characteriser's hand checks, written by `tclsh char/hand.tcl`" \
        "# on the cells [cinder::sizing::drawing $root]. Times in s, capacitances in F." \
        "# plain: clock-to-Q of a plain ngspice run with PULSE sources, cell corner CLK transition load rise fall" \
        "# clock: CLK's wiring, gate oxide and overlap in the extracted cell" \
        [format "plain %s %s %.4g %.4g %.6g %.6g" $cell $corner $slew $load $rise $fall]]
    dict for {part value} [clock_parts $netlist] {
        lappend lines [format "clock %s %s %.4g" $cell $part $value]
    }
    set channel [open [file join $root tests cases char_hand.txt] w]
    puts $channel [join $lines \n]
    close $channel
    puts [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {cinder::hand::main} message]} {
        puts stderr $message
        exit 1
    }
}

# The fixture read back as a dict: plain -> {cell corner slew load rise
# fall} and clock -> part -> F
proc cinder::hand::read_fixture {path} {
    set result [dict create]
    foreach line [split [cinder::read_text $path] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0]/[llength $words] {
            plain/7 {
                foreach value [lrange $words 3 end] {
                    if {![string is double -strict $value] || $value <= 0} {
                        fail "cannot read '$line' in $path"
                    }
                }
                dict set result plain [lrange $words 1 end]
            }
            clock/4 {
                if {![string is double -strict [lindex $words 3]] || [lindex $words 3] < 0} {
                    fail "cannot read '$line' in $path"
                }
                dict set result clock [lindex $words 2] [lindex $words 3]
            }
            default {fail "cannot read '$line' in $path"}
        }
    }
    foreach key {plain clock} {
        if {![dict exists $result $key]} {
            fail "no $key line in $path"
        }
    }
    foreach part {wiring gates junctions overlap} {
        if {![dict exists $result clock $part]} {
            fail "no clock $part line in $path"
        }
    }
    return $result
}

# Whether a table figure agrees with the plain run: within 1 % or 2 ps
proc cinder::hand::agrees {table plain} {
    foreach value [list $table $plain] {
        if {![string is double -strict $value] || $value <= 0} {
            fail "'$value' is not a positive time"
        }
    }
    return [expr {abs($table - $plain) <= max(0.01 * $plain, 2e-12)}]
}
