# cinder_tgff_1b: one-bit transmission-gate flip-flop slice
source [file join [file dirname [file normalize [info script]]] draw.tcl]

set rules [cinder::rules::load]
set devices [cinder::place::devices [file join $cinder::here .. cells cinder_tgff_1b.cdl] cinder_tgff_1b]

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
dict set spec wires {
    {CKB 0.51 {link MN4 MN11 MN2}}
    {CKI 0.88 {link MN7 MN8}}
    {D pin_track {pin_left MN3}}
    {Q pin_track {link pin_right}}
    {CLK clk_track {spine MN1}}
    {MA 1.53 {link MN5}}
    {SA 1.53 {link MN9}}
    {MB 1.90 {link MN6}}
    {SB 1.90 {link MN10 MN12}}
    {CKI 2.52 {link MP4 MP11}}
    {CKB 2.89 {link MP7 MP8}}
}

# Stacked pairs beside a shared supply column
dict set spec contacts {MN1 high MN5 low}

# MN2 takes CKB from below the band, so its li runs past the VGND column
dict set spec through {MN2}

set plan [cinder::place::slice $rules $devices $spec]
set width [dict get $plan width]
set problems [cinder::place::spacing [dict get $plan shapes]]
if {[llength $problems] > 0} {
    error "cinder_tgff_1b: [join $problems {; }]"
}

cinder::start cinder_tgff_1b
cinder::rails $rules $width [dict get $plan rail_contacts]
cinder::taps $rules
cinder::paint_shapes [dict get $plan shapes]
cinder::slice_ports $rules $width
cinder::row_cell $rules $width
