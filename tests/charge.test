# Tests of the CLK charge measure and its hand check
package require tcltest

set charge_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $charge_root sizing clock_charge.tcl]
set charge_cases [file join $charge_root tests cases]
set charge_run [cinder::read_text [file join $charge_cases charge_tgff.out]]

tcltest::test charge-parse-1 {each copy's charge comes out over VDD in fF} -body {
    set result [cinder::charge::parse $charge_run {old new} 1.8]
    format "%.2f %.2f" [dict get $result old] [dict get $result new]
} -result {3.87 3.17}

tcltest::test charge-parse-2 {a missing measure fails} -body {
    cinder::charge::parse $charge_run {old new third} 1.8
} -returnCodes error -match glob -result {measure charge2 is missing*}

tcltest::test charge-parse-3 {a failed measure fails} -body {
    cinder::charge::parse "charge0 = failed" {old} 1.8
} -returnCodes error -match glob -result {measure charge0 failed*}

tcltest::test charge-parse-4 {a charge of the wrong sense fails} -body {
    cinder::charge::parse "charge0 = 6.9e-15 from= 2.5e-09 to= 3e-09" {old} 1.8
} -returnCodes error -match glob -result {charge0 is 6.9e-15; a rising CLK must draw*}

tcltest::test charge-rename-1 {a netlist of another cell is refused} -body {
    cinder::charge::renamed [file join $charge_cases recheck_rc.spice] cinder_lrff_1b old
} -returnCodes error -match glob -result {*has no .subckt cinder_lrff_1b D CLK Q VPWR VGND}

tcltest::test charge-rename-2 {the subckt and its end take the new name} -body {
    set text [cinder::charge::renamed [file join $charge_cases recheck_rc.spice] cinder_tgff_1b drawn_old]
    list [regexp -line {^\.subckt drawn_old D CLK Q VPWR VGND$} $text] [regexp -line {^\.ends drawn_old$} $text]
} -result {1 1}

tcltest::test charge-estimate-1 {an unknown device kind fails} -body {
    cinder::charge::gate_estimate {x 0.42 0.15}
} -returnCodes error -result {device kind 'x' is neither n nor p}

# Hand check: the simulated charge lies between the intrinsic gate charge of
# the CLK devices and twice it, for the old drawing (MN1 0.84, MP1 1.26) and
# for the dense one with the CDL's widths now
tcltest::test charge-hand-1 {the old drawing's charge is within a factor of two of the gate charge} -body {
    set hand [cinder::charge::gate_estimate {n 0.84 0.15 p 1.26 0.15}]
    set simulated [dict get [cinder::charge::parse $charge_run {old new} 1.8] old]
    expr {$simulated >= $hand && $simulated <= 2 * $hand}
} -result 1

tcltest::test charge-hand-2 {the dense drawing's charge is within a factor of two of the gate charge} -body {
    set hand [cinder::charge::gate_estimate [cinder::charge::clock_devices \
        [file join $charge_root cells cinder_tgff_1b.cdl] cinder_tgff_1b]]
    set simulated [dict get [cinder::charge::parse $charge_run {old new} 1.8] new]
    expr {$simulated >= $hand && $simulated <= 2 * $hand}
} -result 1

tcltest::test charge-hand-3 {the gate charge of 1 um by 0.15 um of nfet is 1.25 fF} -body {
    format %.2f [cinder::charge::gate_estimate {n 1.0 0.15}]
} -result 1.25

tcltest::test charge-devices-1 {a cell with no device on CLK fails} -body {
    cinder::charge::clock_devices [file join $charge_root cells cinder_endtap.cdl] cinder_endtap
} -returnCodes error -result {cinder_endtap has no device with its gate on CLK}
