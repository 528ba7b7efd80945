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

# One-row gates and diffusion breaks

# Distance between two columns of a run
proc place_columns {columns first second} {
    return [format %.3f [expr {[dict get [lindex $columns $second] x] - [dict get [lindex $columns $first] x]}]]
}

# An inverter, then a lone nfet whose pfet row is empty
proc place_lone {last} {
    set devices [dict create \
        {*}[place_device mn1 A X VGND 0.42] {*}[place_device mp1 A X VPWR 0.42] \
        {*}[place_device mn2 VGND Y B 0.42]]
    return [cinder::place::run $::place_rules $devices \
        [list {A A} {MN1 MP1} {VGND VPWR} {MN2 -} $last] 1.0]
}

tcltest::test place-row-1 {a lone nfet before a column with no pfet net leaves its columns at the equal pitch} -body {
    lassign [place_lone {B -}] columns gates
    list [place_columns $columns 1 2] [dict get [lindex $gates 1] p]
} -result {0.460 -}

tcltest::test place-row-2 {a pfet row that breaks at a lone nfet spreads its columns to the column break} -body {
    set devices [dict create \
        {*}[place_device mn1 A X VGND 0.42] {*}[place_device mp1 A X VPWR 0.42] \
        {*}[place_device mn2 VGND Y B 0.42] \
        {*}[place_device mn3 B Z C 0.42] {*}[place_device mp3 D Z C 0.42]]
    lassign [cinder::place::run $place_rules $devices \
        {{A A} {MN1 MP1} {VGND VPWR} {MN2 -} {B D} {MN3 MP3} {C C}} 1.0] columns gates
    place_columns $columns 1 2
} -result 0.520

tcltest::test place-row-3 {a link with no pfet beside it passes as a strap} -body {
    lassign [place_lone {B B}] columns gates
    dict get [lindex $columns 2] link
} -result 1

tcltest::test place-row-4 {a column net with no device beside it in that row is refused} -body {
    place_lone {B D}
} -returnCodes error -result {place: run 0: column 2 (D) has no pfet beside it}

tcltest::test place-row-5 {a gate with no device in either row is refused} -body {
    set devices [dict create {*}[place_device mn1 A X VGND 0.42] {*}[place_device mp1 A X VPWR 0.42]]
    cinder::place::run $place_rules $devices {{A A} {MN1 MP1} {VGND VPWR} {- -} {B B}} 1.0
} -returnCodes error -result {place: run 0: a gate with no device; end the run instead}

tcltest::test place-row-6 {a pfet beside a column with no pfet net is refused} -body {
    set devices [dict create {*}[place_device mn1 A X VGND 0.42] {*}[place_device mp1 A X VPWR 0.42]]
    cinder::place::run $place_rules $devices {{A A} {MN1 MP1} {VGND -}} 1.0
} -returnCodes error -result {place: run 0: MP1 joins A and VPWR, not the columns beside it (- and A)}

# A device must name the net - itself to get past the terminal check
tcltest::test place-row-7 {an nfet tied to a column with no nfet net is refused} -body {
    set devices [dict create {*}[place_device mn1 A X - 0.42] {*}[place_device mp1 A X VPWR 0.42]]
    cinder::place::run $place_rules $devices {{A A} {MN1 MP1} {- VPWR}} 1.0
} -returnCodes error -result {place: run 0: column 1 has no nfet net but a nfet beside it}

# Threshold pitch

# Gate pitch of two inverters on one supply column, with threshold groups
proc place_groups {thresholds {widths {0.42 0.42 0.42 0.42}}} {
    lassign $widths wn1 wp1 wn2 wp2
    set devices [dict create \
        {*}[place_device mn1 A X VGND $wn1] {*}[place_device mp1 A X VPWR $wp1] \
        {*}[place_device mn2 B Y VGND $wn2] {*}[place_device mp2 B Y VPWR $wp2]]
    lassign [cinder::place::run $::place_rules $devices \
        {{A A} {MN1 MP1} {VGND VPWR} {MN2 MP2} {B B}} 1.0 0 {} $thresholds] columns gates
    return [format %.3f [expr {[dict get [lindex $gates 1] x] - [dict get [lindex $gates 0] x]}]]
}

