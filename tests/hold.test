# Hold-state bench: stimulus, decks, ngspice output and the judging

set hold_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $hold_root study hold.tcl]
set hold_cases [file join $hold_root tests cases]

proc hold_case {name} {
    set channel [open [file join $::hold_cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

proc hold_devices {{file hold_cell.cdl}} {
    return [cinder::study::devices [file join $::hold_cases $file] hold_pair]
}

proc hold_copy {name} {
    foreach copy [cinder::study::hold::copies] {
        if {[dict get $copy name] eq $name} {
            return $copy
        }
    }
    error "no copy $name"
}

# A judged copy with only the fields that the rows read
proc hold_judged {name state args} {
    set copy [hold_copy $name]
    return [dict merge [dict create copy $copy name $name route [dict get $copy route] state $state \
        supply 1e-10 bound 1e-10 failing {} listed {} distance 0.0 distance_net Q \
        voltages {DB 0.043 Q 1.8}] $args]
}

# Copies and stimulus

tcltest::test hold-copies-1 {eight normal, 160 setup and twelve power-up copies} -body {
    set counts [dict create]
    foreach copy [cinder::study::hold::copies] {
        dict incr counts [dict get $copy route]
    }
    set counts
} -result {normal 8 setup 160 powerup 12}

tcltest::test hold-copies-2 {copy names are unique and short enough for the device listing} -body {
    set names [lmap copy [cinder::study::hold::copies] {dict get $copy name}]
    list [expr {[llength [lsort -unique $names]] == [llength $names]}] \
        [tcl::mathfunc::max {*}[lmap name $names {string length $name}]]
} -result {1 9}

tcltest::test hold-copies-3 {setup offsets run from 350 ps before the edge to 30 ps after it} -body {
    set offsets [lmap offset $cinder::study::hold::offsets {expr {round($offset * 1e12)}}]
    list [lindex $offsets 0] [lindex $offsets end] [llength $offsets]
} -result {-350 30 20}

tcltest::test hold-states-1 {eight states named cCdDqQ} -body {
    cinder::study::hold::states
} -result {c0d0q0 c0d0q1 c0d1q0 c0d1q1 c1d0q0 c1d0q1 c1d1q0 c1d1q1}

tcltest::test hold-pwl-1 {edges are ramps centred on their times} -body {
    cinder::study::hold::pwl 0 {{10e-9 1} {12e-9 0}} 100e-12 1.8
} -result {PWL(0 0 1e-09 0 9.95e-09 0 1.005e-08 1.8 1.195e-08 1.8 1.205e-08 0)}

tcltest::test hold-pwl-2 {a high start ramps with the supply, and an edge to the same level is dropped} -body {
    cinder::study::hold::pwl 1 {{10e-9 1}} 100e-12 1.6
} -result {PWL(0 0 1e-09 1.6)}

tcltest::test hold-pwl-3 {overlapping edges are an error} -body {
    cinder::study::hold::pwl 0 {{10e-9 1} {10.05e-9 0}} 100e-12 1.8
} -returnCodes error -match glob -result {study: edge at 1.005e-08 s overlaps the one before}

tcltest::test hold-clock-1 {a clock stopped low falls after the last edge} -body {
    cinder::study::hold::clock_wave 0 100e-12 1.8
} -result {PWL(0 0 1e-09 0 1.095e-08 0 1.105e-08 1.8 1.195e-08 1.8 1.205e-08 0 1.295e-08 0 1.305e-08 1.8 1.395e-08 1.8 1.405e-08 0 1.495e-08 0 1.505e-08 1.8 1.595e-08 1.8 1.605e-08 0)}

tcltest::test hold-clock-2 {a clock stopped high stays high after the last edge} -body {
    cinder::study::hold::clock_wave 1 100e-12 1.8
} -result {PWL(0 0 1e-09 0 1.095e-08 0 1.105e-08 1.8 1.195e-08 1.8 1.205e-08 0 1.295e-08 0 1.305e-08 1.8 1.395e-08 1.8 1.405e-08 0 1.495e-08 0 1.505e-08 1.8)}

tcltest::test hold-supply-1 {power-up ends at the clock stop} -body {
    cinder::study::hold::supply 1e-9 1.8
} -result {PWL(0 0 1.5e-08 0 1.6e-08 1.8)}

tcltest::test hold-supply-2 {a ramp longer than the time before the clock stop is an error} -body {
    cinder::study::hold::supply 20e-9 1.8
} -returnCodes error -result {study: a 2e-08 s power-up ramp starts before time 0}

tcltest::test hold-data-1 {normal capture takes the opposite value first, then the stored one, then the final D} -body {
    cinder::study::hold::data [hold_copy nc1d0q1] 100e-12 1.8
} -result {PWL(0 0 1e-09 0 1.145e-08 0 1.155e-08 1.8 1.545e-08 1.8 1.555e-08 0)}

tcltest::test hold-data-2 {in the setup window D moves at the offset from the last edge} -body {
    cinder::study::hold::data [hold_copy s011m130] 100e-12 1.8
} -result {PWL(0 0 1e-09 0 1.482e-08 0 1.492e-08 1.8)}

# Nets

tcltest::test hold-nets-1 {nets, storage nodes and gate nets of a cell} -body {
    set devices [hold_devices]
    list [cinder::study::hold::nets $devices] [cinder::study::hold::storage $devices] \
        [cinder::study::hold::gates $devices]
} -result {{DB Q W} Q {D DB CLK}}

tcltest::test hold-lone-1 {one lone device per model and width, other thresholds included} -body {
    cinder::study::hold::lone_devices [hold_devices hold_cell_dt.cdl]
} -result {{pfet_01v8 0.84 0.15} {nfet_01v8 0.42 0.15} {pfet_01v8_hvt 0.84 0.15} {nfet_01v8_lvt 0.42 0.15}}

tcltest::test hold-lone-2 {a model without a kind is an error} -body {
    cinder::study::hold::kind nokit_nfet
} -returnCodes error -result {study: no kind known for model nokit_nfet}

# Decks

tcltest::test hold-deck-1 {the transient starts from 0 V with one thread and reads every node back} -body {
    set corner [cinder::study::corner tt_025C_1v80]
    set view [cinder::study::hold::view [file join $hold_cases hold_cell.cdl] hold_pair]
    set deck [cinder::study::hold::transient_deck hold_pair $view $corner \
        [list [hold_copy nc0d1q1] [hold_copy p11r100]]]
    list [string match "\\* *" [lindex [split $deck \n] 0]] \
        [regexp -line {^tran \S+ \S+ 0 \S+ uic$} $deck] \
        [regexp -line {^set num_threads=1$} $deck] \
        [regexp -line {^let e_p11r100_w = v\(xp11r100.w\)\[last\]$} $deck] \
        [regexp -line {^Vc_p11r100 clk_p11r100 0 PWL\(0 0 1.59e-08 0 1.6e-08 1.8\)$} $deck]
} -result {1 1 1 1 1}

tcltest::test hold-deck-2 {the operating point is seeded with the end point and holds a lone device per threshold} -body {
    set corner [cinder::study::corner tt_025C_1v80]
    set ends {nc1d1q0 {DB 0.0 Q 0.0 W 1.2} p00r100 {DB 1.8 Q 1.8 W 0.0}}
    set view [cinder::study::hold::view [file join $hold_cases hold_cell_dt.cdl] hold_pair]
    set deck [cinder::study::hold::op_deck hold_pair $view $corner \
        [list [hold_copy nc1d1q0] [hold_copy p00r100]] $ends]
    list [regexp -line {^\.nodeset v\(xnc1d1q0.db\)=0.0 v\(q_nc1d1q0\)=0.0 v\(xnc1d1q0.w\)=1.2$} $deck] \
        [regexp -line {^Xl_lone3 lone3 0 0 0 sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15$} $deck] \
        [regexp -line {^Xl_lone2 0 lone2 lone2 lone2 sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15$} $deck] \
        [regexp -line {^show m : id vgs vds vth$} $deck] \
        [regexp -line {^Vc_nc1d1q0 clk_nc1d1q0 0 1.8$} $deck] \
        [regexp {\nsave v\(xp00r100.w\)\n(save [^\n]+\n)*op\n} $deck]
} -result {1 1 1 1 1 1}

tcltest::test hold-deck-3 {a copy without an end point is an error} -body {
    set corner [cinder::study::corner tt_025C_1v80]
    set view [cinder::study::hold::view [file join $hold_cases hold_cell.cdl] hold_pair]
    cinder::study::hold::op_deck hold_pair $view $corner [list [hold_copy nc1d1q0]] {}
} -returnCodes error -result {study: no end point for copy nc1d1q0}

# Transient end points

tcltest::test hold-ends-1 {end voltages of two copies} -body {
    cinder::study::hold::end_points [hold_case hold_transient_ok.out] [hold_devices] \
        [list [hold_copy nc0d1q1] [hold_copy p01r1000]]
} -result {nc0d1q1 {DB 3.142011e-08 Q 1.799998e+00 W 5.121000e-02} p01r1000 {DB 2.700152e-06 Q 1.799991e+00 W -1.57310e-01}}

tcltest::test hold-ends-2 {a failed value is an error} -body {
    cinder::study::hold::end_points [hold_case hold_transient_failed.out] [hold_devices] \
        [list [hold_copy nc0d1q1] [hold_copy p01r1000]]
} -returnCodes error -result {measure e_p01r1000_q failed in ngspice (failed)}

tcltest::test hold-ends-3 {a garbled value is an error} -body {
    cinder::study::hold::end_points [hold_case hold_transient_garbled.out] [hold_devices] \
        [list [hold_copy nc0d1q1] [hold_copy p01r1000]]
} -returnCodes error -match glob -result {measure e_nc0d1q1_w *}

tcltest::test hold-ends-4 {a copy that is not in the output is an error} -body {
    cinder::study::hold::end_points [hold_case hold_transient_ok.out] [hold_devices] [list [hold_copy nc1d1q1]]
} -returnCodes error -result {measure e_nc1d1q1_db is missing from the ngspice output}

# Conduction

tcltest::test hold-conducts-1 {an nfet just past its threshold conducts} -body {
    cinder::study::hold::conducts 0.501 0.9 0.5
} -result 1

tcltest::test hold-conducts-2 {an nfet just short of its threshold does not} -body {
    cinder::study::hold::conducts 0.499 0.9 0.5
} -result 0

tcltest::test hold-conducts-3 {a device with its drain below its source conducts from the drain side} -body {
    cinder::study::hold::conducts 0.0 -1.0 0.5
} -result 1

tcltest::test hold-conducts-4 {a pfet as ngspice reports it, on and at VGS = 0} -body {
    list [cinder::study::hold::conducts 1.753 1.406 0.583] [cinder::study::hold::conducts -6.7e-08 1.8 0.526]
} -result {1 0}

tcltest::test hold-floating-1 {a chain of conducting devices drives a net} -body {
    cinder::study::hold::floating [hold_devices] {MN1 MP2 MN2 MN3}
} -result {}

tcltest::test hold-floating-2 {a net reached only through off devices floats} -body {
    cinder::study::hold::floating [hold_devices] {MP2}
} -result {DB W}

# Device listing

tcltest::test hold-listing-1 {figures of every listed device} -body {
    dict get [cinder::study::hold::listing [hold_case hold_op_ok.out]] m.xnc0d1q1.xmn2
} -result {tail msky1 id 3.01891e-14 vgs -0.0504 vds 1.7496 vth 0.781699}

tcltest::test hold-listing-2 {a row with a value missing is an error} -body {
    cinder::study::hold::listing [string map {3.1e-08 {}} [hold_case hold_op_ok.out]]
} -returnCodes error -match glob -result {study: garbled device listing line 'vds *'}

tcltest::test hold-listing-3 {a value that is not a number is an error} -body {
    cinder::study::hold::listing [string map {0.790102 nan} [hold_case hold_op_ok.out]]
} -returnCodes error -result {study: device m.xnc0d1q1.xmn3 has vth 'nan' in the listing, not a number}

tcltest::test hold-listing-4 {a listing cut short is an error} -body {
    cinder::study::hold::listing [string map {{hold device listing ends} {}} [hold_case hold_op_ok.out]]
} -returnCodes error -result {study: the device listing is missing or cut short}

tcltest::test hold-listing-5 {a device listed under another name than its model's is an error} -body {
    set text [string map {xmn2.msky1 xmn2.xsub1} [hold_case hold_op_ok.out]]
    cinder::study::hold::device_figures [cinder::study::hold::listing $text] nc0d1q1 MN2 nfet_01v8
} -returnCodes error -result {study: m.xnc0d1q1.xmn2 is listed as xsub1, not as nfet_01v8}

tcltest::test hold-listing-6 {a device listed twice is an error} -body {
    cinder::study::hold::listing [string map {xmn3.msky1 xmn2.msky1} [hold_case hold_op_ok.out]]
} -returnCodes error -result {study: device m.xnc0d1q1.xmn2 is listed twice}

tcltest::test hold-listing-7 {a device missing from the listing is an error} -body {
    cinder::study::hold::device_figures [cinder::study::hold::listing [hold_case hold_op_ok.out]] nc0d1q1 MN4 nfet_01v8
} -returnCodes error -result {study: m.xnc0d1q1.xmn4.msky130_fd_pr__nfet_01v8 is missing from the device listing}

# One copy at its operating point

tcltest::test hold-judge-1 {state, bound, floating nets and the storage distance of one copy} -body {
    set result [cinder::study::hold::judge [hold_case hold_op_ok.out] [hold_devices] 1.8 [list [hold_copy nc0d1q1]]]
    set copy [lindex [dict get $result copies] 0]
    list [dict get $copy state] [format %.3e [dict get $copy bound]] [format %.3e [dict get $copy supply]] \
        [dict get $copy failing] [dict get $copy listed] [format %.5f [dict get $copy distance]] \
        [lmap device {MP1 MN1 MP2 MN2 MN3} {dict get $copy devices $device on}]
} -result {c0d1q1 2.716e-10 3.102e-10 {} W 0.00006 {0 1 1 0 0}}

tcltest::test hold-judge-2 {a gate net held only through a device at VGS = 0 floats and fails} -body {
    set text [string map {{-6.71144e-08                   1.8 } {-6.71144e-08                0.0001 }} [hold_case hold_op_ok.out]]
    set result [cinder::study::hold::judge $text [hold_devices] 1.8 [list [hold_copy nc0d1q1]]]
    set copy [lindex [dict get $result copies] 0]
    list [dict get $copy failing] [dict get $copy listed]
} -result {DB W}

tcltest::test hold-judge-3 {a missing node voltage is an error} -body {
    cinder::study::hold::judge [string map {v_nc0d1q1_q v_nc0d1q1_qq} [hold_case hold_op_ok.out]] \
        [hold_devices] 1.8 [list [hold_copy nc0d1q1]]
} -returnCodes error -result {measure v_nc0d1q1_q is missing from the ngspice output}

tcltest::test hold-judge-4 {a lone device that draws no current is an error} -body {
    cinder::study::hold::judge [string map {-3.01902e-11 0.0} [hold_case hold_op_ok.out]] \
        [hold_devices] 1.8 [list [hold_copy nc0d1q1]]
} -returnCodes error -result {study: lone device nfet_01v8 0.42 0.15 draws -0.0 A, not a positive current}

tcltest::test hold-judge-5 {Q below half of VDD puts the copy in the q0 state} -body {
    set text [string map {{v_nc0d1q1_q = 1.799999e+00} {v_nc0d1q1_q = 0.899e+00}} [hold_case hold_op_ok.out]]
    set result [cinder::study::hold::judge $text [hold_devices] 1.8 [list [hold_copy nc0d1q1]]]
    dict get [lindex [dict get $result copies] 0] state
} -result c0d1q0

# Rows

tcltest::test hold-rails-1 {a storage node at 10 % of VDD meets the row} -body {
    lindex [cinder::study::hold::rails_row [list [hold_judged nc0d0q0 c0d0q0 distance 10.0]] 10.0] 0
} -result pass

tcltest::test hold-rails-2 {a storage node at 10.1 % of VDD misses it} -body {
    lindex [cinder::study::hold::rails_row [list [hold_judged nc0d0q0 c0d0q0 distance 10.1]] 10.0] 0
} -result miss

tcltest::test hold-rails-3 {the farthest node decides, farther one second} -body {
    lindex [cinder::study::hold::rails_row [list [hold_judged nc0d0q0 c0d0q0 distance 0.5] \
        [hold_judged s011m130 c1d1q0 distance 27.8 distance_net M]] 10.0] 1
} -result {M at 27.80 % of VDD from its rail in c1d1q0 (loaded 0, D moved 130 ps before the edge)}

tcltest::test hold-rails-4 {the farthest node decides, farther one first} -body {
    lindex [cinder::study::hold::rails_row [list [hold_judged s011m130 c1d1q0 distance 27.8 distance_net M] \
        [hold_judged nc0d0q0 c0d0q0 distance 0.5]] 10.0] 1
} -result {M at 27.80 % of VDD from its rail in c1d1q0 (loaded 0, D moved 130 ps before the edge)}

tcltest::test hold-rails-5 {no copy is an error} -body {
    cinder::study::hold::rails_row {} 10.0
} -returnCodes error -result {study: rails: no copy}

tcltest::test hold-distance-1 {distance from the nearer rail, below ground too} -body {
    list [format %.2f [cinder::study::hold::distance 1.7 1.8]] [format %.2f [cinder::study::hold::distance -0.16 1.6]]
} -result {5.56 10.00}

tcltest::test hold-dc-1 {a supply current of exactly twice the bound meets the row} -body {
    lindex [cinder::study::hold::dc_path_row [list [hold_judged nc0d0q0 c0d0q0 supply 2e-10 bound 1e-10]]] 0
} -result pass

tcltest::test hold-dc-2 {a supply current just past twice the bound misses it} -body {
    lindex [cinder::study::hold::dc_path_row [list [hold_judged nc0d0q0 c0d0q0 supply 2.02e-10 bound 1e-10]]] 0
} -result miss

tcltest::test hold-dc-3 {the largest ratio decides, largest second} -body {
    cinder::study::hold::dc_path_row [list [hold_judged nc0d0q0 c0d0q0 supply 5e-10 bound 1e-9] \
        [hold_judged p11r100 c1d1q1 supply 4e-10 bound 1e-10]]
} -result {miss {0.400 nA against 2 x 0.100 nA in c1d1q1 (power-up over 0.1 ns)}}

tcltest::test hold-dc-4 {the largest ratio decides, largest first} -body {
    cinder::study::hold::dc_path_row [list [hold_judged p11r100 c1d1q1 supply 4e-10 bound 1e-10] \
        [hold_judged nc0d0q0 c0d0q0 supply 5e-10 bound 1e-9]]
} -result {miss {0.400 nA against 2 x 0.100 nA in c1d1q1 (power-up over 0.1 ns)}}

tcltest::test hold-landed-1 {copies of a route in a state, largest ratio first, in both orders} -body {
    set low [hold_judged s000m350 c0d0q0 supply 1e-10]
    set high [hold_judged s000m330 c0d0q0 supply 3e-10]
    list [lmap copy [cinder::study::hold::landed [list $low $high] setup c0d0q0] {dict get $copy name}] \
        [lmap copy [cinder::study::hold::landed [list $high $low] setup c0d0q0] {dict get $copy name}]
} -result {{s000m330 s000m350} {s000m330 s000m350}}

tcltest::test hold-floating-row-1 {no failing net passes} -body {
    cinder::study::hold::floating_row [list [hold_judged nc0d0q0 c0d0q0 listed {W G}]]
} -result {pass {no floating gate or storage node in 1 copies}}

tcltest::test hold-floating-row-2 {a failing net misses, with its state and routes} -body {
    cinder::study::hold::floating_row [list [hold_judged nc1d0q1 c1d0q1 failing DB] \
        [hold_judged s101m050 c1d0q1 failing DB] [hold_judged nc0d0q0 c0d0q0]]
} -result {miss {floating DB at 0.043 V in c1d0q1 (normal capture, setup window)}}

# Known misses of the floating row, judged per net and state

tcltest::test hold-known-1 {the listed floating node of the LRFF at tt and ss, and none elsewhere} -body {
    list [cinder::study::hold::known_floating cinder_lrff_1b tt_025C_1v80] \
        [cinder::study::hold::known_floating cinder_lrff_1b ss_100C_1v60] \
        [cinder::study::hold::known_floating cinder_lrff_1b ff_n40C_1v95] \
        [cinder::study::hold::known_floating cinder_tcff_1b tt_025C_1v80]
} -result {{{c1d0q1 DB study:lrff:floating}} {{c1d0q1 DB study:lrff:floating}} {} {}}

tcltest::test hold-known-2 {a known node that is not five fields is an error} -setup {
    set saved $cinder::study::hold::known_floating
    set cinder::study::hold::known_floating {{cinder_lrff_1b tt_025C_1v80 c1d0q1 DB}}
} -body {
    cinder::study::hold::known_floating cinder_lrff_1b tt_025C_1v80
} -cleanup {
    set cinder::study::hold::known_floating $saved
} -returnCodes error -result {study: known floating node 'cinder_lrff_1b tt_025C_1v80 c1d0q1 DB' is not {cell corner state net row}}

tcltest::test hold-floating-row-3 {the listed node in its state is a known miss, named as such} -body {
    cinder::study::hold::floating_row [list [hold_judged nc1d0q1 c1d0q1 failing DB] \
        [hold_judged s101m050 c1d0q1 failing DB] [hold_judged nc0d0q0 c0d0q0]] \
        [cinder::study::hold::known_floating cinder_lrff_1b tt_025C_1v80]
} -result {known {floating DB at 0.043 V in c1d0q1 (normal capture, setup window), listed as study:lrff:floating}}

tcltest::test hold-floating-row-4 {the listed node in another state misses} -body {
    cinder::study::hold::floating_row [list [hold_judged nc1d0q1 c1d0q1] [hold_judged nc1d1q1 c1d1q1 failing DB]] \
        [cinder::study::hold::known_floating cinder_lrff_1b tt_025C_1v80]
} -result {miss {floating DB at 0.043 V in c1d1q1 (normal capture)}}

tcltest::test hold-floating-row-5 {another node in the listed state misses} -body {
    cinder::study::hold::floating_row [list [hold_judged nc1d0q1 c1d0q1 failing M voltages {M 0.014 DB 0.043 Q 1.8}]] \
        [cinder::study::hold::known_floating cinder_lrff_1b tt_025C_1v80]
} -result {miss {floating M at 0.014 V in c1d0q1 (normal capture)}}

tcltest::test hold-floating-row-6 {a new node beside the listed one misses, in both orders} -body {
    set known [cinder::study::hold::known_floating cinder_lrff_1b tt_025C_1v80]
    set listed [hold_judged nc1d0q1 c1d0q1 failing DB]
    set new [hold_judged nc1d1q0 c1d1q0 failing M voltages {M 0.014 DB 1.8 Q 0.0}]
    list [cinder::study::hold::floating_row [list $listed $new] $known] \
        [cinder::study::hold::floating_row [list $new $listed] $known]
} -result [lrepeat 2 {miss {floating M at 0.014 V in c1d1q0 (normal capture); known miss DB at 0.043 V in c1d0q1 (normal capture), listed as study:lrff:floating}}]

tcltest::test hold-floating-row-7 {the listed node in its state at a corner that does not list it misses} -body {
    lindex [cinder::study::hold::floating_row [list [hold_judged nc1d0q1 c1d0q1 failing DB]] \
        [cinder::study::hold::known_floating cinder_lrff_1b ff_n40C_1v95]] 0
} -result miss

tcltest::test hold-floating-row-8 {a listed node that no longer floats is named in a pass} -body {
    cinder::study::hold::floating_row [list [hold_judged nc1d0q1 c1d0q1]] \
        [cinder::study::hold::known_floating cinder_lrff_1b tt_025C_1v80]
} -result {pass {no floating gate or storage node in 1 copies; DB in c1d0q1 (study:lrff:floating) no longer floats}}

tcltest::test hold-floating-row-9 {a floating net without a voltage is an error} -body {
    cinder::study::hold::floating_row [list [hold_judged nc1d0q1 c1d0q1 failing M]] \
        [cinder::study::hold::known_floating cinder_lrff_1b tt_025C_1v80]
} -returnCodes error -result {study: copy nc1d0q1 has no voltage of its floating net M}

tcltest::test hold-rows-2 {the rows of the listed cell and corner read the known miss, others miss} -body {
    set judged [lmap state [cinder::study::hold::states] {hold_judged n$state $state}]
    lset judged 5 [hold_judged nc1d0q1 c1d0q1 failing DB]
    list [lindex [dict get [cinder::study::hold::rows $judged cinder_lrff_1b ss_100C_1v60] floating] 0] \
        [lindex [dict get [cinder::study::hold::rows $judged cinder_tcff_1b ss_100C_1v60] floating] 0] \
        [lindex [dict get [cinder::study::hold::rows $judged] floating] 0]
} -result {known miss miss}

tcltest::test hold-rows-3 {from an operating point: a node listed in its state is known, in another state it misses} -setup {
    set saved $cinder::study::hold::known_floating
} -body {
    set text [string map {{-6.71144e-08                   1.8 } {-6.71144e-08                0.0001 }} [hold_case hold_op_ok.out]]
    set judged [dict get [cinder::study::hold::judge $text [hold_devices] 1.8 [list [hold_copy nc0d1q1]]] copies]
    set cinder::study::hold::known_floating {{hold_pair tt_025C_1v80 c0d1q1 DB test:listed}}
    set here [dict get [cinder::study::hold::rows $judged hold_pair tt_025C_1v80] floating]
    set cinder::study::hold::known_floating {{hold_pair tt_025C_1v80 c1d0q1 DB test:listed}}
    set elsewhere [dict get [cinder::study::hold::rows $judged hold_pair tt_025C_1v80] floating]
    list [lindex $here 0] [lindex $elsewhere 0] [string match "floating DB at * V in c0d1q1 (normal capture)" [lindex $elsewhere 1]]
} -cleanup {
    set cinder::study::hold::known_floating $saved
} -result {known miss 1}

tcltest::test hold-state-table-2 {a known floating net is marked in the state table} -body {
    set judged [list [hold_judged nc1d0q1 c1d0q1 failing DB] [hold_judged nc1d1q1 c1d1q1 failing DB]]
    set lines [split [cinder::study::hold::state_table $judged [cinder::study::hold::known_floating cinder_lrff_1b tt_025C_1v80]] \n]
    list [lindex [split [lindex $lines [lsearch $lines "| c1d0q1 | normal capture *"]] |] 7] \
        [lindex [split [lindex $lines [lsearch $lines "| c1d1q1 | normal capture *"]] |] 7]
} -result {{ DB (known miss) } { DB }}

tcltest::test hold-verdict-1 {a known miss reads as such, and an unknown verdict is an error} -body {
    list [cinder::study::verdict_text known] [cinder::study::verdict_text miss] [catch {cinder::study::verdict_text fine} message] $message
} -result {{known miss} miss 1 {study: verdict 'fine' is not pass, known or miss}}

tcltest::test hold-rows-1 {a state the normal capture missed fails every row} -body {
    set judged {}
    foreach state [cinder::study::hold::states] {
        lappend judged [hold_judged n$state $state]
    }
    lset judged 3 [hold_judged nc0d1q1 c0d1q0]
    dict get [cinder::study::hold::rows $judged] rails
} -result {miss {normal capture missed: c0d1q1 ended in c0d1q0}}

tcltest::test hold-unreached-1 {states that no power-up copy reached} -body {
    cinder::study::hold::unreached [list [hold_judged p00r100 c0d0q1] [hold_judged p11r100 c1d1q0] \
        [hold_judged nc0d0q0 c0d0q0]]
} -result {c0d0q0 c0d1q0 c0d1q1 c1d0q0 c1d0q1 c1d1q1}

tcltest::test hold-usage-1 {an unknown option is an error} -body {
    cinder::study::hold::main {-cell cinder_lrff_1b}
} -returnCodes error -match glob -result {study: usage: hold.tcl *}

tcltest::test hold-usage-2 {more than two ngspice runs at once is refused} -body {
    cinder::study::hold::main {-jobs 3}
} -returnCodes error -result {study: at most two ngspice runs at once, not 3}

# Report tables

tcltest::test hold-off-1 {off devices in pA, conducting ones as on, states not reached marked} -body {
    set result [cinder::study::hold::judge [hold_case hold_op_ok.out] [hold_devices] 1.8 [list [hold_copy nc0d1q1]]]
    lrange [split [cinder::study::hold::off_table [dict get $result copies] [hold_devices]] \n] 2 3
} -result {{| MP1 | pfet_01v8 | 0.84 | not reached | not reached | not reached | 210 | not reached | not reached | not reached | not reached |} {| MN1 | nfet_01v8 | 0.42 | not reached | not reached | not reached | on | not reached | not reached | not reached | not reached |}}

tcltest::test hold-state-table-1 {the limit column is twice the summed off currents} -body {
    set result [cinder::study::hold::judge [hold_case hold_op_ok.out] [hold_devices] 1.8 [list [hold_copy nc0d1q1]]]
    lindex [split [cinder::study::hold::state_table [dict get $result copies]] \n] 11
} -result {| c0d1q1 | normal capture | 1 | 0.310 | 0.543 | 0.000 (Q) |  | W |}
