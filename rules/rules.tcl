# Reader of the template rule table
namespace eval cinder::rules {
    variable grid 0.34
    variable resolution 0.005
    variable here [file dirname [file normalize [info script]]]

    # Each key and what its value must be
    variable kinds [dict create \
        grid number track_offset track pitch grid site_name word site_width grid \
        row_orient orient register_rows rows driver_row row \
        rail_width number li_rail_width number rail_contact_y number \
        gate_length number width_min number implant_ndiff_bottom number implant_pdiff_top number nfet_width_max number pfet_width_max number \
        ndiff_bottom number pdiff_top number nwell_bottom number \
        nwell_over number nwell_width number side_margin number \
        pitch_equal number pitch_unequal number pitch_span number pitch_break number \
        contact_gate number column_break number vt_pitch_n number vt_pitch_p number link_gate number contact_ndiff number contact_pdiff number \
        pad_pitch number pair_window number pair_limit number wire_pitch number \
        tap_left number tap_width number tap_height number fill_sites counts \
        met2_width number reset_x track clk_x track spine_end number \
        pin_inset track pin_track track clk_track track]
}

proc cinder::rules::fail {message} {
    return -code error -errorcode {CINDER RULES} "rules: $message"
}

proc cinder::rules::multiple {value step} {
    set count [expr {$value / $step}]
    return [expr {abs($count - round($count)) < 1e-6}]
}

# Read the table text line by line, so that a broken line is named
proc cinder::rules::parse {text} {
    set table [dict create]
    set number 0
    set opened 0
    set closed 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {$line eq "namespace eval cinder \{"} {
            incr opened
            continue
        }
        if {$line eq "\}"} {
            incr closed
            continue
        }

        # A line outside the block would land in another namespace when sourced
        if {$opened != 1 || $closed != 0} {
            fail "line $number is outside the 'namespace eval cinder' block: $line"
        }
        if {$line eq "variable rules \[dict create\]"} continue
        if {![regexp {^dict set rules ([a-z_0-9]+)\s+(\{[^{}]*\}|[^\s;{}]+)\s*(;#.*)?$} $line -> key value]} {
            fail "line $number is garbled: $line"
        }
        if {[dict exists $table $key]} {
            fail "line $number sets $key a second time"
        }
        dict set table $key [string trim $value "{}"]
    }
    if {$opened != 1 || $closed != 1} {
        fail "the table is not one 'namespace eval cinder' block"
    }
    return $table
}

proc cinder::rules::check {table} {
    variable kinds
    variable grid
    variable resolution

    dict for {key kind} $kinds {
        if {![dict exists $table $key]} {
            fail "missing key $key"
        }
    }
    dict for {key value} $table {
        if {![dict exists $kinds $key]} {
            fail "unknown key $key"
        }
        set kind [dict get $kinds $key]
        if {$kind in {orient rows row counts} && ![string is list $value]} {
            fail "$key is '$value', not a list"
        }
        if {$kind in {number grid track}} {
            # Plain decimals only, since string is double also takes 0x10, Inf and NaN
            if {![regexp {^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)$} $value] || $value <= 0} {
                fail "$key is $value, not a positive number of um"
            }
            if {![multiple $value $resolution]} {
                fail "$key is $value, off the $resolution um manufacturing grid"
            }
        }
        switch $kind {
            grid {
                if {![multiple $value $grid]} {
                    fail "$key is $value, off the $grid um grid"
                }
            }
            track {
                if {![multiple [expr {$value - $grid / 2.0}] $grid]} {
                    fail "$key is $value, off the $grid um track grid (offset [expr {$grid / 2.0}])"
                }
            }
            word {
                if {![regexp {^[A-Za-z_][A-Za-z_0-9]*$} $value]} {
                    fail "$key is '$value', not a name"
                }
            }
            orient {
                if {[llength $value] != 2 || [lsort -unique $value] ne [lsort {N FS}]} {
                    fail "$key is '$value'; rows alternate N and FS"
                }
            }
            counts {
                if {[llength $value] == 0} {
                    fail "$key is empty"
                }
                foreach count $value {
                    if {![string is integer -strict $count] || $count < 1} {
                        fail "$key holds '$count', not a whole number of sites"
                    }
                }
                if {1 ni $value} {
                    fail "$key has no one-site width, so a one-site gap can't be filled"
                }
                if {[llength [lsort -unique -integer $value]] != [llength $value]} {
                    fail "$key names a width twice"
                }
            }
            rows - row {
                if {$kind eq "row" && [llength $value] != 1} {
                    fail "$key is '$value', not one row"
                }
                foreach row $value {
                    if {![string is integer -strict $row] || $row < 0} {
                        fail "$key holds '$row', not a row number"
                    }
                }
            }
        }
    }
    if {[dict get $table grid] != $grid} {
        fail "grid is [dict get $table grid], the template is built on $grid um"
    }
    set rows [dict get $table register_rows]
    if {[llength $rows] != 4 || [llength [lsort -unique $rows]] != 4} {
        fail "register_rows must give four distinct rows, one per bit"
    }
    if {[dict get $table driver_row] in $rows} {
        fail "driver_row [dict get $table driver_row] is also a bit's row"
    }
    if {[dict get $table ndiff_bottom] >= [dict get $table nwell_bottom]
        || [dict get $table nwell_bottom] >= [dict get $table pdiff_top]
        || [dict get $table pdiff_top] >= [dict get $table pitch]} {
        fail "ndiff_bottom, nwell_bottom and pdiff_top must rise in that order inside the pitch"
    }
    if {[dict get $table implant_ndiff_bottom] >= [dict get $table implant_pdiff_top]
        || [dict get $table implant_pdiff_top] >= [dict get $table pitch]} {
        fail "implant_ndiff_bottom and implant_pdiff_top must rise in that order inside the pitch"
    }
    set pitches [lmap key {pitch_equal pitch_unequal pitch_span pitch_break} {dict get $table $key}]
    if {$pitches ne [lsort -real $pitches]} {
        fail "pitch_equal, pitch_unequal, pitch_span and pitch_break must not fall in that order"
    }
    if {abs(2 * [dict get $table contact_gate] - [dict get $table pitch_equal]) > 1e-9} {
        fail "contact_gate must be half of pitch_equal"
    }
    if {abs(2 * [dict get $table contact_gate] + [dict get $table column_break] - [dict get $table pitch_break]) > 1e-9} {
        fail "pitch_break must be column_break and a contact_gate on each side"
    }
    foreach key {vt_pitch_n vt_pitch_p} {
        if {[dict get $table $key] < [dict get $table pitch_equal]} {
            fail "$key is under pitch_equal"
        }
    }
    return $table
}

proc cinder::rules::load {{path ""}} {
    variable here
    if {$path eq ""} {
        set path [file join $here template.tcl]
    }
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return [check [parse $text]]
}

# Orientation of a row of a stack
proc cinder::rules::orient {table row} {
    return [lindex [dict get $table row_orient] [expr {$row % 2}]]
}

package provide cinder::rules 1.0
