# Per-cell sweep settings, the LRFF's swept devices, the pick and the report

set sweep_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $sweep_root sizing sweep.tcl]
set sweep_cases [file join $sweep_root tests cases]
set sweep_corners {{tt_025C_1v80 tt 1.8 25} {ss_100C_1v60 ss 1.6 100}}

proc sweep_logs {args} {
    lmap name $args {file join $::sweep_cases $name}
}

proc sweep_lrff {} {
    cinder::sweep::select cinder_lrff_1b
}

proc sweep_tgff {} {
    cinder::sweep::select cinder_tgff_1b
}

# Cell settings

tcltest::test sweep-select-1 {the TGFF is the cell when nothing else is chosen} -body {
    list $cinder::sweep::cell [dict keys $cinder::sweep::swept]
} -result {cinder_tgff_1b {MN9 MP9 MN12 MP12}}

tcltest::test sweep-select-2 {the LRFF's swept devices and their ranges by kind} -setup sweep_lrff -body {
    list [dict keys $cinder::sweep::swept] $cinder::sweep::range
} -cleanup sweep_tgff -result {{MPS MP3 MN12 MP5 MP2 MNY MP6} {MPS {0.42 1.26} MP3 {0.42 1.26} MN12 {0.42 0.84} MP5 {0.42 1.26} MP2 {0.42 1.26} MNY {0.42 0.84} MP6 {0.42 1.26}}}

tcltest::test sweep-select-3 {devices by kind keep the sweep order} -setup sweep_lrff -body {
    list [cinder::sweep::of_kind nfet] [cinder::sweep::of_kind pfet]
} -cleanup sweep_tgff -result {{MN12 MNY} {MPS MP3 MP5 MP2 MP6}}

tcltest::test sweep-select-4 {a cell with no settings is an error} -body {
    cinder::sweep::select nokit_dff_1b
} -returnCodes error -match glob -result {no sweep settings for cell nokit_dff_1b*}

tcltest::test sweep-select-5 {the keeper inverter, the rise path, the clocked footers and the master but its pull-ups are never swept, and MNY and MP6 are} -setup sweep_lrff -body {
    lmap device {MNM MNG MPK MNK MP1 MN1 MN2 MN6 MN9 MP9 MNF MNF9 MNY MP6} {dict exists $cinder::sweep::swept $device}
} -cleanup sweep_tgff -result {0 0 0 0 0 0 0 0 0 0 0 0 1 1}

# CDL

tcltest::test sweep-cdl-1 {a CDL without a swept device is an error} -body {
    cinder::sweep::cdl_devices [file join $sweep_cases sweep_lrff_no_mps.cdl] cinder_lrff_1b {MN9 MPS}
} -returnCodes error -match glob -result {no device MPS in *sweep_lrff_no_mps.cdl}

tcltest::test sweep-cdl-2 {the deck source refuses the same CDL} -body {
    cinder::sizing::cell_subckt [file join $sweep_cases sweep_lrff_no_mps.cdl] cinder_lrff_1b {MN9 wn9 MPS wps}
} -returnCodes error -result {cell_subckt: device MPS is not in cinder_lrff_1b}

tcltest::test sweep-cdl-3 {a CDL without the cell is an error} -body {
    cinder::sweep::cdl_devices [file join $sweep_cases sizing_cell.cdl] cinder_lrff_1b {MN9}
} -returnCodes error -match glob -result {*has no .SUBCKT cinder_lrff_1b}

tcltest::test sweep-cdl-4 {the LRFF's swept widths are on the grid and inside their ranges} -setup sweep_lrff -body {
    set bad {}
    dict for {device width} [cinder::sweep::cdl_widths [file join $sweep_root cells cinder_lrff_1b.cdl]] {
        lassign [dict get $cinder::sweep::range $device] low high
        if {$width < $low || $width > $high || abs($width * 100 - round($width * 100)) > 1e-6} {
            lappend bad $device
        }
    }
    set bad
} -cleanup sweep_tgff -result {}

# Axes

tcltest::test sweep-axis-1 {a step of zero is an error, not an endless loop} -body {
    cinder::sweep::axis 0.42 0.84 0
} -returnCodes error -result {axis: step '0' is not a positive width}

