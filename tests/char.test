# Characteriser: stimulus, reading a session, searches and the picks

set char_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $char_root char char.tcl]
set char_cases [file join $char_root tests cases]

proc char_case {name} {
    return [cinder::read_text [file join $::char_cases $name]]
}

# Stimulus

tcltest::test char-ramp-1 {a 50 ps transition is a straight ramp of 83.3 ps} -body {
    format %.4g [cinder::char::ramp 50e-12]
} -result 8.333e-11

tcltest::test char-pwl-1 {PWL times that do not rise fail} -body {
    cinder::char::pwl {0 0 1e-9 0 1e-9 1.8}
} -returnCodes error -result {char: PWL time 1e-09 does not follow 1e-09}

tcltest::test char-pwl-2 {PWL points that are not pairs fail} -body {
    cinder::char::pwl {0 0 1e-9}
} -returnCodes error -match glob -result {char: PWL points * are not pairs}

tcltest::test char-pwl-3 {an edge that keeps the level fails} -body {
    cinder::char::edges_pwl 0 {{1e-9 1 50e-12} {2e-9 1 50e-12}} 1.8
} -returnCodes error -result {char: edge at 2e-09 does not change the level}

tcltest::test char-pwl-4 {an edge is centred on its time} -body {
    lmap value [cinder::char::edges_pwl 0 {{1e-9 1 60e-12}} 1.8] {format %.4g $value}
} -result {0 0 9.5e-10 0 1.05e-09 1.8}

tcltest::test char-grid-1 {a load just off the grid fails} -body {
    cinder::char::index_of {0.0005 0.005 0.02} 0.00501 "the reference load"
} -returnCodes error -result {char: the reference load 0.00501 is not a point of 0.0005, 0.005, 0.02}

tcltest::test char-grid-2 {a point within rounding is found} -body {
    cinder::char::index_of {0.0005 0.005 0.02} [expr {5e-15 * 1e12}] "the reference load"
} -result 1

tcltest::test char-table-1 {every table edge follows 4 ns of CLK high and low, D moved 2.7 ns before} -body {
    lassign [cinder::char::table_stimulus {10e-12 50e-12} 50e-12 50e-12] clock data measured stop
    set result {}
    foreach edge $measured move $data {
        set time [lindex $edge 2]
        set rise [lsearch -index 0 -real $clock $time]
        set fall [lindex $clock [expr {$rise - 1}] 0]
        set before [lindex $clock [expr {$rise - 2}] 0]
        lappend result [lindex $edge 0] [format %.3g [expr {($time - $fall) * 1e9}]] \
            [format %.3g [expr {($fall - $before) * 1e9}]] [format %.3g [expr {($time - [lindex $move 0]) * 1e9}]]
    }
    set result
} -result {rise 4 4 2.7 fall 4 4 2.7 rise 4 4 2.7 fall 4 4 2.7}

tcltest::test char-trial-1 {a setup trial moves D to its value x before the edge} -body {
    lassign [cinder::char::trial setup 1 0.3e-9 50e-12 50e-12] clock data edge
    list [format %.3g [expr {($edge - [lindex $data 0 0]) * 1e9}]] [lindex $data 0 1]
} -result {0.3 1}

tcltest::test char-trial-2 {a hold trial takes D back x after the edge} -body {
    lassign [cinder::char::trial hold 0 -0.1e-9 50e-12 50e-12] clock data edge
    list [format %.3g [expr {([lindex $data 1 0] - $edge) * 1e9}]] [lindex $data 0 1] [lindex $data 1 1]
} -result {-0.1 0 1}

tcltest::test char-trial-3 {a CLK-low trial moves the edge, not D} -body {
    lassign [cinder::char::trial low 1 0.7e-9 50e-12 50e-12] clock data edge
    format %.3g [expr {($edge - [lindex $clock 1 0]) * 1e9}]
} -result 0.7

