# cinder-slice template rules, in um
namespace eval cinder {
    variable rules [dict create]

    # Grid and pitch
    dict set rules grid            0.34   ;# placement grid and met1 track pitch
    dict set rules track_offset    0.17   ;# first met1 track above a bit boundary
    dict set rules pitch           3.40   ;# bit pitch and slice height
    dict set rules site_name       cinder_bit
    dict set rules site_width      0.34   ;# site width

    # Rows and the register
    dict set rules row_orient      {N FS}        ;# even rows N, odd rows FS
    dict set rules register_rows   {0 1 2 3}     ;# row of bit 0, 1, 2, 3
    dict set rules driver_row      4             ;# row of the clock-spine driver

    # Power rails
    dict set rules rail_width      0.48   ;# met1 rail, centred on the bit boundary
    dict set rules li_rail_width   0.17   ;# li1 rail under it
    dict set rules rail_contact_y  0.18   ;# rail mcon centre inside the bit, clear of the next row's

    # Devices
    dict set rules gate_length     0.15   ;# every device
    dict set rules width_min       0.42   ;# least nfet and pfet width
    dict set rules nfet_width_max  0.84   ;# tallest nfet that fits its band
    dict set rules pfet_width_max  1.26   ;# tallest pfet that fits its band
    dict set rules gate_pitch      0.76   ;# gate to gate, with a diffusion contact between
    dict set rules ndiff_bottom    0.32   ;# nfet band, from the VGND side
    dict set rules pdiff_top       3.08   ;# pfet band, from the VGND side
    dict set rules nwell_bottom    1.57   ;# n-well edge, from the VGND side
    dict set rules nwell_over      0.19   ;# n-well past the VPWR edge
    dict set rules side_margin     0.32   ;# diffusion to a cell side or rail, keeps implants 0.38 apart

    # Tap column
    dict set rules tap_left        0.32   ;# tap diffusion, left side
    dict set rules tap_width       0.34   ;# tap diffusion width
    dict set rules tap_height      0.41   ;# tap diffusion height

    # Metal-2 spines and pins
    dict set rules met2_width      0.14   ;# spine and pin width
    dict set rules reset_x         0.85   ;# reset track centre from the left side
    dict set rules clk_x           1.19   ;# CLK spine centre from the left side
    dict set rules spine_end       0.07   ;# spine stops short of top and bottom
    dict set rules pin_inset       0.17   ;# D and Q pin centres inside the left and right sides
    dict set rules pin_track       1.53   ;# met1 track that D and Q land on
    dict set rules clk_track       1.19   ;# met1 track that the CLK spine feeds
}
