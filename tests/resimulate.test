# Liberty entries re-simulated at fine steps: stimulus, decks, readings and rows

set resimulate_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $resimulate_root char resimulate.tcl]

set resimulate_lib [file join $resimulate_root tests cases liberty_resimulate.lib]
set resimulate_hold {cinder_lrff_1b ss_100C_1v60 hold fall 0.5e-9 0.5e-9}

# A log of one deck: every table edge at the given figures, Q at its rails
proc resimulate_log {delay slew {skip ""} {extra ""}} {
    set lines {}
    foreach index {0 1 2 3} {
        foreach kind {r f} before {0.0 1.8} after {1.8 0.0} {
            foreach {name value} [list delay $delay slew $slew before $before after $after] {
                if {"${name}_${kind}_$index" ne $skip} {
                    lappend lines "${name}_${kind}_$index = $value"
                }
            }
        }
    }
    return [join [list {*}$lines {*}$extra] \n]
}

# Decks

tcltest::test resimulate-stimulus-1 {each capture follows 5 ns of CLK low with D moved 4 ns before the edge} -body {
    lassign [cinder::char::table_stimulus {1e-11 5e-11} 5e-11 5e-11 $cinder::resimulate::phase $cinder::resimulate::settle] clock data measured stop
    set edge [lindex $measured 1 2]
    set fall [lindex $clock 3 0]
    list [llength $measured] [lmap item $measured {lindex $item 0}] \
        [format %.3g [expr {($edge - $fall) * 1e9}]] [format %.3g [expr {($edge - [lindex $data 1 0]) * 1e9}]] \
        [lindex $data 1 1] [expr {$stop > [lindex $measured end 2] + 5e-9}]
} -result {4 {rise fall rise fall} 5 4 0 1}

tcltest::test resimulate-captured-1 {a setup of D rising and a hold of D falling capture 1, the others 0} -body {
    list [cinder::resimulate::captured setup rise] [cinder::resimulate::captured setup fall] \
        [cinder::resimulate::captured hold rise] [cinder::resimulate::captured hold fall]
} -result {1 0 0 1}

tcltest::test resimulate-captured-2 {a constraint that is not setup or hold fails} -body {
    cinder::resimulate::captured removal fall
} -returnCodes error -result {resimulate: no constraint 'removal fall'}

tcltest::test resimulate-name-1 {a constraint's row name gives its kind, edge and transitions, a CLK width its CLK transition} -body {
    list [cinder::resimulate::search_name $resimulate_hold] \
        [cinder::resimulate::search_name {cinder_lrff_1b tt_025C_1v80 setup rise 0.05e-9 0.5e-9}] \
        [cinder::resimulate::search_name {cinder_lrff_1b tt_025C_1v80 high - 0.05e-9 -}]
} -result {hold_f_500_500 setup_r_50_500 width_high_50}

tcltest::test resimulate-captures-1 {a hold captures once, CLK low either value at the smallest load, CLK high either value at the smallest and the largest} -body {
    list [cinder::resimulate::captures cinder_lrff_1b hold fall] [cinder::resimulate::captures cinder_lrff_1b low -] \
        [cinder::resimulate::captures cinder_tgff_1b high -]
} -result {{{1 0}} {{1 0} {0 0}} {{1 0} {0 0} {1 4} {0 4}}}

tcltest::test resimulate-allowed-1 {the error allowed is 5 % of the value or 2 ps, either sign} -body {
    lmap value {-100e-12 100e-12 -20e-12 39e-12} {format %.3g [expr {[cinder::resimulate::allowed $value] * 1e12}]}
} -result {5 5 2 2}

