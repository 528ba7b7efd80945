# Pulse-width bench: pulse shapes, the needed width, the kit's value and a cut-down run

set pulse_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $pulse_root study pulse.tcl]
set pulse_cases [file join $pulse_root tests cases]

proc pulse_case {name} {
    set channel [open [file join $::pulse_cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# The copies kept in pulse_ok.out: the Q-keeper variant at 160 fF and tt
set pulse_copies {{108 160e-15 1 40} {114 160e-15 1 100} {128 160e-15 1 1000}
    {135 160e-15 0 40} {141 160e-15 0 100} {155 160e-15 0 1000}}

# Pulse shape

tcltest::test pulse-shape-1 {a pulse wider than its ramps reaches VDD} -body {
    lmap point [cinder::study::pulse::pulse_points 1e-9 200e-12 100e-12 1.8] {format %.4g $point}
} -result {9.5e-10 0 1.05e-09 1.8 1.15e-09 1.8 1.25e-09 0}

tcltest::test pulse-shape-2 {a pulse narrower than its ramps is a triangle} -body {
    lmap point [cinder::study::pulse::pulse_points 1e-9 40e-12 100e-12 1.8] {format %.4g $point}
} -result {9.5e-10 0 1.02e-09 1.26 1.09e-09 0}

tcltest::test pulse-shape-3 {the triangle keeps its 50 % points} -body {
    lassign [cinder::study::pulse::pulse_points 1e-9 40e-12 100e-12 1.8] t0 - t1 peak t2
    set slope [expr {$peak / ($t1 - $t0)}]
    format "%.4g %.4g" [expr {$t0 + 0.9 / $slope}] [expr {$t2 - 0.9 / $slope}]
} -result {1e-09 1.04e-09}

tcltest::test pulse-shape-4 {a width of zero is an error} -body {
    cinder::study::pulse::pulse_points 1e-9 0 100e-12 1.8
} -returnCodes error -result {study: pulse width 0 is not positive}

# Needed width

tcltest::test pulse-needed-1 {the least width above which all capture} -body {
    cinder::study::pulse::needed {{40 0} {50 0} {60 1} {70 1} {80 1}}
} -result 60

tcltest::test pulse-needed-2 {the same from widths in another order} -body {
    cinder::study::pulse::needed {{80 1} {60 1} {40 0} {70 1} {50 0}}
} -result 60

tcltest::test pulse-needed-3 {a capture below a failing width does not count} -body {
    cinder::study::pulse::needed {{40 1} {50 0} {60 1} {70 1}}
} -result 60

tcltest::test pulse-needed-4 {no width when the widest pulse fails} -body {
    cinder::study::pulse::needed {{40 1} {50 1} {60 0}}
} -result {}

tcltest::test pulse-needed-5 {a garbled result is an error} -body {
    cinder::study::pulse::needed {{40 0} {50 perhaps}}
} -returnCodes error -result {study: garbled pulse result '50 perhaps'}

tcltest::test pulse-needed-6 {no result is an error} -body {
    cinder::study::pulse::needed {}
} -returnCodes error -result {study: no pulse width to judge}

# Worst direction

tcltest::test pulse-worst-1 {the wider need, wider second} -body {
    cinder::study::pulse::worst {{1 over 0} 60 {0 over 1} 80}
} -result {{0 over 1} 80}

tcltest::test pulse-worst-2 {the wider need, wider first} -body {
    cinder::study::pulse::worst {{0 over 1} 80 {1 over 0} 60}
} -result {{0 over 1} 80}

tcltest::test pulse-worst-3 {no width at all is worse than any, in either order} -body {
    list [cinder::study::pulse::worst {{1 over 0} 60 {0 over 1} {}}] [cinder::study::pulse::worst {{0 over 1} {} {1 over 0} 60}]
} -result {{{0 over 1} {}} {{0 over 1} {}}}

tcltest::test pulse-worst-4 {a width that is not a number is an error} -body {
    cinder::study::pulse::worst {{1 over 0} 60 {0 over 1} wide}
} -returnCodes error -result {study: 0 over 1 has no width (wide)}

# Capture at the rail

tcltest::test pulse-rail-1 {exactly 10 % of VDD from the rail holds the value} -body {
    list [cinder::study::pulse::at_rail 0.18 0 1.8] [cinder::study::pulse::at_rail 1.62 1 1.8]
} -result {1 1}

tcltest::test pulse-rail-2 {10.1 % of VDD from the rail does not} -body {
    list [cinder::study::pulse::at_rail 0.1818 0 1.8] [cinder::study::pulse::at_rail 1.6182 1 1.8]
} -result {0 0}

# Judging a cut-down run

tcltest::test pulse-judge-1 {needed widths of both directions} -body {
    cinder::study::pulse::judge [cinder::sizing::parse_measures [pulse_case pulse_ok.out]] $pulse_copies 1.8
} -result {160e-15 {{1 over 0} 1000 {0 over 1} 1000}}

tcltest::test pulse-judge-2 {a value that ends 10.1 % of VDD off the rail is not captured} -body {
    set text [regsub -line {^final_155 .*$} [pulse_case pulse_ok.out] {final_155 = 1.818000e-01}]
    cinder::study::pulse::judge [cinder::sizing::parse_measures $text] $pulse_copies 1.8
} -result {160e-15 {{1 over 0} 1000 {0 over 1} {}}}

tcltest::test pulse-judge-3 {a copy that was not loaded is an error} -body {
    set text [regsub -line {^loaded_141 .*$} [pulse_case pulse_ok.out] {loaded_141 = 9.000000e-01}]
    cinder::study::pulse::judge [cinder::sizing::parse_measures $text] $pulse_copies 1.8
} -returnCodes error -result {study: copy 141 (1.6e-13 F, 0 over 1, 100 ps) was not loaded, Q is 9.000000e-01 V}

tcltest::test pulse-judge-4 {a missing measure is an error} -body {
    set text [regsub -line {^settled_114 .*$} [pulse_case pulse_ok.out] {}]
    cinder::study::pulse::judge [cinder::sizing::parse_measures $text] $pulse_copies 1.8
} -returnCodes error -result {measure settled_114 is missing from the ngspice output}

tcltest::test pulse-judge-5 {a garbled value is an error} -body {
    set text [regsub -line {^final_128 .*$} [pulse_case pulse_ok.out] {final_128           =  1.799629e+}]
    cinder::study::pulse::judge [cinder::sizing::parse_measures $text] $pulse_copies 1.8
} -returnCodes error -result {measure final_128 is missing from the ngspice output}

tcltest::test pulse-judge-6 {a measure ngspice marks as failed is an error} -body {
    set text [regsub -line {^final_128 .*$} [pulse_case pulse_ok.out] {final_128 = failed}]
    cinder::study::pulse::judge [cinder::sizing::parse_measures $text] $pulse_copies 1.8
} -returnCodes error -result {measure final_128 failed in ngspice (failed)}

# The kit's min_pulse_width

tcltest::test pulse-kit-1 {rise_constraint at the smallest index, of the named cell only} -body {
    cinder::study::pulse::kit_pulse [file join $pulse_cases pulse_kit_ok.lib] sky130_fd_sc_hd__dfxtp_1 CLK
} -result 151.81749

tcltest::test pulse-kit-2 {the smallest index wherever it stands in the table} -setup {
    set path [file join [tcltest::temporaryDirectory] pulse_kit_turned.lib]
    set channel [open $path w]
    puts $channel [string map {
        {index_1("0.0090000000, 0.4500000000, 1.3500000000");
                    values("0.1518174900, 0.7499999700, 2.2500000000");}
        {index_1("1.3500000000, 0.4500000000, 0.0090000000");
                    values("2.2500000000, 0.7499999700, 0.1518174900");}
    } [pulse_case pulse_kit_ok.lib]]
    close $channel
} -body {
    set channel [open $path r]
    set turned [regexp {index_1\("1.3500000000, 0.4500000000, 0.0090000000"\)} [read $channel]]
    close $channel
    list $turned [cinder::study::pulse::kit_pulse $path sky130_fd_sc_hd__dfxtp_1 CLK]
} -cleanup {
    file delete $path
} -result {1 151.81749}

tcltest::test pulse-kit-3 {a cell without a min_pulse_width is an error} -body {
    cinder::study::pulse::kit_pulse [file join $pulse_cases pulse_kit_missing.lib] sky130_fd_sc_hd__dfxtp_1 CLK
} -returnCodes error -match glob -result {study: pin CLK of sky130_fd_sc_hd__dfxtp_1 in * has 0 min_pulse_width timings, not one}

tcltest::test pulse-kit-4 {a garbled value is an error} -body {
    cinder::study::pulse::kit_pulse [file join $pulse_cases pulse_kit_garbled.lib] sky130_fd_sc_hd__dfxtp_1 CLK
} -returnCodes error -match glob -result {study: values of sky130_fd_sc_hd__dfxtp_1 in * holds '0.83333O3000', not a number}

tcltest::test pulse-kit-5 {values short of the index are an error} -body {
    cinder::study::pulse::kit_pulse [file join $pulse_cases pulse_kit_short.lib] sky130_fd_sc_hd__dfxtp_1 CLK
} -returnCodes error -match glob -result {study: sky130_fd_sc_hd__dfxtp_1 in * has 3 index points and 2 values}

tcltest::test pulse-kit-6 {a time unit other than 1ns is an error} -body {
    cinder::study::pulse::kit_pulse [file join $pulse_cases pulse_kit_units.lib] sky130_fd_sc_hd__dfxtp_1 CLK
} -returnCodes error -match glob -result {study: * does not give time in 1ns}

tcltest::test pulse-kit-7 {a file cut off inside the cell is an error} -body {
    cinder::study::pulse::kit_pulse [file join $pulse_cases pulse_kit_cut.lib] sky130_fd_sc_hd__dfxtp_1 CLK
} -returnCodes error -match glob -result {study: cell sky130_fd_sc_hd__dfxtp_1 in * is not closed}

tcltest::test pulse-kit-8 {a cell the file lacks is an error} -body {
    cinder::study::pulse::kit_pulse [file join $pulse_cases pulse_kit_ok.lib] sky130_fd_sc_hd__dfxtp_4 CLK
} -returnCodes error -match glob -result {study: no cell sky130_fd_sc_hd__dfxtp_4 in *}

tcltest::test pulse-kit-9 {a missing file is an error} -body {
    cinder::study::pulse::kit_pulse [file join $pulse_cases pulse_kit_absent.lib] sky130_fd_sc_hd__dfxtp_1 CLK
} -returnCodes error -match glob -result {study: cannot read *}

# Options and deck

tcltest::test pulse-options-1 {a cell from another file joins the cells} -body {
    set settings [cinder::study::pulse::options {-cells cinder_lrff_1b -cdl lrff_q_keeper=study/variants/lrff_q_keeper.cdl}]
    list [dict get $settings cells] [file tail [dict get $settings cdl lrff_q_keeper]]
} -result {{cinder_lrff_1b lrff_q_keeper} lrff_q_keeper.cdl}

tcltest::test pulse-options-2 {-cdl without CELL=PATH is an error} -body {
    cinder::study::pulse::options {-cdl study/variants/lrff_q_keeper.cdl}
} -returnCodes error -result {study: -cdl wants CELL=PATH, not 'study/variants/lrff_q_keeper.cdl'}

tcltest::test pulse-variant-1 {the Q-keeper variant has 22 devices and feeds MP7 and MN7 from Q} -body {
    set devices [cinder::study::devices [file join $pulse_root study variants lrff_q_keeper.cdl] lrff_q_keeper]
    list [llength $devices] [lmap device $devices {
        expr {[dict get $device name] in {MP7 MN7} ? [dict get $device gate] : [continue]}
    }]
} -result {22 {Q Q}}

tcltest::test pulse-deck-1 {every copy has a clock of its own} -body {
    set deck [cinder::study::pulse::deck cinder_lrff_1b [file join $pulse_root cells cinder_lrff_1b.cdl] \
        [cinder::study::corner tt_025C_1v80] $pulse_copies]
    list [regexp -all -line {^VCLK\d+ clk\d+ 0 PWL} $deck] [regexp -all -line {^X\d+ d[01] clk(\d+) q\1 vpwr 0 cinder_lrff_1b$} $deck] \
        [regexp -line {^set num_threads=1$} $deck] [string index $deck 0]
} -result {6 6 1 *}

tcltest::test pulse-judge-7 {the last look is read even when the first already failed} -body {
    set text [regsub -line {^settled_108 .*$} [pulse_case pulse_ok.out] {settled_108 = 9.000000e-01}]
    set text [regsub -line {^final_108 .*$} $text {}]
    cinder::study::pulse::judge [cinder::sizing::parse_measures $text] $pulse_copies 1.8
} -returnCodes error -result {measure final_108 is missing from the ngspice output}

tcltest::test pulse-sizes-1 {the widths of the cell as its deck holds them} -body {
    cinder::study::deck_widths ".subckt pair A Y VPWR VGND\nXMN1 Y A VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15\nXMP1 Y A VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.84 L=0.15\n.ends pair\nX0 a y vpwr 0 pair"
} -result {MN1 0.42, MP1 0.84}

tcltest::test pulse-sizes-2 {a deck without the cell's widths is an error} -body {
    cinder::study::deck_widths ".subckt pair A Y VPWR VGND\n.ends pair"
} -returnCodes error -result {study: no device widths in the deck}
