# CLK-low width bench: steps, the deck, judging a run, and the hand check

set low_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $low_root sizing clock_low.tcl]
set low_cases [file join $low_root tests cases]

proc low_case {name} {
    return [cinder::read_text [file join $::low_cases $name]]
}

# The cases hold a run of two steps (100 and 150 ps) and the references at ss
proc low_judge {name} {
    return [cinder::clock_low::judge [low_case $name] {100 150} 1.6]
}

# Steps

tcltest::test low-steps-1 {the largest count reaches the last step under 3 ns} -body {
    set widths [cinder::clock_low::widths 58]
    list [llength $widths] [lindex $widths 0] [lindex $widths end]
} -result {58 100 2950}

tcltest::test low-steps-2 {a count just past the largest fails} -body {
    cinder::clock_low::widths 59
} -returnCodes error -result {clock_low: step count '59' is not a whole number from 1 to 58}

tcltest::test low-steps-3 {a count of zero or not a number fails} -body {
    list [catch {cinder::clock_low::widths 0}] [catch {cinder::clock_low::widths 4.5}] [catch {cinder::clock_low::widths many}]
} -result {1 1 1}

tcltest::test low-steps-4 {the command line refuses a count past the largest} -body {
    cinder::clock_low::options {-count 59}
} -returnCodes error -match glob -result {*step count '59'*}

tcltest::test low-steps-5 {each value gets its steps and then its settled reference} -body {
    cinder::clock_low::copies [cinder::clock_low::widths 2]
} -result {{0 1 100} {1 1 150} {2 1 3000} {3 0 100} {4 0 150} {5 0 3000}}

tcltest::test low-steps-6 {a later first width lowers the largest count} -body {
    list [lindex [cinder::clock_low::widths 50 500] end] [catch {cinder::clock_low::widths 51 500} message] $message
} -result {2950 1 {clock_low: step count '51' is not a whole number from 1 to 50}}

tcltest::test low-steps-7 {a first width under the least fails} -body {
    cinder::clock_low::widths 10 50
} -returnCodes error -result {clock_low: first width '50' is not a whole number of ps from 100 to 2999}

tcltest::test low-steps-8 {widths given as a list must be steps under the settled phase} -body {
    list [catch {cinder::clock_low::copies {100 3000}}] [catch {cinder::clock_low::copies {100 100}}] \
        [catch {cinder::clock_low::copies {}}] [catch {cinder::clock_low::copies {100 wide}}]
} -result {1 1 1 1}

# Stimulus and deck

tcltest::test low-clock-1 {the capture edge comes the step's width after the last fall} -body {
    set points [regsub -all {[()PWL]} [cinder::clock_low::clock 650 100e-12 1.6] {}]
    lmap {time level} [lrange $points end-7 end] {format "%.4g %s" $time $level}
} -result {{1.26e-08 0} {1.27e-08 1.6} {1.56e-08 1.6} {1.57e-08 0}}

tcltest::test low-clock-2 {two loading captures with 3 ns of CLK low and high} -body {
    set points [regsub -all {[()PWL]} [cinder::clock_low::clock 650 100e-12 1.6] {}]
    lmap {time level} [lrange $points 2 9] {format "%.4g %s" $time $level}
} -result {{2.95e-09 0} {3.05e-09 1.6} {5.95e-09 1.6} {6.05e-09 0}}

tcltest::test low-data-1 {D moves to the captured value while CLK is high} -body {
    cinder::clock_low::data 0 100e-12 1.6
} -result {PWL(0 1.6 1.045e-08 1.6 1.055e-08 0)}

tcltest::test low-instance-1 {the kit cell's ports are mapped by name} -body {
    cinder::clock_low::instance 3 ".subckt sky130_fd_sc_hd__dfxtp_1 CLK D VGND VNB VPB VPWR Q" {}
} -result {X3 clk3 d3 0 0 vpwr vpwr q3 sky130_fd_sc_hd__dfxtp_1}

tcltest::test low-instance-2 {a sized copy takes its widths on the instance} -body {
    cinder::clock_low::instance 0 ".subckt lrff_sized D CLK Q VPWR VGND W_MP3=1 W_MP5=1" {W_MP3 1.26 W_MP5 0.84}
} -result {X0 d0 clk0 q0 vpwr 0 lrff_sized W_MP3=1.26 W_MP5=0.84}

tcltest::test low-instance-3 {a port the bench cannot drive fails} -body {
    cinder::clock_low::instance 0 ".subckt odd D CLK Q RESET_B VPWR VGND" {}
} -returnCodes error -match glob -result {clock_low: port RESET_B of odd is none of *}

tcltest::test low-instance-4 {a cell with no Q fails} -body {
    cinder::clock_low::instance 0 ".subckt odd D CLK VPWR VGND" {}
} -returnCodes error -result {clock_low: odd has no port Q}