tcltest::test resimulate-deck-1 {a deck integrates by the trapezoidal rule at its step and runs the hold 8.75 ps over and short of its published value, judged 12 ns after the edge} -body {
    set deck [cinder::resimulate::deck cinder_lrff_1b "* subckt" {ss_100C_1v60 ss 1.6 100} "gmin=1e-15" 1e-12 \
        [list $resimulate_hold] {hold_f_500_500 -175e-12}]
    set edge [expr {0.5e-9 + 2 * $cinder::char::phase}]
    list [regexp -line {^option noinit method=trap$} $deck] [regexp -all -line {^tran 1p \S+ 0 1e-12$} $deck] \
        [regexp -all -line [format {^tran 1p %s 0 1e-12$} [cinder::char::number [expr {$edge + 12e-9}]]] $deck] \
        [regexp -all -line {^set xv = } $deck] [regexp -line {^set xv = -1\.6625e-10$} $deck] \
        [regexp -line {^set xv = -1\.8375e-10$} $deck] \
        [regexp -line {^set ref_hold_f_500_500_0 = "\$&delay_r_3"$} $deck] [regexp -line {^CL q 0 5e-16$} $deck] \
        [regexp -line {^echo "trial hold_f_500_500/0/short \$xv \$&qb \$&qe \$&delay \$ref_hold_f_500_500_0 \$&pass"$} $deck] \
        [regexp -line {^rusage time$} $deck]
} -result {1 3 2 2 1 1 1 1 1 1}

tcltest::test resimulate-deck-2 {a CLK-high width runs a table at the largest load for its references, and all four captures at the CLK transition's index} -body {
    set deck [cinder::resimulate::deck cinder_tgff_1b "* subckt" {tt_025C_1v80 tt 1.8 25} "gmin=1e-15" 2e-12 \
        [list {cinder_tgff_1b tt_025C_1v80 high - 0.05e-9 -}] {width_high_50 151e-12}]
    list [regexp -all -line {^alter CL 1\.4e-13$} $deck] [regexp -all -line {^meas tran delay_r_1_l4 } $deck] \
        [regexp -line {^set ref_width_high_50_2 = "\$&delay_r_1_l4"$} $deck] \
        [regexp -line {^set ref_width_high_50_1 = "\$&delay_f_1"$} $deck] [regexp -all -line {^set xv = } $deck]
} -result {3 1 1 1 8}

tcltest::test resimulate-deck-3 {a deck with a constraint leaves the next deck's stimulus as it was} -body {
    set corner {ss_100C_1v60 ss 1.6 100}
    set before [cinder::resimulate::deck cinder_tgff_1b "* subckt" $corner "gmin=1e-15" 2e-12 {} {}]
    cinder::resimulate::deck cinder_lrff_1b "* subckt" $corner "gmin=1e-15" 2e-12 [list $resimulate_hold] {hold_f_500_500 -175e-12}
    set after [cinder::resimulate::deck cinder_tgff_1b "* subckt" $corner "gmin=1e-15" 2e-12 {} {}]
    list [expr {$before eq $after}] [expr {$cinder::resimulate::data_slew == 50e-12}]
} -result {1 1}

tcltest::test resimulate-deck-4 {a constraint without a published value fails} -body {
    cinder::resimulate::deck cinder_lrff_1b "* subckt" {ss_100C_1v60 ss 1.6 100} "gmin=1e-15" 2e-12 [list $resimulate_hold] {}
} -returnCodes error -result {resimulate: no published value of hold_f_500_500}

tcltest::test resimulate-deck-5 {the characteriser's own searches keep its step, iterations and 12 ns judgement} -body {
    set lines [cinder::char::search_lines hold_f_3_1 hold 1 0.5e-9 0.5e-9 1.6 {$ref_r_3_0}]
    set edge [expr {0.5e-9 + 2 * $cinder::char::phase}]
    list [lsearch -inline -regexp $lines {^repeat}] [llength [lsearch -all -regexp $lines {^\s*tran 1p \S+ 0 1e-10$}]] \
        [llength [lsearch -all -regexp $lines [format {^\s*tran 1p %s 0 1e-10$} [cinder::char::number [expr {$edge + 12e-9}]]]]]
} -result {{repeat 11} 2 2}