tcltest::test sweep-axis-2 {a refinement step of zero is an error} -setup sweep_lrff -body {
    cinder::sweep::around MP3 0.84 0 0
} -cleanup sweep_tgff -returnCodes error -result {around: step '0' is not a positive width}

tcltest::test sweep-axis-3 {a refinement is clipped to the pfet range} -setup sweep_lrff -body {
    cinder::sweep::around MP3 1.22 0.05 0.05
} -cleanup sweep_tgff -result {1.17 1.22}

tcltest::test sweep-axis-4 {every combination of seven axes} -setup sweep_lrff -body {
    set points [cinder::sweep::points {MPS {0.84 1.26} MP3 {0.84 1.05 1.26} MN12 {0.84} MP5 {0.63 0.84} MP2 {0.84} MNY {0.42 0.84} MP6 {0.42}}]
    list [llength $points] [cinder::sweep::label [lindex $points end]]
} -cleanup sweep_tgff -result {24 {MPS=1.26 MP3=1.26 MN12=0.84 MP5=0.84 MP2=0.84 MNY=0.84 MP6=0.42}}

tcltest::test sweep-axis-5 {a swept device without an axis is an error} -setup sweep_lrff -body {
    cinder::sweep::points {MN9 {0.42} MP9 {0.42} MPS {1.26} MN12 {0.84}}
} -cleanup sweep_tgff -returnCodes error -result {points: no axis for MP3}

# Deck

tcltest::test sweep-deck-1 {the LRFF deck names the cell and takes its seven widths} -setup sweep_lrff -body {
    set env(PDK_ROOT) /opt/pdk
    set text [cinder::sweep::deck {tt_025C_1v80 tt 1.8 25} {{MPS 1.26 MP3 1.2 MN12 0.8 MP5 0.63 MP2 1.05 MNY 0.63 MP6 0.42}} "gmin=1e-15" 5p]
    list [regexp -line {^\* cinder_lrff_1b clock-to-Q edges, tt_025C_1v80, 1 sizing points$} $text] \
        [regexp -line {^\.subckt cinder_lrff_1b_sized D CLK Q VPWR VGND wps=1 wp3=1 wn12=1 wp5=1 wp2=1 wny=1 wp6=1$} $text] \
        [regexp -line {^XMPS S Y X VPWR sky130_fd_pr__pfet_01v8 W=\{wps\} L=0\.15$} $text] \
        [regexp -line {^XMNY Y MB F VGND sky130_fd_pr__nfet_01v8 W=\{wny\} L=0\.15$} $text] \
        [regexp -line {^XMNF F CLK VGND VGND sky130_fd_pr__nfet_01v8 W=0\.42 L=0\.15$} $text] \
        [regexp -line {^X0 d clk q0 vpwr 0 cinder_lrff_1b_sized wps=1.26 wp3=1.2 wn12=0.8 wp5=0.63 wp2=1.05 wny=0.63 wp6=0.42$} $text]
} -cleanup sweep_tgff -result {1 1 1 1 1 1}

# Edges of a pass

tcltest::test sweep-edges-1 {rise, fall and imbalance per copy and corner} -body {
    set table [cinder::sweep::edges_table $sweep_corners [sweep_logs sweep_lrff_tt.out sweep_lrff_ss.out] 2]
    lmap index {0 1} {
        lmap corner {tt_025C_1v80 ss_100C_1v60} {format %.2f [lindex [dict get $table $index $corner] 2]}
    }
} -result {{2.70 7.06} {6.90 1.85}}

tcltest::test sweep-edges-2 {a garbled ngspice line is an error} -body {
    cinder::sweep::edges_table $sweep_corners [sweep_logs sweep_lrff_garbled.out sweep_lrff_ss.out] 2
} -returnCodes error -result {measure rise_1 is missing from the ngspice output}

tcltest::test sweep-edges-3 {a missing measure is an error} -body {
    cinder::sweep::edges_table $sweep_corners [sweep_logs sweep_lrff_missing.out sweep_lrff_ss.out] 2
} -returnCodes error -result {measure fall_1 is missing from the ngspice output}