tcltest::test low-deck-1 {one deck holds every copy with its own sources and measures} -body {
    set deck [cinder::clock_low::deck [low_case recheck_rc.spice] {ss_100C_1v60 ss 1.6 100} "gmin=1e-15" {100 150}]
    list [regexp -all -line {^VCLK\d+ } $deck] [regexp -all -line {^VD\d+ } $deck] \
        [regexp -all -line {^X\d+ d\d+ clk\d+ q\d+ vpwr 0 cinder_tgff_1b$} $deck] \
        [regexp -all -line {^\.meas tran delay_\d+ TRIG .* RISE=1 TARG .* RISE=1$} $deck] \
        [regexp -all -line {^\.meas tran delay_\d+ TRIG .* RISE=1 TARG .* FALL=1$} $deck] \
        [regexp -line {^\.lib ".*/libs.tech/combined/sky130.lib.spice" ss$} $deck] \
        [regexp -line {^set rndseed=1$} $deck]
} -result {6 6 6 3 3 1 1}

# Judging a run

tcltest::test low-judge-1 {the least width by the rule, the first capture and the settled delays} -body {
    set result [low_judge clock_low_ok.out]
    list [dict get $result 1 least] [dict get $result 1 first] [dict get $result 0 least] [dict get $result 0 first] \
        [dict get $result both] [dict get $result 1 below] [dict get $result 0 below] [cinder::clock_low::picoseconds [dict get $result 1 settled]] \
        [cinder::clock_low::picoseconds [dict get $result 0 settled]]
} -result {150 150 100 100 150 0 1 375 435}

tcltest::test low-judge-2 {a copy that did not capture is kept as such} -body {
    lindex [dict get [low_judge clock_low_ok.out] 1 steps] 0
} -result {100 0 {} 2.837026e-07}

tcltest::test low-judge-3 {a failed clock-to-Q of a captured copy fails} -body {
    low_judge clock_low_failed.out
} -returnCodes error -match glob -result {measure delay_1 failed*}

tcltest::test low-judge-4 {a log cut short fails when read} -body {
    cinder::clock_low::read_log [file join $low_cases clock_low_cut.out]
} -returnCodes error -match glob -result {*clock_low_cut.out ends before the run does}

tcltest::test low-judge-5 {the measures of a log cut short are missing} -body {
    low_judge clock_low_cut.out
} -returnCodes error -match glob -result {measure before_3 is missing*}

tcltest::test low-judge-6 {a level that is not a number fails} -body {
    low_judge clock_low_garbled.out
} -returnCodes error -match glob -result {measure held_4 is missing*}

tcltest::test low-judge-7 {a copy that never held the old value fails the run} -body {
    low_judge clock_low_unloaded.out
} -returnCodes error -result {clock_low: copy 4 (0 after 150 ps) held 8.000000e-01 V before its capture edge, not 1}

tcltest::test low-judge-8 {an ngspice error that is no failed measure fails} -body {
    cinder::clock_low::read_log [file join $low_cases clock_low_error.out]
} -returnCodes error -match glob -result {*ngspice reported 'Error: no such vector q9'}

tcltest::test low-judge-9 {the failed measures of copies that did not capture are read} -body {
    cinder::clock_low::read_log [file join $low_cases clock_low_ok.out]
    dict get [cinder::clock_low::measures [low_case clock_low_ok.out]] delay_0
} -result failed

tcltest::test low-judge-10 {no settled capture leaves no figure for that value or both} -body {
    set result [low_judge clock_low_no_reference.out]
    list [dict get $result 0 settled] [dict get $result 0 least] [dict get $result both] [dict get $result 0 note]
} -result {{} {} {} {no capture even after 3000 ps of CLK low, Q at 1.60 V}}

tcltest::test low-judge-11 {a missing file fails} -body {
    cinder::clock_low::read_log [file join $low_cases no_such.out]
} -returnCodes error -match glob -result {cannot read *}

# The rule

tcltest::test low-least-1 {the least width above which every step is within 10 %} -body {
    cinder::clock_low::minimum {{100 0 {} 0} {150 1 600e-12 1.6} {200 1 420e-12 1.6} {250 1 390e-12 1.6}} 375e-12
} -result 250

tcltest::test low-least-2 {the same from steps in another order} -body {
    cinder::clock_low::minimum {{250 1 390e-12 1.6} {100 0 {} 0} {200 1 420e-12 1.6} {150 1 600e-12 1.6}} 375e-12
} -result 250

tcltest::test low-least-3 {a good step below a bad one does not count} -body {
    cinder::clock_low::minimum {{100 1 380e-12 1.6} {150 0 {} 0} {200 1 390e-12 1.6}} 375e-12
} -result 200

tcltest::test low-least-4 {no width when the widest step is late} -body {
    cinder::clock_low::minimum {{100 1 380e-12 1.6} {150 1 420e-12 1.6}} 375e-12
} -result {}

tcltest::test low-least-5 {a clock-to-Q far below the settled one is off too} -body {
    cinder::clock_low::minimum {{100 1 300e-12 1.6} {150 1 380e-12 1.6}} 375e-12
} -result 150

tcltest::test low-least-6 {a garbled step fails} -body {
    cinder::clock_low::minimum {{100 1 fast 1.6}} 375e-12
} -returnCodes error -result {clock_low: garbled step '100 1 fast 1.6'}

