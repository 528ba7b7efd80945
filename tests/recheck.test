# Inputs of the balance recheck on the drawn TGFF

set recheck_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $recheck_root sizing recheck.tcl]
set recheck_cases [file join $recheck_root tests cases]

tcltest::test recheck-netlist-1 {an rc netlist with the schematic's ports is taken} -body {
    string match "*.subckt cinder_tgff_1b D CLK Q VPWR VGND*" \
        [cinder::recheck::subckt [file join $recheck_cases recheck_rc.spice]]
} -result 1

tcltest::test recheck-netlist-2 {a netlist with no wire resistance is refused} -body {
    cinder::recheck::subckt [file join $recheck_cases recheck_no_rc.spice]
} -returnCodes error -match glob -result {*no wire resistance*}

tcltest::test recheck-netlist-3 {ports in another order are refused} -body {
    cinder::recheck::subckt [file join $recheck_cases recheck_ports.spice]
} -returnCodes error -match glob -result {*has no .subckt cinder_tgff_1b D CLK Q VPWR VGND*}

tcltest::test recheck-netlist-4 {a missing netlist is refused} -body {
    cinder::recheck::subckt [file join $recheck_cases no_such.spice]
} -returnCodes error -match glob -result {*run make extract first*}

tcltest::test recheck-netlist-5 {a netlist of another cell is refused} -body {
    cinder::recheck::subckt [file join $recheck_cases recheck_rc.spice] cinder_lrff_1b
} -returnCodes error -match glob -result {*has no .subckt cinder_lrff_1b D CLK Q VPWR VGND*}

tcltest::test recheck-main-1 {a lone option is refused} -body {
    cinder::recheck::main {-cell}
} -returnCodes error -result {usage: recheck.tcl ?-cell NAME?}

tcltest::test recheck-main-2 {a cell with no sweep settings is refused} -body {
    cinder::recheck::main {-cell nokit_cell}
} -returnCodes error -match glob -result {no sweep settings for cell nokit_cell*}