tcltest::test sweep-edges-4 {a copy the logs do not hold is an error} -body {
    cinder::sweep::edges_table $sweep_corners [sweep_logs sweep_lrff_tt.out sweep_lrff_ss.out] 3
} -returnCodes error -result {measure before_2 is missing from the ngspice output}

# Pick

tcltest::test sweep-pick-1 {least worst corner, better point second} -body {
    set table [cinder::sweep::edges_table $sweep_corners [sweep_logs sweep_lrff_tt.out sweep_lrff_ss.out] 2]
    lindex [cinder::sweep::pick {{MN9 0.42} {MN9 0.63}} $table] 0
} -result 1

tcltest::test sweep-pick-2 {least worst corner, better point first} -body {
    set table [cinder::sweep::edges_table $sweep_corners [sweep_logs sweep_lrff_tt.out sweep_lrff_ss.out] 2]
    set swapped [dict create 0 [dict get $table 1] 1 [dict get $table 0]]
    lindex [cinder::sweep::pick {{MN9 0.63} {MN9 0.42}} $swapped] 0
} -result 0

tcltest::test sweep-pick-3 {the pick's record gives each point's worst corner} -body {
    set table [cinder::sweep::edges_table $sweep_corners [sweep_logs sweep_lrff_tt.out sweep_lrff_ss.out] 2]
    lindex [cinder::sweep::pick {{MN9 0.42} {MN9 0.63}} $table] 1
} -result {{MN9=0.42 worst ss_100C_1v60 7.059} {MN9=0.63 worst tt_025C_1v80 6.897}}

tcltest::test sweep-pick-4 {a tie goes to the smaller total width, in both orders} -body {
    set table {0 {tt {1 1 3.0} ss {1 1 4.0}} 1 {tt {1 1 4.0} ss {1 1 3.0}}}
    list [lindex [cinder::sweep::pick {{MN9 0.84 MP9 0.42} {MN9 0.42 MP9 0.42}} $table] 0] \
        [lindex [cinder::sweep::pick {{MN9 0.42 MP9 0.42} {MN9 0.84 MP9 0.42}} $table] 0]
} -result {1 0}

tcltest::test sweep-pick-5 {a point without a number at a corner is an error} -body {
    cinder::sweep::pick {{MN9 0.42}} {0 {tt {1 1 3.0} ss {1 1 failed}}}
} -returnCodes error -match glob -result {*ss has no number*}

tcltest::test sweep-worst-1 {greatest imbalance of a pass, in both orders} -body {
    list [cinder::sweep::worst {tt {1 1 2.5} ss {1 1 4.75}}] [cinder::sweep::worst {ss {1 1 4.75} tt {1 1 2.5}}]
} -result {4.75 4.75}

# Limits

tcltest::test sweep-limits-1 {the LRFF rows of the locked specification} -body {
    set limits [file join $sweep_root signoff cinder.limits.toml]
    set main [cinder::sizing::read_row $limits cinder_lrff_1b_imbalance]
    set skewed [cinder::sizing::read_row $limits cinder_lrff_1b_imbalance_skewed]
    list [dict get $main max] [lmap corner [dict get $main corners] {lindex $corner 0}] \
        [dict get $skewed max] [lmap corner [dict get $skewed corners] {lindex $corner 0}]
} -result {5 {tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95 tt_n40C_1v80 tt_125C_1v80} 20 {sf_025C_1v80 fs_025C_1v80}}

tcltest::test sweep-rows-1 {at the 5 % limit a corner is within it} -body {
    cinder::sweep::edge_rows {tt_025C_1v80 {1.5e-10 1.4e-10 5.00}} 5
} -result {{{| tt_025C_1v80 | 150.0 | 140.0 | 5.00 | yes |}} 1}

tcltest::test sweep-rows-2 {just past the 5 % limit a corner misses it} -body {
    lindex [cinder::sweep::edge_rows {tt_025C_1v80 {1.5e-10 1.4e-10 2.00} ss_100C_1v60 {1.5e-10 1.4e-10 5.01}} 5] 1
} -result 0

