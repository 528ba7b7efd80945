# Inputs of the balance recheck, its doubled-phase shift and its report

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
} -returnCodes error -result {usage: recheck.tcl ?-cell NAME? ?-report FILE?}

tcltest::test recheck-main-2 {a cell with no sweep settings is refused} -body {
    cinder::recheck::main {-cell nokit_cell}
} -returnCodes error -match glob -result {no sweep settings for cell nokit_cell*}

tcltest::test recheck-path-1 {each cell's report is named after it} -body {
    lmap cell {cinder_tgff_1b cinder_lrff_1b cinder_lrffdt_1b} {
        file tail [cinder::recheck::report_path $cell]
    }
} -result {tgff_recheck.md lrff_recheck.md lrffdt_recheck.md}

tcltest::test recheck-path-2 {a cell name outside the library's pattern has no report} -body {
    cinder::recheck::report_path nokit_dff
} -returnCodes error -result {no report name for cell nokit_dff}

# Doubled phases

proc recheck_measures {name} {
    cinder::sizing::parse_measures [cinder::read_text [file join $::recheck_cases $name]]
}

tcltest::test recheck-shift-1 {a delay moved just past 0.5 % fails} -body {
    lassign [cinder::recheck::shift 375.1e-12 376.98e-12] moved steady
    list [format %.4f $moved] $steady
} -result {0.5012 0}

tcltest::test recheck-shift-2 {a delay moved just under 0.5 % passes} -body {
    lassign [cinder::recheck::shift 375.1e-12 376.97e-12] moved steady
    list [format %.4f $moved] $steady
} -result {0.4985 1}

tcltest::test recheck-shift-3 {the shift is taken over the settled delay, doubled slower and doubled faster} -body {
    lmap pair {{2.00e-10 2.01002e-10} {2.01002e-10 2.00e-10}} {
        lassign [cinder::recheck::shift {*}$pair] moved steady
        list [format %.4f $moved] $steady
    }
} -result {{0.5010 0} {0.4985 1}}

tcltest::test recheck-shift-4 {a shift of exactly 0.5 % fails} -body {
    cinder::recheck::shift 200.0 201.0
} -result {0.5 0}

tcltest::test recheck-shift-5 {an unchanged delay does not move} -body {
    cinder::recheck::shift 3.07e-10 3.07e-10
} -result {0.0 1}

tcltest::test recheck-shift-6 {a delay that is not a positive number is an error} -body {
    lmap pair {{nan 3.07e-10} {3.07e-10 {}} {0 3.07e-10} {3.07e-10 -1e-12}} {
        list [catch {cinder::recheck::shift {*}$pair} message] $message
    }
} -result {{1 {phase_shift: delay 'nan' is not a positive number}} {1 {phase_shift: delay '' is not a positive number}} {1 {phase_shift: delay '0' is not a positive number}} {1 {phase_shift: delay '-1e-12' is not a positive number}}}

tcltest::test recheck-corner-1 {settled edges and their shifts from the two runs of a corner} -body {
    set edges [cinder::recheck::corner_edges [recheck_measures recheck_settled.out] [recheck_measures recheck_doubled.out] 1.6]
    lmap key {rise fall imbalance doubled_rise doubled_fall rise_shift fall_shift steady} {
        format %.4g [dict get $edges $key]
    }
} -result {3.751e-10 4.316e-10 14.01 3.753e-10 4.296e-10 0.05332 0.4634 1}

tcltest::test recheck-corner-2 {a garbled doubled measure fails the corner} -body {
    cinder::recheck::corner_edges [recheck_measures recheck_settled.out] [recheck_measures recheck_doubled_garbled.out] 1.6
} -returnCodes error -result {measure rise_0 is missing from the ngspice output}

tcltest::test recheck-corner-3 {a missing doubled measure fails the corner} -body {
    cinder::recheck::corner_edges [recheck_measures recheck_settled.out] [recheck_measures recheck_doubled_missing.out] 1.6
} -returnCodes error -result {measure fall_0 is missing from the ngspice output}

tcltest::test recheck-corner-4 {a doubled measure ngspice marks as failed fails the corner} -body {
    set text [string map {"fall_0              =  4.296000e-10" "fall_0              =  failed"} \
        [cinder::read_text [file join $recheck_cases recheck_doubled.out]]]
    cinder::recheck::corner_edges [recheck_measures recheck_settled.out] [cinder::sizing::parse_measures $text] 1.6
} -returnCodes error -result {measure fall_0 failed in ngspice (failed)}

tcltest::test recheck-corner-5 {a missing log is an error, not an empty run} -body {
    cinder::recheck::read_measures [file join $recheck_cases no_such.log]
} -returnCodes error -match glob -result {no ngspice log at *no_such.log}

# Report