tcltest::test char-trial-5 {a setup or hold trial stops 12 ns after its edge, or keep after it where keep is given} -body {
    set result {}
    foreach kind {setup hold} {
        lassign [cinder::char::trial $kind 1 0.1e-9 50e-12 50e-12] clock data edge stop
        lappend result [format %.3g [expr {($stop - $edge) * 1e9}]]
    }
    lassign [cinder::char::trial hold 1 0.1e-9 50e-12 50e-12 3e-9] clock data edge stop
    lappend result [format %.3g [expr {($stop - $edge) * 1e9}]]
} -result {12 12 3}

tcltest::test char-trial-6 {a CLK-low trial stops 12 ns after the edge of its longest phase, a CLK-high one 12 ns after its edge} -body {
    set upper [lindex [dict get $cinder::char::searches low] 1]
    lassign [cinder::char::trial low 1 $upper 50e-12 50e-12] clock data edge stop
    lassign [cinder::char::trial low 1 0.2e-9 50e-12 50e-12] - - - early
    lassign [cinder::char::trial high 1 0.2e-9 50e-12 50e-12] - - high_edge high_stop
    list [format %.3g [expr {($stop - $edge) * 1e9}]] [expr {$early == $stop}] [format %.3g [expr {($high_stop - $high_edge) * 1e9}]]
} -result {12 1 12}

tcltest::test char-trial-7 {a CLK-high trial judged just within 1.5 ns of its longest pulse fails, and at 1.5 ns runs} -body {
    set upper [lindex [dict get $cinder::char::searches high] 1]
    list [catch {cinder::char::trial high 1 0.2e-9 50e-12 50e-12 [expr {$upper + 1.49e-9}]} message] $message \
        [llength [cinder::char::trial high 1 0.2e-9 50e-12 50e-12 [expr {$upper + 1.5e-9}]]]
} -result {1 {char: a CLK-high trial judged 2.69e-09 s after its edge ends within 1.5 ns of its longest pulse} 4}

tcltest::test char-trial-4 {an unknown search kind fails} -body {
    cinder::char::trial recovery 1 0 50e-12 50e-12
} -returnCodes error -result {char: no search kind recovery}

# Trials

tcltest::test char-pass-1 {clock-to-Q 10 % past the reference passes} -body {
    cinder::char::trial_passes 1 0.0 1.8 1.1e-10 1e-10 1.8
} -result 1

tcltest::test char-pass-2 {just past 10 % fails} -body {
    cinder::char::trial_passes 1 0.0 1.8 1.1001e-10 1e-10 1.8
} -result 0

tcltest::test char-pass-3 {Q just short of 90 % of VDD after the edge fails} -body {
    cinder::char::trial_passes 1 0.0 1.619 1e-10 1e-10 1.8
} -result 0

tcltest::test char-pass-4 {Q just past 10 % of VDD before a capture of 1 fails} -body {
    cinder::char::trial_passes 1 0.181 1.8 1e-10 1e-10 1.8
} -result 0

tcltest::test char-pass-5 {a capture of 0 wants Q high before and low after} -body {
    list [cinder::char::trial_passes 0 1.8 0.0 1e-10 1e-10 1.8] [cinder::char::trial_passes 0 0.0 1.8 1e-10 1e-10 1.8]
} -result {1 0}

tcltest::test char-pass-6 {a garbled figure fails} -body {
    cinder::char::trial_passes 1 0.0 1.8 1e-10 abc 1.8
} -returnCodes error -result {char: trial figure 'abc' is not a number}

# Searches

proc char_search {lines} {
    return [cinder::char::search_results [join $lines \n]]
}

tcltest::test char-search-1 {the passing side of the bisection is published} -body {
    set searches [char_search {
        "trial setup_r_1_0 2E-09 0 1.8 2.5E-10 2.5E-10 1"
        "trial setup_r_1_0 8E-10 0 1.8 2.6E-10 2.5E-10 1"
        "trial setup_r_1_0 2E-10 0 0 -1 2.5E-10 0"
        "search setup_r_1_0 8E-10 2E-10"
    }]
    cinder::char::search_value $searches setup_r_1_0 1 1.8
} -result 8E-10