tcltest::test place-vt-1 {an LVT nfet on the left keeps the nfet threshold pitch} -body {
    place_groups {lvt MN1}
} -result 0.565

tcltest::test place-vt-2 {an LVT nfet on the right keeps the nfet threshold pitch} -body {
    place_groups {lvt MN2}
} -result 0.565

tcltest::test place-vt-3 {an HVT pfet on the left keeps the pfet threshold pitch} -body {
    place_groups {hvt MP1}
} -result 0.510

tcltest::test place-vt-4 {an HVT pfet on the right keeps the pfet threshold pitch} -body {
    place_groups {hvt MP2}
} -result 0.510

tcltest::test place-vt-5 {edges in both rows take the larger threshold pitch} -body {
    place_groups {lvt MN1 hvt MP2}
} -result 0.565

tcltest::test place-vt-6 {neighbours in the same groups keep the equal pitch} -body {
    place_groups {lvt {MN1 MN2} hvt {MP1 MP2}}
} -result 0.460

tcltest::test place-vt-7 {two named groups in one row keep the threshold pitch} -body {
    place_groups {fast MN1 slow MN2}
} -result 0.565

tcltest::test place-vt-8 {a taller LVT nfet takes the threshold pitch over the unequal pitch} -body {
    list [place_groups {} {0.64 0.42 0.42 0.42}] [place_groups {lvt MN1} {0.64 0.42 0.42 0.42}]
} -result {0.475 0.565}

tcltest::test place-vt-9 {an HVT edge beside a wide pair takes the threshold pitch over the pad pitch} -body {
    list [place_groups {} {0.84 1.26 0.42 0.42}] [place_groups {hvt MP2} {0.84 1.26 0.42 0.42}]
} -result {0.480 0.510}

# Split gates

# Gate pitch of two inverters, one of them split with its pfet on gate Z
proc place_split {side {thresholds {}}} {
    set left [expr {$side eq "left" ? "Z" : "X"}]
    set right [expr {$side eq "right" ? "Z" : "Y"}]
    set devices [dict create \
        {*}[place_device mn1 A X VGND 0.42] {*}[place_device mp1 A $left VPWR 0.42] \
        {*}[place_device mn2 B Y VGND 0.42] {*}[place_device mp2 B $right VPWR 0.42]]
    lassign [cinder::place::run $::place_rules $devices \
        {{A A} {MN1 MP1} {VGND VPWR} {MN2 MP2} {B B}} 1.0 0 {} $thresholds] columns gates
    return [format %.3f [expr {[dict get [lindex $gates 1] x] - [dict get [lindex $gates 0] x]}]]
}

tcltest::test place-split-1 {a split gate on the left puts its neighbour at the pad pitch} -body {
    place_split left
} -result 0.480

tcltest::test place-split-2 {a split gate on the right puts its neighbour at the pad pitch} -body {
    place_split right
} -result 0.480

tcltest::test place-split-3 {a threshold pitch past the pad pitch wins beside a split gate} -body {
    place_split left {lvt MN2}
} -result 0.565

# Slices with implants, met2 wires and poly joins

# Two inverters on one supply column drawn as a slice, spec keys overridden by args
proc place_inverters {args} {
    set devices [dict create \
        {*}[place_device mn1 A X VGND 0.42] {*}[place_device mp1 A X VPWR 0.42] \
        {*}[place_device mn2 B Y VGND 0.42] {*}[place_device mp2 B Y VPWR 0.42]]
    set spec [dict create runs {{{A A} {MN1 MP1} {VGND VPWR} {MN2 MP2} {B B}}} \
        wires {{X 1.19 {MN1}} {Y 1.87 {MN2}}} {*}$args]
    return [cinder::place::slice $::place_rules $devices $spec]
}