# Readings

tcltest::test resimulate-figures-1 {a deck's figures by entry, with the hold's verdicts over and short of its value} -body {
    set trials [list "trial hold_f_500_500/0/over -1.6625e-10 0.0 1.6 3e-10 3e-10 1" \
        "trial hold_f_500_500/0/short -1.8375e-10 0.0 0.0 -1 3e-10 0"]
    set figures [cinder::resimulate::figures [resimulate_log 3e-10 4e-11 "" $trials] cinder_lrff_1b 1.6 [list $resimulate_hold]]
    list [dict size $figures] [dict get $figures rise_transition/10ps] [dict get $figures fall_delay/500ps] \
        [dict get $figures hold_f_500_500]
} -result {17 4e-11 3e-10 {over 1 short 0}}

tcltest::test resimulate-figures-2 {a missing transition fails} -body {
    cinder::resimulate::figures [resimulate_log 3e-10 4e-11 slew_f_2] cinder_lrff_1b 1.6 {}
} -returnCodes error -result {char: measure slew_f_2 is missing from the ngspice output}

tcltest::test resimulate-figures-3 {a garbled delay fails} -body {
    cinder::resimulate::figures [resimulate_log 3e-10 4e-11 delay_r_1 [list "delay_r_1 = failed"]] cinder_lrff_1b 1.6 {}
} -returnCodes error -result {char: measure delay_r_1 is 'failed', not a number}

tcltest::test resimulate-figures-4 {Q short of its rail after the edge fails} -body {
    cinder::resimulate::figures [resimulate_log 3e-10 4e-11 after_r_0 [list "after_r_0 = 1.4"]] cinder_lrff_1b 1.6 {}
} -returnCodes error -result {resimulate: cinder_lrff_1b rise at 10ps: Q went from 0 to 1.4 V}

tcltest::test resimulate-figures-5 {a trial missing from the log fails} -body {
    cinder::resimulate::figures [resimulate_log 3e-10 4e-11 "" [list "trial hold_f_500_500/0/over -1.6625e-10 0.0 1.6 3e-10 3e-10 1"]] \
        cinder_lrff_1b 1.6 [list $resimulate_hold]
} -returnCodes error -result {resimulate: trial hold_f_500_500/0/short is missing from the ngspice output}

tcltest::test resimulate-figures-6 {a trial that ran twice fails} -body {
    set trials [list "trial hold_f_500_500/0/over -1.6625e-10 0.0 1.6 3e-10 3e-10 1" \
        "trial hold_f_500_500/0/short -1.8375e-10 0.0 0.0 -1 3e-10 0" \
        "trial hold_f_500_500/0/short -1.8375e-10 0.0 0.0 -1 3e-10 0"]
    cinder::resimulate::figures [resimulate_log 3e-10 4e-11 "" $trials] cinder_lrff_1b 1.6 [list $resimulate_hold]
} -returnCodes error -result {resimulate: trial hold_f_500_500/0/short ran 2 times}

tcltest::test resimulate-figures-7 {a failed loading capture fails} -body {
    set trials [list "trial hold_f_500_500/0/over -1.6625e-10 0.0 1.6 3e-10 3e-10 1" \
        "trial hold_f_500_500/0/short -1.8375e-10 1.6 1.6 -1 3e-10 0"]
    cinder::resimulate::figures [resimulate_log 3e-10 4e-11 "" $trials] cinder_lrff_1b 1.6 [list $resimulate_hold]
} -returnCodes error -result {resimulate: trial hold_f_500_500/0/short: Q was 1.6 V before the edge, so the loading capture failed}