tcltest::test sweep-rows-3 {just past the 20 % limit a skewed corner misses it} -body {
    cinder::sweep::edge_rows {sf_025C_1v80 {1.6e-10 1.3e-10 20.01} fs_025C_1v80 {1.5e-10 1.4e-10 20.00}} 20 skewed
} -result {{{| skewed | sf_025C_1v80 | 160.0 | 130.0 | 20.01 | 20 | no |} {| skewed | fs_025C_1v80 | 150.0 | 140.0 | 20.00 | 20 | yes |}} 0}

tcltest::test sweep-rows-4 {an imbalance that is not a number is an error} -body {
    cinder::sweep::edge_rows {tt_025C_1v80 {1.5e-10 1.4e-10 nan}} 5
} -returnCodes error -result {edge_rows: tt_025C_1v80 has no number (nan)}

# Report

proc sweep_report {skewed_first} {
    global sweep_root
    set folder [file join $sweep_root build tests sweep]
    file mkdir $folder
    set path [file join $folder lrff_sizing.md]
    set point {MPS 1.26 MP3 1.26 MN12 0.80 MP5 0.42 MP2 0.84 MNY 0.63 MP6 0.84}
    set edges {tt_025C_1v80 {1.50e-10 1.45e-10 3.39} ss_100C_1v60 {2.20e-10 2.08e-10 5.61}}
    set skewed [expr {$skewed_first ? {sf_025C_1v80 {1.6e-10 1.3e-10 20.69} fs_025C_1v80 {1.5e-10 1.4e-10 6.90}} \
        : {fs_025C_1v80 {1.5e-10 1.4e-10 6.90} sf_025C_1v80 {1.6e-10 1.3e-10 20.69}}}]
    set rows [list [dict create name cinder_lrff_1b_imbalance max 5 edges $edges] \
        [dict create name cinder_lrff_1b_imbalance_skewed max 20 edges $skewed]]
    set grids {{coarse "0.42, 0.63, 0.84" "0.42, 0.84, 1.26" 243 10 {MPS=1.26 MP3=1.26 MN12=0.84 MP5=0.42 MP2=0.84 MNY=0.63 MP6=0.84} 6.00}}
    set all [cinder::sweep::report $path $point $edges $rows $grids {tclsh sizing/sweep.tcl -cell cinder_lrff_1b} "gmin=1e-15"]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [list $all $text]
}

tcltest::test sweep-report-1 {a miss of the 5 % row is said plainly} -setup sweep_lrff -body {
    lassign [sweep_report 1] all text
    list $all [regexp {The least worst-corner imbalance the sweep found is 5\.61 %, which is over the 5 % limit} $text] \
        [regexp {The worst corner is ss_100C_1v60 at 5\.61 %} $text]
} -cleanup sweep_tgff -result {0 1 1}

tcltest::test sweep-report-2 {skewed corners get their own rows and limit} -setup sweep_lrff -body {
    lassign [sweep_report 1] all text
    list [regexp -line {^\| cinder_lrff_1b_imbalance_skewed \| sf_025C_1v80 \| 160\.0 \| 130\.0 \| 20\.69 \| 20 \| no \|$} $text] \
        [regexp -line {^\| cinder_lrff_1b_imbalance \| tt_025C_1v80 \| 150\.0 \| 145\.0 \| 3\.39 \| 5 \| yes \|$} $text] \
        [regexp -line {^\| Pass \| MN12, MNY \(um\) \| MPS, MP3, MP5, MP2, MP6 \(um\) \|} $text]
} -cleanup sweep_tgff -result {1 1 1}

tcltest::test sweep-report-3 {worst skewed corner, larger first and second} -setup sweep_lrff -body {
    lmap order {1 0} {
        regexp {the worst is sf_025C_1v80 at 20\.69 %, which misses the 20 % limit} [lindex [sweep_report $order] 1]
    }
} -cleanup sweep_tgff -result {1 1}

tcltest::test sweep-report-4 {devices on their bounds are named} -setup sweep_lrff -body {
    regexp {Note that MPS \(1\.26 um\), MP3 \(1\.26 um\) and MP5 \(0\.42 um\) sit on the bounds} [lindex [sweep_report 1] 1]
} -cleanup sweep_tgff -result 1

# Command line

