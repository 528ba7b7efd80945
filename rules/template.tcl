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
    dict set rules ndiff_bottom    0.32   ;# nfet band, from the VGND side
    dict set rules pdiff_top       3.08   ;# pfet band, from the VGND side
    dict set rules implant_ndiff_bottom 0.37 ;# nfet band of a slice with threshold implants: LVTN 0.18 past it, lvtn.2 0.38 across the VGND rail
    dict set rules implant_pdiff_top    3.03 ;# pfet band of a slice with threshold implants: HVTP 0.18 past it, hvtp.2 0.38 across the VPWR rail
    dict set rules nwell_bottom    1.57   ;# n-well edge, from the VGND side
    dict set rules nwell_over      0.19   ;# n-well past the VPWR edge
    dict set rules nwell_width     0.84   ;# least n-well width (nwell.1), which a narrow filler reaches past its sides
    dict set rules side_margin     0.32   ;# diffusion to a cell side or rail, keeps implants 0.38 apart

    # Gate pitches, by neighbours
    dict set rules pitch_equal     0.46   ;# equal widths: gate 0.15, licon.1 0.17 and licon.11 0.055 each side, at the kit's 0.46
    dict set rules pitch_unequal   0.475  ;# unequal widths: poly.7 0.25 on the taller diffusion, then poly.4 0.075
    dict set rules pitch_span      0.505  ;# shared contact spanning the taller device: poly.4 past its licon.5a 0.04
    dict set rules pitch_break     0.98   ;# across a break: end contacts, licon.5a on both and difftap.3 0.27
    dict set rules contact_gate    0.23   ;# diffusion contact centre to gate centre, half of pitch_equal
    dict set rules column_break    0.52   ;# contact columns across a break in one row: licon.5a 0.04 past each end contact and difftap.3 0.27
    dict set rules vt_pitch_n      0.565  ;# LVT nfet gate beside another nfet gate on one diffusion: lvtn.4b 0.18 and lvtn.3b 0.235 between the gates
    dict set rules vt_pitch_p      0.51   ;# HVT pfet gate beside another pfet gate: hvtp.3 0.18 and hvtp.4 0.18 between the gates

    # Gate contacts and li1 links
    dict set rules link_gate       0.34   ;# li1 link to a gate contact beside it: li.1 0.17 and li.3 0.17
    dict set rules contact_ndiff   0.19   ;# gate contact to n diffusion (licon.14)
    dict set rules contact_pdiff   0.235  ;# gate contact to p diffusion (licon.9 and psdm.5a)
    dict set rules pad_pitch       0.48   ;# gate contacts side by side: licon.8 pad 0.27 and poly.2 0.21
    dict set rules pair_window     0.54   ;# gate contacts stacked: licon.8a pad 0.33 and poly.2 0.21
    dict set rules pair_limit      1.62   ;# Wn + Wp of a stacked pair beside a shared supply column
    dict set rules wire_pitch      0.37   ;# met1 wires whose mcon pads overlap in x: m1.4 pad 0.23 and m1.2 0.14

    # Tap column
    dict set rules tap_left        0.32   ;# tap diffusion, left side
    dict set rules tap_width       0.34   ;# tap diffusion width
    dict set rules tap_height      0.41   ;# tap diffusion height

    # Filler
    dict set rules fill_sites      {1 2 4 8}  ;# filler widths in sites; one site fills any gap

    # Metal-2 spines and pins
    dict set rules met2_width      0.14   ;# spine and pin width
    dict set rules reset_x         0.85   ;# reset track centre from the left side
    dict set rules clk_x           1.19   ;# CLK spine centre from the left side
    dict set rules spine_end       0.07   ;# spine stops short of top and bottom
    dict set rules pin_inset       0.17   ;# D and Q pin centres inside the left and right sides
    dict set rules pin_track       1.19   ;# met1 track that D and Q land on
    dict set rules clk_track       1.87   ;# met1 track that the CLK spine feeds
}
