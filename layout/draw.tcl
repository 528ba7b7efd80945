# Drawing procs shared by the cell scripts, run inside Magic
namespace eval cinder {
    variable here [file dirname [file normalize [info script]]]
}
source [file join $cinder::here .. rules rules.tcl]
source [file join $cinder::here .. scripts count_devices.tcl]
source [file join $cinder::here place.tcl]

proc cinder::kit {key} {
    return [cinder::place::kit $key]
}

proc cinder::on_grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc cinder::rect {layer x0 y0 x1 y1} {
    foreach value [list $x0 $y0 $x1 $y1] {
        if {![string is double -strict $value]} {
            error "rect $layer: '$value' is not a coordinate"
        }
    }
    if {$x1 <= $x0 || $y1 <= $y0} {
        error "rect $layer: empty box $x0 $y0 $x1 $y1"
    }
    box [on_grid $x0]um [on_grid $y0]um [on_grid $x1]um [on_grid $y1]um
    paint $layer
}

# A box centred on x, y
proc cinder::centred {layer x y halfwidth halfheight} {
    rect $layer [expr {$x - $halfwidth}] [expr {$y - $halfheight}] \
        [expr {$x + $halfwidth}] [expr {$y + $halfheight}]
}

proc cinder::start {name} {
    drc off
    cellname rename (UNNAMED) $name
}

# Rails and n-well of an N slice of width W. The rail contacts sit inside the
# bit at the given x, so that they stay the mcon space from the next row's.
proc cinder::rails {rules width contacts} {
    set pitch [dict get $rules pitch]
    set half [expr {[dict get $rules rail_width] / 2.0}]
    set lihalf [expr {[dict get $rules li_rail_width] / 2.0}]
    set inset [dict get $rules rail_contact_y]
    set half_contact [expr {[kit contact] / 2.0}]
    foreach y [list 0 $pitch] side {1 -1} {
        rect metal1 0 [expr {$y - $half}] $width [expr {$y + $half}]
        rect li 0 [expr {$y - $lihalf}] $width [expr {$y + $lihalf}]
        foreach x $contacts {
            set centre [expr {$y + $side * $inset}]
            centred mcon $x $centre $half_contact $half_contact
            li_column $x $y $centre
            centred metal1 $x $centre [expr {$half_contact + [kit m1_over_end]}] \
                [expr {$half_contact + [kit m1_over]}]
        }
    }
    rect nwell 0 [dict get $rules nwell_bottom] $width \
        [expr {$pitch + [dict get $rules nwell_over]}]
}

# Tap column: p-tap to VGND below, n-tap to VPWR above
proc cinder::taps {rules {left ""}} {
    if {$left eq ""} {
        set left [dict get $rules tap_left]
    }
    set right [expr {$left + [dict get $rules tap_width]}]
    set middle [expr {($left + $right) / 2.0}]
    set tall [dict get $rules tap_height]
    set half [expr {[kit contact] / 2.0}]
    set bottom [dict get $rules ndiff_bottom]
    set top [dict get $rules pdiff_top]
    set pitch [dict get $rules pitch]

    rect psubdiff $left $bottom $right [expr {$bottom + $tall}]
    set contact_y [expr {$bottom + $tall / 2.0}]
    centred psc $middle $contact_y $half $half
    rect li [expr {$middle - $half}] 0 [expr {$middle + $half}] \
        [expr {$contact_y + $half + [kit li_over_end]}]

    rect nsubdiff $left [expr {$top - $tall}] $right $top
    set contact_y [expr {$top - $tall / 2.0}]
    centred nsc $middle $contact_y $half $half
    rect li [expr {$middle - $half}] [expr {$contact_y - $half - [kit li_over_end]}] \
        [expr {$middle + $half}] $pitch
}

# Metal-2 strip from spine_end to the top, less spine_end
proc cinder::strip {rules x} {
    set half [expr {[dict get $rules met2_width] / 2.0}]
    set end [dict get $rules spine_end]
    rect metal2 [expr {$x - $half}] $end [expr {$x + $half}] [expr {[dict get $rules pitch] - $end}]
}

# Vertical li from y0 to y1 at x
proc cinder::li_column {x y0 y1} {
    set half [expr {[kit contact] / 2.0}]
    rect li [expr {$x - $half}] [expr {min($y0, $y1) - $half}] \
        [expr {$x + $half}] [expr {max($y0, $y1) + $half}]
}

