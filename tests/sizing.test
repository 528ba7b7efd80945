# Sizing sweep: limits, deck source, ngspice measures and the pick

set sizing_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $sizing_root sizing sizing.tcl]
set sizing_cases [file join $sizing_root tests cases]

proc sizing_case {name} {
    set channel [open [file join $::sizing_cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# Imbalance and the limit

tcltest::test sizing-imbalance-1 {imbalance is the difference over the mean} -body {
    format %.4f [cinder::sizing::imbalance 110.0 90.0]
} -result 20.0000

tcltest::test sizing-imbalance-2 {imbalance does not depend on which edge is slower} -body {
    expr {[cinder::sizing::imbalance 90.0 110.0] == [cinder::sizing::imbalance 110.0 90.0]}
} -result 1

tcltest::test sizing-imbalance-3 {exactly at the limit meets it} -body {
    cinder::sizing::meets [cinder::sizing::imbalance 102.5 97.5] 5
} -result 1

tcltest::test sizing-imbalance-4 {just past the limit misses it} -body {
    cinder::sizing::meets [cinder::sizing::imbalance 102.51 97.49] 5
} -result 0

tcltest::test sizing-imbalance-5 {a zero delay is an error} -body {
    cinder::sizing::imbalance 0 97.5
} -returnCodes error -match glob -result {*not a positive number*}

tcltest::test sizing-imbalance-6 {a missing delay is an error} -body {
    cinder::sizing::imbalance 102.5 {}
} -returnCodes error -match glob -result {*not a positive number*}

tcltest::test sizing-meets-1 {a limit that is not a number is an error} -body {
    cinder::sizing::meets 4.0 five
} -returnCodes error -match glob -result {*not a comparison of numbers*}

# Worst corner

tcltest::test sizing-worst-1 {worst corner, larger value second} -body {
    cinder::sizing::worst_corner {tt_025C_1v80 2.5 ss_100C_1v60 4.75}
} -result {ss_100C_1v60 4.75}

tcltest::test sizing-worst-2 {worst corner, larger value first} -body {
    cinder::sizing::worst_corner {ss_100C_1v60 4.75 tt_025C_1v80 2.5}
} -result {ss_100C_1v60 4.75}

tcltest::test sizing-worst-3 {a corner without a number is an error} -body {
    cinder::sizing::worst_corner {tt_025C_1v80 2.5 ss_100C_1v60 failed}
} -returnCodes error -match glob -result {*ss_100C_1v60 has no number*}

tcltest::test sizing-worst-4 {no corner is an error} -body {
    cinder::sizing::worst_corner {}
} -returnCodes error -result {worst_corner: no corner}

# Least worst-corner imbalance

tcltest::test sizing-least-1 {least imbalance, smaller second} -body {
    lindex [cinder::sizing::least {{a 3.2 2.50} {b 1.9 3.10}}] 0
} -result b

tcltest::test sizing-least-2 {least imbalance, smaller first} -body {
    lindex [cinder::sizing::least {{b 1.9 3.10} {a 3.2 2.50}}] 0
} -result b

tcltest::test sizing-least-3 {a tie goes to the smaller width, smaller second} -body {
    lindex [cinder::sizing::least {{a 1.9 3.10} {b 1.9 2.50}}] 0
} -result b

tcltest::test sizing-least-4 {a tie goes to the smaller width, smaller first} -body {
    lindex [cinder::sizing::least {{b 1.9 2.50} {a 1.9 3.10}}] 0
} -result b

tcltest::test sizing-least-5 {a candidate without a number is an error} -body {
    cinder::sizing::least {{a 1.9 2.50} {b {} 2.50}}
} -returnCodes error -match glob -result {*b has no number*}

tcltest::test sizing-least-6 {no candidate is an error} -body {
    cinder::sizing::least {}
} -returnCodes error -result {least: no candidate}

# ngspice measures

tcltest::test sizing-measures-1 {rise, fall and imbalance of two copies} -body {
    set measures [cinder::sizing::parse_measures [sizing_case sizing_edges_ok.out]]
    lmap index {0 1} {
        lassign [cinder::sizing::copy_edges $measures $index 1.8] rise fall imbalance
        format "%.1f %.1f %.3f" [expr {$rise * 1e12}] [expr {$fall * 1e12}] $imbalance
    }
} -result {{184.6 164.6 11.456} {170.0 180.0 5.714}}

tcltest::test sizing-measures-2 {a failed measure is an error} -body {
    set measures [cinder::sizing::parse_measures [sizing_case sizing_edges_failed.out]]
    cinder::sizing::copy_edges $measures 0 1.8
} -returnCodes error -result {measure fall_0 is missing from the ngspice output}

tcltest::test sizing-measures-3 {a garbled result is an error} -body {
    set measures [cinder::sizing::parse_measures [sizing_case sizing_edges_garbled.out]]
    cinder::sizing::copy_edges $measures 0 1.8
} -returnCodes error -result {measure after_0 is missing from the ngspice output}

tcltest::test sizing-measures-4 {a truncated value is not taken as a delay} -body {
    set measures [cinder::sizing::parse_measures [sizing_case sizing_edges_garbled.out]]
    cinder::sizing::measure $measures fall_0
} -returnCodes error -result {measure fall_0 is missing from the ngspice output}

tcltest::test sizing-measures-5 {a copy that was not loaded with 0 is an error} -body {
    set measures [cinder::sizing::parse_measures [sizing_case sizing_edges_unloaded.out]]
    cinder::sizing::copy_edges $measures 0 1.8
} -returnCodes error -match glob -result {copy 0: Q is 1.79* V before the rising capture, not 0}

tcltest::test sizing-measures-6 {a copy that is not in the output is an error} -body {
    set measures [cinder::sizing::parse_measures [sizing_case sizing_edges_ok.out]]
    cinder::sizing::copy_edges $measures 2 1.8
} -returnCodes error -result {measure before_2 is missing from the ngspice output}

tcltest::test sizing-measures-7 {empty output is an error} -body {
    cinder::sizing::copy_edges [cinder::sizing::parse_measures ""] 0 1.8
} -returnCodes error -result {measure before_0 is missing from the ngspice output}

tcltest::test sizing-measures-8 {a measure ngspice marks as failed is an error} -body {
    cinder::sizing::measure [cinder::sizing::parse_measures "rise_0 = failed"] rise_0
} -returnCodes error -result {measure rise_0 failed in ngspice (failed)}

# Limits file

tcltest::test sizing-limits-1 {row limit and corners in the row's order} -body {
    cinder::sizing::read_row [file join $sizing_cases sizing_limits.toml] cell_imbalance
} -result {max 5 corners {{ss_100C_1v60 ss 1.6 100} {tt_025C_1v80 tt 1.8 25}}}

tcltest::test sizing-limits-2 {a corner the file does not define is an error} -body {
    cinder::sizing::read_row [file join $sizing_cases sizing_limits.toml] cell_unknown_corner
} -returnCodes error -result {limits: row cell_unknown_corner names corner nokit_025C_1v80, which is not defined}

tcltest::test sizing-limits-3 {a row without a limit is an error} -body {
    cinder::sizing::read_row [file join $sizing_cases sizing_limits.toml] cell_no_max
} -returnCodes error -result {limits: row cell_no_max has no max}

tcltest::test sizing-limits-4 {an unknown row is an error} -body {
    cinder::sizing::read_row [file join $sizing_cases sizing_limits.toml] cell_skew
} -returnCodes error -result {limits: no row named cell_skew}

tcltest::test sizing-limits-5 {a missing file is an error} -body {
    cinder::sizing::read_row [file join $sizing_cases sizing_absent.toml] cell_imbalance
} -returnCodes error -match glob -result {limits: cannot read *}

# Deck source

tcltest::test sizing-subckt-1 {swept widths become parameters} -body {
    cinder::sizing::cell_subckt [file join $sizing_cases sizing_cell.cdl] pair {MN2 wn MP2 wp}
} -result {.subckt pair_sized A Y VPWR VGND wn=1 wp=1
XMN1 B A VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP1 B A VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.63 L=0.15
XMN2 Y B VGND VGND sky130_fd_pr__nfet_01v8 W={wn} L=0.15
XMP2 Y B VPWR VPWR sky130_fd_pr__pfet_01v8 W={wp} L=0.15
.ends pair_sized}

tcltest::test sizing-subckt-2 {a swept device the cell lacks is an error} -body {
    cinder::sizing::cell_subckt [file join $sizing_cases sizing_cell.cdl] pair {MN9 wn}
} -returnCodes error -result {cell_subckt: device MN9 is not in pair}

tcltest::test sizing-subckt-3 {a device line without a width is an error} -body {
    cinder::sizing::cell_subckt [file join $sizing_cases sizing_cell_garbled.cdl] pair {}
} -returnCodes error -match glob -result {cell_subckt: cannot parse 'MP1 B A VPWR VPWR pfet_01v8 L=0.15'*}

tcltest::test sizing-subckt-4 {a model outside the kit's fets is an error} -body {
    cinder::sizing::cell_subckt [file join $sizing_cases sizing_cell_nokit.cdl] pair {}
} -returnCodes error -result {cell_subckt: model nokit_nfet of MN1 is not one we size with}

tcltest::test sizing-subckt-5 {a cell that is not in the file is an error} -body {
    cinder::sizing::cell_subckt [file join $sizing_cases sizing_cell.cdl] cinder_tgff_1b {}
} -returnCodes error -match glob -result {cell_subckt: no complete subcircuit cinder_tgff_1b in *}

# Leakage states

tcltest::test sizing-leakage-1 {eight states in pW} -body {
    dict get [cinder::floor::leakage [sizing_case sizing_leakage_ok.out] 1.8] c1d0q1
} -result 1.088000e+01

tcltest::test sizing-leakage-2 {a missing state is an error} -body {
    cinder::floor::leakage [sizing_case sizing_leakage_missing.out] 1.8
} -returnCodes error -result {measure leak_c1d0q1 is missing from the ngspice output}

tcltest::test sizing-leakage-3 {a copy outside its state is an error} -body {
    cinder::floor::leakage [sizing_case sizing_leakage_wrong_state.out] 1.8
} -returnCodes error -result {state c0d1q1: Q is 9.000000e-01 V}

tcltest::test sizing-leakage-4 {a zero leakage is an error} -body {
    cinder::floor::leakage [string map {1.088000e+01 0.0} [sizing_case sizing_leakage_ok.out]] 1.8
} -returnCodes error -result {state c1d0q1: leakage 0.0 pW is not positive}

tcltest::test sizing-leakage-5 {smallest state, smaller second} -body {
    cinder::floor::least_state {c0d0q1 11.54 c1d0q1 10.88}
} -result {c1d0q1 10.88}

tcltest::test sizing-leakage-6 {smallest state, smaller first} -body {
    cinder::floor::least_state {c1d0q1 10.88 c0d0q1 11.54}
} -result {c1d0q1 10.88}

tcltest::test sizing-leakage-7 {a state without a number is an error} -body {
    cinder::floor::least_state {c1d0q1 10.88 c0d0q1 {}}
} -returnCodes error -result {least_state: c0d0q1 has no number ()}

tcltest::test sizing-leakage-8 {the nodes set for CLK high follow the stored value, not D} -body {
    dict get [cinder::floor::nodes 1 0 1 1.8] MB
} -result 1.8

# Extracted netlist with swept widths

set sizing_pair_swept {MN2 wn2 MP2 wp2}

tcltest::test sizing-extracted-1 {the swept devices take their widths as parameters} -body {
    set text [cinder::sizing::extracted_subckt [file join $sizing_cases sizing_pair_extracted.spice] \
        [file join $sizing_cases sizing_cell.cdl] pair $sizing_pair_swept]
    list [regexp -line {^\.subckt pair_sized A Y VPWR VGND wn2=1 wp2=1$} $text] \
        [regexp -line {^X2 Y__label1xt0 b .* w=\{wn2\} l=0\.15$} $text] \
        [regexp -line {^X3 .* ad=\{0\.2\*wp2/0\.84\} pd=\{1\.3\+2\*\(wp2-0\.84\)\} .* w=\{wp2\} l=0\.15$} $text] \
        [regexp -line {^X0 .* w=0\.42 l=0\.15$} $text] [regexp -line {^Rw0 } $text]
} -result {1 1 1 1 1}

tcltest::test sizing-extracted-2 {a device of the schematic with two matches wider than it in all is an error} -body {
    cinder::sizing::extracted_subckt [file join $sizing_cases sizing_pair_extracted_twice.spice] \
        [file join $sizing_cases sizing_cell.cdl] pair $sizing_pair_swept
} -returnCodes error -match glob -result {*MN2 matches 2 devices in *, of 0.840 um in all against its 0.420 um}

tcltest::test sizing-extracted-11 {a device drawn in fingers that add up to its width gives each finger its share} -body {
    set text [cinder::sizing::extracted_subckt [file join $sizing_cases sizing_pair_extracted_fingers.spice] \
        [file join $sizing_cases sizing_cell.cdl] pair $sizing_pair_swept]
    list [regexp -line {^X3 .* ad=\{0\.1\*wp2/0\.84\} pd=\{0\.9\+2\*\(wp2\*0\.42/0\.84-0\.42\)\} .* w=\{wp2\*0\.42/0\.84\} l=0\.15$} $text] \
        [regexp -line {^X5 .* as=\{0\.1\*wp2/0\.84\} ps=\{0\.9\+2\*\(wp2\*0\.42/0\.84-0\.42\)\} w=\{wp2\*0\.42/0\.84\} l=0\.15$} $text] \
        [regexp -line {^X2 .* w=\{wn2\} l=0\.15$} $text]
} -result {1 1 1}

tcltest::test sizing-extracted-12 {fingers 0.001 um past the schematic's width in all are an error} -body {
    cinder::sizing::extracted_subckt [file join $sizing_cases sizing_pair_extracted_fingers_over.spice] \
        [file join $sizing_cases sizing_cell.cdl] pair $sizing_pair_swept
} -returnCodes error -match glob -result {*MP2 matches 2 devices in *, of 0.841 um in all against its 0.840 um}

tcltest::test sizing-extracted-13 {the fingers at the parameter's schematic value simulate at their drawn widths} -body {
    set text [cinder::sizing::extracted_subckt [file join $sizing_cases sizing_pair_extracted_fingers.spice] \
        [file join $sizing_cases sizing_cell.cdl] pair $sizing_pair_swept]
    regexp -line {^X3 .* w=\{(\S+)\} l=0\.15$} $text -> share
    set wp2 0.84
    format %.3f [expr [string map {wp2 $wp2} $share]]
} -result 0.420

tcltest::test sizing-extracted-3 {a swept device missing from the layout is an error} -body {
    cinder::sizing::extracted_subckt [file join $sizing_cases sizing_pair_extracted_short.spice] \
        [file join $sizing_cases sizing_cell.cdl] pair $sizing_pair_swept
} -returnCodes error -match glob -result {*no device of * matches MP2}

tcltest::test sizing-extracted-4 {a netlist cut off before .ends is an error} -body {
    cinder::sizing::extracted_subckt [file join $sizing_cases sizing_pair_extracted_cut.spice] \
        [file join $sizing_cases sizing_cell.cdl] pair $sizing_pair_swept
} -returnCodes error -match glob -result {*no complete subcircuit pair*}

tcltest::test sizing-extracted-5 {a missing netlist is an error} -body {
    cinder::sizing::extracted_subckt [file join $sizing_cases no_such.spice] \
        [file join $sizing_cases sizing_cell.cdl] pair $sizing_pair_swept
} -returnCodes error -match glob -result {*cannot read*}

tcltest::test sizing-extracted-6 {a swept device missing from the schematic is an error} -body {
    cinder::sizing::extracted_subckt [file join $sizing_cases sizing_pair_extracted.spice] \
        [file join $sizing_cases sizing_cell.cdl] pair {MN7 wn7}
} -returnCodes error -match glob -result {*no transistor MN7*}

tcltest::test sizing-extracted-7 {nets are told apart by name, not by the order of drain and source} -body {
    cinder::sizing::device_key [file join $sizing_cases sizing_cell.cdl] pair MP2
} -result {p b {vpwr y}}

tcltest::test sizing-extracted-8 {a swept device of another threshold keeps its model} -body {
    set text [cinder::sizing::extracted_subckt [file join $sizing_cases sizing_pair_extracted_dt.spice] \
        [file join $sizing_cases sizing_pair_dt.cdl] pair $sizing_pair_swept]
    list [regexp -line {^X2 Y__label1xt0 b \S+ \S+ sky130_fd_pr__nfet_01v8_lvt .* w=\{wn2\} l=0\.15$} $text] \
        [regexp -line {^X3 .* sky130_fd_pr__pfet_01v8 .* w=\{wp2\} l=0\.15$} $text] \
        [regexp -line {^X1 .* sky130_fd_pr__pfet_01v8_hvt .* w=0\.63 l=0\.15$} $text]
} -result {1 1 1}

tcltest::test sizing-extracted-9 {a swept device drawn with another threshold than the schematic's is an error} -body {
    cinder::sizing::extracted_subckt [file join $sizing_cases sizing_pair_extracted.spice] \
        [file join $sizing_cases sizing_pair_dt.cdl] pair $sizing_pair_swept
} -returnCodes error -match glob -result {extracted_subckt: MN2 is sky130_fd_pr__nfet_01v8_lvt in *sizing_pair_dt.cdl but X2 is sky130_fd_pr__nfet_01v8 in *}

tcltest::test sizing-extracted-10 {the same mismatch the other way round is an error} -body {
    cinder::sizing::extracted_subckt [file join $sizing_cases sizing_pair_extracted_dt.spice] \
        [file join $sizing_cases sizing_cell.cdl] pair $sizing_pair_swept
} -returnCodes error -match glob -result {extracted_subckt: MN2 is sky130_fd_pr__nfet_01v8 in *sizing_cell.cdl but X2 is sky130_fd_pr__nfet_01v8_lvt in *}

tcltest::test sizing-subckt-6 {the schematic keeps the fast and slow device types} -body {
    cinder::sizing::cell_subckt [file join $sizing_cases sizing_pair_dt.cdl] pair {MN2 wn}
} -result {.subckt pair_sized A Y VPWR VGND wn=1
XMN1 B A VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP1 B A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.63 L=0.15
XMN2 Y B VGND VGND sky130_fd_pr__nfet_01v8_lvt W={wn} L=0.15
XMP2 Y B VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
.ends pair_sized}

tcltest::test sizing-shift-1 {the doubled-phase shift is over the settled delay} -body {
    list [cinder::sizing::phase_shift 200.0 201.0] [format %.4f [cinder::sizing::phase_shift 201.0 200.0]]
} -result {0.5 0.4975}

tcltest::test sizing-shift-2 {a shift of an infinite delay is an error} -body {
    cinder::sizing::phase_shift inf 3.07e-10
} -returnCodes error -result {phase_shift: delay 'inf' is not a positive number}