proc recheck_report {doubled_fall} {
    global recheck_root
    cinder::sweep::select cinder_lrff_1b
    set folder [file join $recheck_root build tests recheck]
    file mkdir $folder
    set path [file join $folder lrff_recheck.md]
    set steady {rise 3.751e-10 fall 4.316e-10 imbalance 14.01 doubled_rise 3.753e-10 doubled_fall 4.296e-10 rise_shift 0.0533 fall_shift 0.4634 steady 1}
    set moved [dict replace $steady doubled_fall $doubled_fall]
    dict set moved fall_shift [lindex [cinder::recheck::shift 4.316e-10 $doubled_fall] 0]
    dict set moved steady [lindex [cinder::recheck::shift 4.316e-10 $doubled_fall] 1]
    set rows [list [dict create name cinder_lrff_1b_imbalance max 5 edges [dict create ss_100C_1v60 $moved]] \
        [dict create name cinder_lrff_1b_imbalance_skewed max 20 edges [dict create sf_025C_1v80 $steady]]]
    set result [cinder::recheck::report $path cinder_lrff_1b $rows "gmin=1e-15"]
    cinder::sweep::select cinder_tgff_1b
    return [list $result [cinder::read_text $path]]
}

tcltest::test recheck-report-1 {the report gives the settled phases and each corner's shift} -body {
    lassign [recheck_report 4.3e-10] result text
    list $result [regexp {follows 3 ns of CLK high and 3 ns of CLK low, with D changed 2\.7 ns before it \(a clock period of 6 ns\)} $text] \
        [regexp {follow 6 ns of CLK high and 6 ns of CLK low, with D changed 5\.4 ns before it} $text] \
        [regexp -line {^\| ss_100C_1v60 \| 375\.1 \| 375\.3 \| 0\.053 \| 431\.6 \| 430\.0 \| 0\.371 \| yes \|$} $text] \
        [regexp {The largest shift is 0\.463 %, of the fall at sf_025C_1v80, so the settled phases hold at every corner} $text]
} -output * -match glob -result {{0 {}} 1 1 1 1}

tcltest::test recheck-report-2 {a shift of 0.5 % or more is named in the report and returned} -body {
    lassign [recheck_report 4.2937e-10] result text
    list $result [regexp -line {^\| ss_100C_1v60 \| .* \| 0\.517 \| no \|$} $text] \
        [regexp {moves the fall at ss_100C_1v60 \(0\.517 %\) by 0\.5 % or more, so the edges above are not settled and the recheck fails} $text]
} -output * -match glob -result {{0 {{ss_100C_1v60 fall 0.51668211*}}} 1 1}

tcltest::test recheck-report-3 {the recheck stops with an error when an edge moved too far} -body {
    cinder::recheck::require_settled {{ss_100C_1v60 fall 0.517} {tt_125C_1v80 rise 0.6}}
} -returnCodes error -result {doubling the clock phases moved the fall at ss_100C_1v60 by 0.517 % and the rise at tt_125C_1v80 by 0.600 %, not under 0.5 %, so the settled phases are too short}

tcltest::test recheck-report-4 {no moved edge lets the recheck finish} -body {
    cinder::recheck::require_settled {}
} -result {}

# Verdicts

proc recheck_rows {first second} {
    return [list [dict create name cinder_lrff_1b_imbalance max 5 edges [dict create \
        ff_n40C_1v95 [dict create rise 100e-12 fall 105e-12 imbalance $first] \
        tt_n40C_1v80 [dict create rise 100e-12 fall 110e-12 imbalance $second]]] \
        [dict create name cinder_lrff_1b_imbalance_skewed max 20 edges [dict create \
        fs_025C_1v80 [dict create rise 100e-12 fall 120e-12 imbalance 18.65]]]]
}

tcltest::test recheck-verdict-1 {a corner just within its limit passes and just past it fails, in either order} -body {
    set result {}
    foreach {first second} {5.004 5.006 5.006 5.004} {
        lappend result [lmap row [cinder::recheck::verdicts cinder_lrff_1b [recheck_rows $first $second] {}] {lindex $row 3}]
    }
    set result
} -result {{pass fail pass} {fail pass pass}}

tcltest::test recheck-verdict-2 {a listed miss is known, a listed pass says so, and each row keeps its own limit} -body {
    set rows [cinder::recheck::verdicts cinder_lrff_1b [recheck_rows 4.0 9.54] \
        {cinder_lrff_1b/tt_n40C_1v80 cinder_lrff_1b/ff_n40C_1v95}]
    lmap row $rows {lrange $row 1 end}
} -result {{ff_n40C_1v95 cinder_lrff_1b_imbalance pass {rise 100.0 ps, fall 105.0 ps, imbalance 4.00 % against 5 %; listed in signoff/pending but within}} {tt_n40C_1v80 cinder_lrff_1b_imbalance known {rise 100.0 ps, fall 110.0 ps, imbalance 9.54 % against 5 %}} {fs_025C_1v80 cinder_lrff_1b_imbalance_skewed pass {rise 100.0 ps, fall 120.0 ps, imbalance 18.65 % against 20 %}}}

tcltest::test recheck-verdict-3 {another cell's listed corner does not make a miss known} -body {
    lmap row [cinder::recheck::verdicts cinder_lrffdt_1b [recheck_rows 9.0 4.0] {cinder_lrff_1b/ff_n40C_1v95}] {lindex $row 3}
} -result {fail pass pass}

tcltest::test recheck-verdict-4 {a garbled imbalance fails} -body {
    cinder::recheck::verdicts cinder_lrff_1b [recheck_rows abc 4.0] {}
} -returnCodes error -result {cinder_lrff_1b at ff_n40C_1v95: 'abc' is not a number}
