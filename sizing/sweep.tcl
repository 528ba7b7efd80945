#!/usr/bin/env tclsh
# Five-corner width sweep of a register cell's clock-to-Q balance

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here sizing.tcl]
source [file join $root scripts spice.tcl]
source [file join $root scripts count_devices.tcl]
source [file join $here clock_low.tcl]

namespace eval cinder::sweep {
    variable slew 50e-12
    variable load 5e-15
    variable netlist ""
    variable cell ""
    variable swept {}
    variable range {}
    variable kinds {}
    variable cells [dict create]

    # Every measured edge follows 3 ns of CLK high and 3 ns of CLK low. After
    # 1 ns of CLK low the drawn LRFF's rise at ss_100C_1v60 read 4.9 % faster.
    variable settled 6.0
    variable period $settled
}

# Cells

dict set cinder::sweep::cells cinder_tgff_1b {
    name TGFF
    swept {MN9 wn9 MP9 wp9 MN12 wn12 MP12 wp12}
    roles {
        MN9 "slave inverter, pull-down"
        MP9 "slave inverter, pull-up"
        MN12 "output inverter, pull-down"
        MP12 "output inverter, pull-up"
    }
    coarse {nfet 0.21 pfet 0.42}
    refinements {0.10 0.21 5p 0.05 0.10 5p 0.02 0.05 5p 0.01 0.02 5p 0.01 0.01 5p}
    extracted {
        held {MN9 MP12}
        steps {nfet 0.07 pfet 0.12}
        refinements {0.03 0.03 5p 0.01 0.01 5p}
    }
    design {The TGFF's clock-to-Q edges are balanced with four widths: the slave forward inverter (MN9 and MP9, SA to SB) and the output inverter (MN12 and MP12, SB to Q). A rising Q is set by MN9 pulling SB down and MP12 pulling Q up, and a falling Q by MP9 and MN12, so the four widths trade the two edges against each other. Every other device keeps its size in the CDL.}
    extracted_note {The sweep runs on the netlist that `signoff extract` writes from the layout (parasitics = "rc"), with the four widths turned into parameters. A swept device keeps its wiring and its diffusion areas scale with its width, which is how the layout script grows a device. The chosen sizes were then drawn, extracted again and checked with `make recheck`.}
    schematic_note {This is a schematic result, and the recheck on the extracted netlist has not been run yet.}
    reading_note {That mode also halves the time ngspice takes to read a deck with many copies (64 copies took 45 s with it and 93 s without).}
}

dict set cinder::sweep::cells cinder_lrff_1b {
    name LRFF
    skewed cinder_lrff_1b_imbalance_skewed
    swept {MPS wps MP3 wp3 MN12 wn12 MP5 wp5 MP2 wp2 MNY wny MP6 wp6}
    roles {
        MPS "slave pull-up, S high from X for a 0"
        MP3 "X pull-up, feeds MPS and M's pull-up chain"
        MN12 "output inverter, pull-down"
        MP5 "clocked pull-up from X to Y, M's pull-up chain"
        MP2 "master pull-up from Y to M"
        MNY "Y pull-down for a 0, on its clocked footer MNF"
        MP6 "MB pull-up, the master inverter's pfet"
    }
    coarse {nfet 0.21 pfet 0.42}
    refinements {0.10 0.21 5p 0.05 0.10 5p 0.02 0.05 5p 0.01 0.02 5p 0.01 0.01 5p}
    extracted {
        axes {MPS {1.26} MP3 {1.26} MN12 {0.84} MP5 {0.63} MP2 {0.84} MNY {0.42 0.63 0.84} MP6 {0.42 0.84}}
        refined {MNY MP6}
        refinements {}
        chunk 2
        limits {corner ss_100C_1v60 candidates 12}
    }
    design {The LRFF's two clock-to-Q edges take different paths. A captured 1 pulls S low through MN9 and its clocked footer MNF9, and Q then rises through MP9. A captured 0 pulls Y low through MNY and its clocked footer MNF, Y turns on MPS, MPS pulls S high from X (held at VPWR through MP3), and Q then falls through MN12. The fall has one more stage and two pfets in series (MP3 and MPS), and on the extracted cell it is the slower edge at every corner. MN9, MNF9 and MP9 on the rise path sit at the least width, and MPS, MP3 and MN12 at the largest that the cell height allows, so we sweep MNY, which drains Y's load (MPS's gate among it) and is not clocked. MNF, in series with it, is clocked and would add to the CLK charge. After CLK falls, M charges through MP3, MP5 and MP2 in series, which sets the LRFF's CLK-low width at the slow corner. MNY's gate loads MB, so after a short CLK low, while M is still rising and MB still falling, a wider MNY turns on against the capture of a 1. We therefore also sweep MP6, the master inverter's pfet: a narrower one lowers the inverter's switching point, so that MB falls sooner as M rises, and loads M less. Every other device keeps its size in the CDL.}
    extracted_note {The sweep runs on the netlist that `signoff extract` writes from the layout (parasitics = "rc"), with the seven widths turned into parameters. A swept device keeps its wiring and its diffusion areas scale with its width, which is how the layout script grows a device. MPS, MP3, MN12, MP5 and MP2 are held at the widths of the drawing, where the sweep of an earlier drawing put them, and the pass moves MNY and MP6. The pick is then limited by the CLK charge and the CLK-low width of the drawing the sweep started from, as the last section says. The chosen sizes were then drawn, extracted again and checked with `make recheck`.}
    schematic_note {This is a schematic result, and the recheck on the extracted netlist has not been run yet.}
}

# The dual-threshold LRFF takes widths of its own on the LRFF's floorplan
dict set cinder::sweep::cells cinder_lrffdt_1b {
    name {Dual-threshold LRFF}
    skewed cinder_lrffdt_1b_imbalance_skewed
    swept {MPS wps MP3 wp3 MN12 wn12 MP5 wp5 MP2 wp2 MNY wny MP6 wp6}
    roles {
        MPS "slave pull-up, S high from X for a 0"
        MP3 "X pull-up, feeds MPS and M's pull-up chain"
        MN12 "output inverter, pull-down (LVT)"
        MP5 "clocked pull-up from X to Y, M's pull-up chain (HVT)"
        MP2 "master pull-up from Y to M (HVT)"
        MNY "Y pull-down for a 0, on its clocked footer MNF (LVT)"
        MP6 "MB pull-up, the master inverter's pfet (HVT)"
    }
    coarse {nfet 0.21 pfet 0.42}
    refinements {0.10 0.21 5p 0.05 0.10 5p}
    extracted {
        axes {MPS {1.05} MP3 {1.26} MN12 {0.84} MP5 {0.70} MP2 {1.26} MNY {0.70 0.77 0.84} MP6 {0.49 0.56 0.63}}
        refined {MNY MP6}
        refinements {}
        chunk 2
        limits {corner ss_100C_1v60 candidates 24}
    }
    design {The dual-threshold LRFF has the LRFF's netlist with its fast nfets in LVT and its slow pfets in HVT, so its edges take the LRFF's paths at other strengths. As for the LRFF, we sweep MNY, the Y pull-down of a captured 0 that is not clocked, and MP6, the master inverter's pfet, on the LRFF's floorplan. MPS, MP3, MN12, MP5 and MP2 keep the widths of their own that the sweep of an earlier drawing gave them. MP5 and MP2 are HVT, so M charges more slowly than in the LRFF and its CLK-low width at the slow corner is longer. Every other device keeps its size in the CDL.}
    extracted_note {The sweep runs on the netlist that `signoff extract` writes from the layout (parasitics = "rc"), with the seven widths turned into parameters, as for the LRFF, and the pass moves MNY and MP6. The pick is then limited by the CLK charge and the CLK-low width of the drawing the sweep started from, as the last section says. The chosen sizes were then drawn, extracted again and checked with `make recheck CELL=cinder_lrffdt_1b`.}
    schematic_note {This is a schematic result, and the recheck on the extracted netlist has not been run yet.}
}

# Sets the cell that deck, cdl_widths and the report work on, with each
# swept device's kind and width range taken from the CDL and the template.
proc cinder::sweep::select {name} {
    variable cells
    variable cell
    variable swept
    variable range
    variable kinds
    global root
    if {![dict exists $cells $name]} {
        error "no sweep settings for cell $name (known: [join [dict keys $cells] {, }])"
    }
    set settings [dict get $cells $name]
    variable period
    variable settled
    set period $settled
    set devices [cdl_devices [file join $root cells $name.cdl] $name [dict keys [dict get $settings swept]]]
    set rules [cinder::count::rules]
    set low [dict get $rules width_min]
    set range [dict create]
    set kinds [dict create]
    dict for {device entry} $devices {
        lassign $entry model width
        set kind [string index $model 0]fet
        dict set kinds $device $kind
        dict set range $device [list $low [dict get $rules ${kind}_width_max]]
    }
    set cell $name
    set swept [dict get $settings swept]
}

proc cinder::sweep::setting {key {default ""}} {
    variable cells
    variable cell
    set settings [dict get $cells $cell]
    if {[dict exists $settings $key]} {
        return [dict get $settings $key]
    }
    return $default
}

# Swept devices of one kind, nfet or pfet, in sweep order
proc cinder::sweep::of_kind {kind} {
    variable kinds
    set devices {}
    dict for {device value} $kinds {
        if {$value eq $kind} {
            lappend devices $device
        }
    }
    return $devices
}

# Model and width of each named device of a cell's CDL
proc cinder::sweep::cdl_devices {cdl name devices} {
    set cells [cinder::count::parse [list $cdl]]
    if {![dict exists $cells $name]} {
        error "$cdl has no .SUBCKT $name"
    }
    set found [dict create]
    foreach item [dict get $cells $name items] {
        if {[lindex $item 0] eq "M"} {
            dict set found [lindex $item 1] [list [lindex $item 6] [lindex $item 7]]
        }
    }
    set result [dict create]
    foreach device $devices {
        if {![dict exists $found $device]} {
            error "no device $device in $cdl"
        }
        dict set result $device [dict get $found $device]
    }
    return $result
}

# Widths

proc cinder::sweep::snap {value} {
    return [format %.2f [expr {round($value * 100.0) / 100.0}]]
}

# Values from low to high on step, plus high itself, all on the 0.01 um grid.
proc cinder::sweep::axis {low high step} {
    if {![string is double -strict $step] || $step <= 0} {
        error "axis: step '$step' is not a positive width"
    }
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
    if {![string is double -strict $step] || $step <= 0} {
        error "around: step '$step' is not a positive width"
    }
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

# Every combination of the swept axes, as dicts device -> width.
proc cinder::sweep::points {axes} {
    variable swept
    set points {{}}
    foreach device [dict keys $swept] {
        if {![dict exists $axes $device]} {
            error "points: no axis for $device"
        }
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
    variable cell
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
    set cdl [file join $root cells $cell.cdl]
    if {$netlist eq ""} {
        set subckt [cinder::sizing::cell_subckt $cdl $cell $swept]
    } else {
        set subckt [cinder::sizing::extracted_subckt $netlist $cdl $cell $swept]
    }

    set copies {}
    set measures {}
    set index 0
    foreach point $points {
        set params {}
        dict for {device param} $swept {
            lappend params "$param=[dict get $point $device]"
        }
        lappend copies "X$index d clk q$index vpwr 0 ${cell}_sized [join $params]"
        lappend copies "C$index q$index 0 $load"
        set half "[expr {$vdd / 2.0}]"
        lappend measures ".meas tran rise_$index TRIG v(clk) VAL=$half RISE=3 TARG v(q$index) VAL=$half RISE=1 TD=[at 2.45]"
        lappend measures ".meas tran fall_$index TRIG v(clk) VAL=$half RISE=4 TARG v(q$index) VAL=$half FALL=1 TD=[at 3.45]"
        lappend measures ".meas tran before_$index FIND v(q$index) AT=[at 2.45]"
        lappend measures ".meas tran between_$index FIND v(q$index) AT=[at 3.45]"
        lappend measures ".meas tran after_$index FIND v(q$index) AT=[at 4.45]"
        incr index
    }

    set channel [open [file join $here tgff_edges.sp.in] r]
    set template [read $channel]
    close $channel
    return [string map [list @STIMULUS@ [stimulus] @STOP@ [at 4.5] \
        @CELL@ $cell @CORNER@ $name @COUNT@ [llength $points] @LIBRARY@ $library @PROCESS@ $process \
        @OPTIONS@ $options @TEMP@ $temp @VDD@ $vdd @RAMP@ [expr {$slew / 0.6}] \
        @SUBCKT@ $subckt @COPIES@ [join $copies \n] @TMAXOPT@ [expr {$tmax eq {} ? {} : "0 $tmax"}] \
        @MEASURES@ [join $measures \n]] $template]
}

# A time of the stimulus, given in clock periods and scaled to the period in ns
proc cinder::sweep::at {time} {
    variable period
    set value [expr {$time * $period}]
    return "[format %g $value]n"
}

proc cinder::sweep::spoken {time} {
    return "[string range [at $time] 0 end-1] ns"
}

# Runs script with every stimulus time scaled to another period in ns
proc cinder::sweep::with_period {value script} {
    variable period
    set kept $period
    set period $value
    try {
        return [uplevel 1 $script]
    } finally {
        set period $kept
    }
}

# What every measured edge follows, in words
proc cinder::sweep::phases {} {
    return "[spoken 0.5] of CLK high and [spoken 0.5] of CLK low, with D changed [spoken 0.45] before it"
}

# Two captures of 0 load a known value, then D = 1 is captured at the third
# rising edge (rise) and D = 0 at the fourth (fall), each with 0.45 of a
# period of setup.
proc cinder::sweep::stimulus {} {
    set clock {}
    foreach start {0.5 1.5 2.5 3.5} {
        set fall [expr {$start + 0.5}]
        lappend clock "[at $start] 0 '[at $start]+ramp' {vdd} [at $fall] {vdd} '[at $fall]+ramp' 0"
    }
    set lines [list \
        "* Two captures of 0 load a known value, then D = 1 is captured at [spoken 2.5]" \
        "* (rise) and D = 0 at [spoken 3.5] (fall), each with about [spoken 0.45] of setup," \
        "* after [spoken 0.5] of CLK high and [spoken 0.5] of CLK low." \
        "VCLK clk 0 PWL(0 0 [join [lrange $clock 0 1]]" \
        "+ [join [lrange $clock 2 3]])" \
        "VD d 0 PWL(0 0 [at 2.05] 0 '[at 2.05]+ramp' {vdd} [at 3.05] {vdd} '[at 3.05]+ramp' 0)"]
    return [join $lines \n]
}

# Runs

# Runs one ngspice per deck, at most jobs at a time, each on one thread.
proc cinder::sweep::run_all {decks jobs} {
    cinder::spice_run $decks $jobs
}

# Rise, fall and imbalance of every point at every corner, from the logs of
# one pass: a dict point index -> corner -> {rise fall imbalance}.
proc cinder::sweep::edges_table {corners logs count} {
    set table [dict create]
    foreach corner $corners log $logs {
        lassign $corner corner_name - vdd
        set channel [open $log r]
        set measures [cinder::sizing::parse_measures [read $channel]]
        close $channel
        for {set index 0} {$index < $count} {incr index} {
            dict set table $index $corner_name [cinder::sizing::copy_edges $measures $index $vdd]
        }
    }
    return $table
}

# Index of the point with the least worst-corner imbalance, and one line
# per point for the pass's record.
proc cinder::sweep::pick {points table} {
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
    return [list [lindex [cinder::sizing::least $candidates] 0] $rows]
}

# Decks of one pass as {corner chunk first count}: every corner gets one deck
# of up to size points. The extracted cell's copies slow ngspice down more
# than in proportion (one copy 13 s, four 42 s, twenty well over ten minutes
# at ss_100C_1v60 and a 5 ps step limit), so its sweep keeps decks small.
proc cinder::sweep::chunks {corners count size} {
    if {![string is integer -strict $size] || $size < 1} {
        error "chunks: deck size '$size' is not a positive count"
    }
    set result {}
    foreach corner $corners {
        set chunk 0
        for {set first 0} {$first < $count} {incr first $size} {
            lappend result [list $corner $chunk $first [expr {min($size, $count - $first)}]]
            incr chunk
        }
    }
    return $result
}

# One pass: decks per corner holding every point, then the pick.
proc cinder::sweep::pass {name corners points options tmax jobs} {
    variable cell
    global root
    set folder [file join $root build sizing $cell $name]
    file mkdir $folder
    variable netlist
    set size [expr {max(1, [llength $points])}]
    set extracted [setting extracted]
    if {$netlist ne "" && [dict exists $extracted chunk]} {
        set size [dict get $extracted chunk]
    }
    set pieces [chunks $corners [llength $points] $size]
    set several [expr {[llength $pieces] > [llength $corners]}]
    set decks {}
    foreach piece $pieces {
        lassign $piece corner chunk first count
        set stem [lindex $corner 0][expr {$several ? "_$chunk" : ""}]
        set path [file join $folder $stem.sp]
        set channel [open $path w]
        puts $channel [deck $corner [lrange $points $first [expr {$first + $count - 1}]] $options $tmax]
        close $channel
        lappend decks $path
    }
    file copy -force [file join $::env(PDK_ROOT) sky130A libs.tech combined spinit] [file join $folder .spiceinit]
    run_all $decks $jobs

    set table [dict create]
    foreach piece $pieces deck $decks {
        lassign $piece corner chunk first count
        set part [edges_table [list $corner] [list [file rootname $deck].log] $count]
        dict for {index edges} $part {
            dict set table [expr {$first + $index}] [lindex $corner 0] [dict get $edges [lindex $corner 0]]
        }
    }
    lassign [pick $points $table] best rows
    set channel [open [file join $folder points.txt] w]
    puts $channel [join $rows \n]
    close $channel

    return [list [lindex $points $best] [dict get $table $best] [llength $points] $table]
}

# Limits beside the balance

# A sized copy's subcircuit with every swept width fixed, for decks that
# take no parameters
proc cinder::sweep::fixed_subckt {point name {cdl ""}} {
    variable netlist
    variable cell
    variable swept
    global root
    if {$cdl eq ""} {
        set cdl [file join $root cells $cell.cdl]
    }
    set text [cinder::sizing::extracted_subckt $netlist $cdl $cell $swept $name]
    dict for {device param} $swept {
        if {[regsub -line "^(\\.subckt $name \[^\n\]*\\m$param=)1\\M" $text "\\1[dict get $point $device]" text] != 1} {
            error "fixed_subckt: no parameter $param on .subckt $name"
        }
    }
    return $text
}

# The sized copy's parameters for a point
proc cinder::sweep::params {point} {
    variable swept
    set result [dict create]
    dict for {device param} $swept {
        dict set result $param [dict get $point $device]
    }
    return $result
}

# CLK charge over VDD of each point, in fF, all in one ngspice session at
# the charge measure's corner
proc cinder::sweep::charges {points options folder} {
    global env
    set copies {}
    set names {}
    set index 0
    foreach point $points {
        lappend names point$index
        lappend copies point$index [fixed_subckt $point point$index]
        incr index
    }
    set library [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    file mkdir $folder
    set path [file join $folder charge.sp]
    set channel [open $path w]
    puts $channel [cinder::charge::deck $copies $options $library]
    close $channel
    file copy -force [file join $env(PDK_ROOT) sky130A libs.tech combined spinit] [file join $folder .spiceinit]
    cinder::spice_run [list $path] 1
    set result [cinder::charge::parse [cinder::read_text [file rootname $path].log] $names [lindex $cinder::charge::corner 2]]
    return [lmap name $names {dict get $result $name}]
}

# Whether each point meets the CLK-low rule at one width (ps) at a corner:
# the CLK-low bench with that width as its only step, a session per point.
# A point that meets it there has a least CLK-low width no longer than that.
proc cinder::sweep::clock_low_meets {points width corner options folder jobs} {
    variable netlist
    variable cell
    variable swept
    global root
    set subckt [cinder::sizing::extracted_subckt $netlist [file join $root cells $cell.cdl] $cell $swept]
    set decks [dict create]
    set index 0
    foreach point $points {
        dict set decks [file join $folder low$index [lindex $corner 0].sp] \
            [cinder::clock_low::deck $subckt $corner $options [list $width] [params $point]]
        incr index
    }
    cinder::study::write_decks $decks
    cinder::spice_run [dict keys $decks] $jobs
    set result {}
    foreach path [dict keys $decks] {
        set judged [cinder::clock_low::judge [cinder::clock_low::read_log [file rootname $path].log] [list $width] [lindex $corner 2]]
        lappend result [expr {[dict get $judged both] ne ""}]
    }
    return $result
}

# Every point a pass ran, once, as {point worst}, least worst-corner
# imbalance first and a tie to the smaller total width
proc cinder::sweep::ranked {runs} {
    set seen [dict create]
    foreach run $runs {
        lassign $run points table
        set index 0
        foreach point $points {
            set key [label $point]
            if {![dict exists $seen $key]} {
                dict set seen $key [list $point [worst [dict get $table $index]]]
            }
            incr index
        }
    }
    set entries {}
    dict for {key entry} $seen {
        lassign $entry point largest
        lappend entries [list $point $largest [total $point]]
    }
    return [lmap entry [lsort -command cinder::sweep::by_balance $entries] {lrange $entry 0 1}]
}

proc cinder::sweep::by_balance {first second} {
    lassign $first - worst_a total_a
    lassign $second - worst_b total_b
    if {$worst_a < $worst_b} {
        return -1
    }
    if {$worst_a > $worst_b} {
        return 1
    }
    return [expr {$total_a < $total_b ? -1 : ($total_a > $total_b ? 1 : 0)}]
}

# The most balanced point whose CLK charge is no more than today's drawing's
# at the charge measure's 0.01 fF and which meets the CLK-low rule at today's
# least width. Candidates are tried in batches in order of balance, at most
# limit of them. Returns the point, its worst imbalance, its charge and
# today's, and one line per candidate tried.
proc cinder::sweep::limited {ranked today low_width low_corner options folder jobs limit} {
    set tried {}
    set today_charge ""
    set batch 4
    for {set first 0} {$first < min($limit, [llength $ranked])} {incr first $batch} {
        set part [lrange $ranked $first [expr {min($first + $batch, $limit) - 1}]]
        set points [lmap entry $part {lindex $entry 0}]
        set charged [charges [list $today {*}$points] $options [file join $folder charge$first]]
        set today_charge [lindex $charged 0]
        set meets [clock_low_meets $points $low_width $low_corner $options [file join $folder clock$first] $jobs]
        foreach entry $part charge [lrange $charged 1 end] low $meets {
            lassign $entry point largest
            set charge_ok [expr {[format %.2f $charge] <= [format %.2f $today_charge]}]
            lappend tried [format "%s worst %.3f charge %.2f fF (today %.2f) CLK-low %s at %s ps" \
                [label $point] $largest $charge $today_charge [expr {$low ? "met" : "missed"}] $low_width]
            if {$charge_ok && $low} {
                return [list $point $largest $charge $today_charge $tried]
            }
        }
    }
    error "limited: none of the [llength $tried] most balanced points keeps the CLK charge and the CLK-low width of today's drawing:\n[join $tried \n]"
}

# Report

proc cinder::sweep::count_word {count} {
    set words {zero one two three four five six seven eight nine ten}
    if {$count < [llength $words]} {
        return [lindex $words $count]
    }
    return $count
}

# Table rows of rise, fall and imbalance, and whether every corner is
# within its limit. With a row name, the row and limit get columns.
proc cinder::sweep::edge_rows {edges limit {row ""}} {
    set lines {}
    set all 1
    dict for {corner values} $edges {
        lassign $values rise fall imbalance
        # string is double takes nan and inf, which ngspice can print
        foreach value [list $rise $fall $imbalance] {
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
                error "edge_rows: $corner has no number ($value)"
            }
        }
        set within [cinder::sizing::meets [format %.2f $imbalance] $limit]
        if {!$within} {
            set all 0
        }
        set cells [list $corner [format %.1f [expr {$rise * 1e12}]] [format %.1f [expr {$fall * 1e12}]] [format %.2f $imbalance]]
        if {$row ne ""} {
            set cells [linsert $cells 0 $row]
            lappend cells $limit
        }
        lappend cells [expr {$within ? "yes" : "no"}]
        lappend lines "| [join $cells { | }] |"
    }
    return [list $lines $all]
}

# A, B and C
proc cinder::sweep::join_and {items} {
    if {[llength $items] < 2} {
        return [join $items]
    }
    return "[join [lrange $items 0 end-1] {, }] and [lindex $items end]"
}

proc cinder::sweep::report {path point edges rows grids command options {limited {}}} {
    variable netlist
    set extracted [expr {$netlist ne ""}]
    set name [setting name]
    set main [lindex $rows 0]
    set limit [dict get $main max]
    set skewed [lrange $rows 1 end]
    set corner_count [count_word [dict size $edges]]
    set lines {}
    lappend lines "# $name sizing"
    lappend lines ""
    lappend lines [setting design]
    lappend lines ""
    if {$extracted} {
        lappend lines [setting extracted_note]
        lappend lines ""
    }
    lappend lines "## Chosen sizes"
    lappend lines ""
    lappend lines "| Device | Role | W (um) | L (um) |"
    lappend lines "|---|---|---|---|"
    dict for {device role} [setting roles] {
        lappend lines "| $device | $role | [dict get $point $device] | 0.15 |"
    }
    lappend lines ""
    lappend lines "## Edges at the chosen sizes"
    lappend lines ""
    set kind [expr {$extracted ? "Extracted netlist" : "Schematic"}]
    set bench "$kind, 50 ps clock transition (20 % to 80 % of a straight ramp), 5 fF on Q, delays from 50 % of CLK rising to 50 % of Q. Each run first captures 0 twice, then captures 1 (rise) and 0 (fall), and every measured edge follows [phases]."
    if {[llength $skewed] == 0} {
        lappend lines "$bench The limit is the specification's [dict get $main name] row ($limit %)."
        lappend lines ""
        lappend lines "| Corner | Rise (ps) | Fall (ps) | Imbalance (%) | Within limit |"
        lappend lines "|---|---|---|---|---|"
        lassign [edge_rows $edges $limit] table all
    } else {
        set names [lmap row $rows {dict get $row name}]
        lappend lines "$bench The limits are the specification's [join $names { and }] rows. The sweep picks on the first row's $corner_count corners only, and the process-skewed corners are reported at the chosen sizes."
        lappend lines ""
        lappend lines "| Row | Corner | Rise (ps) | Fall (ps) | Imbalance (%) | Limit (%) | Within limit |"
        lappend lines "|---|---|---|---|---|---|---|"
        lassign [edge_rows $edges $limit [dict get $main name]] table all
        foreach row $skewed {
            lappend table {*}[lindex [edge_rows [dict get $row edges] [dict get $row max] [dict get $row name]] 0]
        }
    }
    lappend lines {*}$table
    lappend lines ""
    set imbalances [dict create]
    dict for {corner values} $edges {
        dict set imbalances $corner [lindex $values 2]
    }
    lassign [cinder::sizing::worst_corner $imbalances] worst_at largest
    set verdict [expr {$all ? "meet the limit at all $corner_count corners" : "do not meet the limit at every corner, so the cell stays on the pending list"}]
    if {$extracted} {
        lappend lines "On the extracted netlist the chosen sizes $verdict. The worst corner is $worst_at at [format %.2f $largest] %."
    } else {
        lappend lines "On the schematic the chosen sizes $verdict. The worst corner is $worst_at at [format %.2f $largest] %. [setting schematic_note]"
    }
    if {!$all} {
        lappend lines ""
        lappend lines "The least worst-corner imbalance the sweep found is [format %.2f $largest] %, which is over the $limit % limit of [dict get $main name]. The limit is part of the locked specification and stays, so the cell misses this row with the swept devices inside their width ranges."
    }
    foreach row $skewed {
        lassign [edge_rows [dict get $row edges] [dict get $row max]] - within
        set skewed_imbalances [dict create]
        dict for {corner values} [dict get $row edges] {
            dict set skewed_imbalances $corner [lindex $values 2]
        }
        lassign [cinder::sizing::worst_corner $skewed_imbalances] skewed_at skewed_largest
        lappend lines ""
        lappend lines "At the process-skewed corners the worst is $skewed_at at [format %.2f $skewed_largest] %, which [expr {$within ? "is within" : "misses"}] the [dict get $row max] % limit of [dict get $row name]."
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
        lappend lines "Note that [join_and $bounds] [expr {[llength $bounds] > 1 ? "sit on the bounds" : "sits on a bound"}] that the cell height allows (nfet 0.42 to 0.84 um, pfet 0.42 to 1.26 um)."
    }
    lappend lines ""
    lappend lines "## Sweep"
    lappend lines ""
    set extracted_settings [setting extracted]
    if {$extracted && [dict exists $extracted_settings chunk]} {
        set sessions "Each pass runs ngspice sessions of at most [count_word [dict get $extracted_settings chunk]] sizing points per corner, each point its own copy of the cell in one transient, because the extracted copies slow a session down more than in proportion."
    } else {
        set sessions "Each pass runs one ngspice session per corner, with every sizing point as its own copy of the cell in one transient."
    }
    set moved ""
    if {$extracted && [dict exists $extracted_settings refined]} {
        set moved " The later passes move [join_and [dict get $extracted_settings refined]] only, and hold the other devices at the first pass's pick."
    }
    lappend lines "$sessions The pick is the point with the least worst-corner imbalance, and a tie goes to the smaller total width of the [count_word [dict size $point]] devices. Each later pass is centred on the previous pick and clipped to the allowed widths, so the search is local to the first pass's best point.$moved"
    lappend lines ""
    lappend lines "| Pass | [join [of_kind nfet] {, }] (um) | [join [of_kind pfet] {, }] (um) | Points | Time step limit (ps) | Pick | Worst imbalance (%) |"
    lappend lines "|---|---|---|---|---|---|---|"
    foreach grid $grids {
        lassign $grid pass nfet pfet count tmax pick worst
        lappend lines "| $pass | $nfet | $pfet | $count | $tmax | $pick | [format %.2f $worst] |"
    }
    lappend lines ""
    lappend lines [string trimright "The edges above come from a separate run of the chosen point alone with a 1 ps time step limit. The simulator options were `$options`, and every run folder holds the PDK's ngspice init file, which selects HSPICE compatibility. [setting reading_note]"]
    if {$limited ne ""} {
        lassign $limited low_width low_corner charge today_charge tried
        lappend lines ""
        lappend lines "## CLK charge and CLK-low width"
        lappend lines ""
        lappend lines "The pick may not cost CLK charge or CLK-low time against the drawing it starts from. The candidates were taken in order of worst-corner imbalance over every point of every pass, and the first one kept was the first whose CLK charge per rising edge over VDD at tt_025C_1v80 is no more than today's at 0.01 fF ([format %.2f $today_charge] fF, from the CLK charge measure), and which still meets the CLK-low rule at $low_corner after today's least CLK-low width of $low_width ps (clock-to-Q within 10 % of its settled value, capturing either level, from the CLK-low bench). Where clock-to-Q falls steadily as CLK low grows, as in every run of the CLK-low bench so far, a point that meets the rule at that width has a least CLK-low width no longer than today's. The pick draws [format %.2f $charge] fF."
        lappend lines ""
        lappend lines "| Candidate | Worst imbalance (%) | CLK charge (fF) | CLK-low at $low_width ps |"
        lappend lines "|---|---|---|---|"
        foreach line $tried {
            if {![regexp {^(.*) worst (\S+) charge (\S+) fF \(today \S+\) CLK-low (\S+) at} $line -> name largest candidate_charge met]} {
                error "report: garbled candidate line '$line'"
            }
            lappend lines "| $name | [format %.2f $largest] | $candidate_charge | $met |"
        }
    }
    lappend lines ""
    lappend lines "## How it was made"
    lappend lines ""
    global root
    lappend lines "Made on [clock format [clock seconds] -format %Y-%m-%d], on the cell drawn [cinder::sizing::drawing $root], with"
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
    variable cell
    variable range
    variable kinds
    set usage "usage: sweep.tcl ?-cell NAME? ?-options STRING? ?-jobs N? ?-extracted NETLIST? ?-clock-low PS?"
    set options ""
    set jobs 2
    set low_width ""
    set chosen cinder_tgff_1b
    set named 0
    if {[llength $arguments] % 2} {
        error $usage
    }
    foreach {key value} $arguments {
        switch -- $key {
            -cell {set chosen $value; set named 1}
            -options {set options $value}
            -jobs {set jobs $value}
            -extracted {set netlist $value}
            -clock-low {set low_width $value}
            default {error $usage}
        }
    }
    if {![string is integer -strict $jobs] || $jobs < 1 || $jobs > 5} {
        error "jobs must be 1 to 5, one per corner at most"
    }
    select $chosen
    if {[setting coarse] eq ""} {
        error "$cell has recheck settings only, no sweep grid"
    }
    if {$netlist ne "" && [setting extracted] eq ""} {
        error "$cell has no extracted sweep; run it on the schematic"
    }
    if {$options eq ""} {
        set options [cinder::spice_options]
    }
    set limits [file join $root signoff cinder.limits.toml]
    set row [cinder::sizing::read_row $limits ${cell}_imbalance]
    dict set row name ${cell}_imbalance
    set corners [dict get $row corners]
    set rows [list $row]
    if {[setting skewed] ne ""} {
        set skewed [cinder::sizing::read_row $limits [setting skewed]]
        dict set skewed name [setting skewed]
        lappend rows $skewed
    }
    set command "tclsh sizing/sweep.tcl[expr {$named ? " -cell $cell" : ""}] -options \"$options\""
    set runs {}
    set moved [dict keys $kinds]
    set limits_setting {}
    if {$netlist ne "" && [dict exists [setting extracted] limits]} {
        set limits_setting [dict get [setting extracted] limits]
        if {![string is integer -strict $low_width] || $low_width <= 0} {
            error "$cell's extracted sweep keeps today's CLK-low width: give it as -clock-low PS, from make clock-low"
        }
    }
    if {$netlist ne "" && [dict exists [setting extracted] refined]} {
        set moved [dict get [setting extracted] refined]
    }

    if {$netlist eq ""} {
        # coarse grid
        set axes [dict create]
        foreach kind {nfet pfet} {
            set step [dict get [setting coarse] $kind]
            foreach device [of_kind $kind] {
                dict set axes $device [axis {*}[dict get $range $device] $step]
            }
            set coarse_values($kind) [expr {[llength [of_kind $kind]] ? [dict get $axes [lindex [of_kind $kind] 0]] : {}}]
        }
        lassign [pass coarse $corners [points $axes] $options 10p $jobs] best edges count table
        lappend runs [list [points $axes] $table]
        set grids [list [list coarse [join $coarse_values(nfet) {, }] [join $coarse_values(pfet) {, }] $count 10 [label $best] [worst $edges]]]
        set refinements [setting refinements]
    } else {
        # The extracted copies are slow, so the first pass holds some devices
        # at the CDL's widths and spans the others.
        set extracted [setting extracted]
        set start [cdl_widths [file join $root cells $cell.cdl]]
        set axes [dict create]
        foreach kind {nfet pfet} {
            set parts {}
            foreach device [of_kind $kind] {
                if {[dict exists $extracted axes $device]} {
                    set values [dict get $extracted axes $device]
                    foreach value $values {
                        lassign [dict get $range $device] low high
                        if {$value < $low - 1e-9 || $value > $high + 1e-9} {
                            error "$device: first-pass width $value is outside $low to $high um"
                        }
                    }
                    dict set axes $device $values
                    lappend parts "$device [join $values {, }]"
                } elseif {$device in [dict get $extracted held]} {
                    dict set axes $device [list [dict get $start $device]]
                    lappend parts "$device [dict get $start $device]"
                } else {
                    set step [dict get $extracted steps $kind]
                    set values [axis {*}[dict get $range $device] $step]
                    dict set axes $device $values
                    lappend parts "$device [lindex $values 0] to [lindex $values end] by $step"
                }
            }
            set described($kind) [join $parts {, }]
        }
        lassign [pass extracted $corners [points $axes] $options 5p $jobs] best edges count table
        lappend runs [list [points $axes] $table]
        set grids [list [list extracted $described(nfet) $described(pfet) $count 5 [label $best] [worst $edges]]]
        set refinements [dict get $extracted refinements]
        append command " -extracted $netlist"
    }

    # refinements around the pick, each on a finer step
    set step 1
    foreach {nstep pstep tmax} $refinements {
        set axes {}
        dict for {device kind} $kinds {
            set width [expr {$kind eq "nfet" ? $nstep : $pstep}]
            if {$device in $moved} {
                dict set axes $device [around $device [dict get $best $device] $width $width]
            } else {
                dict set axes $device [list [dict get $best $device]]
            }
        }
        lassign [pass refine$step $corners [points $axes] $options $tmax $jobs] best edges count table
        lappend runs [list [points $axes] $table]
        lappend grids [list "refine $step" "pick +/- $nstep" "pick +/- $pstep" $count [string trimright $tmax p] [label $best] [worst $edges]]
        incr step
    }

    # the most balanced point within today's CLK charge and CLK-low width
    set limited_lines {}
    if {$limits_setting ne ""} {
        set low_corner [cinder::study::corner [dict get $limits_setting corner]]
        lassign [limited [ranked $runs] $start $low_width $low_corner $options \
            [file join $root build sizing $cell limits] $jobs [dict get $limits_setting candidates]] \
            best largest charge today_charge tried
        set limited_lines [list $low_width [dict get $limits_setting corner] $charge $today_charge $tried]
        append command " -clock-low $low_width"
    }

    # final run of the pick alone, at the corners of every row
    set all_corners {}
    foreach row $rows {
        lappend all_corners {*}[dict get $row corners]
    }
    lassign [pass final $all_corners [list $best] $options 1p $jobs] best final
    set rows [lmap row $rows {
        set row_edges [dict create]
        foreach corner [dict get $row corners] {
            dict set row_edges [lindex $corner 0] [dict get $final [lindex $corner 0]]
        }
        dict replace $row edges $row_edges
    }]
    set edges [dict get [lindex $rows 0] edges]
    if {![regexp {^cinder_(\w+)_1b$} $cell -> short]} {
        error "no report name for cell $cell"
    }
    set path [file join $root doc ${short}_sizing.md]
    set all [report $path $best $edges $rows $grids $command $options $limited_lines]
    puts "chosen: [label $best]"
    dict for {corner values} $final {
        puts [format "%-14s rise %.2f ps fall %.2f ps imbalance %.2f %%" $corner {*}[lmap v [lrange $values 0 1] {expr {$v * 1e12}}] [lindex $values 2]]
    }
    puts [expr {$all ? "meets the limit at every corner" : "misses the limit at one or more corners"}]
}

# Widths of the swept devices in the CDL
proc cinder::sweep::cdl_widths {cdl} {
    variable cell
    variable swept
    set widths [dict create]
    dict for {device entry} [cdl_devices $cdl $cell [dict keys $swept]] {
        dict set widths $device [snap [lindex $entry 1]]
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

cinder::sweep::select cinder_tgff_1b

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    cinder::sweep::main $argv
}