# Shapes of a plan on one layer, optionally of one net
proc place_layer {plan layer {net ""}} {
    set found {}
    foreach shape [dict get $plan shapes] {
        if {[lindex $shape 0] ne $layer || ($net ne "" && [lindex $shape 1] ne $net)} continue
        lappend found [list [lindex $shape 1] {*}[lmap value [lrange $shape 2 end] {format %.3f $value}]]
    }
    return $found
}

tcltest::test place-implant-1 {implants cover each named channel, gate length by device width} -body {
    set plan [place_inverters thresholds {lvt MN1 hvt MP2} implants {nfetlvt MN1 pfethvt MP2}]
    set gates [dict get $plan gates]
    set found {}
    foreach layer {nfetlvt pfethvt} gate [list [lindex $gates 0] [lindex $gates 1]] {
        lassign [lindex [place_layer $plan $layer] 0] device x0 y0 x1 y1
        lappend found $device [format %.3f [expr {$x0 - [dict get $gate x]}]] \
            [format %.3f [expr {$x1 - [dict get $gate x]}]] $y0 $y1
    }
    set found
} -result {MN1 -0.075 0.075 0.370 0.790 MP2 -0.075 0.075 2.610 3.030}

tcltest::test place-implant-2 {an implant layer other than nfetlvt and pfethvt is refused} -body {
    place_inverters thresholds {lvt MN1} implants {nfethvt MN1}
} -returnCodes error -result {place: implant layer nfethvt is neither nfetlvt nor pfethvt}

tcltest::test place-implant-3 {an implanted device without a threshold group is refused} -body {
    place_inverters thresholds {lvt MN1} implants {nfetlvt MN2}
} -returnCodes error -result {place: MN2 is drawn in nfetlvt but has no threshold group to keep its spacing}

