# Tests of the device counter
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts count_devices.tcl]
source $script
set cases [file join $root tests cases]

proc cell {name} {
    return [file join $::root cells $name.cdl]
}

proc case {name} {
    return [file join $::cases $name.cdl]
}

proc readFile {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Count a netlist given as text, alongside any files named
proc countText {text args} {
    set channel [file tempfile path count_case.cdl]
    puts -nonewline $channel $text
    close $channel
    try {
        return [cinder::count::report [list $path {*}$args]]
    } finally {
        file delete $path
    }
}

proc inverter {from to} {
    set text [readFile [case count_inv]]
    if {[string first $from $text] < 0} {
        error "count_inv.cdl has no '$from'"
    }
    return [string map [list $from $to] $text]
}

# Cells of the library
test count-1.1 "the TGFF has 24 devices, 12 of them clocked" -body {
    cinder::count::report [list [cell cinder_tgff_1b]]
} -result {{cinder_tgff_1b devices 24 clocked 12}}

test count-1.2 "the end-cap has no devices" -body {
    cinder::count::report [list [cell cinder_endtap]]
} -result {{cinder_endtap devices 0 clocked 0}}

test count-1.3 "two files give a line each" -body {
    cinder::count::report [list [cell cinder_endtap] [cell cinder_tgff_1b]]
} -result {{cinder_endtap devices 0 clocked 0} {cinder_tgff_1b devices 24 clocked 12}}

test count-1.4 "the TGFF clocks are CLK, CKB and CKI" -body {
    set cells [cinder::count::parse [list [cell cinder_tgff_1b]]]
    set devices [cinder::count::flatten $cells cinder_tgff_1b]
    lsort [cinder::count::clocks $devices [dict get $cells cinder_tgff_1b ports]]
} -result {CKB CKI CLK}

# Hierarchy
test count-2.1 "a clock buffer has every device clocked" -body {
    cinder::count::report [list [case count_clkbuf]]
} -result {{count_clkbuf devices 4 clocked 4}}

test count-2.2 "a one-bit cell alone" -body {
    cinder::count::report [list [case count_bit]]
} -result {{count_bit devices 6 clocked 4}}

test count-2.3 "a register counts its buffer and both bits" -body {
    cinder::count::report [list [case count_reg2] [case count_bit] [case count_clkbuf]]
} -result {{count_reg2 devices 16 clocked 12}}

test count-2.4 "the order of the files does not matter" -body {
    cinder::count::report [list [case count_bit] [case count_clkbuf] [case count_reg2]]
} -result {{count_reg2 devices 16 clocked 12}}

test count-2.5 "the buffer output and the local clocks of each bit are clocks" -body {
    set cells [cinder::count::parse [list [case count_reg2] [case count_bit] [case count_clkbuf]]]
    set devices [cinder::count::flatten $cells count_reg2]
    lsort [cinder::count::clocks $devices [dict get $cells count_reg2 ports]]
} -result {CLK SPINE XBIT0/CKN XBIT1/CKN XDRV/CKB}

test count-2.6 "a net also driven from a data gate is not a clock" -body {
    countText {.SUBCKT count_gated CLK EN A Y VPWR VGND
MP1 GCK CLK VPWR VPWR pfet_01v8 W=0.42 L=0.15
MP2 GCK EN VPWR VPWR pfet_01v8 W=0.42 L=0.15
MN1 GCK CLK MID VGND nfet_01v8 W=0.42 L=0.15
MN2 MID EN VGND VGND nfet_01v8 W=0.42 L=0.15
MN3 Y GCK A VGND nfet_01v8 W=0.42 L=0.15
.ENDS count_gated
}
} -result {{count_gated devices 5 clocked 2}}

test count-2.7 "a net driven by a clocked device from a data net is not a clock" -body {
    countText {.SUBCKT count_pass CLK A Y Z VPWR VGND
MN1 Y CLK A VGND nfet_01v8 W=0.42 L=0.15
MN2 Z Y VGND VGND nfet_01v8 W=0.42 L=0.15
.ENDS count_pass
}
} -result {{count_pass devices 2 clocked 1}}

test count-2.8 "a cell without a CLK port has no clocked devices" -body {
    countText [string map {CLK CK} [readFile [case count_clkbuf]]]
} -result {{count_clkbuf devices 4 clocked 0}}

test count-2.9 "an instance names a subcircuit that no file defines" -body {
    cinder::count::report [list [case count_reg2] [case count_bit]]
} -returnCodes error -match glob -result "count: *count_reg2.cdl:3: XDRV names subcircuit count_clkbuf, which no file defines"

test count-2.10 "an instance with too few nets fails" -body {
    countText {.SUBCKT count_short CLK SPINE VPWR VGND
XDRV CLK SPINE VPWR count_clkbuf
.ENDS count_short
} [case count_clkbuf]
} -returnCodes error -match glob -result "count: *.cdl:2: XDRV gives 3 nets to count_clkbuf, which has 4 ports"

test count-2.11 "a cell defined in two files fails" -body {
    cinder::count::report [list [case count_bit] [case count_bit]]
} -returnCodes error -match glob -result "count: *count_bit.cdl:2: count_bit is already defined at *count_bit.cdl:2"

test count-2.12 "cells that instantiate each other fail" -body {
    countText {.SUBCKT count_ring_a A VPWR VGND
XB A VPWR VGND count_ring_b
.ENDS count_ring_a
.SUBCKT count_ring_b A VPWR VGND
XA A VPWR VGND count_ring_a
.ENDS count_ring_b
}
} -returnCodes error -match glob -result "count: count_ring_a instantiates itself through *"

# Device sizes
test count-3.1 "W = 0.42 passes" -body {
    cinder::count::report [list [case count_inv]]
} -result {{count_inv devices 2 clocked 0}}

test count-3.2 "W = 0.41 fails" -body {
    countText [inverter "W=0.42 L=0.15" "W=0.41 L=0.15"]
} -returnCodes error -match glob -result "count: *.cdl:3: MN1 has W=0.41, under the least width 0.42"

test count-3.3 "W given in um with a unit passes" -body {
    countText [inverter "W=0.42 L=0.15" "W=0.42u L=0.15u"]
} -result {{count_inv devices 2 clocked 0}}

test count-3.4 "L = 0.16 fails" -body {
    countText [inverter "W=0.42 L=0.15" "W=0.42 L=0.16"]
} -returnCodes error -match glob -result "count: *.cdl:3: MN1 has L=0.16, every device must have L=0.15"

test count-3.5 "L = 0.14 fails" -body {
    countText [inverter "W=0.42 L=0.15" "W=0.42 L=0.14"]
} -returnCodes error -match glob -result "count: *.cdl:3: MN1 has L=0.14, every device must have L=0.15"

test count-3.6 "a device without W fails" -body {
    countText [inverter "W=0.42 L=0.15" "L=0.15"]
} -returnCodes error -match glob -result "count: *.cdl:3: MN1 needs both W and L"

test count-3.7 "a width in meters fails" -body {
    countText [inverter "W=0.42 L=0.15" "W=4.2e-7 L=0.15"]
} -returnCodes error -match glob -result "count: *.cdl:3: MN1 has W=4.2e-7, not a width or length in um"

test count-3.8 "a multiplier of one passes" -body {
    countText [inverter "W=0.42 L=0.15" "W=0.42 L=0.15 M=1"]
} -result {{count_inv devices 2 clocked 0}}

test count-3.9 "a multiplier of two fails" -body {
    countText [inverter "W=0.42 L=0.15" "W=0.42 L=0.15 M=2"]
} -returnCodes error -match glob -result "count: *.cdl:3: MN1 has M=2, and only single devices are counted"

test count-3.10 "an unknown parameter fails" -body {
    countText [inverter "W=0.42 L=0.15" "W=0.42 L=0.15 DTEMP=5"]
} -returnCodes error -match glob -result "count: *.cdl:3: MN1 has unknown parameter DTEMP=5"

# Models
test count-4.1 "an unknown model fails" -body {
    countText [inverter "nfet_01v8 W" "nfet_g5v0d10v5 W"]
} -returnCodes error -match glob -result "count: *.cdl:3: MN1 has model nfet_g5v0d10v5, not one of *"

test count-4.2 "a model under a wrong prefix fails" -body {
    countText [inverter "nfet_01v8 W" "nokit__nfet_01v8 W"]
} -returnCodes error -match glob -result "count: *.cdl:3: MN1 has model nokit__nfet_01v8, not one of *"

test count-4.3 "the kit prefix and the two threshold flavours pass" -body {
    countText [string map {"nfet_01v8 W" "sky130_fd_pr__nfet_01v8_lvt W" "pfet_01v8 W" "pfet_01v8_hvt W"} [readFile [case count_inv]]]
} -result {{count_inv devices 2 clocked 0}}

# Broken input
test count-5.1 "a missing file fails" -body {
    cinder::count::report [list [case count_absent]]
} -returnCodes error -match glob -result "count: cannot read *count_absent.cdl"

test count-5.2 "no files fail" -body {
    cinder::count::report {}
} -returnCodes error -result "count: no CDL files given"

test count-5.3 "a device line without a body terminal is garbled" -body {
    countText [inverter "MN1 Y A VGND VGND" "MN1 Y A VGND"]
} -returnCodes error -match glob -result "count: *.cdl:3: garbled device line, too few terminals"

test count-5.4 "a parameter without an equals sign is garbled" -body {
    countText [inverter "W=0.42 L=0.15" "W 0.42 L=0.15"]
} -returnCodes error -match glob -result "count: *.cdl:3: garbled device line at 'W'"

test count-5.5 "a cut-off device line is garbled" -body {
    countText [inverter "MN1 Y A VGND VGND nfet_01v8 W=0.42 L=0.15" "MN1 Y A"]
} -returnCodes error -match glob -result "count: *.cdl:3: garbled device line, too few terminals"

test count-5.6 "a missing .ENDS at the end of the file fails" -body {
    countText [inverter ".ENDS count_inv" ""]
} -returnCodes error -match glob -result "count: *.cdl:2: .SUBCKT count_inv has no .ENDS"

test count-5.7 "a .SUBCKT before the last one ended fails" -body {
    countText "[inverter {.ENDS count_inv} {}][readFile [case count_clkbuf]]"
} -returnCodes error -match glob -result "count: *.cdl:2: .SUBCKT count_inv has no .ENDS"

test count-5.8 "a .ENDS naming another cell fails" -body {
    countText [inverter ".ENDS count_inv" ".ENDS count_buf"]
} -returnCodes error -match glob -result "count: *.cdl:5: .ENDS count_buf closes .SUBCKT count_inv"

test count-5.9 "a stray .ENDS fails" -body {
    countText "[readFile [case count_inv]].ENDS\n"
} -returnCodes error -match glob -result "count: *.cdl:6: .ENDS outside a subcircuit"

test count-5.10 "a file without a subcircuit fails" -body {
    countText "* nothing here\n"
} -returnCodes error -match glob -result "count: *.cdl: no subcircuit"

test count-5.11 "a device outside a subcircuit fails" -body {
    countText "MN1 Y A VGND VGND nfet_01v8 W=0.42 L=0.15\n[readFile [case count_inv]]"
} -returnCodes error -match glob -result "count: *.cdl:1: 'MN1 Y A VGND VGND nfet_01v8 W=0.42 L=0.15' outside a subcircuit"

test count-5.12 "an element other than M or X fails" -body {
    countText [inverter "MP1 Y A VPWR VPWR pfet_01v8 W=0.84 L=0.15" "R1 Y A 1000"]
} -returnCodes error -match glob -result "count: *.cdl:4: cannot count 'R1 Y A 1000', only M and X lines are read"

test count-5.13 "a continuation with nothing before it fails" -body {
    countText "+ W=0.42\n[readFile [case count_inv]]"
} -returnCodes error -match glob -result "count: *.cdl:1: continuation line with nothing to continue"

# Command line
test count-6.1 "the command prints a line per top cell" -body {
    exec [info nameofexecutable] $script [cell cinder_tgff_1b] [cell cinder_endtap]
} -result "cinder_tgff_1b devices 24 clocked 12\ncinder_endtap devices 0 clocked 0"

test count-6.2 "a failure exits non-zero with one line on stderr" -body {
    set code [catch {exec [info nameofexecutable] $script [case count_absent]} message options]
    list $code [lindex [dict get $options -errorcode] 0] [llength [split $message \n]] \
        [string match "count: cannot read *count_absent.cdl" $message]
} -result {1 CHILDSTATUS 1 1}

cleanupTests

# Widths for the layout and the sizing sweep

test count-widths-1 "the TGFF's widths come from its CDL" -body {
    set widths [cinder::count::widths [file join $root cells cinder_tgff_1b.cdl] cinder_tgff_1b]
    list [dict size $widths] [dict get $widths MN9] [dict get $widths MP12]
} -result {24 0.43 1.18}

test count-widths-2 "a cell the file does not define fails" -body {
    cinder::count::widths [file join $root cells cinder_tgff_1b.cdl] nokit_cell
} -returnCodes error -match glob -result "count: * has no .SUBCKT nokit_cell"

test count-widths-3 "a width under the least width fails here too" -body {
    file mkdir [file join $root build tests count]
    set path [file join $root build tests count narrow.cdl]
    set channel [open $path w]
    puts $channel ".SUBCKT narrow A Y VPWR VGND\nMN1 Y A VGND VGND nfet_01v8 W=0.41 L=0.15\n.ENDS narrow"
    close $channel
    cinder::count::widths $path narrow
} -returnCodes error -match glob -result "count: *W=0.41, under the least width 0.42"