tcltest::test sweep-main-1 {the LRFF's extracted sweep without today's CLK-low width fails} -body {
    cinder::sweep::main {-cell cinder_lrff_1b -extracted build/extracted/cinder_lrff_1b.spice}
} -cleanup sweep_tgff -returnCodes error -result {cinder_lrff_1b's extracted sweep keeps today's CLK-low width: give it as -clock-low PS, from make clock-low}

tcltest::test sweep-main-1b {a CLK-low width that is not a whole count of ps fails} -body {
    cinder::sweep::main {-cell cinder_lrff_1b -extracted build/extracted/cinder_lrff_1b.spice -clock-low 0.9n}
} -cleanup sweep_tgff -returnCodes error -result {cinder_lrff_1b's extracted sweep keeps today's CLK-low width: give it as -clock-low PS, from make clock-low}

tcltest::test sweep-main-2 {more jobs than corners is an error} -body {
    cinder::sweep::main {-cell cinder_lrff_1b -jobs 6}
} -returnCodes error -result {jobs must be 1 to 5, one per corner at most}

tcltest::test sweep-main-3 {an unknown option is an error} -body {
    cinder::sweep::main {-cells cinder_lrff_1b}
} -returnCodes error -match glob -result {usage: sweep.tcl *}

tcltest::test sweep-main-4 {an unknown cell is an error} -body {
    cinder::sweep::main {-cell nokit_dff_1b}
} -cleanup sweep_tgff -returnCodes error -match glob -result {no sweep settings for cell nokit_dff_1b*}

# Clock period of the edges deck

# Times at which a PWL source of the deck crosses half its swing, rising or falling
proc sweep_crossings {stimulus source ramp} {
    if {![regexp "$source \\S+ 0 PWL\\((\[^)\]*)\\)" [string map [list "\n+ " " "] $stimulus] -> points]} {
        error "no PWL of $source"
    }
    set values [lmap item [regsub -all {\{vdd\}} $points 1] {
        regsub -all {n} [regsub -all {^'(.*)\+ramp'$} $item "\\1+$ramp"] e-9
    }]
    set found {}
    for {set i 2} {$i < [llength $values]} {incr i 2} {
        set t0 [expr [lindex $values [expr {$i - 2}]]]
        set v0 [lindex $values [expr {$i - 1}]]
        set t1 [expr [lindex $values $i]]
        set v1 [lindex $values [expr {$i + 1}]]
        if {$v0 != $v1} {
            lappend found [list [expr {$v1 > $v0 ? "rise" : "fall"}] [expr {($t0 + $t1) / 2.0}]]
        }
    }
    return $found
}

# CLK high and low before each measured edge, and how long D has been settled there, in ns
proc sweep_phases {} {
    set ramp [expr {$cinder::sweep::slew / 0.6}]
    set stimulus [cinder::sweep::stimulus]
    set clock [sweep_crossings $stimulus VCLK $ramp]
    set data [lmap item [sweep_crossings $stimulus VD $ramp] {lindex $item 1}]
    set result {}
    foreach edge {2 3} {
        set rise [lindex $clock [expr {2 * $edge}] 1]
        set high [expr {[lindex $clock [expr {2 * $edge - 1}] 1] - [lindex $clock [expr {2 * $edge - 2}] 1]}]
        set low [expr {$rise - [lindex $clock [expr {2 * $edge - 1}] 1]}]
        set settled [expr {$rise - [lindex $data [expr {$edge - 2}]]}]
        lappend result [lmap value [list $high $low $settled] {format %.3f [expr {$value * 1e9}]}]
    }
    return $result
}

tcltest::test sweep-period-1 {every cell runs at the settled 6 ns period} -body {
    lmap cell {cinder_tgff_1b cinder_lrff_1b cinder_lrffdt_1b} {
        cinder::sweep::select $cell
        list $cinder::sweep::period [cinder::sweep::at 2.05] [cinder::sweep::at 4.5]
    }
} -cleanup sweep_tgff -result {{6.0 12.3n 27n} {6.0 12.3n 27n} {6.0 12.3n 27n}}

