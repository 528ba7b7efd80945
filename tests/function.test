# Function bench: levels, windows, swings and the judging of a cut-down run

set function_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $function_root study function.tcl]
set function_cases [file join $function_root tests cases]

proc function_case {name} {
    set channel [open [file join $::function_cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# The copies kept in function_ok.out, with their indices in the full run
proc function_copies {} {
    set offsets -950
    for {set offset -700} {$offset < 0} {incr offset 25} {
        lappend offsets $offset
    }
    lappend offsets 0 25 875 950
    set result {}
    foreach value {0 1} {
        foreach offset $offsets {
            lappend result [list [expr {$value * 77 + ($offset + 950) / 25}] $value $offset]
        }
    }
    return $result
}

# Rail levels

tcltest::test function-level-1 {exactly 10 % of VDD is the low rail} -body {
    cinder::study::function::level 0.18 1.8
} -result 0

tcltest::test function-level-2 {10.1 % of VDD is off both rails} -body {
    cinder::study::function::level 0.1818 1.8
} -result {}

tcltest::test function-level-3 {exactly 90 % of VDD is the high rail} -body {
    cinder::study::function::level 1.62 1.8
} -result 1

tcltest::test function-level-4 {89.9 % of VDD is off both rails} -body {
    cinder::study::function::level 1.6182 1.8
} -result {}

tcltest::test function-level-5 {a level that is not a number is an error} -body {
    cinder::study::function::level 1.7e+ 1.8
} -returnCodes error -result {study: Q level '1.7e+' is not a number}

tcltest::test function-ideal-1 {D moved before the edge is taken, after it is not, at it either} -body {
    list [cinder::study::function::ideal 1 -25] [cinder::study::function::ideal 1 25] [cinder::study::function::ideal 1 0]
} -result {1 0 {}}

# One copy

tcltest::test function-copy-1 {a clean capture of 1 has no fault} -body {
    cinder::study::function::judge_copy 1 -200 {0 0 0 0 1.8 1.8 1.8 1.8} 1.8
} -result {captured 1 faults {}}

tcltest::test function-copy-2 {a sample off both rails is a fault} -body {
    dict get [cinder::study::function::judge_copy 1 -200 {0 0 0 0 1.8 1.8 0.9 1.8} 1.8] faults
} -result {{sample 6 is 0.900 V, off both rails}}

tcltest::test function-copy-3 {Q without D one edge later is a fault} -body {
    dict get [cinder::study::function::judge_copy 1 875 {0 0 0 0 0 0 0 0} 1.8] faults
} -result {{sample 6 holds 0, not 1} {sample 7 holds 0, not 1}}

tcltest::test function-copy-4 {inside the next edge's window that edge may miss} -body {
    cinder::study::function::judge_copy 1 875 {0 0 0 0 0 0 0 0} 1.8 0 1
} -result {captured 0 faults {}}

tcltest::test function-copy-5 {Q that moves while CLK is low is a fault} -body {
    dict get [cinder::study::function::judge_copy 0 -200 {1.8 1.8 1.8 1.8 0 1.8 0 0} 1.8] faults
} -result {{Q moved between samples 4 and 5}}

tcltest::test function-copy-6 {a copy that was not loaded is a fault} -body {
    dict get [cinder::study::function::judge_copy 0 -200 {0 0 0 0 0 0 0 0} 1.8] faults
} -result {{sample 0 holds 0, not 1} {sample 1 holds 0, not 1} {sample 2 holds 0, not 1} {sample 3 holds 0, not 1}}

tcltest::test function-copy-7 {a missing sample is an error} -body {
    cinder::study::function::judge_copy 0 -200 {1.8 1.8 1.8 1.8 0 0 0} 1.8
} -returnCodes error -result {study: copy at offset -200 has 7 samples, not 8}

# Setup and hold window

tcltest::test function-window-1 {an unbroken window with the edge in it} -body {
    cinder::study::function::window {{-100 0} {-75 1} {-50 1} {-25 1} {0 0} {25 0} {50 0}}
} -result {low -75 high 0 fault {}}

tcltest::test function-window-2 {the same window from offsets in another order} -body {
    cinder::study::function::window {{50 0} {-50 1} {0 0} {-100 0} {25 0} {-25 1} {-75 1}}
} -result {low -75 high 0 fault {}}

tcltest::test function-window-3 {a window on the hold side} -body {
    cinder::study::function::window {{-50 0} {-25 0} {0 1} {25 1} {50 0}}
} -result {low 0 high 25 fault {}}

tcltest::test function-window-4 {a wrong capture apart from the window breaks it} -body {
    dict get [cinder::study::function::window {{-100 0} {-75 1} {-50 0} {-25 1} {0 0} {25 0} {50 0}}] fault
} -result {the window is broken at -50 ps}

tcltest::test function-window-5 {a window that reaches the end of the sweep} -body {
    dict get [cinder::study::function::window {{-50 1} {-25 1} {0 0} {25 0}}] fault
} -result {the window reaches the end of the sweep}

tcltest::test function-window-6 {offsets without the edge are an error} -body {
    cinder::study::function::window {{-50 0} {-25 1} {25 0}}
} -returnCodes error -result {study: the offsets do not include the edge itself}

tcltest::test function-window-7 {an offset without a verdict is an error} -body {
    cinder::study::function::window {{-50 0} {-25 maybe} {0 0} {25 0}}
} -returnCodes error -result {study: offset -25 has no verdict (maybe)}

tcltest::test function-window-8 {no offset is an error} -body {
    cinder::study::function::window {}
} -returnCodes error -result {study: no offset to find a window in}

# Largest swing

tcltest::test function-swing-1 {largest swing, larger second} -body {
    lindex [cinder::study::function::largest_swing {{a 1.80 1.79} {b 0.02 0.00}}] 0
} -result b

tcltest::test function-swing-2 {largest swing, larger first} -body {
    lindex [cinder::study::function::largest_swing {{b 0.02 0.00} {a 1.80 1.79}}] 0
} -result b

tcltest::test function-swing-3 {an interval without a number is an error} -body {
    cinder::study::function::largest_swing {{a 1.80 1.79} {b 0.02 failed}}
} -returnCodes error -result {study: b has no number (failed)}

tcltest::test function-swing-4 {no interval is an error} -body {
    cinder::study::function::largest_swing {}
} -returnCodes error -result {study: no interval to take a swing from}

# Stimulus and deck

tcltest::test function-wave-1 {a falling D as a straight ramp about its 50 % point} -body {
    cinder::study::function::wave 1 {{2e-9 0}} 100e-12 1.8
} -result {PWL(0 1.8 1.95e-09 1.8 2.05e-09 0)}

tcltest::test function-wave-2 {transitions closer than a ramp are an error} -body {
    cinder::study::function::wave 0 {{1e-9 1} {1.05e-9 0}} 100e-12 1.8
} -returnCodes error -match glob -result {study: transitions at * overlap}

tcltest::test function-offsets-1 {every 25 ps over the period, with the edge itself} -body {
    set offsets [cinder::study::function::offsets]
    list [llength $offsets] [lindex $offsets 0] [lindex $offsets end] [expr {0 in $offsets}]
} -result {77 -950 950 1}

tcltest::test function-deck-1 {the deck reads its widths from the CDL when it is written} -setup {
    set cdl [file join [tcltest::temporaryDirectory] function_cell.cdl]
    set channel [open [file join $function_root cells cinder_lrff_1b.cdl] r]
    set text [read $channel]
    close $channel
    set channel [open $cdl w]
    puts $channel [regsub -line {^(MN9 .* W=)[0-9.]+} $text {\10.77}]
    close $channel
} -body {
    set deck [cinder::study::function::deck cinder_lrff_1b $cdl [cinder::study::corner tt_025C_1v80] {{0 1 -100}}]
    list [string match "\\* cinder_lrff_1b function*" [lindex [split $deck \n] 0]] \
        [regexp -line {^XMN9 S M F9 VGND sky130_fd_pr__nfet_01v8 W=0.77 L=0.15$} $deck] \
        [regexp -line {^set num_threads=1$} $deck] [regexp -line {^set rndseed=1$} $deck] \
        [regexp -all -line {^\.meas tran } $deck]
} -cleanup {
    file delete $cdl
} -result {1 1 1 1 17}

# Judging a cut-down run of cinder_lrff_1b at tt_025C_1v80

tcltest::test function-judge-1 {both rows pass, with the windows of both values} -body {
    set result [cinder::study::function::judge [cinder::sizing::parse_measures [function_case function_ok.out]] [function_copies] 1.8]
    list [dict get $result function] [lindex [dict get $result falling_edge] 0] \
        [dict get $result windows 1 low] [dict get $result windows 0 low]
} -result {{pass {setup and hold window -125 to 0 ps}} pass -125 -50}

tcltest::test function-judge-2 {a swing of exactly 10 % of VDD passes} -body {
    set text [regsub -line {^high_32_2 .*$} [function_case function_ok.out] {high_32_2 = 1.800000e-01}]
    set text [regsub -line {^low_32_2 .*$} $text {low_32_2 = 0.000000e+00}]
    lindex [dict get [cinder::study::function::judge [cinder::sizing::parse_measures $text] [function_copies] 1.8] falling_edge] 0
} -result pass

tcltest::test function-judge-3 {a swing of 10.1 % of VDD misses} -body {
    set text [regsub -line {^high_32_2 .*$} [function_case function_ok.out] {high_32_2 = 1.818000e-01}]
    set text [regsub -line {^low_32_2 .*$} $text {low_32_2 = 0.000000e+00}]
    dict get [cinder::study::function::judge [cinder::sizing::parse_measures $text] [function_copies] 1.8] falling_edge
} -result {miss {largest Q swing 181.8 mV (10.10 % of VDD), D=0 at -150 ps after edge 3}}

tcltest::test function-judge-4 {a wrong capture far from the edge misses the function row} -body {
    set text [function_case function_broken.out]
    lindex [dict get [cinder::study::function::judge [cinder::sizing::parse_measures $text] [function_copies] 1.8] function] 0
} -result miss

tcltest::test function-judge-5 {a measure ngspice could not take stops the run} -body {
    cinder::study::read_log [file join $function_cases function_failed.out]
} -returnCodes error -match glob -result {study: *function_failed.out: ngspice reported 'Error: measure*}

tcltest::test function-judge-6 {the same log without its error line still lacks the measure} -body {
    set text [regsub -all -line {^Error:.*$} [function_case function_failed.out] {}]
    cinder::study::function::judge [cinder::sizing::parse_measures $text] [function_copies] 1.8
} -returnCodes error -result {measure sample_111_3 is missing from the ngspice output}

tcltest::test function-judge-7 {a garbled value is not taken as a sample} -body {
    cinder::study::function::judge [cinder::sizing::parse_measures [function_case function_garbled.out]] [function_copies] 1.8
} -returnCodes error -result {measure sample_33_4 is missing from the ngspice output}

tcltest::test function-elapsed-1 {a log without the analysis time is an error} -body {
    cinder::study::analysis_time [function_case function_garbled.out]
} -returnCodes error -result {study: no analysis time in the ngspice output}

tcltest::test function-options-1 {an unknown option is an error} -body {
    cinder::study::function::options {-cell cinder_lrff_1b}
} -returnCodes error -result {study: unknown option -cell}

tcltest::test function-sizes-1 {the widths of the cell as its deck holds them} -body {
    cinder::study::deck_widths ".subckt pair A Y VPWR VGND\nXMN1 Y A VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15\nXMP1 Y A VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.84 L=0.15\n.ends pair\nX0 a y vpwr 0 pair"
} -result {MN1 0.42, MP1 0.84}

tcltest::test function-sizes-2 {a deck without the cell's widths is an error} -body {
    cinder::study::deck_widths ".subckt pair A Y VPWR VGND\n.ends pair"
} -returnCodes error -result {study: no device widths in the deck}

# Captures inside the setup window

tcltest::test function-inside-1 {an offset just inside the setup time is inside, one at it is not} -body {
    list [cinder::study::function::inside -99 100 0] [cinder::study::function::inside -100 100 0]
} -result {1 0}

tcltest::test function-inside-2 {the hold side ends at the window's high edge} -body {
    list [cinder::study::function::inside 0 100 0] [cinder::study::function::inside 25 100 0]
} -result {1 0}

tcltest::test function-inside-3 {a bound that is not a number is an error} -body {
    cinder::study::function::inside -50 {} 0
} -returnCodes error -result {study: window bound '' is not a number}

tcltest::test function-setups-1 {setup of both values from the same run's clock-to-Q} -body {
    cinder::study::function::setups [cinder::sizing::parse_measures [function_case function_ok.out]] [function_copies]
} -result {0 125 1 200}

tcltest::test function-setups-2 {a missing crossing is an error} -body {
    set text [regsub -line {^cross_30 .*$} [function_case function_ok.out] {}]
    cinder::study::function::setups [cinder::sizing::parse_measures $text] [function_copies]
} -returnCodes error -result {study: measure cross_30 is missing from the ngspice output}

tcltest::test function-settling-1 {a sample off both rails is a fault outside the setup window} -body {
    llength [dict get [cinder::study::function::judge_copy 1 -200 {0 0 0 0 0.9 1.8 1.8 1.8} 1.8] faults]
} -result 1

tcltest::test function-settling-2 {the same sample is not judged for a capture inside it} -body {
    dict get [cinder::study::function::judge_copy 1 -200 {0 0 0 0 0.9 1.8 1.8 1.8} 1.8 0 0 4] faults
} -result {}

tcltest::test function-settling-3 {Q off a rail before the next edge is still a fault} -body {
    llength [dict get [cinder::study::function::judge_copy 1 -200 {0 0 0 0 0.9 0.9 1.8 1.8} 1.8 0 0 4] faults]
} -result 1

# A cell that never captures one value (cinder_lrff_1b without MNY, cut down
# like function_ok.out)

tcltest::test function-never-1 {crossings that never came are kept as failed measures} -body {
    set measures [cinder::sizing::parse_measures [cinder::study::function::read_run [file join $function_cases function_never.out]]]
    list [dict get $measures cross_30] [dict get $measures cross_100] [dict get $measures sample_30_4]
} -result {failed 3.15317e-09 1.800000e+00}

tcltest::test function-never-2 {a copy that never captures gives a failing row with Q at its samples} -body {
    set measures [cinder::sizing::parse_measures [cinder::study::function::read_run [file join $function_cases function_never.out]]]
    set result [cinder::study::function::judge $measures [function_copies] 1.8]
    list [dict get $result function] [dict get $result setups]
} -result {{miss {D=0: no capture at the longest offsets 700 675 ps; with D moved 700 ps before the tested edge, Q sat at 1.800 V before it and 1.800 V before the falling edge after it (64 faults)}} {0 {} 1 175}}

tcltest::test function-never-3 {the same row from the copies in reverse order} -body {
    set measures [cinder::sizing::parse_measures [cinder::study::function::read_run [file join $function_cases function_never.out]]]
    dict get [cinder::study::function::judge $measures [lreverse [function_copies]] 1.8] function
} -result {miss {D=0: no capture at the longest offsets 700 675 ps; with D moved 700 ps before the tested edge, Q sat at 1.800 V before it and 1.800 V before the falling edge after it (64 faults)}}

tcltest::test function-never-4 {the report gives no setup for the value that never captured} -body {
    set measures [cinder::sizing::parse_measures [cinder::study::function::read_run [file join $function_cases function_never.out]]]
    set result [cinder::study::function::judge $measures [function_copies] 1.8]
    dict set result cell cinder_lrff_1b
    dict set result corner tt_025C_1v80
    dict set result seconds 165
    set lines [split [cinder::study::function::report [list $result] {cinder_lrff_1b {MP1 0.84}}] \n]
    lindex $lines [lsearch -glob $lines "| cinder_lrff_1b | tt_025C_1v80 | *"]
} -result {| cinder_lrff_1b | tt_025C_1v80 | -125 to 0 | -950 to 0 | 175 | no capture | miss | 15.6 (0.87 %) | pass | 165 |}

tcltest::test function-never-5 {a sample ngspice could not take still stops the run} -body {
    cinder::study::function::read_run [file join $function_cases function_failed.out]
} -returnCodes error -match glob -result {study: *function_failed.out: ngspice reported 'Error: measure  sample_111_3  find(FIND) : out of interval'}

tcltest::test function-never-6 {a failed crossing without its echo line stops the run} -setup {
    set path [file join [tcltest::temporaryDirectory] function_never_cut.out]
    set channel [open $path w]
    puts -nonewline $channel [regsub -line {^ \.meas tran cross_30 .*$} [function_case function_never.out] {}]
    close $channel
} -body {
    cinder::study::function::read_run $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {study: *: ngspice reported 'Error: measure  cross_30  when(WHEN) : out of interval'}

tcltest::test function-never-7 {a crossing missing from the output is an error, not a copy that never captured} -body {
    set text [regsub -line {^cross_30 = failed$} [cinder::study::function::read_run [file join $function_cases function_never.out]] {}]
    cinder::study::function::judge [cinder::sizing::parse_measures $text] [function_copies] 1.8
} -returnCodes error -result {study: measure cross_30 is missing from the ngspice output}

tcltest::test function-never-8 {a garbled sample of a copy that never captured is an error} -body {
    set text [regsub -line {^(sample_30_4 *= *)1\.800000e\+00} [cinder::study::function::read_run [file join $function_cases function_never.out]] {\11.800000e+}]
    cinder::study::function::judge [cinder::sizing::parse_measures $text] [function_copies] 1.8
} -returnCodes error -result {measure sample_30_4 is missing from the ngspice output}
