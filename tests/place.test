# Tests of slice placement: pitches, links, stacked pairs and spacing
package require tcltest

set place_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $place_root rules rules.tcl]
source [file join $place_root scripts count_devices.tcl]
source [file join $place_root layout place.tcl]
set place_rules [cinder::rules::load]

proc place_device {name drain gate source width} {
    set kind [string index $name 1]
    set model [expr {$kind eq "n" ? "nfet_01v8" : "pfet_01v8"}]
    return [list [string toupper $name] [dict create drain $drain gate $gate source $source \
        model $model width $width kind $kind]]
}

# Two inverters on one supply column, widths given per device
proc place_pair {wn1 wp1 wn2 wp2} {
    set devices [dict create \
        {*}[place_device mn1 A X VGND $wn1] {*}[place_device mp1 A X VPWR $wp1] \
        {*}[place_device mn2 B Y VGND $wn2] {*}[place_device mp2 B Y VPWR $wp2]]
    lassign [cinder::place::run $::place_rules $devices \
        {{A A} {MN1 MP1} {VGND VPWR} {MN2 MP2} {B B}} 1.0] columns gates
    return [format %.3f [expr {[dict get [lindex $gates 1] x] - [dict get [lindex $gates 0] x]}]]
}

# D4: one pitch can't serve every pair of neighbours

tcltest::test place-pitch-1 {equal widths across a supply column sit at the equal pitch} -body {
    place_pair 0.42 0.63 0.42 0.63
} -result 0.460

tcltest::test place-pitch-2 {a taller left neighbour gives the unequal pitch} -body {
    place_pair 0.64 0.63 0.42 0.63
} -result 0.475

tcltest::test place-pitch-3 {a taller right neighbour gives the unequal pitch} -body {
    place_pair 0.42 0.63 0.42 0.95
} -result 0.475

tcltest::test place-pitch-4 {a shared node contact spanning the taller device gives the span pitch} -body {
    set devices [dict create \
        {*}[place_device mn1 A X N 0.64] {*}[place_device mp1 A X VPWR 0.63] \
        {*}[place_device mn2 N Y VGND 0.42] {*}[place_device mp2 B Y VPWR 0.63]]
    lassign [cinder::place::run $::place_rules $devices \
        {{A A} {MN1 MP1} {N VPWR} {MN2 MP2} {VGND B}} 1.0] columns gates
    format %.3f [expr {[dict get [lindex $gates 1] x] - [dict get [lindex $gates 0] x]}]
} -result 0.505

tcltest::test place-pitch-5 {gates across a diffusion break sit at the break pitch} -body {
    set devices [dict create \
        {*}[place_device mn1 A X VGND 0.42] {*}[place_device mp1 A X VPWR 0.42] \
        {*}[place_device mn2 B Y VGND 0.42] {*}[place_device mp2 B Y VPWR 0.42] \
        {*}[place_device mn3 B Y VGND 0.42] {*}[place_device mp3 B Y VPWR 0.42] \
        {*}[place_device mn4 A X VGND 0.42] {*}[place_device mp4 A X VPWR 0.42]]
    set spec [dict create runs {
        {{VGND VPWR} {MN1 MP1} {A A} {MN4 MP4} {VGND VPWR}}
        {{VGND VPWR} {MN2 MP2} {B B} {MN3 MP3} {VGND VPWR}}
    } wires {{X 1.53 {MN1 MN4}} {Y 1.53 {MN2 MN3}}}]
    set plan [cinder::place::slice $::place_rules $devices $spec]
    set gates [dict get $plan gates]
    format %.3f [expr {[dict get [lindex $gates 2] x] - [dict get [lindex $gates 1] x]}]
} -result 0.980

tcltest::test place-pitch-6 {the rule table's pitches rise from equal to break} -body {
    set values [lmap key {pitch_equal pitch_unequal pitch_span pitch_break} {dict get $place_rules $key}]
    expr {$values eq [lsort -real $values]}
} -result 1

# D1: a gate between two li1 links