tcltest::test sweep-period-2 {the LRFF's stimulus and measures at the settled period} -setup sweep_lrff -body {
    set stimulus [cinder::sweep::stimulus]
    list [cinder::sweep::at 2.45] [string match "*VD d 0 PWL(0 0 12.3n 0 '12.3n+ramp' {vdd} 18.3n*" $stimulus] \
        [string match "*+ 15n 0 '15n+ramp' {vdd} 18n {vdd} '18n+ramp' 0 21n 0*" $stimulus] [cinder::sweep::spoken 0.45]
} -cleanup sweep_tgff -result {14.7n 1 1 {2.7 ns}}

tcltest::test sweep-period-3 {a period just under the settled one shortens every time} -body {
    set cinder::sweep::period 5.99
    cinder::sweep::at 3.5
} -cleanup sweep_tgff -result 20.965n

tcltest::test sweep-period-4 {both measured edges follow 3 ns of CLK high and of CLK low, D settled 2.7 ns} -body {
    lmap cell {cinder_tgff_1b cinder_lrff_1b} {
        cinder::sweep::select $cell
        sweep_phases
    }
} -cleanup sweep_tgff -result {{{3.000 3.000 2.700} {3.000 3.000 2.700}} {{3.000 3.000 2.700} {3.000 3.000 2.700}}}

tcltest::test sweep-period-5 {a doubled period doubles the phases and is undone afterwards} -body {
    list [cinder::sweep::with_period 12.0 {sweep_phases}] [cinder::sweep::with_period 12.0 {cinder::sweep::phases}] \
        $cinder::sweep::period [cinder::sweep::phases]
} -result {{{6.000 6.000 5.400} {6.000 6.000 5.400}} {6 ns of CLK high and 6 ns of CLK low, with D changed 5.4 ns before it} 6.0 {3 ns of CLK high and 3 ns of CLK low, with D changed 2.7 ns before it}}

tcltest::test sweep-period-6 {the period is undone after an error too} -body {
    catch {cinder::sweep::with_period 12.0 {error broken}} message
    list $message $cinder::sweep::period
} -result {broken 6.0}

tcltest::test sweep-period-7 {no cell keeps a period of its own} -body {
    lmap cell [dict keys $cinder::sweep::cells] {dict exists [dict get $cinder::sweep::cells $cell] period}
} -result {0 0 0}

# Dual-threshold LRFF

tcltest::test sweep-dt-1 {the dual-threshold LRFF sweeps the LRFF's devices, with widths of its own} -body {
    set keys {}
    foreach cell {cinder_lrff_1b cinder_lrffdt_1b} {
        cinder::sweep::select $cell
        lappend keys [dict keys [cinder::sweep::cdl_widths [file join $sweep_root cells $cell.cdl]]]
    }
    list [expr {[lindex $keys 0] eq [lindex $keys 1]}] [lindex $keys 1]
} -cleanup sweep_tgff -result {1 {MPS MP3 MN12 MP5 MP2 MNY MP6}}

tcltest::test sweep-dt-2 {the dual-threshold LRFF's extracted sweep also needs today's CLK-low width} -body {
    cinder::sweep::main {-cell cinder_lrffdt_1b -extracted build/extracted/cinder_lrffdt_1b.spice}
} -cleanup sweep_tgff -returnCodes error -result {cinder_lrffdt_1b's extracted sweep keeps today's CLK-low width: give it as -clock-low PS, from make clock-low}

tcltest::test sweep-dt-3 {its deck keeps the fast and slow device types} -body {
    if {![info exists env(PDK_ROOT)]} {
        set env(PDK_ROOT) /opt/pdk
    }
    cinder::sweep::select cinder_lrffdt_1b
    set cinder::sweep::netlist ""
    set text [cinder::sweep::deck {tt_025C_1v80 tt 1.8 25} [list [cinder::sweep::cdl_widths [file join $sweep_root cells cinder_lrffdt_1b.cdl]]] "gmin=1e-15" 1p]
    list [regexp -line {^XMN12 Q S VGND VGND sky130_fd_pr__nfet_01v8_lvt W=\{wn12\} L=0\.15$} $text] \
        [regexp -line {^XMP1 DB D X VPWR sky130_fd_pr__pfet_01v8_hvt W=0\.84 L=0\.15$} $text] \
        [regexp -line {^\.tran 1p 27n 0 1p$} $text]
} -cleanup sweep_tgff -result {1 1 1}
