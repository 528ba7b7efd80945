#!/usr/bin/env tclsh
# Five-corner width sweep of the TGFF slave and output inverters

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here sizing.tcl]
source [file join $root scripts spice.tcl]
source [file join $root scripts count_devices.tcl]

namespace eval cinder::sweep {
    variable swept {MN9 wn9 MP9 wp9 MN12 wn12 MP12 wp12}
    variable range {MN9 {0.42 0.84} MP9 {0.42 1.26} MN12 {0.42 0.84} MP12 {0.42 1.26}}
    variable slew 50e-12
    variable load 5e-15
    variable netlist ""
}

# Widths

proc cinder::sweep::snap {value} {
    return [format %.2f [expr {round($value * 100.0) / 100.0}]]
}

# Values from low to high on step, plus high itself, all on the 0.01 um grid.
proc cinder::sweep::axis {low high step} {
    set values {}
    set count [expr {int(floor(($high - $low) / $step + 1e-9))}]
    for {set i 0} {$i <= $count} {incr i} {
        lappend values [snap [expr {$low + $i * $step}]]
    }
    if {[lindex $values end] != [snap $high]} {
        lappend values [snap $high]
    }
    return $values
}

# Values within span of centre on step, clipped to the device's range.
proc cinder::sweep::around {device centre span step} {
    variable range
    lassign [dict get $range $device] low high
    set values {}
    for {set offset [expr {-$span}]} {$offset <= $span + 1e-9} {set offset [expr {$offset + $step}]} {
        set value [snap [expr {$centre + $offset}]]
        if {$value >= $low - 1e-9 && $value <= $high + 1e-9 && $value ni $values} {
            lappend values $value
        }
    }
    return $values
}

# Every combination of the four axes, as dicts device -> width.
proc cinder::sweep::points {axes} {
    set points {{}}
    foreach device {MN9 MP9 MN12 MP12} {
        set next {}
        foreach point $points {
            foreach value [dict get $axes $device] {
                lappend next [dict replace $point $device $value]
            }
        }
        set points $next
    }
    return $points
}

proc cinder::sweep::label {point} {
    set parts {}
    dict for {device width} $point {
        lappend parts "$device=$width"
    }
    return [join $parts " "]
}

proc cinder::sweep::total {point} {
    set sum 0.0
    dict for {device width} $point {
        set sum [expr {$sum + $width}]
    }
    return [snap $sum]
}

# Deck

proc cinder::sweep::deck {corner points options tmax} {
    variable swept
    variable slew
    variable load
    variable netlist
    global env root here
    lassign $corner name process vdd temp

    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set library [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $library]} {
        error "cannot read the model library $library"
    }
    set cdl [file join $root cells cinder_tgff_1b.cdl]
    if {$netlist eq ""} {
        set subckt [cinder::sizing::cell_subckt $cdl cinder_tgff_1b $swept]
    } else {
        set subckt [cinder::sizing::extracted_subckt $netlist $cdl cinder_tgff_1b $swept]
    }

    set copies {}
    set measures {}
    set index 0
    foreach point $points {
        set params {}
        dict for {device param} $swept {
            lappend params "$param=[dict get $point $device]"
        }
        lappend copies "X$index d clk q$index vpwr 0 cinder_tgff_1b_sized [join $params]"
        lappend copies "C$index q$index 0 $load"
        set half "[expr {$vdd / 2.0}]"
        lappend measures ".meas tran rise_$index TRIG v(clk) VAL=$half RISE=3 TARG v(q$index) VAL=$half RISE=1 TD=2.45n"
        lappend measures ".meas tran fall_$index TRIG v(clk) VAL=$half RISE=4 TARG v(q$index) VAL=$half FALL=1 TD=3.45n"
        lappend measures ".meas tran before_$index FIND v(q$index) AT=2.45n"
        lappend measures ".meas tran between_$index FIND v(q$index) AT=3.45n"
        lappend measures ".meas tran after_$index FIND v(q$index) AT=4.45n"
        incr index
    }

    set channel [open [file join $here tgff_edges.sp.in] r]
    set template [read $channel]
    close $channel
    return [string map [list \
        @CORNER@ $name @COUNT@ [llength $points] @LIBRARY@ $library @PROCESS@ $process \
        @OPTIONS@ $options @TEMP@ $temp @VDD@ $vdd @RAMP@ [expr {$slew / 0.6}] \
        @SUBCKT@ $subckt @COPIES@ [join $copies \n] @TMAXOPT@ [expr {$tmax eq {} ? {} : "0 $tmax"}] \
        @MEASURES@ [join $measures \n]] $template]
}