tcltest::test resimulate-figures-8 {a verdict against the trial's own figures fails, either way} -body {
    set result {}
    foreach pass {0 1} after {1.6 0.0} {
        set trials [list "trial hold_f_500_500/0/over -1.6625e-10 0.0 $after 3e-10 3e-10 $pass" \
            "trial hold_f_500_500/0/short -1.8375e-10 0.0 0.0 -1 3e-10 0"]
        catch {cinder::resimulate::figures [resimulate_log 3e-10 4e-11 "" $trials] cinder_lrff_1b 1.6 [list $resimulate_hold]} message
        lappend result $message
    }
    set result
} -result {{resimulate: trial hold_f_500_500/0/over: ngspice judged it a failure, against its figures} {resimulate: trial hold_f_500_500/0/over: ngspice judged it a pass, against its figures}}

tcltest::test resimulate-published-1 {the Liberty's entries at the smallest load, rise and fall apart, the hold at 500 ps CLK and D, and the CLK widths apart} -body {
    set library [cinder::verilog::parse [cinder::read_text $resimulate_lib]]
    set entries [cinder::resimulate::published $library cinder_lrff_1b [list $resimulate_hold \
        {cinder_lrff_1b ss_100C_1v60 high - 0.05e-9 -} {cinder_lrff_1b ss_100C_1v60 low - 0.05e-9 -}]]
    lmap key {rise_delay/10ps fall_delay/10ps rise_transition/50ps fall_transition/10ps fall_transition/500ps hold_f_500_500 width_high_50 width_low_50} {
        format %.4g [expr {[dict get $entries $key] * 1e12}]
    }
} -result {310 210 110.2 46.3 44 -175 151 952}

tcltest::test resimulate-published-2 {a Liberty without the cell fails} -body {
    set library [cinder::verilog::parse [cinder::read_text $resimulate_lib]]
    cinder::resimulate::published $library cinder_tgff_1b {}
} -returnCodes error -result {verilog: 0 of cell cinder_tgff_1b, not one}

# Rows

tcltest::test resimulate-row-1 {5 % of the Liberty's figure, just inside and just outside, either side} -body {
    list [lindex [cinder::resimulate::row 100e-12 95.1e-12 95.1e-12 0] 0] \
        [lindex [cinder::resimulate::row 100e-12 94.9e-12 94.9e-12 0] 0] \
        [lindex [cinder::resimulate::row 100e-12 104.9e-12 104.9e-12 0] 0] \
        [lindex [cinder::resimulate::row 100e-12 105.1e-12 105.1e-12 0] 0]
} -result {pass fail pass fail}

tcltest::test resimulate-row-2 {below 40 ps the 2 ps floor holds, just inside and just outside} -body {
    list [lindex [cinder::resimulate::row 20e-12 18.1e-12 18.1e-12 0] 0] \
        [lindex [cinder::resimulate::row 20e-12 17.9e-12 17.9e-12 0] 0] \
        [lindex [cinder::resimulate::row 20e-12 22.1e-12 22.1e-12 0] 0]
} -result {pass fail fail}

tcltest::test resimulate-row-3 {a hold published 10.3 ps early of 175 ps fails} -body {
    cinder::resimulate::row -175e-12 -164.6e-12 -164.7e-12 0
} -result {fail {Liberty -175.0 ps, re-simulated -164.7 ps, off by -10.3 ps where 8.8 ps is allowed}}

tcltest::test resimulate-row-4 {a halving that moves the figure past 0.5 ps leaves it undecided, listed or not, in both orders} -body {
    list [lindex [cinder::resimulate::row 100e-12 100.49e-12 100e-12 0] 0] \
        [cinder::resimulate::row 100e-12 100.51e-12 100e-12 1] \
        [lindex [cinder::resimulate::row 100e-12 99.49e-12 100e-12 0] 0]
} -result {pass {fail {halving the step moved it by 0.51 ps, more than 0.5 ps, so it is not decided}} fail}