tcltest::test low-least-7 {no step fails} -body {
    cinder::clock_low::minimum {} 375e-12
} -returnCodes error -result {clock_low: no step to judge}

tcltest::test low-first-1 {the first step that captures at all} -body {
    cinder::clock_low::first {{200 1 600e-12 1.6} {100 0 {} 0} {150 1 900e-12 1.6}}
} -result 150

tcltest::test low-worse-1 {the longer width, longer first} -body {
    cinder::clock_low::worse 650 350
} -result 650

tcltest::test low-worse-2 {the longer width, longer second} -body {
    cinder::clock_low::worse 350 650
} -result 650

tcltest::test low-worse-3 {no width is worse than any, in either order} -body {
    list [cinder::clock_low::worse {} 650] [cinder::clock_low::worse 650 {}]
} -result {{} {}}

tcltest::test low-worse-4 {a width that is not a number fails} -body {
    cinder::clock_low::worse 650 long
} -returnCodes error -result {clock_low: width 'long' is not a number}

# Report

tcltest::test low-row-1 {a value with no width says so and what was seen} -body {
    cinder::clock_low::row cinder_lrff_1b ss_100C_1v60 [low_judge clock_low_no_reference.out] {100 150}
} -result {| cinder_lrff_1b | ss_100C_1v60 | 150 | none to 150 (no capture even after 3000 ps of CLK low, Q at 1.60 V) | none | 150 | none to 150 | 375 / none |}

tcltest::test low-row-2 {a rule met at the narrowest step is only a bound} -body {
    cinder::clock_low::row cinder_lrff_1b ss_100C_1v60 [low_judge clock_low_ok.out] {100 150}
} -result {| cinder_lrff_1b | ss_100C_1v60 | 150 | 100 or less | 150 | 150 | 100 | 375 / 435 |}

tcltest::test low-row-3 {both met at the narrowest step is only a bound too} -body {
    set figures [dict create settled 3e-10 least 500 below 1 first 500 note ""]
    cinder::clock_low::row cell tt [dict create 1 $figures 0 $figures both 500 below 1] {500 550}
} -result {| cell | tt | 500 or less | 500 or less | 500 or less | 500 | 500 | 300 / 300 |}

# Hand check

tcltest::test low-node-1 {a node's wiring, gate and junction capacitance} -body {
    set parts [cinder::clock_low::node_capacitance [file join $low_cases clock_low_node.spice] M]
    lmap part {wiring gates junctions} {format %.4g [dict get $parts $part]}
} -result {1.2e-15 6.243e-16 8.526e-16}

tcltest::test low-node-2 {a node the netlist does not hold fails} -body {
    cinder::clock_low::node_capacitance [file join $low_cases clock_low_node.spice] Z
} -returnCodes error -match glob -result {clock_low: no node z in *}

tcltest::test low-hand-1 {a fixture with a garbled figure fails} -body {
    cinder::clock_low::hand_figures [file join $low_cases clock_low_hand_garbled.txt]
} -returnCodes error -match glob -result {clock_low: cannot read 'resistance MP3 10.7k'*}

tcltest::test low-hand-2 {a fixture with no bench figure fails} -body {
    cinder::clock_low::hand_figures [file join $low_cases clock_low_hand_short.txt]
} -returnCodes error -match glob -result {clock_low: no bench in *}

tcltest::test low-hand-3 {each resistance counts the capacitance past it that starts low} -body {
    set figures [dict create resistance {MP3 1000 MP5 2000 MP2 4000} capacitance {
        Y {wiring 1e-15 gates 0 junctions 0} M {wiring 1e-15 gates 1e-15 junctions 0}}]
    format %.4g [cinder::clock_low::hand_time $figures]
} -result 1.7e-11

tcltest::test low-hand-4 {a device of the chain with no resistance fails} -body {
    cinder::clock_low::hand_time [dict create resistance {MP3 1000 MP5 2000} capacitance {}]
} -returnCodes error -result {clock_low: no resistance of MP2}

# After CLK falls with D high, Y and M both start at VGND and charge from
# VPWR through MP3, MP5 and MP2 in series while X is already high, so we take
# the Elmore time constant of that ladder and expect the bench's CLK low for a
# capture of 1 near the ln 10 = 2.3 time constants M needs to come within 10 %
# of VDD. Each pfet counts with its switching resistance 3/4 VDD/Idsat at ss,
# and each node with its wiring, the oxide of its gates and its junctions.
tcltest::test low-hand-5 {the LRFF's CLK low at ss is within 1.5 times of 2.3 Elmore time constants} -body {
    set figures [cinder::clock_low::hand_figures [file join $low_cases clock_low_hand.txt]]
    set hand [expr {log(10) * [cinder::clock_low::hand_time $figures]}]
    set ratio [expr {[dict get $figures bench] / $hand}]
    list [expr {$ratio > 2 / 3.0 && $ratio < 1.5}] [format "bench %.0f ps, hand %.0f ps" \
        [expr {[dict get $figures bench] * 1e12}] [expr {$hand * 1e12}]]
} -match glob -result {1 *}