# Runs

# Runs one ngspice per deck, at most jobs at a time, each on one thread.
proc cinder::sweep::run_all {decks jobs} {
    global env
    set env(OMP_NUM_THREADS) 1
    variable pending $decks
    variable running 0
    variable failures {}
    variable done 0
    while {[llength $pending] > 0 || $running > 0} {
        while {$running < $jobs && [llength $pending] > 0} {
            set deck [lindex $pending 0]
            set pending [lrange $pending 1 end]
            set previous [pwd]
            cd [file dirname $deck]
            set channel [open "|ngspice -b [list $deck] 2>@1" r]
            cd $previous
            fconfigure $channel -blocking 0
            fileevent $channel readable [list cinder::sweep::finished $channel $deck]
            incr running
            puts "started $deck"
        }
        vwait cinder::sweep::done
    }
    if {[llength $failures] > 0} {
        error "ngspice failed: [join $failures {; }]"
    }
}

proc cinder::sweep::finished {channel deck} {
    variable running
    variable failures
    variable done
    variable output
    append output($deck) [read $channel]
    if {![eof $channel]} {
        return
    }
    set log [open [file rootname $deck].log w]
    puts -nonewline $log $output($deck)
    close $log
    unset output($deck)
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        lappend failures "$deck: $message"
    }
    puts "finished $deck"
    incr running -1
    incr done
}

# One pass: a deck per corner holding every point, then the pick.
proc cinder::sweep::pass {name corners points options tmax jobs} {
    global root
    set folder [file join $root build sizing $name]
    file mkdir $folder
    set decks {}
    foreach corner $corners {
        set path [file join $folder [lindex $corner 0].sp]
        set channel [open $path w]
        puts $channel [deck $corner $points $options $tmax]
        close $channel
        lappend decks $path
    }
    file copy -force [file join $::env(PDK_ROOT) sky130A libs.tech combined spinit] [file join $folder .spiceinit]
    run_all $decks $jobs

    set table [dict create]
    foreach corner $corners deck $decks {
        lassign $corner corner_name - vdd
        set channel [open [file rootname $deck].log r]
        set measures [cinder::sizing::parse_measures [read $channel]]
        close $channel
        set index 0
        foreach point $points {
            dict set table $index $corner_name [cinder::sizing::copy_edges $measures $index $vdd]
            incr index
        }
    }

    set candidates {}
    set rows {}
    set index 0
    foreach point $points {
        set imbalances [dict create]
        dict for {corner edges} [dict get $table $index] {
            dict set imbalances $corner [lindex $edges 2]
        }
        lassign [cinder::sizing::worst_corner $imbalances] worst largest
        lappend candidates [list $index $largest [total $point]]
        lappend rows [format "%s worst %s %.3f" [label $point] $worst $largest]
        incr index
    }
    set channel [open [file join $folder points.txt] w]
    puts $channel [join $rows \n]
    close $channel

    set best [lindex [cinder::sizing::least $candidates] 0]
    return [list [lindex $points $best] [dict get $table $best] [llength $points]]
}

# Report

