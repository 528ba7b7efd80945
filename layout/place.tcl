# Device placement and local wiring of a slice, plain Tcl so that tests can run it
namespace eval cinder::place {
    # Kit rules the drawing relies on beyond the template's, um
    variable kit [dict create \
        contact       0.17 \
        diff_over     0.04 \
        diff_over_end 0.06 \
        li_over_end   0.08 \
        poly_over     0.05 \
        poly_over_end 0.08 \
        endcap        0.13 \
        poly_past     0.25 \
        gate_length   0.15 \
        diff_space    0.27 \
        li_space      0.17 \
        poly_space    0.21 \
        m1_over       0.03 \
        m1_over_end   0.06 \
        m1_width      0.14 \
        m1_space      0.14 \
        via           0.26 \
        via_over_end  0.03]
    variable supplies {VGND VPWR}
}

proc cinder::place::kit {key} {
    variable kit
    return [dict get $kit $key]
}

proc cinder::place::fail {message} {
    return -code error -errorcode {CINDER PLACE} "place: $message"
}

proc cinder::place::snap {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

# Drain, gate, source, model, width and length of every device of a cell's CDL
proc cinder::place::devices {path cell} {
    set cells [cinder::count::parse [list $path]]
    if {![dict exists $cells $cell]} {
        fail "$path has no .SUBCKT $cell"
    }
    set devices [dict create]
    foreach item [dict get $cells $cell items] {
        if {[lindex $item 0] ne "M"} continue
        lassign $item - name drain gate source body model width length
        dict set devices $name [dict create drain $drain gate $gate source $source \
            model $model width $width length $length kind [string index $model 0]]
    }
    return $devices
}

# Split devices into fingers: {name count} or {name {width width ...}}
# pairs. Each finger is a device of its own, named NAME.1 to NAME.N, on the
# same nets, at the width over N or at the widths given, which add up to the
# schematic's; LVS merges them again as parallel devices. A threshold or
# implant list that names the device names its fingers instead.
proc cinder::place::split_fingers {devices fingers least {lists {}}} {
    dict for {name split} $fingers {
        if {![dict exists $devices $name]} {
            fail "fingers of $name: no such device in the schematic"
        }
        set device [dict get $devices $name]
        set total [dict get $device width]
        if {[string is integer -strict $split]} {
            if {$split < 2} {
                fail "fingers of $name: '$split' is not a count of two or more"
            }
            set widths [lrepeat $split [expr {$total / $split}]]
        } else {
            set widths $split
            if {[llength $widths] < 2} {
                fail "fingers of $name: '$split' is neither a count nor two or more widths"
            }
            foreach width $widths {
                if {![string is double -strict $width]} {
                    fail "fingers of $name: '$width' is not a width"
                }
            }
            set sum [tcl::mathop::+ {*}$widths]
            if {abs($sum - $total) > 1e-6} {
                fail "fingers of $name: the widths add up to [format %.3f $sum] um, not the schematic's [format %.3f $total] um"
            }
        }
        foreach width $widths {
            if {$width < $least - 1e-9} {
                fail "fingers of $name: [format %.3f $width] um is under the least width $least um"
            }
            if {abs($width / 0.005 - round($width / 0.005)) > 1e-6} {
                fail "fingers of $name: [format %.4f $width] um is off the 0.005 um grid"
            }
        }
        dict unset devices $name
        set names {}
        set index 0
        foreach width $widths {
            incr index
            dict set devices $name.$index [dict replace $device width $width]
            lappend names $name.$index
        }
        set renamed {}
        foreach group $lists {
            set expanded {}
            dict for {key members} $group {
                set out {}
                foreach member $members {
                    if {$member eq $name} {
                        lappend out {*}$names
                    } else {
                        lappend out $member
                    }
                }
                dict set expanded $key $out
            }
            lappend renamed $expanded
        }
        set lists $renamed
    }
    return [list $devices {*}$lists]
}

proc cinder::place::supply {net} {
    variable supplies
    return [expr {$net in $supplies}]
}

# A column is a link when one node reaches both rows through the band
proc cinder::place::is_link {column} {
    lassign $column n p
    return [expr {$n eq $p && ![supply $n] && $n ne "-"}]
}

# A column net of - leaves that row without diffusion at the column
proc cinder::place::node {net} {
    return [expr {![supply $net] && $net ne "-"}]
}

# Widths of a gate item, 0 where a row has no device
proc cinder::place::gate_widths {devices gate} {
    set widths {}
    foreach device $gate {
        if {$device eq "-"} {
            lappend widths 0
        } else {
            lappend widths [dict get $devices $device width]
        }
    }
    return $widths
}

# Distances from a column to the gates left and right of it. A link keeps a
# gate contact beside it li.3 away; a contact column of unequal neighbours
# spans the shorter device (supply) or the taller (node), which sets the pitch.
# A pair too wide to stack its two gate contacts beside a supply column is
# drawn at the pad pitch instead, so both contacts sit side by side.
proc cinder::place::column_gaps {rules devices column left right {through {}} {shifts {0 0}}} {
    set link [dict get $rules link_gate]
    if {[is_link $column]} {
        lassign $shifts left_shift right_shift
        return [list [expr {$link - max(0.0, -$left_shift)}] [expr {$link - max(0.0, $right_shift)}]]
    }
    set gaps [supply_gaps $rules $devices $column $left $right]
    if {[lindex $left 0] in $through || [lindex $left 1] in $through} {
        lset gaps 0 [expr {max([lindex $gaps 0], $link)}]
    }
    if {[lindex $right 0] in $through || [lindex $right 1] in $through} {
        lset gaps 1 [expr {max([lindex $gaps 1], $link)}]
    }
    return $gaps
}

proc cinder::place::supply_gaps {rules devices column left right} {
    set base [dict get $rules contact_gate]
    if {$left eq "" || $right eq ""} {
        return [list $base $base]
    }
    lassign [gate_widths $devices $left] left_n left_p
    lassign [gate_widths $devices $right] right_n right_p
    set to_left $base
    set to_right $base

    # Row by row, where a device stands on both sides of the contact
    foreach net $column left_w [list $left_n $left_p] right_w [list $right_n $right_p] {
        if {$net eq "-" || $left_w == 0 || $right_w == 0} continue
        set pitch [dict get $rules [expr {[node $net] ? "pitch_span" : "pitch_unequal"}]]
        if {$left_w > $right_w + 1e-9} {
            set to_right [expr {max($to_right, $pitch - $base)}]
        }
        if {$right_w > $left_w + 1e-9} {
            set to_left [expr {max($to_left, $pitch - $base)}]
        }
    }
    set node [expr {[node [lindex $column 0]] || [node [lindex $column 1]]}]
    set limit [dict get $rules pair_limit]
    if {!$node && ($left_n + $left_p > $limit + 1e-9 || $right_n + $right_p > $limit + 1e-9)} {
        set short [expr {[dict get $rules pad_pitch] - $to_left - $to_right}]
        if {$short > 0} {
            if {$to_right >= $to_left} {
                set to_right [expr {$to_right + $short}]
            } else {
                set to_left [expr {$to_left + $short}]
            }
        }
    }
    return [list $to_left $to_right]
}

# A gate whose nfet and pfet take different gate nets
proc cinder::place::split_gate {devices gate} {
    lassign $gate nfet pfet
    if {$nfet eq "-" || $pfet eq "-"} {
        return 0
    }
    return [expr {[dict get $devices $nfet gate] ne [dict get $devices $pfet gate]}]
}

# Threshold group of a device, empty when it has none
proc cinder::place::group {thresholds device} {
    if {$device eq "-"} {
        return ""
    }
    dict for {name members} $thresholds {
        if {$device in $members} {
            return $name
        }
    }
    return ""
}

# Least distance between the two gates beside a column: an implant edge
# between them needs the threshold pitch of its row
proc cinder::place::threshold_pitch {rules thresholds left right} {
    set least 0.0
    foreach row {0 1} key {vt_pitch_n vt_pitch_p} {
        set a [lindex $left $row]
        set b [lindex $right $row]
        if {$a eq "-" || $b eq "-"} continue
        if {[group $thresholds $a] ne [group $thresholds $b]} {
            set least [expr {max($least, [dict get $rules $key])}]
        }
    }
    return $least
}

# Shared gate with a link on one side and a supply column on the other: its
# contact pad moves off the gate toward the supply column as far as poly.2
# to the neighbour's gate (stacked contacts) or pad (side by side) allows, and
# the gate moves that much closer to the link. Returns one signed shift per gate.
proc cinder::place::pad_shifts {rules devices items through} {
    set count [llength $items]
    set shifts {}
    for {set index 1} {$index < $count} {incr index 2} {
        lappend shifts [pad_shift $rules $devices $items $through $index]
    }
    return $shifts
}

proc cinder::place::shifting {devices items through index} {
    set gate [lindex $items $index]
    lassign $gate nfet pfet
    if {$nfet eq "-" || $pfet eq "-" || $nfet in $through || $pfet in $through} {
        return 0
    }
    if {[dict get $devices $nfet gate] ne [dict get $devices $pfet gate]} {
        return 0
    }
    set left [is_link [lindex $items [expr {$index - 1}]]]
    set right [is_link [lindex $items [expr {$index + 1}]]]
    if {$left && !$right} {
        return 1
    }
    if {$right && !$left} {
        return -1
    }
    return 0
}

proc cinder::place::pad_shift {rules devices items through index} {
    set direction [shifting $devices $items $through $index]
    if {$direction == 0} {
        return 0
    }
    set most [expr {[dict get $rules link_gate] - [dict get $rules contact_gate]}]
    set column_index [expr {$index + $direction}]
    set partner_index [expr {$index + 2 * $direction}]
    if {$partner_index > 0 && $partner_index < [llength $items]} {
        set column [lindex $items $column_index]
        set left [lindex $items [expr {min($index, $partner_index)}]]
        set right [lindex $items [expr {max($index, $partner_index)}]]
        set pitch [tcl::mathop::+ {*}[column_gaps $rules $devices $column $left $right $through]]
        set pad_pitch [dict get $rules pad_pitch]
        if {$pitch < $pad_pitch - 1e-9} {
            # Stacked contacts: the pad clears the neighbour's gate line
            set reach [expr {[kit contact] / 2.0 + [kit poly_over] + [kit gate_length] / 2.0 + [kit poly_space]}]
            set most [expr {min($most, $pitch - $reach)}]
        } else {
            # Side by side: the pads share the room left over the pad pitch
            set room [expr {$pitch - $pad_pitch}]
            if {[shifting $devices $items $through $partner_index] == -$direction} {
                set room [expr {$room / 2.0}]
            }
            set most [expr {min($most, $room)}]
        }
    }
    set most [expr {floor($most / 0.005 + 1e-6) * 0.005}]
    return [expr {$most > 0 ? $direction * $most : 0}]
}

# Check a run's items, then place it from the left diffusion edge x0.
# Returns the columns and gates with their x, and the right diffusion edge.
proc cinder::place::run {rules devices items x0 {tag 0} {through {}} {thresholds {}}} {
    if {[llength $items] < 3 || [llength $items] % 2 == 0} {
        fail "run $tag must alternate columns and gates, starting and ending with a column"
    }
    set edge [expr {[kit contact] / 2.0 + [kit diff_over]}]
    foreach {column gate} $items {
        if {[llength $column] != 2} {
            fail "run $tag: column '$column' must name its nfet and pfet nets"
        }
        if {$gate eq ""} continue
        if {[llength $gate] != 2} {
            fail "run $tag: gate '$gate' must name its nfet and pfet"
        }
        foreach device $gate row {n p} {
            if {$device eq "-"} continue
            if {![dict exists $devices $device]} {
                fail "run $tag: no device $device in the schematic"
            }
            if {[dict get $devices $device kind] ne $row} {
                fail "run $tag: $device sits in the ${row}fet row"
            }
        }
    }

    # Each device's source and drain must be the columns beside it
    set count [llength $items]
    for {set index 1} {$index < $count} {incr index 2} {
        set gate [lindex $items $index]
        set left [lindex $items [expr {$index - 1}]]
        set right [lindex $items [expr {$index + 1}]]
        foreach device $gate row {0 1} {
            if {$device eq "-"} continue
            set sides [lsort [list [lindex $left $row] [lindex $right $row]]]
            set terminals [lsort [list [dict get $devices $device drain] [dict get $devices $device source]]]
            if {$sides ne $terminals} {
                fail "run $tag: $device joins [join $terminals { and }], not the columns beside it ([join $sides { and }])"
            }
        }
    }

    # A gate may stand in one row alone; the other row then has no
    # diffusion there, or ends at one column and starts again at the next
    for {set index 1} {$index < $count} {incr index 2} {
        set gate [lindex $items $index]
        if {[lindex $gate 0] eq "-" && [lindex $gate 1] eq "-"} {
            fail "run $tag: a gate with no device; end the run instead"
        }
    }
    for {set index 0} {$index < $count} {incr index 2} {
        set column [lindex $items $index]
        foreach net $column row {0 1} name {nfet pfet} {
            set beside 0
            foreach side {-1 1} {
                set neighbour [expr {$index + $side}]
                if {$neighbour > 0 && $neighbour < $count && [lindex $items $neighbour $row] ne "-"} {
                    set beside 1
                }
            }
            if {$net eq "-" && $beside} {
                fail "run $tag: column [expr {$index / 2}] has no $name net but a $name beside it"
            }
            # A link may run on into a row where it has no device, as a strap
            if {$net ne "-" && !$beside && ![is_link $column]} {
                fail "run $tag: column [expr {$index / 2}] ($net) has no $name beside it"
            }
        }
    }

    # Distances from each column to the gates beside it, then the rows
    # that break between two columns and the implant edges at a column
    set shifts [pad_shifts $rules $devices $items $through]
    set gaps {}
    for {set index 0} {$index < $count} {incr index 2} {
        set column [lindex $items $index]
        set left [expr {$index > 0 ? [lindex $items [expr {$index - 1}]] : ""}]
        set right [expr {$index + 1 < $count ? [lindex $items [expr {$index + 1}]] : ""}]
        set left_shift [expr {$index > 0 ? [lindex $shifts [expr {$index / 2 - 1}]] : 0}]
        set right_shift [expr {$index + 1 < $count ? [lindex $shifts [expr {$index / 2}]] : 0}]
        set pair [column_gaps $rules $devices $column $left $right $through [list $left_shift $right_shift]]
        if {$left ne "" && $right ne ""} {
            set least [threshold_pitch $rules $thresholds $left $right]
            # A split gate has contacts at two heights, so its neighbour's
            # contact can't stack clear of both: they sit side by side
            if {[split_gate $devices $left] || [split_gate $devices $right]} {
                set least [expr {max($least, [dict get $rules pad_pitch])}]
            }
            set short [expr {$least - [tcl::mathop::+ {*}$pair]}]
            if {$short > 1e-9} {
                set pair [list [expr {[lindex $pair 0] + $short / 2.0}] [expr {[lindex $pair 1] + $short / 2.0}]]
            }
        }
        lappend gaps $pair
    }
    for {set index 1} {$index < $count} {incr index 2} {
        set gate [lindex $items $index]
        set before [lindex $items [expr {$index - 1}]]
        set after [lindex $items [expr {$index + 1}]]
        set broken 0
        foreach row {0 1} {
            if {[lindex $gate $row] eq "-" && [lindex $before $row] ne "-" && [lindex $after $row] ne "-"} {
                set broken 1
            }
        }
        if {!$broken} continue
        set first [expr {($index - 1) / 2}]
        set span [expr {[lindex $gaps $first 1] + [lindex $gaps [expr {$first + 1}] 0]}]
        set short [expr {[dict get $rules column_break] - $span}]
        if {$short > 1e-9} {
            lset gaps $first 1 [expr {[lindex $gaps $first 1] + $short / 2.0}]
            lset gaps [expr {$first + 1}] 0 [expr {[lindex $gaps [expr {$first + 1}] 0] + $short / 2.0}]
        }
    }

    set x [expr {$x0 + $edge}]
    set columns {}
    set gates {}
    for {set index 0} {$index < $count} {incr index 2} {
        set column [lindex $items $index]
        set left [expr {$index > 0 ? [lindex $items [expr {$index - 1}]] : ""}]
        set right [expr {$index + 1 < $count ? [lindex $items [expr {$index + 1}]] : ""}]
        set right_shift [expr {$index + 1 < $count ? [lindex $shifts [expr {$index / 2}]] : 0}]
        lassign [lindex $gaps [expr {$index / 2}]] to_left to_right
        if {$index > 0} {
            set x [expr {$x + $to_left}]
        }
        lappend columns [dict create x [snap $x] n [lindex $column 0] p [lindex $column 1] \
            link [is_link $column] left $left right $right run $tag]
        if {$right ne ""} {
            set x [expr {$x + $to_right}]
            lassign $right nfet pfet
            lappend gates [dict create x [snap $x] n $nfet p $pfet run $tag shift $right_shift]
        }
    }
    return [list $columns $gates [snap [expr {$x + $edge}]]]
}

# Least gate pitch the rule table allows for two neighbours by their widths;
# a link's clearance is kept by the gate contacts, not by this pitch
proc cinder::place::least_pitch {rules devices column left right} {
    set pitch [dict get $rules pitch_equal]
    lassign [gate_widths $devices $left] left_n left_p
    lassign [gate_widths $devices $right] right_n right_p
    if {abs($left_n - $right_n) > 1e-9 || abs($left_p - $right_p) > 1e-9} {
        set node [expr {![supply [lindex $column 0]] || ![supply [lindex $column 1]]}]
        set pitch [dict get $rules [expr {$node ? "pitch_span" : "pitch_unequal"}]]
    }
    return $pitch
}

proc cinder::place::box {layer net x0 y0 x1 y1} {
    return [list $layer $net [snap $x0] [snap $y0] [snap $x1] [snap $y1]]
}

proc cinder::place::centred {layer net x y half_x half_y} {
    return [box $layer $net [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]]
}

# Contact, li pad and met1 pad of an mcon, its met1 long along x
proc cinder::place::mcon {net x y} {
    set half [expr {[kit contact] / 2.0}]
    return [list \
        [centred mcon $net $x $y $half $half] \
        [centred li $net $x $y $half $half] \
        [centred m1 $net $x $y [expr {$half + [kit m1_over_end]}] [expr {$half + [kit m1_over]}]]]
}

# Via from met1 to met2; each metal's pad is long along x or y
proc cinder::place::via {net x y m1_along m2_along} {
    set half [expr {[kit via] / 2.0}]
    set long [expr {$half + [kit via_over_end]}]
    set shapes [list [centred via $net $x $y $half $half]]
    if {$m1_along eq "x"} {
        lappend shapes [centred m1 $net $x $y $long $half]
    } else {
        lappend shapes [centred m1 $net $x $y $half $long]
    }
    if {$m2_along eq "y"} {
        lappend shapes [centred m2 $net $x $y $half $long]
    } else {
        lappend shapes [centred m2 $net $x $y $long $half]
    }
    return $shapes
}

# Via at x, at height at, and the met2 from it to a met2 wire at height y,
# as wide as the via's met2 pad is long so that no notch is left
proc cinder::place::drop {net x at y} {
    set shapes [via $net $x $at x x]
    if {abs($at - $y) > 1e-9} {
        set half [expr {[kit via] / 2.0 + [kit via_over_end]}]
        lappend shapes [box m2 $net [expr {$x - $half}] [expr {min($at, $y)}] \
            [expr {$x + $half}] [expr {max($at, $y)}]]
    }
    return $shapes
}

# Resolve a wire's height: a number, or the name of a rule table track
proc cinder::place::height {rules value} {
    if {[string is double -strict $value]} {
        return $value
    }
    if {[dict exists $rules $value]} {
        return [dict get $rules $value]
    }
    fail "wire height '$value' is neither a number nor a rule table key"
}

# Shapes on one layer that touch are one piece. Pieces of different nets
# must not touch, and two pieces must keep the layer's space in x or y.
proc cinder::place::spacing {shapes} {
    set space [dict create li [kit li_space] m1 [kit m1_space] poly [kit poly_space] m2 [kit m1_space]]
    set problems {}
    dict for {layer least} $space {
        set members {}
        foreach shape $shapes {
            if {[lindex $shape 0] eq $layer} {
                lappend members $shape
            }
        }
        set count [llength $members]
        set piece {}
        for {set i 0} {$i < $count} {incr i} {
            lappend piece $i
        }
        set close {}
        for {set i 0} {$i < $count} {incr i} {
            lassign [lindex $members $i] - net ax0 ay0 ax1 ay1
            for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
                lassign [lindex $members $j] - other bx0 by0 bx1 by1
                set dx [expr {max($ax0, $bx0) - min($ax1, $bx1)}]
                set dy [expr {max($ay0, $by0) - min($ay1, $by1)}]
                if {$dx <= 1e-9 && $dy <= 1e-9} {
                    if {$net ne $other} {
                        lappend problems "$layer of $net touches $layer of $other near [format %.3f $ax0] [format %.3f $ay0]"
                    }
                    set from [lindex $piece $i]
                    set to [lindex $piece $j]
                    for {set k 0} {$k < $count} {incr k} {
                        if {[lindex $piece $k] == $from} {
                            lset piece $k $to
                        }
                    }
                } elseif {$dx < $least - 1e-9 && $dy < $least - 1e-9} {
                    lappend close [list $i $j [expr {max($dx, $dy)}]]
                }
            }
        }
        foreach pair $close {
            lassign $pair i j distance
            if {[lindex $piece $i] == [lindex $piece $j]} continue
            lassign [lindex $members $i] - net ax0 ay0
            set other [lindex $members $j 1]
            lappend problems "$layer of $net is [format %.3f $distance] from $layer of $other near [format %.3f $ax0] [format %.3f $ay0], under $least"
        }
    }
    return $problems
}