tcltest::test place-link-1 {a gate between two links keeps li.3 from both} -body {
    set devices [dict create \
        {*}[place_device mn1 A CK B 0.42] {*}[place_device mp1 A CKB B 0.42] \
        {*}[place_device mn2 B CKB C 0.42] {*}[place_device mp2 B CK C 0.42]]
    lassign [cinder::place::run $::place_rules $devices \
        {{A A} {MN1 MP1} {B B} {MN2 MP2} {C C}} 1.0] columns gates
    set gate [dict get [lindex $gates 0] x]
    set links [lmap column $columns {dict get $column x}]
    format "%.3f %.3f" [expr {$gate - [lindex $links 0]}] [expr {[lindex $links 1] - $gate}]
} -result {0.340 0.340}

tcltest::test place-link-2 {a shared gate between a link and a stacked pair moves its pad by the poly.2 room} -body {
    set devices [dict create \
        {*}[place_device mn1 A X VGND 0.64] {*}[place_device mp1 A X VPWR 0.95] \
        {*}[place_device mn2 B Y VGND 0.42] {*}[place_device mp2 B Y VPWR 0.63]]
    cinder::place::pad_shifts $place_rules $devices {{A A} {MN1 MP1} {VGND VPWR} {MN2 MP2} {B B}} {}
} -result {0.055 -0.055}

tcltest::test place-link-3 {pads side by side at the pad pitch do not move} -body {
    set devices [dict create \
        {*}[place_device mn1 A X VGND 0.42] {*}[place_device mp1 A X VPWR 0.42] \
        {*}[place_device mn2 B Y VGND 0.43] {*}[place_device mp2 B Y VPWR 1.25]]
    cinder::place::pad_shifts $place_rules $devices {{A A} {MN1 MP1} {VGND VPWR} {MN2 MP2} {B B}} {}
} -result {0 0}

tcltest::test place-link-4 {a gate whose li runs through a row keeps its pad, and its neighbour moves into the room} -body {
    set devices [dict create \
        {*}[place_device mn1 A X VGND 0.42] {*}[place_device mp1 A X VPWR 0.63] \
        {*}[place_device mn2 B Y VGND 0.46] {*}[place_device mp2 B Y VPWR 1.22]]
    cinder::place::pad_shifts $place_rules $devices {{A A} {MN1 MP1} {VGND VPWR} {MN2 MP2} {B B}} {MN1}
} -result {0 -0.09}

tcltest::test place-link-5 {the gate beside a link sits the link clearance less the pad's move} -body {
    set devices [dict create \
        {*}[place_device mn1 A X VGND 0.64] {*}[place_device mp1 A X VPWR 0.95] \
        {*}[place_device mn2 B Y VGND 0.42] {*}[place_device mp2 B Y VPWR 0.63]]
    lassign [cinder::place::run $place_rules $devices {{A A} {MN1 MP1} {VGND VPWR} {MN2 MP2} {B B}} 1.0] columns gates
    format %.3f [expr {[dict get [lindex $gates 0] x] - [dict get [lindex $columns 0] x]}]
} -result 0.285

# D3: two gate contacts beside a shared supply column

tcltest::test place-pair-1 {a pair at the pair limit may stack its contacts} -body {
    place_pair 0.64 0.98 0.64 0.98
} -result 0.460

tcltest::test place-pair-2 {a pair just past the pair limit on the left goes to the pad pitch} -body {
    place_pair 0.64 0.99 0.64 0.98
} -result 0.480

tcltest::test place-pair-3 {a pair just past the pair limit on the right goes to the pad pitch} -body {
    place_pair 0.64 0.98 0.65 0.98
} -result 0.480