tcltest::test char-search-2 {a search that fails at its upper bound fails} -body {
    set searches [char_search {
        "trial setup_r_1_0 2E-09 0 0 -1 2.5E-10 0"
        "trial setup_r_1_0 8E-10 0 0 -1 2.5E-10 0"
        "search setup_r_1_0 2E-09 8E-10"
    }]
    cinder::char::search_value $searches setup_r_1_0 1 1.8
} -returnCodes error -result {char: search setup_r_1_0 fails even at its upper bound 2E-09}

tcltest::test char-search-3 {a search that never fails holds no limit and fails} -body {
    set searches [char_search {
        "trial hold_r_1_0 1.4E-09 1.8 0 2.5E-10 2.5E-10 1"
        "trial hold_r_1_0 2E-10 1.8 0 2.5E-10 2.5E-10 1"
        "search hold_r_1_0 2E-10 -1E-09"
    }]
    cinder::char::search_value $searches hold_r_1_0 0 1.8
} -returnCodes error -match glob -result {char: search hold_r_1_0 passes at every trial*}

tcltest::test char-search-4 {a failed loading capture fails the search} -body {
    set searches [char_search {
        "trial setup_r_1_0 2E-09 1.8 1.8 2.5E-10 2.5E-10 1"
        "search setup_r_1_0 2E-09 0"
    }]
    cinder::char::search_value $searches setup_r_1_0 1 1.8
} -returnCodes error -match glob -result {char: search setup_r_1_0: Q was 1.8 V before the edge*}

tcltest::test char-search-5 {a verdict that its figures contradict fails} -body {
    set searches [char_search {
        "trial setup_r_1_0 2E-09 0 1.8 2.8E-10 2.5E-10 1"
        "trial setup_r_1_0 8E-10 0 0 -1 2.5E-10 0"
        "search setup_r_1_0 2E-09 8E-10"
    }]
    cinder::char::search_value $searches setup_r_1_0 1 1.8
} -returnCodes error -match glob -result {char: search setup_r_1_0: ngspice judged the trial at x = 2E-09 a pass*}