tcltest::test resimulate-row-5 {a listed miss is known, a listed pass says so} -body {
    list [lindex [cinder::resimulate::row 110.2e-12 103.8e-12 103.8e-12 1] 0] \
        [lindex [cinder::resimulate::row 110.2e-12 108e-12 108e-12 1] 1]
} -result {known {Liberty 110.2 ps, re-simulated 108.0 ps, off by 2.2 ps where 5.5 ps is allowed; listed in signoff/pending but passes}}

tcltest::test resimulate-row-6 {a garbled figure fails} -body {
    cinder::resimulate::row 100e-12 nan 100e-12 0
} -returnCodes error -result {resimulate: figure 'nan' is not a number}

tcltest::test resimulate-constraint-1 {a capture kept 5 % over the Liberty's value and failing 5 % short of it passes} -body {
    cinder::resimulate::constraint_row -175e-12 {over 1 short 0} {over 1 short 0} 0
} -result {pass {Liberty -175.0 ps: the capture passes at -166.2 ps and fails at -183.8 ps, within the 8.8 ps allowed}}

tcltest::test resimulate-constraint-2 {a capture lost 5 % over the Liberty's value fails, and is known where listed} -body {
    list [cinder::resimulate::constraint_row -131.6e-12 {over 0 short 0} {over 0 short 0} 0] \
        [lindex [cinder::resimulate::constraint_row -131.6e-12 {over 0 short 0} {over 0 short 0} 1] 0]
} -result {{fail {Liberty -131.6 ps: 1 of 1 capture fails at -125.0 ps, 6.6 ps past it, with Q judged 12 ns after the edge}} known}

tcltest::test resimulate-constraint-3 {a capture that passes short of the allowed error fails as pessimistic} -body {
    cinder::resimulate::constraint_row 20e-12 {over 1 short 1} {over 1 short 1} 0
} -result {fail {Liberty 20.0 ps: the capture passes at 18.0 ps too, so the Liberty is more than the 2.0 ps allowed pessimistic}}

tcltest::test resimulate-constraint-4 {a width: one capture failing short of it is enough, one failing over it is not, first or last} -body {
    list [lindex [cinder::resimulate::constraint_row 150e-12 {over {1 1 1 1} short {1 1 1 0}} {over {1 1 1 1} short {1 1 1 0}} 0] 0] \
        [lindex [cinder::resimulate::constraint_row 150e-12 {over {1 1 1 1} short {0 1 1 1}} {over {1 1 1 1} short {0 1 1 1}} 0] 0] \
        [cinder::resimulate::constraint_row 150e-12 {over {0 1 1 1} short {0 0 0 0}} {over {0 1 1 1} short {0 0 0 0}} 0] \
        [lindex [cinder::resimulate::constraint_row 150e-12 {over {1 1 1 0} short {0 0 0 0}} {over {1 1 1 0} short {0 0 0 0}} 0] 0] \
        [lindex [cinder::resimulate::constraint_row 150e-12 {over {1 1 1 1} short {1 1 1 1}} {over {1 1 1 1} short {1 1 1 1}} 0] 0]
} -result {pass pass {fail {Liberty 150.0 ps: 1 of 4 captures fail at 157.5 ps, 7.5 ps past it, with Q judged 12 ns after the edge}} fail fail}

tcltest::test resimulate-constraint-5 {a halving that changes a verdict leaves the row undecided, listed or not, in both orders} -body {
    list [cinder::resimulate::constraint_row -175e-12 {over 1 short 0} {over 0 short 0} 1] \
        [lindex [cinder::resimulate::constraint_row -175e-12 {over 0 short 0} {over 1 short 0} 0] 0] \
        [lindex [cinder::resimulate::constraint_row -175e-12 {over 1 short 1} {over 1 short 0} 0] 0]
} -result {{fail {halving the step changed a verdict (over pass; short fail against over fail; short fail), so it is not decided}} fail fail}