tcltest::test place-pair-4 {the unequal pitch already past the pad pitch is kept} -body {
    set rules [dict replace $place_rules pitch_unequal 0.50]
    set devices [dict create \
        {*}[place_device mn1 A X VGND 0.84] {*}[place_device mp1 A X VPWR 1.26] \
        {*}[place_device mn2 B Y VGND 0.42] {*}[place_device mp2 B Y VPWR 0.42]]
    lassign [cinder::place::run $rules $devices {{A A} {MN1 MP1} {VGND VPWR} {MN2 MP2} {B B}} 1.0] columns gates
    format %.3f [expr {[dict get [lindex $gates 1] x] - [dict get [lindex $gates 0] x]}]
} -result 0.500

# Spacing of the drawn shapes

tcltest::test place-space-1 {li of two nets just under li.3 apart is found} -body {
    cinder::place::spacing {{li A 0 0 0.17 1} {li B 0.335 0 0.5 1}}
} -match glob -result {{li of A is 0.165 from li of B*}}

tcltest::test place-space-2 {li of two nets li.3 apart passes} -body {
    cinder::place::spacing {{li A 0 0 0.17 1} {li B 0.34 0 0.5 1}}
} -result {}

tcltest::test place-space-3 {touching met1 of two nets is a short} -body {
    cinder::place::spacing {{m1 B 0.2 0 0.4 0.2} {m1 A 0 0 0.2 0.2}}
} -match glob -result {{m1 of B touches m1 of A*}}

tcltest::test place-space-4 {two pieces of one net joined by a third are one piece} -body {
    cinder::place::spacing {{m1 A 0 0 0.2 0.2} {m1 A 0.25 0 0.45 0.2} {m1 A 0.1 0.05 0.3 0.15}}
} -result {}

tcltest::test place-space-5 {two pieces of one net too close apart are found} -body {
    cinder::place::spacing {{m1 A 0 0 0.2 0.2} {m1 A 0.25 0 0.45 0.2}}
} -match glob -result {{m1 of A is 0.050 from m1 of A*}}

# Inputs that must be refused

tcltest::test place-input-1 {a run that ends in a gate is refused} -body {
    cinder::place::run $place_rules {} {{A A} {MN1 MP1}} 1.0
} -returnCodes error -match glob -result {place: run 0 must alternate*}

tcltest::test place-input-2 {an nfet in the pfet row is refused} -body {
    set devices [dict create {*}[place_device mn1 A X VGND 0.42] {*}[place_device mp1 A X VPWR 0.42]]
    cinder::place::run $place_rules $devices {{A A} {MP1 MN1} {VGND VPWR}} 1.0
} -returnCodes error -result {place: run 0: MP1 sits in the nfet row}

tcltest::test place-input-3 {a device between the wrong columns is refused} -body {
    set devices [dict create {*}[place_device mn1 A X VGND 0.42] {*}[place_device mp1 A X VPWR 0.42]]
    cinder::place::run $place_rules $devices {{B A} {MN1 MP1} {VGND VPWR}} 1.0
} -returnCodes error -match glob -result {place: run 0: MN1 joins A and VGND, not the columns beside it*}

tcltest::test place-input-4 {a device missing from the runs is refused} -body {
    set devices [dict create {*}[place_device mn1 A X VGND 0.42] {*}[place_device mp1 A X VPWR 0.42] \
        {*}[place_device mn2 B X VGND 0.42]]
    cinder::place::slice $place_rules $devices [dict create runs {{{A A} {MN1 MP1} {VGND VPWR}}} wires {{X 1.53 {MN1}}}]
} -returnCodes error -result {place: MN2 of the schematic is not placed}

tcltest::test place-input-5 {a wire that lists a device of another gate net is refused} -body {
    set devices [dict create {*}[place_device mn1 A X VGND 0.42] {*}[place_device mp1 A X VPWR 0.42]]
    cinder::place::slice $place_rules $devices [dict create runs {{{A A} {MN1 MP1} {VGND VPWR}}} wires {{Y 1.53 {MN1}}}]
} -returnCodes error -result {place: wire Y lists MN1, whose gate is X}

