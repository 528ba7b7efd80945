# cinder_tgff_1b: one-bit transmission-gate flip-flop slice
source [file join [file dirname [file normalize [info script]]] draw.tcl]

set rules [cinder::rules::load]
# Widths from the schematic, so that layout and schematic can't disagree
set widths [cinder::count::widths [file join $cinder::here .. cells cinder_tgff_1b.cdl] cinder_tgff_1b]
foreach key {grid pitch gate_pitch ndiff_bottom pdiff_top width_min nfet_width_max pfet_width_max
             side_margin pin_inset clk_x reset_x tap_left tap_width} {
    set $key [dict get $rules $key]
}
set half_contact [expr {[cinder::kit contact] / 2.0}]
set column_half [expr {$half_contact + [cinder::kit diff_over]}]
set half_pitch [expr {$gate_pitch / 2.0}]

# Met1 tracks are numbered up from the VGND side: track 1 is the first one
# clear of the rail. The transmission gates' nfet halves take CKB on track 1
# and CKI on track 3, their pfet halves CKI on 6 and CKB on 8. The two clocks
# switch against each other, so they never share a pair of neighbouring tracks.
proc track_y {index} {
    return [expr {[dict get $::rules track_offset] + $index * [dict get $::rules grid]}]
}
proc track_of {y} {
    return [expr {round(($y - [dict get $::rules track_offset]) / [dict get $::rules grid])}]
}
set clk_track [track_of [dict get $rules clk_track]]
set pin_track [track_of [dict get $rules pin_track]]

# Gates, left to right: index, nfet, pfet, and the track of each gate half.
# Gates 2 and 12 are left out, which breaks the diffusion three ways: the clock
# inverters, the flip-flop, and the output inverter on its own so that the
# slave inverter can sit beside the slave node.
set gates [list \
    0  MN1  MP1  $clk_track $clk_track \
    1  MN2  MP2  5 5 \
    3  MN3  MP3  $pin_track $pin_track \
    4  MN4  MP4  1 6 \
    5  MN7  MP7  3 8 \
    6  MN6  MP6  4 4 \
    7  MN5  MP5  2 2 \
    8  MN8  MP8  3 8 \
    9  MN11 MP11 1 6 \
    10 MN10 MP10 6 6 \
    11 MN9  MP9  5 5 \
    13 MN12 MP12 6 6]

# Diffusion columns: the gate index they follow, their net, and their tracks.
# A rail column is tied to VGND below and VPWR above.
set columns [list \
    -1 CKB  {1 5 8} \
    0  rail {} \
    1  CKI  {3 6} \
    2  rail {} \
    3  DB   {} \
    4  MA   {2} \
    5  MF   {} \
    6  rail {} \
    7  MB   {4} \
    8  SA   {5} \
    9  SF   {} \
    10 rail {} \
    11 SB   {6} \
    12 rail {} \
    13 Q    [list $pin_track]]

# First column clears the tap column by the diffusion space
set first [expr {$tap_left + $tap_width + [cinder::kit diff_space] + $column_half + $half_pitch}]
proc gate_x {index} {
    return [expr {$::first + $index * $::gate_pitch}]
}
proc column_x {index} {
    return [expr {[gate_x $index] + $::half_pitch}]
}

set last_diffusion [expr {[column_x 13] + $column_half}]
set width [expr {ceil(($last_diffusion + $side_margin) / $grid - 1e-6) * $grid}]

# Widths from the schematic, held to the template's bands
set wn [dict create]
set wp [dict create]
foreach {index nfet pfet ntrack ptrack} $gates {
    set n [dict get $widths $nfet]
    set p [dict get $widths $pfet]
    if {$n < $width_min || $n > $nfet_width_max} {
        error "$nfet is $n um wide, outside $width_min to $nfet_width_max"
    }
    if {$p < $width_min || $p > $pfet_width_max} {
        error "$pfet is $p um wide, outside $width_min to $pfet_width_max"
    }
    dict set wn $index $n
    dict set wp $index $p
}

# The taller neighbour of a column or gate sets its diffusion height
proc tallest {table indices} {
    set most 0
    foreach index $indices {
        if {[dict exists $table $index]} {
            set most [expr {max($most, [dict get $table $index])}]
        }
    }
    return $most
}

cinder::start cinder_tgff_1b
set rail_contacts [list [expr {$tap_left + $tap_width / 2.0}]]
foreach {index net tracks} $columns {
    if {$net eq "rail"} {
        lappend rail_contacts [column_x $index]
    }
}
cinder::rails $rules $width $rail_contacts
cinder::taps $rules

# Diffusion, one box per device reaching over both of its contact columns
dict for {index n} $wn {
    set x0 [expr {[gate_x $index] - $half_pitch - $column_half}]
    set x1 [expr {[gate_x $index] + $half_pitch + $column_half}]
    cinder::rect ndiff $x0 $ndiff_bottom $x1 [expr {$ndiff_bottom + $n}]
    cinder::rect pdiff $x0 [expr {$pdiff_top - [dict get $wp $index]}] $x1 $pdiff_top
}