tcltest::test resimulate-constraint-6 {garbled verdicts fail} -body {
    set result {}
    foreach verdicts {{over 1} {over {} short {}} {over {1 1} short 0} {over 2 short 0} {short 0 over 1 other 1} {at 1 short 0}} {
        lappend result [catch {cinder::resimulate::constraint_row -175e-12 $verdicts {over 1 short 0} 0}]
    }
    lappend result [catch {cinder::resimulate::constraint_row nan {over 1 short 0} {over 1 short 0} 0} message] $message
} -result {1 1 1 1 1 1 1 {resimulate: figure 'nan' is not a number}}

# Files and options

tcltest::test resimulate-listed-1 {the rows of this bench in a pending list} -setup {
    set path [tcltest::makeFile "# rows\nstudy:resimulate:cinder_lrff_1b/ss_100C_1v60/rise_transition/50ps   reason\nstudy:d_return:x  reason\n" resimulate_pending]
} -body {
    cinder::char::listed $path resimulate
} -cleanup {
    tcltest::removeFile resimulate_pending
} -result {cinder_lrff_1b/ss_100C_1v60/rise_transition/50ps}

tcltest::test resimulate-listed-2 {a missing pending list fails} -body {
    cinder::char::listed /nonexistent/pending resimulate
} -returnCodes error -result {char: cannot read /nonexistent/pending}

tcltest::test resimulate-constraints-1 {the listed constraints: the LRFF's hold of D falling at ss, the dual-threshold cell's four at both corners} -body {
    list [llength [cinder::resimulate::constraints_of cinder_lrff_1b ss_100C_1v60]] \
        [llength [cinder::resimulate::constraints_of cinder_lrff_1b tt_025C_1v80]] \
        [llength [cinder::resimulate::constraints_of cinder_tgff_1b ss_100C_1v60]] \
        [llength [cinder::resimulate::constraints_of cinder_lrffdt_1b ss_100C_1v60]] \
        [llength [cinder::resimulate::constraints_of cinder_lrffdt_1b tt_025C_1v80]]
} -result {1 0 0 4 4}

tcltest::test resimulate-constraints-2 {every published constraint: 16 setups and holds and the two CLK widths} -body {
    set every [cinder::resimulate::constraints_of cinder_tgff_1b tt_025C_1v80 every]
    list [llength $every] [lsort -unique [lmap item $every {lindex $item 2}]] [lrange [lindex $every end] 2 end] \
        [llength [lsort -unique [lmap item $every {cinder::resimulate::search_name $item}]]]
} -result {18 {high hold low setup} {low - 5e-11 -} 18}

tcltest::test resimulate-option-2 {a constraints choice that is not listed or every fails} -body {
    cinder::resimulate::options {-constraints all}
} -returnCodes error -result {resimulate: -constraints is listed or every, not 'all'}

tcltest::test resimulate-option-1 {an unknown option fails} -body {
    cinder::resimulate::options {-seeds 4}
} -returnCodes error -result {resimulate: unknown option -seeds}

tcltest::test resimulate-run-1 {a missing Liberty fails before any run} -body {
    cinder::resimulate::run [cinder::resimulate::options {-cells cinder_lrff_1b -corners tt_025C_1v80 -lib /nonexistent}]
} -returnCodes error -result {resimulate: no Liberty at /nonexistent/cinder_tt_025C_1v80.lib; run make lib}

tcltest::test resimulate-run-2 {a missing netlist fails before any run} -setup {
    set folder [tcltest::makeDirectory resimulate_lib]
    file copy -force $resimulate_lib [file join $folder cinder_tt_025C_1v80.lib]
} -body {
    cinder::resimulate::run [cinder::resimulate::options [list -cells cinder_lrff_1b -corners tt_025C_1v80 -lib $folder -netlists /nonexistent]]
} -cleanup {
    tcltest::removeDirectory resimulate_lib
} -returnCodes error -result {char: no extracted netlist at /nonexistent/cinder_lrff_1b.spice; run make extract}