tcltest::test char-search-6 {a garbled trial line fails} -body {
    char_search {"trial setup_r_1_0 2E-09 0 1.8 2.5E-10 1"}
} -returnCodes error -match glob -result {char: cannot read 'trial setup_r_1_0*}

tcltest::test char-search-7 {a search that ends twice fails} -body {
    char_search {"search setup_r_1_0 2E-09 0" "search setup_r_1_0 2E-09 0"}
} -returnCodes error -result {char: search setup_r_1_0 ends twice}

tcltest::test char-search-8 {a missing search fails} -body {
    cinder::char::search_value [dict create] hold_f_0_0 1 1.8
} -returnCodes error -result {char: search hold_f_0_0 is missing from the ngspice output}

# Picks and arithmetic

tcltest::test char-largest-1 {the largest is found in either order} -body {
    list [cinder::char::largest {0.9 0.85}] [cinder::char::largest {0.85 0.9}]
} -result {0.9 0.9}

tcltest::test char-largest-2 {a garbled or missing value fails} -body {
    list [catch {cinder::char::largest {0.9 nan}}] [catch {cinder::char::largest {}}]
} -result {1 1}

tcltest::test char-energy-1 {a rising Q is charged its load's C V2 less} -body {
    set rise [cinder::char::edge_energy -20e-15 1.8 0 1e-9 5e-15 rise 1.8]
    set fall [cinder::char::edge_energy -20e-15 1.8 0 1e-9 5e-15 fall -1.8]
    format "%.4g %.4g" [expr {$rise * 1e15}] [expr {$fall * 1e15}]
} -result {19.8 36}

tcltest::test char-energy-3 {a Q still rising at the window's end is charged only what its load took} -body {
    format %.4g [expr {[cinder::char::edge_energy -20e-15 1.8 0 1e-9 5e-15 rise 0.9] * 1e15}]
} -result 27.9

tcltest::test char-energy-2 {leakage over the window comes off} -body {
    format %.4g [expr {[cinder::char::edge_energy -1e-14 1.0 1e-6 1e-9 0 pin] * 1e15}]
} -result 9

tcltest::test char-capacitance-1 {a rising pin draws charge and a falling one gives it back} -body {
    format "%.3g %.3g" [expr {[cinder::char::pin_capacitance -3.6e-15 1.8 rise] * 1e15}] \
        [expr {[cinder::char::pin_capacitance 3.6e-15 1.8 fall] * 1e15}]
} -result {2 2}

tcltest::test char-capacitance-2 {charge the wrong way fails} -body {
    cinder::char::pin_capacitance 3.6e-15 1.8 rise
} -returnCodes error -match glob -result {char: a rise edge moved 3.6e-15 C, the wrong way*}

tcltest::test char-leakage-1 {D and CLK count only where they are high} -body {
    list [format %.3g [cinder::char::state_power c0d0q1 -1e-9 -5e-10 -5e-10 1.8]] \
        [format %.3g [cinder::char::state_power c1d1q1 -1e-9 -5e-10 -5e-10 1.8]]
} -result {1.8e-09 3.6e-09}

tcltest::test char-leakage-2 {a state that gives power back fails} -body {
    cinder::char::state_power c0d1q0 2e-10 0 -1e-10 1.8
} -returnCodes error -match glob -result {char: leakage state c0d1q0: the cell gives power back*}

# Reading ngspice's output

tcltest::test char-log-1 {a missing log fails} -body {
    cinder::char::read_log [file join $char_cases no_such.log]
} -returnCodes error -match glob -result {char: no ngspice log at *}

tcltest::test char-log-2 {an error line fails} -body {
    set path [file join [tcltest::temporaryDirectory] char_error.log]
    tcltest::makeFile "delay_r_0_0 = 1e-10\nError: measure delay_r_0_1 failed!\nTotal analysis time (seconds) = 1.0" char_error.log
    cinder::char::read_log $path
} -returnCodes error -match glob -result {*ngspice reported 'Error: measure delay_r_0_1 failed!'}

tcltest::test char-log-3 {a log cut before the end of the run fails} -body {
    set path [file join [tcltest::temporaryDirectory] char_cut.log]
    tcltest::makeFile "delay_r_0_0 = 1e-10" char_cut.log
    cinder::char::read_log $path
} -returnCodes error -match glob -result {*ends before the run does}

tcltest::test char-log-4 {a warning fails} -body {
    set path [file join [tcltest::temporaryDirectory] char_warning.log]
    tcltest::makeFile "Warning : voltage source vd has non-increasing PWL time points.\nTotal analysis time (seconds) = 1.0" char_warning.log
    cinder::char::read_log $path
} -returnCodes error -match glob -result {*non-increasing PWL*}

tcltest::test char-netlist-1 {a netlist without wire resistance is refused} -body {
    cinder::char::netlist [file join $char_cases recheck_no_rc.spice] cinder_tgff_1b
} -returnCodes error -match glob -result {*holds no wire resistance*}

tcltest::test char-pins-1 {no pins-run window reaches the next edge of either pin} -body {
    set slews {10e-12 50e-12 150e-12 500e-12}
    lassign [cinder::char::pins_stimulus $slews {50e-12 500e-12} 50e-12] clock data events
    set starts [lsort -real [concat [lmap edge $clock {expr {[lindex $edge 0] - [cinder::char::ramp [lindex $edge 2]] / 2}}] \
        [lmap edge $data {expr {[lindex $edge 0] - [cinder::char::ramp [lindex $edge 2]] / 2}}]]]
    set overlaps {}
    foreach event $events {
        lassign $event pin kind index time
        set slew [expr {$pin eq "CLK" ? [lindex $slews $index] : [lindex {50e-12 500e-12} $index]}]
        set start [expr {$time - [cinder::char::ramp $slew] / 2 - 10e-12}]
        set end [expr {$start + max([cinder::char::pin_window $pin], [cinder::char::ramp $slew] + 0.3e-9)}]
        foreach other $starts {
            if {$other > $start + 20e-12 && $other < $end} {
                lappend overlaps "$pin $kind $index"
            }
        }
    }
    set overlaps
} -result {}

# A session of cinder_lrff_1b at tt, cut to the lines that the reader takes
set char_session [char_case char_lrff_tt.out]
set char_corner {tt_025C_1v80 tt 1.8 25}

tcltest::test char-figures-1 {the published pulse widths are the longest of their searches} -body {
    set figures [cinder::char::figures $char_session cinder_lrff_1b $char_corner]
    set searches [dict get $figures pulse_searches]
    list [expr {[dict get $figures pulse_low] == [cinder::char::largest [list [dict get $searches low_r_0] [dict get $searches low_f_0]]]}] \
        [expr {[dict get $figures pulse_high] == [cinder::char::largest [dict values [dict filter $searches key high_*]]]}] \
        [format %.4f [dict get $figures pulse_low]]
} -result {1 1 0.5932}

tcltest::test char-figures-2 {tables come out by CLK transition and load, in ns} -body {
    set figures [cinder::char::figures $char_session cinder_lrff_1b $char_corner]
    list [llength [dict get $figures rise_delay]] [llength [lindex [dict get $figures rise_delay] 0]] \
        [format %.4f [lindex [dict get $figures rise_delay] 1 1]] [format %.4f [lindex [dict get $figures fall_delay] 1 1]]
} -result {4 4 0.2549 0.2709}

tcltest::test char-figures-3 {a missing measure fails} -body {
    cinder::char::figures [regsub -line {^delay_r_2_1 .*$} $char_session ""] cinder_lrff_1b $char_corner
} -returnCodes error -result {char: measure delay_r_2_1 is missing from the ngspice output}

tcltest::test char-figures-4 {a garbled trial fails} -body {
    cinder::char::figures [regsub -line {^(trial setup_r_1_0 \S+ \S+) \S+} $char_session {\1 high}] cinder_lrff_1b $char_corner
} -returnCodes error -match glob -result {char: cannot read 'trial setup_r_1_0*}

tcltest::test char-figures-5 {a leakage state whose Q left its rail fails} -body {
    cinder::char::figures [regsub -line {^state_c1d0q1 .*$} $char_session "state_c1d0q1 = 1.2"] cinder_lrff_1b $char_corner
} -returnCodes error -result {char: leakage state c1d0q1: Q is 1.2 V}

tcltest::test char-figures-6 {a table edge that Q did not follow fails} -body {
    cinder::char::figures [regsub -line {^after_f_0_2 .*$} $char_session "after_f_0_2 = 0.9"] cinder_lrff_1b $char_corner
} -returnCodes error -match glob -result {char: fall at 0.01 ns and 0.015 pF: Q went from * to 0.9 V}

# Benches' rows and reports

tcltest::test char-rows-1 {a failing row is found first or last, and known or pass rows do not fail} -body {
    set pass {cinder_tgff_1b a rise pass fine}
    set known {cinder_lrff_1b a fall known listed}
    set miss {cinder_lrff_1b b rise fail off}
    list [cinder::char::print_rows [list $miss $pass]] [cinder::char::print_rows [list $pass $miss]] \
        [cinder::char::print_rows [list $pass $known]] [cinder::char::print_rows {}]
} -output "cinder_lrff_1b b rise: fail, off
cinder_tgff_1b a rise: pass, fine
cinder_tgff_1b a rise: pass, fine
cinder_lrff_1b b rise: fail, off
cinder_tgff_1b a rise: pass, fine
cinder_lrff_1b a fall: known, listed
" -result {1 1 0 0}

tcltest::test char-report-1 {a report is written into a folder that did not exist} -setup {
    set folder [file join [tcltest::temporaryDirectory] char_report]
    file delete -force $folder
} -body {
    cinder::char::write_report $folder {"# Title" "" "| a |"}
    cinder::read_text [file join $folder report.md]
} -cleanup {
    file delete -force $folder
} -result "# Title\n\n| a |\n"

tcltest::test char-report-2 {a report that cannot be written fails} -setup {
    set blocker [tcltest::makeFile "" char_blocker]
} -body {
    cinder::char::write_report [file join $blocker inside] {"# Title"}
} -cleanup {
    tcltest::removeFile char_blocker
} -returnCodes error -match glob -result {*}