tcltest::test place-input-6 {a contact held outside its window is refused} -body {
    set devices [dict create {*}[place_device mn1 A X VGND 0.42] {*}[place_device mp1 A X VPWR 0.42]]
    cinder::place::slice $place_rules $devices [dict create runs {{{A A} {MN1 MP1} {VGND VPWR}}} \
        wires {{X 1.53 {MN1}}} contacts {MN1 0.9}]
} -returnCodes error -match glob -result {place: gate of MN1: contact at 0.9 is outside its window*}

tcltest::test place-input-7 {a wire height that is no number and no rule is refused} -body {
    cinder::place::height $place_rules nokit_track
} -returnCodes error -match glob -result {place: wire height 'nokit_track'*}

# The drawn TGFF

# The cell script run with plan_only set, so nothing is painted
proc place_tgff {} {
    set cinder::plan_only 1
    set plan [source [file join $::place_root layout cinder_tgff_1b.tcl]]
    set devices [cinder::place::devices [file join $::place_root cells cinder_tgff_1b.cdl] cinder_tgff_1b]
    return [list $devices {} $plan]
}

tcltest::test place-tgff-1 {no neighbouring gates of the TGFF sit under their least pitch} -body {
    lassign [place_tgff] devices spec plan
    set short {}
    set columns [dict get $plan columns]
    foreach column $columns {
        set left [dict get $column left]
        set right [dict get $column right]
        if {$left eq "" || $right eq ""} continue
        set xs {}
        foreach gate [dict get $plan gates] {
            if {[list [dict get $gate n] [dict get $gate p]] in [list $left $right]} {
                lappend xs [dict get $gate x]
            }
        }
        set least [cinder::place::least_pitch $place_rules $devices \
            [list [dict get $column n] [dict get $column p]] $left $right]
        set pitch [expr {abs([lindex $xs 1] - [lindex $xs 0])}]
        if {$pitch < $least - 1e-9} {
            lappend short "$left $right $pitch < $least"
        }
    }
    set short
} -result {}

tcltest::test place-tgff-2 {every stacked pair of the TGFF keeps within the pair limit and window} -body {
    lassign [place_tgff] devices spec plan
    set faults {}
    set gates [dict get $plan gates]
    for {set index 1} {$index < [llength $gates]} {incr index} {
        set left [lindex $gates [expr {$index - 1}]]
        set right [lindex $gates $index]
        if {[dict get $left run] != [dict get $right run]} continue
        if {[dict get $right x] - [dict get $left x] >= [dict get $place_rules pad_pitch] - 1e-9} continue
        foreach gate [list $left $right] {
            set sum [expr {[dict get $devices [dict get $gate n] width] + [dict get $devices [dict get $gate p] width]}]
            if {$sum > [dict get $place_rules pair_limit] + 1e-9} {
                lappend faults "[dict get $gate n] Wn + Wp $sum"
            }
        }
        foreach a [dict get $left contacts] {
            foreach b [dict get $right contacts] {
                if {abs([lindex $a 2] - [lindex $b 2]) < [dict get $place_rules pair_window] - 1e-9} {
                    lappend faults "[lindex $a 0] and [lindex $b 0] contacts [lindex $a 2] and [lindex $b 2]"
                }
            }
        }
    }
    set faults
} -result {}

tcltest::test place-tgff-3 {the TGFF's li, met1 and poly keep their spaces} -body {
    lassign [place_tgff] devices spec plan
    cinder::place::spacing [dict get $plan shapes]
} -result {}

tcltest::test place-tgff-4 {every TGFF gate contact keeps the link clearance from every link} -body {
    lassign [place_tgff] devices spec plan
    set faults {}
    set columns [dict get $plan columns]
    foreach gate [dict get $plan gates] {
        set pad [expr {[dict get $gate x] + [dict get $gate shift]}]
        foreach column $columns {
            if {![dict get $column link]} continue
            set gap [expr {abs([dict get $column x] - $pad)}]
            if {$gap < [dict get $place_rules link_gate] - 1e-9} {
                lappend faults "[dict get $gate n] is $gap from the [dict get $column n] link"
            }
        }
    }
    set faults
} -result {}
