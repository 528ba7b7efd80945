# Hand check of one hold-state supply current of cinder_lrff_1b
#
# In c0d0q0 (CLK low, D low, stored 0) M = 0, MB = 1, DB = 1, X = Y = VPWR,
# S = 1, QK = 0 and Q = 0. Reading the circuit, only three pfets are off
# with the whole supply across them: MP2 (M to Y), MPK (QK) and MP9 (Q).
# Every other off device has no voltage across it or is an nfet, whose
# off current is under a thousandth of a pfet's. The state's supply current
# must then be the sum of those three devices' lone off currents.

set hand_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $hand_root study study.tcl]

proc hand_run {} {
    global hand_root
    set cdl [file join $hand_root cells cinder_lrff_1b.cdl]
    set widths [cinder::count::widths $cdl cinder_lrff_1b]
    set corner [cinder::study::corner tt_025C_1v80]
    set lines [list [cinder::study::header "cinder_lrff_1b hand check in c0d0q0" $corner [cinder::spice_options]]]
    lappend lines [cinder::study::subckt $cdl cinder_lrff_1b dut]
    lappend lines "VPWR vpwr 0 {vdd}" "VCLK clk 0 0" "VD d 0 0" "Xcell d clk q vpwr 0 dut" "Cload q 0 5f"
    lappend lines ".nodeset v(q)=0 v(xcell.s)={vdd} v(xcell.qk)=0 v(xcell.m)=0 v(xcell.mb)={vdd}"
    foreach device {MP2 MPK MP9} {
        lappend lines "Vlone$device lone$device 0 {vdd}"
        lappend lines "Xlone$device 0 lone$device lone$device lone$device sky130_fd_pr__pfet_01v8 W=[dict get $widths $device] L=0.15"
    }
    lappend lines ".control" "set num_threads=1" "op" "let supply = -i(vpwr)" "let mp2 = -i(vlonemp2)" \
        "let mpk = -i(vlonempk)" "let mp9 = -i(vlonemp9)" "let q = v(q)" "let s = v(xcell.s)" \
        "print supply mp2 mpk mp9 q s" "quit" ".endc" ".end"
    set folder [file join $hand_root build tests hand_check]
    set log [lindex [cinder::study::run [dict create [file join $folder hand.sp] [join $lines \n]] 1] 0]
    set text [cinder::study::read_log $log]
    set values {}
    foreach name {supply mp2 mpk mp9 q s} {
        if {![regexp -line "^$name = (\\S+)$" $text -> value]} {
            error "no $name in the hand check's output"
        }
        lappend values $value
    }
    return $values
}

tcltest::test hand-check-1 {the supply current of c0d0q0 is the three off pfets' lone currents} -body {
    lassign [hand_run] supply mp2 mpk mp9 q s
    set hand [expr {$mp2 + $mpk + $mp9}]
    list [expr {$q < 0.18 && $s > 1.62}] [expr {abs($supply - $hand) <= 0.1 * $hand}] \
        [format "supply %.1f pA, hand sum %.1f pA" [expr {$supply * 1e12}] [expr {$hand * 1e12}]]
} -match glob -result {1 1 *}