tcltest::test place-implant-4 {a pfet under nfetlvt is refused} -body {
    place_inverters thresholds {lvt MP1} implants {nfetlvt MP1}
} -returnCodes error -result {place: MP1 can't be drawn in nfetlvt}

tcltest::test place-implant-5 {an nfet under pfethvt is refused} -body {
    place_inverters thresholds {hvt MN1} implants {pfethvt MN1}
} -returnCodes error -result {place: MN1 can't be drawn in pfethvt}

# MN1 and MN2 share a group, so only the implant list puts an LVTN edge between them
tcltest::test place-implant-6 {an LVTN edge inside a threshold group is kept at the threshold pitch or refused} -body {
    if {[catch {place_inverters thresholds {lvt {MN1 MN2}} implants {nfetlvt MN1}} plan]} {
        return refused
    }
    set gates [dict get $plan gates]
    set pitch [expr {[dict get [lindex $gates 1] x] - [dict get [lindex $gates 0] x]}]
    expr {$pitch >= [dict get $place_rules vt_pitch_n] - 1e-9 ? "kept" : [format %.3f $pitch]}
} -match regexp -result {^(kept|refused)$}

tcltest::test place-band-1 {threshold groups step the bands in from the rails} -body {
    set plan [place_inverters thresholds {lvt MN1}]
    list [lindex [place_layer $plan ndiff MN1] 0 2] [lindex [place_layer $plan pdiff MP1] 0 4]
} -result {0.370 3.030}

tcltest::test place-band-2 {without threshold groups the bands stay at the rails' margin} -body {
    set plan [place_inverters]
    list [lindex [place_layer $plan ndiff MN1] 0 2] [lindex [place_layer $plan pdiff MP1] 0 4]
} -result {0.320 3.080}

tcltest::test place-band-3 {an empty thresholds key leaves the bands where they are} -body {
    set plan [place_inverters thresholds {}]
    list [lindex [place_layer $plan ndiff MN1] 0 2] [lindex [place_layer $plan pdiff MP1] 0 4]
} -result {0.320 3.080}

# Centre height of each shape
proc place_heights {shapes} {
    return [lmap shape $shapes {format %.3f [expr {([lindex $shape 2] + [lindex $shape 4]) / 2.0}]}]
}

tcltest::test place-wire-1 {a met2 wire puts an mcon and a via on its member} -body {
    set plan [place_inverters wires {{X 1.19 {MN1} m2} {Y 1.87 {MN2}}}]
    list [place_heights [place_layer $plan mcon X]] [place_heights [place_layer $plan via X]]
} -result {1.190 1.190}

tcltest::test place-wire-2 {a member with a height drops its via there and met2 runs down to it} -body {
    set plan [place_inverters wires {{X 2.21 {{MN1 1.19}} m2} {Y 1.87 {MN2}}}]
    set riser [lindex [place_layer $plan m2 X] end]
    list [place_heights [place_layer $plan mcon X]] [place_heights [place_layer $plan via X]] \
        [lindex $riser 2] [lindex $riser 4] [dict get [lindex [dict get $plan gates] 0] contacts]
} -result {1.190 1.190 1.190 2.210 {{MN1 both 1.19}}}

tcltest::test place-wire-3 {a via member is a bare via at its x, with met2 up to the wire} -body {
    set plan [place_inverters wires {{X 2.21 {{via 1.53 2.5} MN1} m2} {Y 1.87 {MN2}}}]
    set via [lindex [place_layer $plan via X] 0]
    list [format %.3f [expr {([lindex $via 1] + [lindex $via 3]) / 2.0}]] [place_heights [list $via]] \
        [llength [place_layer $plan mcon X]] [lsearch -inline [place_layer $plan m2 X] {X 2.340 1.530 2.660 2.210}]
} -result {2.500 1.530 1 {X 2.340 1.530 2.660 2.210}}

tcltest::test place-wire-4 {a point member runs a met1 wire on without a contact} -body {
    set plan [place_inverters wires {{X 1.19 {MN1 point=2.5}} {Y 1.87 {MN2}}}]
    list [llength [place_layer $plan mcon X]] [lindex [place_layer $plan m1 X] end 3]
} -result {1 2.500}

tcltest::test place-wire-5 {a link member with an x takes only the strap there} -body {
    set devices [dict create \
        {*}[place_device mn1 A X VGND 0.42] {*}[place_device mp1 A X VPWR 0.42] \
        {*}[place_device mn2 A Y VGND 0.42] {*}[place_device mp2 A Y VPWR 0.42]]
    set spec [dict create runs {{{A A} {MN1 MP1} {VGND VPWR} {MN2 MP2} {A A}}} \
        wires {{X 1.19 {MN1}} {Y 1.87 {MN2}} {A 2.55 {{link 2.55 2.2}} m2}}]
    set plan [cinder::place::slice $place_rules $devices $spec]
    set mcons [place_layer $plan mcon A]
    list [llength $mcons] [format %.3f [expr {([lindex $mcons 0 1] + [lindex $mcons 0 3]) / 2.0}]] \
        [format %.3f [dict get [lindex [dict get $plan columns] 2] x]]
} -result {1 2.115 2.115}

tcltest::test place-wire-6 {a device on two wires gets one li1 jog over both heights} -body {
    set plan [place_inverters wires {{X 1.19 {MN1}} {X 2.21 {MN1}} {Y 1.87 {MN2}}}]
    set jogs {}
    foreach shape [place_layer $plan li X] {
        if {[lindex $shape 2] <= 1.105 && [lindex $shape 4] >= 2.295} {
            lappend jogs [lrange $shape 1 end]
        }
    }
    set jogs
} -result {{1.310 1.105 1.480 2.295}}

tcltest::test place-wire-7 {a member with a height on a met1 wire is refused} -body {
    place_inverters wires {{X 1.19 {{MN1 1.3}}} {Y 1.87 {MN2}}}
} -returnCodes error -result {place: wire X: only a met2 wire drops to a member at its own height (MN1 1.3)}

tcltest::test place-wire-8 {a wire on a layer other than m1 and m2 is refused} -body {
    place_inverters wires {{X 1.19 {MN1} m3} {Y 1.87 {MN2}}}
} -returnCodes error -result {place: wire X: layer m3 is neither m1 nor m2}

tcltest::test place-wire-9 {a via member without an x is refused} -body {
    place_inverters wires {{X 1.19 {MN1 {via 1.53}} m2} {Y 1.87 {MN2}}}
} -returnCodes error -result {place: wire X: a via member needs a met2 wire, a height and an x}

# Three gates, the first two on net X, with the poly joins given
proc place_joined {wires joins} {
    set devices [dict create \
        {*}[place_device mn1 A X VGND 0.42] {*}[place_device mp1 A X VPWR 0.42] \
        {*}[place_device mn2 B X VGND 0.42] {*}[place_device mp2 B X VPWR 0.42] \
        {*}[place_device mn3 B Y VGND 0.42] {*}[place_device mp3 B Y VPWR 0.42]]
    set spec [dict create runs {{{A A} {MN1 MP1} {VGND VPWR} {MN2 MP2} {B B} {MN3 MP3} {VGND VPWR}}} \
        wires $wires poly_joins $joins]
    return [cinder::place::slice $::place_rules $devices $spec]
}

tcltest::test place-join-1 {a joined gate has no contact, and poly runs from its line to the other pad} -body {
    set plan [place_joined {{X 1.53 {MN2}} {Y 1.87 {MN3}}} {{MN1 MN2}}]
    lassign [dict get $plan gates] first second
    set pad [expr {[dict get $second x] + [dict get $second shift]}]
    set strip [list X [format %.3f [expr {[dict get $first x] - 0.075}]] 1.445 \
        [format %.3f [expr {$pad + 0.075}]] 1.615]
    list [dict get $first contacts] [llength [place_layer $plan pc X]] \
        [expr {$strip in [place_layer $plan poly X]}]
} -result {{} 1 1}

tcltest::test place-join-2 {a join of two gate nets is refused} -body {
    place_joined {{X 1.53 {MN1 MN2}} {Y 1.87 {MN3}}} {{MN2 MN3}}
} -returnCodes error -result {place: poly join of MN2 and MN3: their gates are different nets}

tcltest::test place-join-3 {a joined gate also on a wire is refused} -body {
    place_joined {{X 1.53 {MN2 MN1}} {Y 1.87 {MN3}}} {{MN1 MN2}}
} -returnCodes error -result {place: MN1 is joined in poly and also on a wire}

tcltest::test place-join-4 {a join that names a device outside the schematic is refused} -body {
    place_joined {{X 1.53 {MN2}} {Y 1.87 {MN3}}} {{MN1 MN9}}
} -returnCodes error -result {place: poly join names MN9, which is not in the schematic}

tcltest::test place-join-5 {a joined gate whose pfet is on a wire is refused by name} -body {
    place_joined {{X 1.53 {MN2 MP1}} {Y 1.87 {MN3}}} {{MN1 MN2}}
} -returnCodes error -match glob -result {place: *}

# Fingers: a device drawn as parallel devices of its own, which LVS merges

proc place_fingered {fingers} {
    set devices [dict create \
        {*}[place_device mn1 A X VGND 0.42] {*}[place_device mp1 A X VPWR 1.26]]
    return [cinder::place::split_fingers $devices $fingers 0.42 \
        [list [dict create hvt {MP1 MN1}] [dict create pfethvt {MP1}]]]
}

tcltest::test place-finger-1 {a count splits a device into equal fingers on its own nets} -body {
    lassign [place_fingered {MP1 2}] devices
    lmap name [lsort [dict keys $devices]] {
        list $name [format %.3f [dict get $devices $name width]] [dict get $devices $name drain] [dict get $devices $name source]
    }
} -result {{MN1 0.420 A VGND} {MP1.1 0.630 A VPWR} {MP1.2 0.630 A VPWR}}

tcltest::test place-finger-2 {widths split a device unequally, in the order given} -body {
    lassign [place_fingered {MP1 {0.42 0.84}}] devices
    list [dict get $devices MP1.1 width] [dict get $devices MP1.2 width]
} -result {0.42 0.84}

tcltest::test place-finger-3 {threshold and implant lists name the fingers instead of the device} -body {
    lassign [place_fingered {MP1 2}] - thresholds implants
    list $thresholds $implants
} -result {{hvt {MP1.1 MP1.2 MN1}} {pfethvt {MP1.1 MP1.2}}}

tcltest::test place-finger-4 {fingers just under the least width are refused} -body {
    set devices [dict create {*}[place_device mp1 A X VPWR 1.25]]
    cinder::place::split_fingers $devices {MP1 3} 0.42
} -returnCodes error -result {place: fingers of MP1: 0.417 um is under the least width 0.42 um}

tcltest::test place-finger-5 {three fingers of 0.42 um are taken} -body {
    set devices [dict create {*}[place_device mp1 A X VPWR 1.26]]
    lassign [cinder::place::split_fingers $devices {MP1 3} 0.42] devices
    lsort [dict keys $devices]
} -result {MP1.1 MP1.2 MP1.3}

tcltest::test place-finger-6 {widths that miss the schematic's width are refused, over and under} -body {
    list [catch {place_fingered {MP1 {0.63 0.635}}} over] $over \
        [catch {place_fingered {MP1 {0.63 0.625}}} under] $under
} -result {1 {place: fingers of MP1: the widths add up to 1.265 um, not the schematic's 1.260 um} 1 {place: fingers of MP1: the widths add up to 1.255 um, not the schematic's 1.260 um}}

tcltest::test place-finger-7 {a finger under the least width is refused even when the sum is right} -body {
    place_fingered {MP1 {0.415 0.845}}
} -returnCodes error -result {place: fingers of MP1: 0.415 um is under the least width 0.42 um}

tcltest::test place-finger-8 {a count of one, a garbled width and an unknown device are refused} -body {
    list [catch {place_fingered {MP1 1}} one] $one \
        [catch {place_fingered {MP1 {0.63 wide}}} garbled] $garbled \
        [catch {place_fingered {MP9 2}} unknown] $unknown
} -result {1 {place: fingers of MP1: '1' is not a count of two or more} 1 {place: fingers of MP1: 'wide' is not a width} 1 {place: fingers of MP9: no such device in the schematic}}

tcltest::test place-finger-9 {a finger off the 0.005 um grid is refused} -body {
    set devices [dict create {*}[place_device mp1 A X VPWR 0.865]]
    cinder::place::split_fingers $devices {MP1 2} 0.42
} -returnCodes error -result {place: fingers of MP1: 0.4325 um is off the 0.005 um grid}

tcltest::test place-finger-10 {a slice places each finger once and refuses the unsplit name in a run} -body {
    set devices [dict create \
        {*}[place_device mn1 Z A VGND 0.42] {*}[place_device mp1 Z A VPWR 1.26]]
    set spec [dict create fingers {MP1 2} runs {{{VGND VPWR} {MN1 MP1.1} {Z Z} {- MP1.2} {- VPWR}}} \
        wires {{A 1.2 {MN1 MP1.2}}}]
    set plan [cinder::place::slice $::place_rules $devices $spec]
    set placed [lmap gate [dict get $plan gates] {dict get $gate p}]
    dict set spec runs {{{VGND VPWR} {MN1 MP1} {Z Z}}}
    list $placed [catch {cinder::place::slice $::place_rules $devices $spec} message] $message
} -result {{MP1.1 MP1.2} 1 {place: run 0: no device MP1 in the schematic}}

tcltest::cleanupTests