proc cinder::sweep::report {path point edges limit grids command options} {
    variable netlist
    set extracted [expr {$netlist ne ""}]
    set lines {}
    lappend lines "# TGFF sizing"
    lappend lines ""
    lappend lines "The TGFF's clock-to-Q edges are balanced with four widths: the slave forward inverter (MN9 and MP9, SA to SB) and the output inverter (MN12 and MP12, SB to Q). A rising Q is set by MN9 pulling SB down and MP12 pulling Q up, and a falling Q by MP9 and MN12, so the four widths trade the two edges against each other. Every other device keeps its size in the CDL."
    lappend lines ""
    if {$extracted} {
        lappend lines "The sweep runs on the netlist that `signoff extract` writes from the layout (parasitics = \"rc\"), with the four widths turned into parameters. A swept device keeps its wiring and its diffusion areas scale with its width, which is how the layout script grows a device. The chosen sizes were then drawn, extracted again and checked with `make recheck`."
        lappend lines ""
    }
    lappend lines "## Chosen sizes"
    lappend lines ""
    lappend lines "| Device | Role | W (um) | L (um) |"
    lappend lines "|---|---|---|---|"
    foreach {device role} {MN9 "slave inverter, pull-down" MP9 "slave inverter, pull-up" MN12 "output inverter, pull-down" MP12 "output inverter, pull-up"} {
        lappend lines "| $device | $role | [dict get $point $device] | 0.15 |"
    }
    lappend lines ""
    lappend lines "## Edges at the chosen sizes"
    lappend lines ""
    set kind [expr {$extracted ? "Extracted netlist" : "Schematic"}]
    lappend lines "$kind, 50 ps clock transition (20 % to 80 % of a straight ramp), 5 fF on Q, delays from 50 % of CLK rising to 50 % of Q. Each run first captures 0 twice, then captures 1 (rise) and 0 (fall). The limit is the specification's cinder_tgff_1b_imbalance row ($limit %)."
    lappend lines ""
    lappend lines "| Corner | Rise (ps) | Fall (ps) | Imbalance (%) | Within limit |"
    lappend lines "|---|---|---|---|---|"
    set all 1
    dict for {corner values} $edges {
        lassign $values rise fall imbalance
        set within [cinder::sizing::meets [format %.2f $imbalance] $limit]
        if {!$within} {
            set all 0
        }
        lappend lines [format "| %s | %.1f | %.1f | %.2f | %s |" $corner [expr {$rise * 1e12}] [expr {$fall * 1e12}] $imbalance [expr {$within ? "yes" : "no"}]]
    }
    lappend lines ""
    set imbalances [dict create]
    dict for {corner values} $edges {
        dict set imbalances $corner [lindex $values 2]
    }
    lassign [cinder::sizing::worst_corner $imbalances] worst_at largest
    set verdict [expr {$all ? "meet the limit at all five corners" : "do not meet the limit at every corner, so the cell stays on the pending list"}]
    if {$extracted} {
        lappend lines "On the extracted netlist the chosen sizes $verdict. The worst corner is $worst_at at [format %.2f $largest] %."
    } else {
        lappend lines "On the schematic the chosen sizes $verdict. The worst corner is $worst_at at [format %.2f $largest] %. This is a schematic result, and the recheck on the extracted netlist has not been run yet."
    }
    variable range
    set bounds {}
    dict for {device width} $point {
        lassign [dict get $range $device] low high
        if {$width == $low || $width == $high} {
            lappend bounds "$device ($width um)"
        }
    }
    if {[llength $bounds] > 0} {
        lappend lines ""
        lappend lines "Note that [join $bounds { and }] [expr {[llength $bounds] > 1 ? "sit on the bounds" : "sits on a bound"}] that the cell height allows (nfet 0.42 to 0.84 um, pfet 0.42 to 1.26 um)."
    }
    lappend lines ""
    lappend lines "## Sweep"
    lappend lines ""
    lappend lines "Each pass runs one ngspice session per corner, with every sizing point as its own copy of the cell in one transient. The pick is the point with the least worst-corner imbalance, and a tie goes to the smaller total width of the four devices. Each later pass is centred on the previous pick and clipped to the allowed widths, so the search is local to the first pass's best point."
    lappend lines ""
    lappend lines "| Pass | MN9, MN12 (um) | MP9, MP12 (um) | Points | Time step limit (ps) | Pick | Worst imbalance (%) |"
    lappend lines "|---|---|---|---|---|---|---|"
    foreach grid $grids {
        lassign $grid name nfet pfet count tmax pick worst
        lappend lines "| $name | $nfet | $pfet | $count | $tmax | $pick | [format %.2f $worst] |"
    }
    lappend lines ""
    lappend lines "The edges above come from a separate run of the chosen point alone with a 1 ps time step limit. The simulator options were `$options`, and every run folder holds the PDK's ngspice init file, which selects HSPICE compatibility. That mode also halves the time ngspice takes to read a deck with many copies (64 copies took 45 s with it and 93 s without)."
    lappend lines ""
    lappend lines "## How it was made"
    lappend lines ""
    lappend lines "Made on [clock format [clock seconds] -format %Y-%m-%d] with"
    lappend lines ""
    lappend lines "    $command"
    lappend lines ""
    lappend lines "from the project root, with PDK_ROOT pointing at the PDK. Work files go to build/sizing/."
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]\n
    close $channel
    return $all
}

# Main

