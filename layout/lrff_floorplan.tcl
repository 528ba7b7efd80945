# Floorplan of the LRFF slices, shared by cinder_lrff_1b and cinder_lrffdt_1b:
# one order of devices, one width and one set of wires, with the implants
# painted in the dual-threshold cell alone.
#
# FINGERS is the cell's split of its wide pfets (the placement code's
# fingers key). MP3 and MPS are drawn in two fingers each: one finger stays
# in its split gate (MNW/MP3.1 and MN9/MPS.1), short enough that the gate's
# two contacts fit between the diffusions, and the other goes to an end of
# the second run: MPS.2 alone in the pfet row at its start, and MP3.2 in a
# split gate over MN9's footer MNF9 at its end. Where MP2 is split too, its
# second finger shares MN2's gate line (both take DB), so the master's Y
# reaches the pfet row on the column after MN2.

# Three runs of shared diffusion. The first holds the input inverter, the
# master with its footer (G) and the clocked pull-up network down to Y; the
# second the write and keeper stack from X down to MN9's own footer (F9),
# apart from MNY's footer (F) in the first run; the third the keeper
# inverter and the output inverter, so that Q ends at the right side. A
# column net of - leaves that row without diffusion; the X column after
# MPS.2 has no pfet on its right, so its li1 strap alone carries X up past
# MNX.
proc cinder::lrff_floorplan {fingers} {
    if {[dict exists $fingers MP2]} {
        set mp2 MP2.1
        set master {{MNM MP2.1} {M M} {MN2 MP2.2} {VGND Y}}
    } else {
        set mp2 MP2
        set master {{MNM MP2} {M M} {MN2 -} {VGND -}}
    }
    set spec [dict create runs [subst {
        {{DB DB} {MN1 MP1} {VGND X} {MNG MP5} {G Y} $master
         {MNF -} {F VPWR} {MNY MP4} {Y Y}}
        {{- S} {- MPS.2} {X X} {MNX -} {MB MB} {MN6 MP6} {VGND VPWR} {MNW MP3.1} {W X} {MN7 MP7} {S S}
         {MN9 MPS.1} {F9 X} {MNF9 MP3.2} {VGND VPWR}}
        {{QK QK} {MNK MPK} {VGND VPWR} {MN12 MP9} {Q Q}}
    }]]

    # The dual-threshold cell's implant groups: the placement keeps the
    # threshold pitch wherever a group changes, in both cells
    dict set spec thresholds {
        lvt {MNY MNF MN9 MNF9 MN12}
        hvt {MP1 MP2 MP6 MP4 MP5 MP7 MPK}
    }

    # Wire heights. About three met1 tracks cross the band: low (1.12), one
    # near 1.5 that DB, MB and QK each take a little apart where their pads
    # would meet another net's, and high (the CLK track). A split gate's
    # nfet contact takes the low track and its pfet contact a higher one.
    # X and Y also run over the diffusion rows, where only their columns
    # reach. CLK, M, Y, MB and S cross the cell on met2 where the band is
    # full, each dropping to its contacts at their own heights. MPS.2 takes
    # Y from the low wire to MNW.
    #
    # CLK's met2 on the high track can't pass the M and Y drops at MP3.1 and
    # MPS.1, so MNF9 takes CLK from a second met2 wire above the band. It
    # rises at MNF, left of Y's met2, and comes down past the end of Y's
    # met2 to MNF9's low contact. M then reaches MP3.2's high contact on met1
    # from a via at x = 9.115, right of that drop, and S leaves met1 for met2
    # at the same x.
    set low 1.12
    set high [dict get [cinder::rules::load] clk_track]
    dict set spec wires [list \
        {D 1.145 {pin_left MN1}} \
        {Q pin_track {link pin_right}} \
        {X 2.89 {link}} \
        {Y 2.55 {link}} \
        [list CLK $high [list spine {MNG 1.915} {MNF 1.915} {MNX 1.92}] m2] \
        [list CLK 2.95 [list {MNF 1.915} [list MNF9 $low]] m2] \
        [list DB 1.57 [list link $mp2 MN2]] \
        [list MB 0.85 [list [list MNM $low] {MNY 1.515}] m2] \
        {MB 1.515 {MNY link}} \
        [list Y $low {link MPS.2 MNW}] \
        [list Y 2.27 [list {link 2.55 4.45} [list MPS.1 $high]] m2] \
        [list M 0.51 [list link {MP3.1 1.865} [list MN9 $low] [list via $high 9.115]] m2] \
        [list M $high {MP3.2 point=9.115}] \
        {QK 1.48 {MN7 link}} \
        {S 2.55 {link point=9.115}} \
        [list S 2.55 [list {via 2.55 9.115} [list MN12 $high]] m2]]

    # Contacts held off their wire's height: a split gate's two contacts keep
    # poly.2 between their pads and li.3 to the columns beside them
    dict set spec contacts [subst {MNG 1.835 MNM 1.145 $mp2 1.685 MP3.1 1.785 MPS.1 1.795 MNF9 1.145 MNF 1.835 MNY 1.60 MNW 1.145 MN9 1.145}]

    dict set spec fingers $fingers

    # MN6 and MNK take their gate through a poly strip to the next contact of
    # the same net, where two contact pads would sit too close
    dict set spec poly_joins {{MN6 MP3.1} {MNK MN12}}
    return $spec
}
