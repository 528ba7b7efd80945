# cinder_tgff_1b: one-bit transmission-gate flip-flop slice
source [file join [file dirname [file normalize [info script]]] draw.tcl]

set rules [cinder::rules::load]

# Two runs of shared diffusion, each column named by its nfet and pfet nets.
# The first holds the first clock inverter, the input inverter, master and
# slave; the second the second clock inverter and the output inverter, so
# that Q ends at the right side and SB sits next to MN12.
set spec [dict create runs {
    {{CKB CKB} {MN1 MP1} {VGND VPWR} {MN3 MP3} {DB DB} {MN4 MP4} {MA MA} {MN7 MP7}
     {MF MF} {MN6 MP6} {VGND VPWR} {MN5 MP5} {MB MB} {MN8 MP8} {SA SA} {MN11 MP11}
     {SF SF} {MN10 MP10} {VGND VPWR} {MN9 MP9} {SB SB}}
    {{CKI CKI} {MN2 MP2} {VGND VPWR} {MN12 MP12} {Q Q}}
}]

# Met1 wires: net, height, and what each joins. The transmission gates'
# nfet halves take CKB and CKI below the band, their pfet halves above it.
# Wires whose pads line up in x are wire_pitch apart, not a track apart.
set apart [dict get $rules wire_pitch]
set track [dict get $rules grid]
set low_clock [expr {[dict get $rules track_offset] + $track}]
set middle [expr {$low_clock + 3 * $track}]
set high_clock [expr {$low_clock + 7 * $track}]
dict set spec wires [list \
    [list CKB $low_clock {link MN4 MN11 MN2}] \
    [list CKI [expr {$low_clock + $apart}] {link MN7 MN8}] \
    {D pin_track {pin_left MN3}} \
    {Q pin_track {link pin_right}} \
    {CLK clk_track {spine MN1}} \
    [list MA $middle {link MN5}] \
    [list SA $middle {link MN9}] \
    [list MB [expr {$middle + $apart}] {link MN6}] \
    [list SB [expr {$middle + $apart}] {link MN10 MN12}] \
    [list CKI [expr {$high_clock - $apart}] {link MP4 MP11}] \
    [list CKB $high_clock {link MP7 MP8}]]

# Stacked pairs beside a shared supply column
dict set spec contacts {MN1 high MN5 low}

# MN2 takes CKB from below the band, so its li runs past the VGND column
dict set spec through {MN2}

cinder::slice_cell cinder_tgff_1b $spec