proc cinder::pin {name layer x0 y0 x1 y1 index class use} {
    box [on_grid $x0]um [on_grid $y0]um [on_grid $x1]um [on_grid $y1]um
    label $name c $layer
    port make $index
    port class $class
    port use $use
}

# Magic's name for each layer of a placed slice
proc cinder::paint_shapes {shapes} {
    set layers [dict create ndiff ndiff pdiff pdiff ndc ndiffc pdc pdiffc poly poly pc pc \
        li li mcon mcon m1 metal1 via via1 m2 metal2 nfetlvt nfetlvt pfethvt pfethvt]
    foreach shape $shapes {
        lassign $shape layer net x0 y0 x1 y1
        rect [dict get $layers $layer] $x0 $y0 $x1 $y1
    }
}

# Spines, pin strips and ports of a one-bit slice, in the schematic's order
proc cinder::slice_ports {rules width} {
    set pitch [dict get $rules pitch]
    set end [dict get $rules spine_end]
    set d_x [dict get $rules pin_inset]
    set q_x [expr {$width - $d_x}]
    set clk_x [dict get $rules clk_x]
    strip $rules [dict get $rules reset_x]
    strip $rules $clk_x
    strip $rules $d_x
    strip $rules $q_x

    set met2_half [expr {[dict get $rules met2_width] / 2.0}]
    set rail_half [expr {[dict get $rules rail_width] / 2.0}]
    set top [expr {$pitch - $end}]
    pin D metal2 [expr {$d_x - $met2_half}] $end [expr {$d_x + $met2_half}] $top 1 input signal
    pin CLK metal2 [expr {$clk_x - $met2_half}] $end [expr {$clk_x + $met2_half}] $top 2 input clock
    pin Q metal2 [expr {$q_x - $met2_half}] $end [expr {$q_x + $met2_half}] $top 3 output signal
    pin VPWR metal1 0 [expr {$pitch - $rail_half}] $width [expr {$pitch + $rail_half}] 4 inout power
    pin VGND metal1 0 -$rail_half $width $rail_half 5 inout ground
}

# Place a one-bit slice from its spec and draw it. With plan_only set, as the
# unit tests do outside Magic, the plan is returned and nothing is painted.
proc cinder::slice_cell {name spec} {
    variable here
    variable plan_only
    set rules [rules::load]
    set devices [place::devices [file join $here .. cells $name.cdl] $name]
    set plan [place::slice $rules $devices $spec]
    set problems [place::spacing [dict get $plan shapes]]
    if {[llength $problems] > 0} {
        error "$name: [join $problems {; }]"
    }
    if {[info exists plan_only] && $plan_only} {
        return $plan
    }

    set width [dict get $plan width]
    start $name
    rails $rules $width [dict get $plan rail_contacts]
    taps $rules
    paint_shapes [dict get $plan shapes]
    slice_ports $rules $width
    row_cell $rules $width
    return $plan
}

# Filler slice of a whole number of sites: rails and n-well, no device.
# A filler narrower than nwell_width takes its n-well past both sides, so
# that it passes DRC alone and merges with its neighbours' in a row.
proc cinder::fill_cell {name sites} {
    set rules [rules::load]
    if {$sites ni [dict get $rules fill_sites]} {
        error "$name: $sites sites is not one of the filler widths [dict get $rules fill_sites]"
    }
    set width [expr {$sites * [dict get $rules site_width]}]
    set pitch [dict get $rules pitch]
    set half [expr {[dict get $rules rail_width] / 2.0}]
    set reach [expr {max(0.0, ([dict get $rules nwell_width] - $width) / 2.0)}]

    start $name
    rect metal1 0 [expr {$pitch - $half}] $width [expr {$pitch + $half}]
    rect metal1 0 -$half $width $half
    rect nwell -$reach [dict get $rules nwell_bottom] [expr {$width + $reach}] \
        [expr {$pitch + [dict get $rules nwell_over]}]
    pin VPWR metal1 0 [expr {$pitch - $half}] $width [expr {$pitch + $half}] 1 inout power
    pin VGND metal1 0 -$half $width $half 2 inout ground
    row_cell $rules $width "CORE SPACER"
}

# LEF properties of a row cell
proc cinder::row_cell {rules width {class CORE}} {
    set scale 100.0
    property FIXED_BBOX "0 0 [expr {round($width * $scale)}] [expr {round([dict get $rules pitch] * $scale)}]"
    property LEFclass $class
    property LEFsite [dict get $rules site_name]
    property LEFsymmetry "X Y"
}
