#!/usr/bin/env tclsh
# CLK charge per rising edge over VDD of drawn cells, all in one ngspice session

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here sizing.tcl]
source [file join $root scripts spice.tcl]
source [file join $root scripts count_devices.tcl]
source [file join $root layout place.tcl]

namespace eval cinder::charge {
    variable corner {tt_025C_1v80 tt 1.8 25}
    variable slew 50e-12
    variable load 5e-15
    # Rising edge under measure, and how long after it the charge is summed
    variable edge 2.5e-9
    variable window 0.5e-9
}

# One cell's extracted netlist with its .subckt renamed, so that two drawings
# of one cell fit a deck
proc cinder::charge::renamed {path cell name} {
    set text [cinder::read_text $path]
    set header "^\\.subckt $cell D CLK Q VPWR VGND\$"
    if {[regsub -line -nocase $header $text ".subckt $name D CLK Q VPWR VGND" text] != 1} {
        error "$path has no .subckt $cell D CLK Q VPWR VGND"
    }
    if {[regsub -line -all -nocase {^\.ends.*$} $text ".ends $name" text] != 1} {
        error "$path has not exactly one .ends"
    }
    return $text
}

proc cinder::charge::deck {copies options library} {
    variable corner
    variable slew
    variable load
    variable edge
    variable window
    lassign $corner name process vdd temp
    set ramp [expr {$slew / 0.6}]
    set lines [list "* CLK charge per rising edge, $name" ".lib \"$library\" $process" ".option $options" ".temp $temp" \
        ".param vdd=$vdd" ".param ramp=$ramp" ""]
    foreach {copy text} $copies {
        lappend lines $text ""
    }
    lappend lines "VPWR vpwr 0 {vdd}"
    set index 0
    foreach {copy text} $copies {
        # Two captures of 0 first, so Q and every internal node are known
        lappend lines "VCLK$index clk$index 0 PWL(0 0 0.5n 0 '0.5n+ramp' {vdd} 1n {vdd} '1n+ramp' 0 1.5n 0 '1.5n+ramp' {vdd} 2n {vdd} '2n+ramp' 0 [expr {$edge * 1e9}]n 0 '[expr {$edge * 1e9}]n+ramp' {vdd})"
        lappend lines "VD$index d$index 0 0"
        lappend lines "X$index d$index clk$index q$index vpwr 0 $copy"
        lappend lines "C$index q$index 0 $load"
        incr index
    }
    lappend lines "" ".tran 1p [expr {($edge + $window) * 1e9 + 0.1}]n" ""
    set index 0
    foreach {copy text} $copies {
        lappend lines ".meas tran charge$index INTEG i(vclk$index) FROM=[expr {$edge * 1e9}]n TO=[expr {($edge + $window) * 1e9}]n"
        incr index
    }
    lappend lines "" ".control" "set num_threads=1" "run" "quit" ".endc" ".end"
    return [join $lines \n]
}

# CLK charge of each copy over VDD, in fF. The source's current flows out of
# its positive node into the cell, so the charge measures negative.
proc cinder::charge::parse {text names vdd} {
    set measures [cinder::sizing::parse_measures $text]
    set result [dict create]
    set index 0
    foreach name $names {
        set charge [cinder::sizing::measure $measures charge$index]
        if {$charge >= 0} {
            error "charge$index is $charge; a rising CLK must draw charge from its source"
        }
        dict set result $name [expr {-$charge / $vdd * 1e15}]
        incr index
    }
    return $result
}

# Intrinsic gate charge over VDD of the devices whose gate is CLK, in fF:
# W L eps_ox / toxe, with toxe from the kit's tt models (4.148 nm nfet,
# 4.23 nm pfet). Overlap, Miller and wire capacitance come on top, so the
# simulated figure should lie between this and twice it.
proc cinder::charge::gate_estimate {devices} {
    set permittivity [expr {3.9 * 8.854e-12}]
    set oxide [dict create n 4.148e-9 p 4.23e-9]
    set total 0.0
    foreach {kind width length} $devices {
        if {![dict exists $oxide $kind]} {
            error "device kind '$kind' is neither n nor p"
        }
        set total [expr {$total + $width * $length * 1e-12 * $permittivity / [dict get $oxide $kind]}]
    }
    return [expr {$total * 1e15}]
}

# The CLK devices of a cell's CDL as kind, W and L in um
proc cinder::charge::clock_devices {cdl cell} {
    set devices {}
    dict for {name device} [cinder::place::devices $cdl $cell] {
        if {[dict get $device gate] eq "CLK"} {
            lappend devices [dict get $device kind] [dict get $device width] [dict get $device length]
        }
    }
    if {$devices eq ""} {
        error "$cell has no device with its gate on CLK"
    }
    return $devices
}

proc cinder::charge::main {arguments} {
    global root env
    variable corner
    set usage "usage: clock_charge.tcl CELL NAME=NETLIST ..."
    if {[llength $arguments] < 2} {
        error $usage
    }
    set cell [lindex $arguments 0]
    set copies {}
    set names {}
    foreach argument [lrange $arguments 1 end] {
        if {![regexp {^([A-Za-z_][A-Za-z_0-9]*)=(.+)$} $argument -> name path]} {
            error $usage
        }
        if {$name in $names} {
            error "$name is given twice"
        }
        lappend names $name
        lappend copies $name [renamed $path $cell $name]
    }
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set library [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set options [cinder::spice_options [file join $root signoff cinder.toml]]
    set folder [file join $root build sizing charge]
    file delete -force $folder
    file mkdir $folder
    set path [file join $folder charge.sp]
    set channel [open $path w]
    puts $channel [deck $copies $options $library]
    close $channel
    file copy -force [file join $env(PDK_ROOT) sky130A libs.tech combined spinit] [file join $folder .spiceinit]
    cinder::spice_run [list $path] 1
    set result [parse [cinder::read_text [file rootname $path].log] $names [lindex $corner 2]]
    foreach name $names {
        puts [format "%s %.2f fF" $name [dict get $result $name]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {cinder::charge::main $argv} message]} {
        puts stderr "clock_charge: $message"
        exit 1
    }
}
