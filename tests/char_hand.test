# Hand checks of the committed Liberty: one clock-to-Q grid point against a
# plain ngspice run, and CLK's capacitance against its gates and wiring

set hand_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $hand_root char hand.tcl]
source [file join $hand_root char verilog.tcl]
set hand_cases [file join $hand_root tests cases]
set hand_figures [cinder::hand::read_fixture [file join $hand_cases char_hand.txt]]
set hand_library [cinder::verilog::parse [cinder::read_text [file join $hand_root lib cinder_tt_025C_1v80.lib]]]

# The Liberty's clock-to-Q of the fixture's cell at its grid point (s)
proc hand_table {group} {
    lassign [dict get $::hand_figures plain] cell corner slew load
    set cell [cinder::verilog::only [cinder::verilog::children $::hand_library cell $cell] "cell $cell"]
    set arc [cinder::verilog::timing $cell Q rising_edge]
    set table [cinder::verilog::only [cinder::verilog::children $arc $group] $group]
    return [expr {[cinder::verilog::lookup $table [list [expr {$slew * 1e9}] [expr {$load * 1e12}]]] * 1e-9}]
}

proc hand_clock_capacitance {kind} {
    lassign [dict get $::hand_figures plain] cell
    set node [cinder::verilog::only [cinder::verilog::children $::hand_library cell $cell] "cell $cell"]
    set pin [cinder::verilog::only [cinder::verilog::children $node pin CLK] "pin CLK"]
    return [expr {[cinder::verilog::attribute $pin ${kind}_capacitance] * 1e-12}]
}

proc hand_clock_estimate {} {
    set total 0.0
    foreach part {wiring gates overlap} {
        set total [expr {$total + [dict get $::hand_figures clock $part]}]
    }
    return $total
}

tcltest::test hand-delay-1 {the table's clock-to-Q rise agrees with the plain run} -body {
    cinder::hand::agrees [hand_table cell_rise] [lindex [dict get $hand_figures plain] 4]
} -result 1

tcltest::test hand-delay-2 {the table's clock-to-Q fall agrees with the plain run} -body {
    cinder::hand::agrees [hand_table cell_fall] [lindex [dict get $hand_figures plain] 5]
} -result 1

tcltest::test hand-delay-3 {swapped edges would not agree} -body {
    list [cinder::hand::agrees [hand_table cell_rise] [lindex [dict get $hand_figures plain] 5]] \
        [cinder::hand::agrees [hand_table cell_fall] [lindex [dict get $hand_figures plain] 4]]
} -result {0 0}

tcltest::test hand-delay-4 {just past 1 % does not agree} -body {
    list [cinder::hand::agrees 1.0101e-9 1e-9] [cinder::hand::agrees 1.0099e-9 1e-9] [cinder::hand::agrees 0.9899e-10 1e-10]
} -result {0 1 1}

tcltest::test hand-delay-5 {a garbled time fails} -body {
    cinder::hand::agrees 1e-9 fast
} -returnCodes error -result {hand: 'fast' is not a positive time}

# CLK's capacitance: gates at their oxide and overlap, with the extracted
# wiring. The Liberty's figure also holds the Miller charge of the clocked
# devices' drains, so it may lie above the estimate, but not by half again.
tcltest::test hand-clock-1 {CLK's rise capacitance lies within 0.8 to 1.5 times the estimate} -body {
    set ratio [expr {[hand_clock_capacitance rise] / [hand_clock_estimate]}]
    expr {$ratio >= 0.8 && $ratio <= 1.5}
} -result 1

tcltest::test hand-clock-2 {CLK's fall capacitance lies within 0.8 to 1.5 times the estimate} -body {
    set ratio [expr {[hand_clock_capacitance fall] / [hand_clock_estimate]}]
    expr {$ratio >= 0.8 && $ratio <= 1.5}
} -result 1

tcltest::test hand-clock-3 {half or twice the Liberty's figure would not lie within} -body {
    set low [expr {0.5 * [hand_clock_capacitance rise] / [hand_clock_estimate]}]
    set high [expr {2.0 * [hand_clock_capacitance rise] / [hand_clock_estimate]}]
    list [expr {$low >= 0.8}] [expr {$high <= 1.5}]
} -result {0 0}

tcltest::test hand-fixture-1 {a garbled fixture line fails} -body {
    set path [file join [tcltest::temporaryDirectory] hand_garbled.txt]
    tcltest::makeFile "plain cinder_lrff_1b tt_025C_1v80 1.5e-10 1.5e-14 fast 3e-10\nclock cinder_lrff_1b wiring 1e-15" hand_garbled.txt
    cinder::hand::read_fixture $path
} -returnCodes error -match glob -result {hand: cannot read 'plain *}

tcltest::test hand-fixture-2 {a fixture without its clock parts fails} -body {
    set path [file join [tcltest::temporaryDirectory] hand_short.txt]
    tcltest::makeFile "plain cinder_lrff_1b tt_025C_1v80 1.5e-10 1.5e-14 4e-10 3e-10\nclock cinder_lrff_1b wiring 1e-15" hand_short.txt
    cinder::hand::read_fixture $path
} -returnCodes error -match glob -result {hand: no clock gates line in *}
