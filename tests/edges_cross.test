# The sweep's clock-to-Q measures against the crossings of the same waveforms

set cross_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $cross_root sizing sweep.tcl]

# Times at which a sampled waveform crosses level in the given sense
proc cross_times {times values level sense} {
    set found {}
    for {set i 1} {$i < [llength $values]} {incr i} {
        set before [lindex $values [expr {$i - 1}]]
        set after [lindex $values $i]
        set up [expr {$before < $level && $after >= $level}]
        set down [expr {$before > $level && $after <= $level}]
        if {($sense eq "rise" && $up) || ($sense eq "fall" && $down)} {
            set t0 [lindex $times [expr {$i - 1}]]
            set t1 [lindex $times $i]
            lappend found [expr {$t0 + ($level - $before) * ($t1 - $t0) / ($after - $before)}]
        }
    }
    return $found
}

# One schematic run at tt: the sweep's measures and the waveforms of the same transient
proc cross_run {{cell cinder_tgff_1b}} {
    global cross_root env
    set folder [file join $cross_root build tests edges_cross $cell]
    file delete -force $folder
    file mkdir $folder
    set corner {tt_025C_1v80 tt 1.8 25}
    cinder::sweep::select $cell
    set widths [cinder::sweep::cdl_widths [file join $cross_root cells $cell.cdl]]
    set cinder::sweep::netlist ""
    set deck [cinder::sweep::deck $corner [list $widths] "gmin=1e-15 abstol=1e-14" 1p]
    cinder::sweep::select cinder_tgff_1b
    set waves [file join $folder waves.txt]
    set deck [string map [list "\nrun\n" "\nrun\nwrdata $waves v(clk) v(q0)\n"] $deck]
    set path [file join $folder cross.sp]
    set channel [open $path w]
    puts $channel $deck
    close $channel
    file copy -force [file join $env(PDK_ROOT) sky130A libs.tech combined spinit] [file join $folder .spiceinit]
    set previous [pwd]
    cd $folder
    set status [catch {exec ngspice -b cross.sp 2>@1} output]
    cd $previous
    set measures [cinder::sizing::parse_measures $output]
    lassign [cinder::sizing::copy_edges $measures 0 1.8] rise fall

    set channel [open $waves r]
    set times {}
    set clk {}
    set q {}
    foreach line [split [read $channel] \n] {
        if {[llength $line] == 4} {
            lappend times [lindex $line 0]
            lappend clk [lindex $line 1]
            lappend q [lindex $line 3]
        }
    }
    close $channel
    if {[llength $times] < 100} {
        error "ngspice wrote no waveforms ($status): [string range $output 0 400]"
    }

    # The deck captures 1 at the third rising clock edge and 0 at the fourth.
    # Q starts wherever power-up left it, so only crossings after those edges count.
    set edges [cross_times $times $clk 0.9 rise]
    set q_rise [first_after [cross_times $times $q 0.9 rise] [lindex $edges 2]]
    set q_fall [first_after [cross_times $times $q 0.9 fall] [lindex $edges 3]]
    return [list $rise $fall [expr {$q_rise - [lindex $edges 2]}] [expr {$q_fall - [lindex $edges 3]}]]
}

proc first_after {times start} {
    foreach time $times {
        if {$time > $start} {
            return $time
        }
    }
    error "no crossing after $start"
}

tcltest::test edges-cross-1 {rise and fall from the measures agree with the waveforms within 1 ps} -body {
    lassign [cross_run] rise fall wave_rise wave_fall
    list [expr {abs($rise - $wave_rise) < 1e-12}] [expr {abs($fall - $wave_fall) < 1e-12}] \
        [expr {$rise > 50e-12 && $rise < 1e-9}] [expr {$fall > 50e-12 && $fall < 1e-9}]
} -result {1 1 1 1}

tcltest::test edges-cross-2 {the same agreement for the LRFF, whose fall has one more stage} -body {
    lassign [cross_run cinder_lrff_1b] rise fall wave_rise wave_fall
    list [expr {abs($rise - $wave_rise) < 1e-12}] [expr {abs($fall - $wave_fall) < 1e-12}] \
        [expr {$rise > 50e-12 && $rise < 1e-9}] [expr {$fall > 50e-12 && $fall < 1e-9}]
} -result {1 1 1 1}