# Place and wire a slice from its spec: runs of columns and gates, met1
# wires with their members, and gate contact heights where the default
# (the wire's height held inside the contact's window) does not serve.
proc cinder::place::slice {rules devices spec} {
    set pitch [dict get $rules pitch]
    set nb [dict get $rules ndiff_bottom]
    set pt [dict get $rules pdiff_top]
    if {[dict exists $spec thresholds] && [dict size [dict get $spec thresholds]] > 0} {
        # Threshold implants reach past the diffusion, so the bands step in
        # from the rails to keep them apart from a mirrored neighbour's
        set nb [dict get $rules implant_ndiff_bottom]
        set pt [dict get $rules implant_pdiff_top]
    }
    set edge [expr {[kit contact] / 2.0 + [kit diff_over]}]
    set half [expr {[kit contact] / 2.0}]
    set end [kit diff_over_end]
    set li_end [kit li_over_end]
    set poly_half [expr {[kit gate_length] / 2.0}]
    set pad_x [expr {$half + [kit poly_over]}]
    set pad_y [expr {$half + [kit poly_over_end]}]

    # Runs, left to right
    set x0 [expr {[dict get $rules tap_left] + [dict get $rules tap_width] + [kit diff_space]}]
    set columns {}
    set gates {}
    set tag 0
    set through [expr {[dict exists $spec through] ? [dict get $spec through] : {}}]
    set thresholds [expr {[dict exists $spec thresholds] ? [dict get $spec thresholds] : {}}]
    set implants [expr {[dict exists $spec implants] ? [dict get $spec implants] : {}}]
    if {[dict exists $spec fingers]} {
        lassign [split_fingers $devices [dict get $spec fingers] \
            [dict get $rules width_min] [list $thresholds $implants]] \
            devices thresholds implants
    }
    dict for {layer members} $implants {
        if {$layer ni {nfetlvt pfethvt}} {
            fail "implant layer $layer is neither nfetlvt nor pfethvt"
        }
        foreach device $members {
            if {[group $thresholds $device] eq ""} {
                fail "$device is drawn in $layer but has no threshold group to keep its spacing"
            }
        }
    }
    foreach items [dict get $spec runs] {
        lassign [run $rules $devices $items $x0 $tag $through $thresholds] run_columns run_gates right
        lappend columns {*}$run_columns
        lappend gates {*}$run_gates
        set x0 [expr {$right + [kit diff_space]}]
        incr tag
    }
    set last [expr {$x0 - [kit diff_space]}]
    set grid [dict get $rules grid]
    set width [expr {ceil(($last + [dict get $rules side_margin]) / $grid - 1e-6) * $grid}]
    set width [snap $width]

    # Every placed device once
    set placed [dict create]
    foreach gate $gates {
        foreach device [list [dict get $gate n] [dict get $gate p]] {
            if {$device eq "-"} continue
            if {[dict exists $placed $device]} {
                fail "$device is placed twice"
            }
            dict set placed $device [dict get $gate x]
        }
    }
    foreach device [dict keys $devices] {
        if {![dict exists $placed $device]} {
            fail "$device of the schematic is not placed"
        }
    }

    # Diffusion, one box per device over both of its columns. Beside a supply
    # column whose contact spans a shorter neighbour, the taller box stops at
    # poly.7 from its own gate.
    set shapes {}
    set boxes {}
    for {set index 0} {$index < [llength $columns]} {incr index} {
        set column [lindex $columns $index]
        set right [dict get $column right]
        if {$right eq ""} continue
        set next [lindex $columns [expr {$index + 1}]]
        set gate_x [expr {([dict get $column x] + [dict get $next x]) / 2.0}]
        foreach gate $gates {
            if {[dict get $gate run] == [dict get $column run] && [dict get $gate n] eq [lindex $right 0]
                && [dict get $gate p] eq [lindex $right 1]} {
                set gate_x [dict get $gate x]
            }
        }
        foreach device $right row {n p} side {0 1} {
            if {$device eq "-"} continue
            set w [dict get $devices $device width]
            set x_left [expr {[dict get $column x] - $edge}]
            set x_right [expr {[dict get $next x] + $edge}]
            set reach [expr {$poly_half + [kit poly_past]}]
            set before [dict get $column left]
            if {$before ne "" && [supply [lindex [list [dict get $column n] [dict get $column p]] $side]]} {
                set other [lindex [gate_widths $devices $before] $side]
                if {$other > 0 && $other < $w - 1e-9} {
                    set x_left [expr {max($x_left, $gate_x - $reach)}]
                }
            }
            set after [dict get $next right]
            if {$after ne "" && [supply [lindex [list [dict get $next n] [dict get $next p]] $side]]} {
                set other [lindex [gate_widths $devices $after] $side]
                if {$other > 0 && $other < $w - 1e-9} {
                    set x_right [expr {min($x_right, $gate_x + $reach)}]
                }
            }
            if {$row eq "n"} {
                set box [box ndiff $device $x_left $nb $x_right [expr {$nb + $w}]]
            } else {
                set box [box pdiff $device $x_left [expr {$pt - $w}] $x_right $pt]
            }
            lappend shapes $box
            lappend boxes $box
        }
    }

    # Diffusion contacts and their li. A supply contact spans the shorter
    # neighbour, a node contact the taller.
    set straps [dict create]
    set index 0
    foreach column $columns {
        set x [dict get $column x]
        set extent {}
        foreach row {n p} side {0 1} {
            set net [dict get $column $row]
            if {$net eq "-"} {
                lappend extent {}
                continue
            }
            set widths {}
            foreach neighbour [list [dict get $column left] [dict get $column right]] {
                if {$neighbour ne "" && [lindex $neighbour $side] ne "-"} {
                    lappend widths [dict get $devices [lindex $neighbour $side] width]
                }
            }
            # run has refused a column with no device beside it unless it is a link
            if {$widths eq ""} {
                # A link with no device in this row: its strap runs to the row's far contact end
                if {$row eq "n"} {
                    set end_y [expr {$nb + $end - $li_end}]
                } else {
                    set end_y [expr {$pt - $end + $li_end}]
                }
                lappend extent [list $end_y $end_y]
                continue
            }
            set w [expr {[supply $net] ? [tcl::mathfunc::min {*}$widths] : [tcl::mathfunc::max {*}$widths]}]
            if {$row eq "n"} {
                set low [expr {$nb + $end}]
                set high [expr {$nb + $w - $end}]
                lappend shapes [box ndc $net [expr {$x - $half}] $low [expr {$x + $half}] $high]
            } else {
                set low [expr {$pt - $w + $end}]
                set high [expr {$pt - $end}]
                lappend shapes [box pdc $net [expr {$x - $half}] $low [expr {$x + $half}] $high]
            }
            lappend extent [list [expr {$low - $li_end}] [expr {$high + $li_end}]]
        }
        lassign $extent n_range p_range
        if {[dict get $column link]} {
            set strap [box li [dict get $column n] [expr {$x - $half}] [lindex $n_range 0] [expr {$x + $half}] [lindex $p_range 1]]
            lappend shapes $strap
            dict lappend straps [dict get $column n] [list $x [lindex $n_range 0] [lindex $p_range 1]]
        } else {
            foreach row {n p} range [list $n_range $p_range] {
                set net [dict get $column $row]
                if {$net eq "-"} continue
                lassign $range low high
                if {[supply $net]} {
                    if {$row eq "n"} {
                        set low 0
                    } else {
                        set high $pitch
                    }
                }
                lappend shapes [box li $net [expr {$x - $half}] $low [expr {$x + $half}] $high]
                dict lappend straps $net [list $x $low $high]
            }
        }
        incr index
    }

    # Wires and their members
    set wires {}
    set wanted [dict create]
    foreach wire [dict get $spec wires] {
        lassign $wire net y members layer
        if {$layer eq ""} {
            set layer m1
        }
        if {$layer ni {m1 m2}} {
            fail "wire $net: layer $layer is neither m1 nor m2"
        }
        set y [height $rules $y]
        lappend wires [list $net $y $members $layer]
        foreach member $members {
            set at $y
            if {[llength $member] > 1} {
                if {$layer ne "m2"} {
                    fail "wire $net: only a met2 wire drops to a member at its own height ($member)"
                }
                lassign $member member at
            }
            if {[dict exists $devices $member]} {
                if {[dict get $devices $member gate] ne $net} {
                    fail "wire $net lists $member, whose gate is [dict get $devices $member gate]"
                }
                # A gate on two wires joins them through its li1
                dict lappend wanted $member $at
            }
        }
    }
    set overrides [expr {[dict exists $spec contacts] ? [dict get $spec contacts] : {}}]

    # Gates joined in poly to a neighbour of the same gate net: {device to}
    set joins [dict create]
    set joined_x [dict create]
    if {[dict exists $spec poly_joins]} {
        foreach pair [dict get $spec poly_joins] {
            lassign $pair device to
            foreach name [list $device $to] {
                if {![dict exists $devices $name]} {
                    fail "poly join names $name, which is not in the schematic"
                }
            }
            if {[dict get $devices $device gate] ne [dict get $devices $to gate]} {
                fail "poly join of $device and $to: their gates are different nets"
            }
            if {[dict exists $wanted $device]} {
                fail "$device is joined in poly and also on a wire"
            }
            dict set joins $device $to
        }
    }

    # Gate contacts, each inside the window that licon.14 and psdm.5a leave
    set reach_n [expr {$half + [dict get $rules contact_ndiff]}]
    set reach_p [expr {$half + [dict get $rules contact_pdiff]}]
    set placed_gates {}
    set pads [dict create]
    foreach gate $gates {
        set gate_x [dict get $gate x]
        set x [snap [expr {$gate_x + [dict get $gate shift]}]]
        set low -1e9
        set high 1e9
        foreach box $boxes {
            lassign $box layer - bx0 by0 bx1 by1
            if {$layer eq "ndiff" && $bx1 > $x - $reach_n + 1e-9 && $bx0 < $x + $reach_n - 1e-9} {
                set low [expr {max($low, $by1 + $reach_n)}]
            }
            if {$layer eq "pdiff" && $bx1 > $x - $reach_p + 1e-9 && $bx0 < $x + $reach_p - 1e-9} {
                set high [expr {min($high, $by0 - $reach_p)}]
            }
        }
        set low [snap $low]
        set high [snap $high]
        set nfet [dict get $gate n]
        set pfet [dict get $gate p]
        set halves {}
        if {$nfet ne "-" && $pfet ne "-" && [dict get $devices $nfet gate] eq [dict get $devices $pfet gate]} {
            lappend halves [list $nfet both]
        } else {
            if {$nfet ne "-"} {lappend halves [list $nfet n]}
            if {$pfet ne "-"} {lappend halves [list $pfet p]}
        }
        set contacts {}
        foreach half_item $halves {
            lassign $half_item device part
            if {[dict exists $joins $device]} {
                # Joined in poly to a neighbour's contact, drawn below
                set net [dict get $devices $device gate]
                set bottom [expr {$nb - [kit endcap]}]
                set top [expr {$pt + [kit endcap]}]
                if {$part ne "both"} {
                    fail "$device is joined in poly but shares its gate line with another net"
                }
                lappend shapes [box poly $net [expr {$gate_x - $poly_half}] $bottom [expr {$gate_x + $poly_half}] $top]
                dict set joined_x $device $gate_x
                continue
            }
            if {![dict exists $wanted $device]} {
                fail "the gate of $device is on no wire"
            }
            set targets [dict get $wanted $device]
            set target [lindex $targets 0]
            set y [expr {min(max($target, $low), $high)}]
            if {[dict exists $overrides $device]} {
                set choice [dict get $overrides $device]
                switch -- $choice {
                    low {set y $low}
                    high {set y $high}
                    default {set y $choice}
                }
            }
            if {$y < $low - 1e-9 || $y > $high + 1e-9} {
                fail "gate of $device: contact at $y is outside its window $low to $high"
            }
            set net [dict get $devices $device gate]
            lappend contacts [list $device $part $y]
            dict set pads $device $x
            lappend shapes [centred pc $net $x $y $half $half]
            lappend shapes [centred poly $net $x $y $pad_x $pad_y]
            lappend shapes [centred li $net $x $y $half $pad_y]
            set reach_low [tcl::mathfunc::min $y {*}$targets]
            set reach_high [tcl::mathfunc::max $y {*}$targets]
            if {$reach_high - $reach_low > 1e-9} {
                lappend shapes [box li $net [expr {$x - $half}] [expr {$reach_low - $half}] \
                    [expr {$x + $half}] [expr {$reach_high + $half}]]
            }
            set bottom [expr {$nb - [kit endcap]}]
            set top [expr {$pt + [kit endcap]}]
            switch -- $part {
                both {lappend shapes [box poly $net [expr {$gate_x - $poly_half}] $bottom [expr {$gate_x + $poly_half}] $top]}
                n {lappend shapes [box poly $net [expr {$gate_x - $poly_half}] $bottom [expr {$gate_x + $poly_half}] $y]}
                p {lappend shapes [box poly $net [expr {$gate_x - $poly_half}] $y [expr {$gate_x + $poly_half}] $top]}
            }
        }
        dict set gate contacts $contacts
        dict set gate window [list $low $high]
        lappend placed_gates $gate
    }
    set gates $placed_gates

    # Poly strips from a joined gate line to its neighbour's contact pad
    dict for {device to} $joins {
        set found 0
        foreach gate $gates {
            foreach item [dict get $gate contacts] {
                lassign $item name - y
                if {$name eq $to} {
                    set x [dict get $pads $to]
                    set from [dict get $joined_x $device]
                    set net [dict get $devices $to gate]
                    lappend shapes [box poly $net [expr {min($from, $x) - $poly_half}] [expr {$y - $half}] \
                        [expr {max($from, $x) + $poly_half}] [expr {$y + $half}]]
                    set found 1
                }
            }
        }
        if {!$found} {
            fail "poly join of $device: $to has no contact of its own"
        }
    }

    # Threshold implants over the channels of the devices named
    dict for {layer members} $implants {
        foreach gate $gates {
            foreach device [list [dict get $gate n] [dict get $gate p]] row {n p} {
                if {$device ni $members} continue
                if {($layer eq "nfetlvt") != ($row eq "n")} {
                    fail "$device can't be drawn in $layer"
                }
                set w [dict get $devices $device width]
                set gate_x [dict get $gate x]
                if {$row eq "n"} {
                    lappend shapes [box $layer $device [expr {$gate_x - $poly_half}] $nb [expr {$gate_x + $poly_half}] [expr {$nb + $w}]]
                } else {
                    lappend shapes [box $layer $device [expr {$gate_x - $poly_half}] [expr {$pt - $w}] [expr {$gate_x + $poly_half}] $pt]
                }
            }
        }
        foreach device $members {
            if {![dict exists $placed $device]} {
                fail "$device of the $layer list is not in the schematic"
            }
        }
    }

    # Wires, an mcon (met1) or an mcon and a via (met2) at each member
    set pad_in [expr {[kit m1_space] / 2.0 + [kit via] / 2.0}]
    foreach wire $wires {
        lassign $wire net y members layer
        set xs {}
        foreach member $members {
            set points {}
            set at $y
            set near ""
            if {[llength $member] > 1} {
                lassign $member member at near
            }
            if {[dict exists $devices $member]} {
                if {![dict exists $pads $member]} {
                    fail "wire $net lists $member, which has no contact of its own: its gate line takes the nfet's contact or a poly join"
                }
                lappend points [dict get $pads $member]
            } elseif {$member eq "link"} {
                # Every strap of the net that reaches the member's height
                if {[dict exists $straps $net]} {
                    foreach strap [dict get $straps $net] {
                        lassign $strap strap_x low high
                        if {$near ne "" && abs($strap_x - $near) > 0.1} continue
                        if {$at - $half >= $low - 1e-9 && $at + $half <= $high + 1e-9} {
                            lappend points $strap_x
                        }
                    }
                }
                if {$points eq ""} {
                    fail "wire $net at $y: no strap of $net reaches that height"
                }
            } elseif {$member eq "via"} {
                # A via alone at x, where a met1 wire of the same net meets this met2 wire
                if {$layer ne "m2" || $near eq ""} {
                    fail "wire $net: a via member needs a met2 wire, a height and an x"
                }
                lappend shapes {*}[drop $net $near $at $y]
                lappend xs $near
                continue
            } elseif {[string match point=* $member]} {
                # The wire runs on to x without a contact there
                set x [string range $member 6 end]
                if {![string is double -strict $x]} {
                    fail "wire $net: $member does not give an x"
                }
                lappend xs $x
                continue
            } elseif {$member in {pin_left pin_right spine}} {
                switch -- $member {
                    pin_left {set x $pad_in}
                    pin_right {set x [expr {$width - $pad_in}]}
                    spine {set x [dict get $rules clk_x]}
                }
                if {$layer eq "m1"} {
                    lappend shapes {*}[via $net $x $y [expr {$member eq "spine" ? "x" : "y"}] y]
                } else {
                    # The met2 wire runs into the strip itself
                    set x [dict get $rules [expr {$member eq "spine" ? "clk_x" : "pin_inset"}]]
                    if {$member eq "pin_right"} {
                        set x [expr {$width - [dict get $rules pin_inset]}]
                    }
                }
                lappend xs $x
                continue
            } else {
                fail "wire $net: unknown member $member"
            }
            foreach x $points {
                lappend shapes {*}[mcon $net $x $at]
                if {$layer eq "m2"} {
                    lappend shapes {*}[drop $net $x $at $y]
                }
                lappend xs $x
            }
        }
        # Pads too close for a plain wire between them are joined at pad
        # height, so no notch is left between them
        set pad_boxes {}
        foreach shape $shapes {
            lassign $shape shape_layer owner sx0 sy0 sx1 sy1
            if {$shape_layer eq $layer && $owner eq $net && abs(($sy0 + $sy1) / 2.0 - $y) < 1e-6} {
                lappend pad_boxes [list $sx0 $sy0 $sx1 $sy1]
            }
        }
        set pad_boxes [lsort -real -index 0 $pad_boxes]
        foreach first [lrange $pad_boxes 0 end-1] second [lrange $pad_boxes 1 end] {
            set gap [expr {[lindex $second 0] - [lindex $first 2]}]
            if {$gap > 1e-9 && $gap < [kit m1_space] - 1e-9} {
                lappend shapes [box $layer $net [lindex $first 2] [expr {max([lindex $first 1], [lindex $second 1])}] \
                    [lindex $second 0] [expr {min([lindex $first 3], [lindex $second 3])}]]
            }
        }
        set x_low [tcl::mathfunc::min {*}$xs]
        set x_high [tcl::mathfunc::max {*}$xs]
        set m1_half [expr {[kit m1_width] / 2.0}]
        if {$x_high > $x_low} {
            lappend shapes [box $layer $net $x_low [expr {$y - $m1_half}] $x_high [expr {$y + $m1_half}]]
        }
    }

    # Extra shapes that the cell's spec lists itself: {layer net x0 y0 x1 y1}
    if {[dict exists $spec shapes]} {
        foreach shape [dict get $spec shapes] {
            lassign $shape layer net x0 y0 x1 y1
            if {$layer ni {li m1 m2 mcon via poly}} {
                fail "hand-drawn shape on unknown layer $layer"
            }
            lappend shapes [box $layer $net $x0 $y0 $x1 $y1]
        }
    }

    # Rail mcons at each supply column whose pad keeps the met1 space from
    # every other net's met1
    set rail_contacts [list [expr {[dict get $rules tap_left] + [dict get $rules tap_width] / 2.0}]]
    foreach column $columns {
        if {![supply [dict get $column n]] || ![supply [dict get $column p]]} continue
        set x [dict get $column x]
        set clear 1
        foreach y [list [dict get $rules rail_contact_y] [expr {$pitch - [dict get $rules rail_contact_y]}]] {
            lassign [lindex [mcon VGND $x $y] 2] - - px0 py0 px1 py1
            foreach shape $shapes {
                lassign $shape layer net sx0 sy0 sx1 sy1
                if {$layer ne "m1" || [supply $net]} continue
                set dx [expr {max($px0, $sx0) - min($px1, $sx1)}]
                set dy [expr {max($py0, $sy0) - min($py1, $sy1)}]
                if {$dx < [kit m1_space] && $dy < [kit m1_space]} {
                    set clear 0
                }
            }
        }
        if {$clear} {
            lappend rail_contacts $x
        }
    }

    return [dict create width $width columns $columns gates $gates shapes $shapes \
        rail_contacts $rail_contacts last_diffusion $last]
}