# Diffusion contacts and their li
set end [cinder::kit diff_over_end]
set li_end [cinder::kit li_over_end]
foreach {index net tracks} $columns {
    set x [column_x $index]
    set n [tallest $wn [list $index [expr {$index + 1}]]]
    set p [tallest $wp [list $index [expr {$index + 1}]]]
    set n_low [expr {$ndiff_bottom + $end}]
    set n_high [expr {$ndiff_bottom + $n - $end}]
    set p_low [expr {$pdiff_top - $p + $end}]
    set p_high [expr {$pdiff_top - $end}]
    cinder::rect ndiffc [expr {$x - $half_contact}] $n_low [expr {$x + $half_contact}] $n_high
    cinder::rect pdiffc [expr {$x - $half_contact}] $p_low [expr {$x + $half_contact}] $p_high
    if {$net eq "rail"} {
        cinder::rect li [expr {$x - $half_contact}] 0 [expr {$x + $half_contact}] [expr {$n_high + $li_end}]
        cinder::rect li [expr {$x - $half_contact}] [expr {$p_low - $li_end}] [expr {$x + $half_contact}] $pitch
    } else {
        cinder::rect li [expr {$x - $half_contact}] [expr {$n_low - $li_end}] \
            [expr {$x + $half_contact}] [expr {$p_high + $li_end}]
    }
    foreach track $tracks {
        cinder::mcon $x [track_y $track]
    }
}

# Gates. A transmission gate's halves see opposite clocks, so its poly is split
# and each half has its own contact, placed as close to its device as the
# contact-to-diffusion space allows.
set reach_n [expr {[cinder::kit contact_to_ndiff] + $half_contact}]
set reach_p [expr {[cinder::kit contact_to_pdiff] + $half_contact}]
set endcap [cinder::kit endcap]
set poly_half [expr {[dict get $rules gate_length] / 2.0}]
foreach {index nfet pfet ntrack ptrack} $gates {
    set x [gate_x $index]
    set near [list [expr {$index - 1}] $index [expr {$index + 1}]]
    set low [expr {$ndiff_bottom + [tallest $wn $near] + $reach_n}]
    set high [expr {$pdiff_top - [tallest $wp $near] - $reach_p}]
    if {$low > $high} {
        error "gate $index: no room for its contact between $low and $high"
    }
    set bottom [expr {$ndiff_bottom - $endcap}]
    set top [expr {$pdiff_top + $endcap}]
    if {$ntrack == $ptrack} {
        set y [expr {min(max([track_y $ntrack], $low), $high)}]
        cinder::rect poly [expr {$x - $poly_half}] $bottom [expr {$x + $poly_half}] $top
        cinder::gate_contact $x $y
        cinder::li_column $x $y [track_y $ntrack]
        cinder::mcon $x [track_y $ntrack]
    } else {
        cinder::rect poly [expr {$x - $poly_half}] $bottom [expr {$x + $poly_half}] $low
        cinder::gate_contact $x $low
        cinder::li_column $x $low [track_y $ntrack]
        cinder::mcon $x [track_y $ntrack]
        cinder::rect poly [expr {$x - $poly_half}] $high [expr {$x + $poly_half}] $top
        cinder::gate_contact $x $high
        cinder::li_column $x $high [track_y $ptrack]
        cinder::mcon $x [track_y $ptrack]
    }
}

# Spines and pins. The pin vias sit half a met1 space in from the sides, so a
# mirrored neighbour's pads stay a whole space away.
set d_x $pin_inset
set q_x [expr {$width - $pin_inset}]
set pad_in [expr {[cinder::kit m1_space] / 2.0 + [cinder::kit via] / 2.0}]
cinder::strip $rules $reset_x
cinder::strip $rules $clk_x
cinder::strip $rules $d_x
cinder::strip $rules $q_x
cinder::via $pad_in [track_y $pin_track] y y
cinder::via [expr {$width - $pad_in}] [track_y $pin_track] y y
cinder::via $clk_x [track_y $clk_track] x y

# Met1 tracks. CKB reaches the second clock inverter on track 5, because a
# contact on track 1 there would crowd the rail contact beside it.
cinder::track [track_y 1] [column_x -1] [gate_x 9]
cinder::track [track_y 3] [column_x 1] [gate_x 8]
cinder::track [track_y 6] [column_x 1] [gate_x 9]
cinder::track [track_y 8] [column_x -1] [gate_x 8]
cinder::track [track_y $clk_track] $clk_x [gate_x 0]
cinder::track [track_y 5] [column_x -1] [gate_x 1]
cinder::track [track_y $pin_track] $pad_in [gate_x 3]
cinder::track [track_y 2] [column_x 4] [gate_x 7]
cinder::track [track_y 4] [gate_x 6] [column_x 7]
cinder::track [track_y 5] [column_x 8] [gate_x 11]
cinder::track [track_y 6] [gate_x 10] [gate_x 13]

# Q's strap and pin via are close enough that a plain track would leave a
# notch between their pads, so the link is as tall as a contact pad.
cinder::track [track_y $pin_track] [column_x 13] [expr {$width - $pad_in}] \
    [expr {[cinder::kit contact] / 2.0 + [cinder::kit m1_over]}]

# Ports, in the schematic's order
set end [dict get $rules spine_end]
set met2_half [expr {[dict get $rules met2_width] / 2.0}]
set rail_half [expr {[dict get $rules rail_width] / 2.0}]
cinder::pin D metal2 [expr {$d_x - $met2_half}] $end [expr {$d_x + $met2_half}] [expr {$pitch - $end}] 1 input signal
cinder::pin CLK metal2 [expr {$clk_x - $met2_half}] $end [expr {$clk_x + $met2_half}] [expr {$pitch - $end}] 2 input clock
cinder::pin Q metal2 [expr {$q_x - $met2_half}] $end [expr {$q_x + $met2_half}] [expr {$pitch - $end}] 3 output signal
cinder::pin VPWR metal1 0 [expr {$pitch - $rail_half}] $width [expr {$pitch + $rail_half}] 4 inout power
cinder::pin VGND metal1 0 -$rail_half $width $rail_half 5 inout ground
cinder::row_cell $rules $width