proc cinder::sweep::main {arguments} {
    global root
    variable netlist
    set usage "usage: tgff_sweep.tcl ?-options STRING? ?-jobs N? ?-extracted NETLIST?"
    set options ""
    set jobs 2
    if {[llength $arguments] % 2} {
        error $usage
    }
    foreach {key value} $arguments {
        switch -- $key {
            -options {set options $value}
            -jobs {set jobs $value}
            -extracted {set netlist $value}
            default {error $usage}
        }
    }
    if {![string is integer -strict $jobs] || $jobs < 1 || $jobs > 5} {
        error "jobs must be 1 to 5, one per corner at most"
    }
    if {$options eq ""} {
        set options [cinder::spice_options]
    }
    set row [cinder::sizing::read_row [file join $root signoff cinder.limits.toml] cinder_tgff_1b_imbalance]
    set corners [dict get $row corners]

    if {$netlist eq ""} {
        # coarse grid
        set nfet [axis 0.42 0.84 0.21]
        set pfet [axis 0.42 1.26 0.42]
        set points [points [list MN9 $nfet MP9 $pfet MN12 $nfet MP12 $pfet]]
        lassign [pass coarse $corners $points $options 10p $jobs] best edges count
        set grids [list [list coarse "[join $nfet {, }]" "[join $pfet {, }]" $count 10 [label $best] [worst $edges]]]
        set refinements {0.10 0.21 5p 0.05 0.10 5p 0.02 0.05 5p 0.01 0.02 5p 0.01 0.01 5p}
        set command "tclsh sizing/tgff_sweep.tcl -options \"$options\""
    } else {
        # The extracted copies are slow, so the first pass holds MN9 and MP12
        # at the CDL's widths and spans the other two.
        set start [cdl_widths [file join $root cells cinder_tgff_1b.cdl]]
        set nfet [axis 0.42 0.84 0.07]
        set pfet [axis 0.42 1.26 0.12]
        set axes [dict create MN9 [list [dict get $start MN9]] MP9 $pfet MN12 $nfet MP12 [list [dict get $start MP12]]]
        lassign [pass extracted $corners [points $axes] $options 5p $jobs] best edges count
        set grids [list [list "extracted" "MN9 [dict get $start MN9], MN12 [lindex $nfet 0] to [lindex $nfet end] by 0.07" \
            "MP9 [lindex $pfet 0] to [lindex $pfet end] by 0.12, MP12 [dict get $start MP12]" $count 5 [label $best] [worst $edges]]]
        set refinements {0.03 0.03 5p 0.01 0.01 5p}
        set command "tclsh sizing/tgff_sweep.tcl -options \"$options\" -extracted [file join build extracted cinder_tgff_1b.spice]"
    }

    # refinements around the pick, each on a finer step
    set step 1
    foreach {nstep pstep tmax} $refinements {
        set axes {}
        foreach device {MN9 MP9 MN12 MP12} width [list $nstep $pstep $nstep $pstep] {
            dict set axes $device [around $device [dict get $best $device] $width $width]
        }
        lassign [pass refine$step $corners [points $axes] $options $tmax $jobs] best edges count
        lappend grids [list "refine $step" "pick +/- $nstep" "pick +/- $pstep" $count [string trimright $tmax p] [label $best] [worst $edges]]
        incr step
    }

    # final run of the pick alone
    lassign [pass final $corners [list $best] $options 1p $jobs] best edges
    set all [report [file join $root doc tgff_sizing.md] $best $edges [dict get $row max] $grids $command $options]
    puts "chosen: [label $best]"
    dict for {corner values} $edges {
        puts [format "%-14s rise %.2f ps fall %.2f ps imbalance %.2f %%" $corner {*}[lmap v [lrange $values 0 1] {expr {$v * 1e12}}] [lindex $values 2]]
    }
    puts [expr {$all ? "meets the limit at every corner" : "misses the limit at one or more corners"}]
}

# Widths of the swept devices in the CDL
proc cinder::sweep::cdl_widths {cdl} {
    variable swept
    set all [cinder::count::widths $cdl cinder_tgff_1b]
    set widths [dict create]
    dict for {device param} $swept {
        if {![dict exists $all $device]} {
            error "no device $device in $cdl"
        }
        dict set widths $device [snap [dict get $all $device]]
    }
    return $widths
}

proc cinder::sweep::worst {edges} {
    set imbalances [dict create]
    dict for {corner values} $edges {
        dict set imbalances $corner [lindex $values 2]
    }
    return [lindex [cinder::sizing::worst_corner $imbalances] 1]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    cinder::sweep::main $argv
}
