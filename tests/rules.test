# Tests of the rule table reader
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root rules rules.tcl]
set channel [open [file join $root rules template.tcl]]
set template [read $channel]
close $channel

# Template text with some values replaced
proc variant {changes {text ""}} {
    if {$text eq ""} {
        set text $::template
    }
    foreach {key value} $changes {
        if {$value eq "" || [regexp {\s} $value]} {
            set value "\{$value\}"
        }
        set pattern "^(\\s*dict set rules $key\\s+)(\\{\[^\}\]*\\}|\\S+)"
        set replacement "\\1[string map {\\ \\\\ & \\&} $value]"
        if {[regsub -line $pattern $text $replacement text] != 1} {
            error "the template has no line for $key"
        }
    }
    return $text
}

proc withoutKey {key} {
    set count [regsub -line "^\\s*dict set rules $key\\s.*\n" $::template "" text]
    if {$count != 1} {
        error "the template has no line for $key"
    }
    return $text
}

# Insert a line just after the one that sets key
proc withLineAfter {key line} {
    set count [regsub -line "^(\\s*dict set rules $key\\s.*)$" $::template "\\1\n    $line" text]
    if {$count != 1} {
        error "the template has no line for $key"
    }
    return $text
}

proc loadText {text} {
    set channel [file tempfile path rules_variant.tcl]
    puts -nonewline $channel $text
    close $channel
    try {
        return [cinder::rules::load $path]
    } finally {
        file delete $path
    }
}

proc loadVariant {changes} {
    return [loadText [variant $changes]]
}

# The template itself
test rules-1.1 "the template loads from the default path" -body {
    dict get [cinder::rules::load] pitch
} -result 3.40

test rules-1.2 "the template loads from an explicit path" -body {
    dict get [cinder::rules::load [file join $root rules template.tcl]] clk_x
} -result 1.19

test rules-1.3 "every key the reader knows is in the template" -body {
    lsort [dict keys [cinder::rules::load]]
} -result [lsort [dict keys $cinder::rules::kinds]]

test rules-1.4 "a copy of the template passes" -body {
    dict get [loadText $template] site_name
} -result cinder_bit

test rules-1.5 "row orientation alternates" -body {
    set table [cinder::rules::load]
    list [cinder::rules::orient $table 0] [cinder::rules::orient $table 1] \
        [cinder::rules::orient $table 4]
} -result {N FS N}

# Reading the file
test rules-2.1 "a missing file fails" -body {
    cinder::rules::load [file join $root tests cases rules_absent.tcl]
} -returnCodes error -match glob -result "rules: cannot read *rules_absent.tcl"

test rules-2.2 "an empty file fails" -body {
    loadText ""
} -returnCodes error -result "rules: the table is not one 'namespace eval cinder' block"

test rules-2.3 "a line without a value is garbled" -body {
    loadText [string map {"dict set rules clk_x           1.19" "dict set rules clk_x"} $template]
} -returnCodes error -match glob -result "rules: line * is garbled: dict set rules clk_x   ;# CLK spine*"

test rules-2.4 "a line with two values is garbled" -body {
    loadText [string map {"dict set rules clk_x           1.19" "dict set rules clk_x 1.19 1.53"} $template]
} -returnCodes error -match glob -result "rules: line * is garbled: dict set rules clk_x 1.19 1.53*"

test rules-2.5 "a line that is not a dict set is garbled" -body {
    loadText [string map {"dict set rules clk_x " "set clk_x "} $template]
} -returnCodes error -match glob -result "rules: line * is garbled: set clk_x *"

test rules-2.6 "a trailing comment without a semicolon is garbled" -body {
    loadText [string map {"1.19   ;# CLK" "1.19   # CLK"} $template]
} -returnCodes error -match glob -result "rules: line * is garbled: dict set rules clk_x *"

test rules-2.7 "a key set twice fails" -body {
    loadText [withLineAfter pin_track "dict set rules clk_x 1.19"]
} -returnCodes error -match glob -result "rules: line * sets clk_x a second time"

test rules-2.8 "a key set twice fails even with the same value first" -body {
    loadText [withLineAfter grid "dict set rules clk_x 1.19"]
} -returnCodes error -match glob -result "rules: line * sets clk_x a second time"

test rules-2.9 "a table without its closing brace fails" -body {
    loadText [string range $template 0 [string last "\}" $template]-1]
} -returnCodes error -result "rules: the table is not one 'namespace eval cinder' block"

test rules-2.10 "a second closing brace fails" -body {
    loadText "$template\}\n"
} -returnCodes error -result "rules: the table is not one 'namespace eval cinder' block"

test rules-2.11 "a line after the block fails" -body {
    loadText "${template}dict set rules grid 0.34\n"
} -returnCodes error -match glob -result "rules: line * is outside the 'namespace eval cinder' block: dict set rules grid 0.34"

test rules-2.12 "a table without the namespace line fails" -body {
    loadText [string map [list "namespace eval cinder \{" ""] $template]
} -returnCodes error -match glob -result "rules: line * is outside the 'namespace eval cinder' block: *"

# Keys
test rules-3.1 "a missing key fails" -body {
    loadText [withoutKey clk_x]
} -returnCodes error -result "rules: missing key clk_x"

test rules-3.2 "a missing first key fails" -body {
    loadText [withoutKey grid]
} -returnCodes error -result "rules: missing key grid"

test rules-3.3 "an unknown key fails" -body {
    loadText [withLineAfter clk_x "dict set rules clock_x 1.19"]
} -returnCodes error -result "rules: unknown key clock_x"

# Numbers
test rules-4.1 "a value that is not a number fails" -body {
    loadVariant {gate_length short}
} -returnCodes error -result "rules: gate_length is short, not a positive number of um"

test rules-4.2 "zero fails" -body {
    loadVariant {gate_length 0}
} -returnCodes error -result "rules: gate_length is 0, not a positive number of um"

test rules-4.3 "a negative value fails" -body {
    loadVariant {nwell_over -0.19}
} -returnCodes error -result "rules: nwell_over is -0.19, not a positive number of um"

test rules-4.4 "the least positive value on the resolution passes" -body {
    dict get [loadVariant {spine_end 0.005}] spine_end
} -result 0.005

test rules-4.5 "a hexadecimal value fails" -body {
    loadVariant {gate_length 0x1}
} -returnCodes error -result "rules: gate_length is 0x1, not a positive number of um"

test rules-4.6 "an infinite value fails" -body {
    loadVariant {gate_length Inf}
} -returnCodes error -result "rules: gate_length is Inf, not a positive number of um"

test rules-4.7 "NaN fails" -body {
    loadVariant {gate_length NaN}
} -returnCodes error -result "rules: gate_length is NaN, not a positive number of um"

# Manufacturing resolution
test rules-5.1 "a width off the 0.005 um resolution fails" -body {
    loadVariant {width_min 0.4225}
} -returnCodes error -result "rules: width_min is 0.4225, off the 0.005 um manufacturing grid"

test rules-5.2 "the next width on the resolution passes" -body {
    dict get [loadVariant {width_min 0.425}] width_min
} -result 0.425

test rules-5.3 "a width 0.001 um past the resolution fails" -body {
    loadVariant {met2_width 0.141}
} -returnCodes error -result "rules: met2_width is 0.141, off the 0.005 um manufacturing grid"

# Placement grid
test rules-6.1 "a pitch off the grid fails" -body {
    loadVariant {pitch 3.41}
} -returnCodes error -result "rules: pitch is 3.41, off the 0.34 um grid"

test rules-6.2 "a pitch one track taller passes" -body {
    dict get [loadVariant {pitch 3.74}] pitch
} -result 3.74

test rules-6.3 "a pitch just under the grid fails" -body {
    loadVariant {pitch 3.395}
} -returnCodes error -result "rules: pitch is 3.395, off the 0.34 um grid"

test rules-6.4 "a site width off the grid fails" -body {
    loadVariant {site_width 0.35}
} -returnCodes error -result "rules: site_width is 0.35, off the 0.34 um grid"

test rules-6.5 "a site width just past the grid fails" -body {
    loadVariant {site_width 0.345}
} -returnCodes error -result "rules: site_width is 0.345, off the 0.34 um grid"

test rules-6.6 "a grid other than 0.34 fails" -body {
    loadVariant {grid 0.68}
} -returnCodes error -result "rules: grid is 0.68, the template is built on 0.34 um"

test rules-6.7 "a grid just past 0.34 fails" -body {
    loadVariant {grid 0.345}
} -returnCodes error -result "rules: grid is 0.345, the template is built on 0.34 um"

# Track grid
test rules-7.1 "a CLK spine off the track grid fails" -body {
    loadVariant {clk_x 1.20}
} -returnCodes error -result "rules: clk_x is 1.20, off the 0.34 um track grid (offset 0.17)"

test rules-7.2 "a CLK spine on the next track passes" -body {
    dict get [loadVariant {clk_x 1.53}] clk_x
} -result 1.53

test rules-7.3 "a CLK spine on the grid line between tracks fails" -body {
    loadVariant {clk_x 1.36}
} -returnCodes error -result "rules: clk_x is 1.36, off the 0.34 um track grid (offset 0.17)"

test rules-7.4 "a track just under the grid fails" -body {
    loadVariant {pin_track 1.525}
} -returnCodes error -result "rules: pin_track is 1.525, off the 0.34 um track grid (offset 0.17)"

test rules-7.5 "the first track passes" -body {
    dict get [loadVariant {reset_x 0.17}] reset_x
} -result 0.17

# Names
test rules-8.1 "a site name starting with a digit fails" -body {
    loadVariant {site_name 9bit}
} -returnCodes error -result "rules: site_name is '9bit', not a name"

test rules-8.2 "a site name with a digit later passes" -body {
    dict get [loadVariant {site_name cinder_bit2}] site_name
} -result cinder_bit2

test rules-8.3 "a site name of two words fails" -body {
    loadVariant {site_name {cinder bit}}
} -returnCodes error -result "rules: site_name is 'cinder bit', not a name"

# Row orientation
test rules-9.1 "two N rows fail" -body {
    loadVariant {row_orient {N N}}
} -returnCodes error -result "rules: row_orient is 'N N'; rows alternate N and FS"

test rules-9.2 "a third orientation fails" -body {
    loadVariant {row_orient {N FS N}}
} -returnCodes error -result "rules: row_orient is 'N FS N'; rows alternate N and FS"

test rules-9.3 "an unknown orientation fails" -body {
    loadVariant {row_orient {N S}}
} -returnCodes error -result "rules: row_orient is 'N S'; rows alternate N and FS"

test rules-9.4 "FS first passes" -body {
    cinder::rules::orient [loadVariant {row_orient {FS N}}] 0
} -result FS

test rules-9.5 "a broken list fails" -body {
    loadVariant {row_orient {N "FS}}
} -returnCodes error -result {rules: row_orient is 'N "FS', not a list}

# Register rows
test rules-10.1 "three rows fail" -body {
    loadVariant {register_rows {0 1 2}}
} -returnCodes error -result "rules: register_rows must give four distinct rows, one per bit"

test rules-10.2 "five rows fail" -body {
    loadVariant {register_rows {0 1 2 3 5}}
} -returnCodes error -result "rules: register_rows must give four distinct rows, one per bit"

test rules-10.3 "a repeated row fails" -body {
    loadVariant {register_rows {0 1 2 2}}
} -returnCodes error -result "rules: register_rows must give four distinct rows, one per bit"

test rules-10.4 "a negative row fails" -body {
    loadVariant {register_rows {0 1 2 -1}}
} -returnCodes error -result "rules: register_rows holds '-1', not a row number"

test rules-10.5 "a row that is not a number fails" -body {
    loadVariant {register_rows {0 1 2 three}}
} -returnCodes error -result "rules: register_rows holds 'three', not a row number"

test rules-10.6 "rows in falling order pass" -body {
    dict get [loadVariant {register_rows {3 2 1 0}}] register_rows
} -result {3 2 1 0}

test rules-10.7 "a broken list fails" -body {
    loadVariant {register_rows {0 "1 2 3}}
} -returnCodes error -result {rules: register_rows is '0 "1 2 3', not a list}

# Driver row against the bit rows
test rules-11.1 "a driver on the last bit row fails" -body {
    loadVariant {driver_row 3}
} -returnCodes error -result "rules: driver_row 3 is also a bit's row"

test rules-11.2 "a driver on the first bit row fails" -body {
    loadVariant {driver_row 0}
} -returnCodes error -result "rules: driver_row 0 is also a bit's row"

test rules-11.3 "a driver below the bits passes" -body {
    dict get [loadVariant {register_rows {1 2 3 4} driver_row 0}] driver_row
} -result 0

test rules-11.4 "a driver row that the bits move onto fails" -body {
    loadVariant {register_rows {1 2 3 4}}
} -returnCodes error -result "rules: driver_row 4 is also a bit's row"

test rules-11.5 "a driver row above the next free row passes" -body {
    dict get [loadVariant {driver_row 5}] driver_row
} -result 5

test rules-11.6 "a negative driver row fails" -body {
    loadVariant {driver_row -1}
} -returnCodes error -result "rules: driver_row holds '-1', not a row number"

test rules-11.7 "two driver rows fail" -body {
    loadVariant {driver_row {4 5}}
} -returnCodes error -result "rules: driver_row is '4 5', not one row"

test rules-11.8 "an empty driver row fails" -body {
    loadVariant {driver_row {}}
} -returnCodes error -result "rules: driver_row is '', not one row"

# Vertical order of the bands
set order "rules: ndiff_bottom, nwell_bottom and pdiff_top must rise in that order inside the pitch"

test rules-12.1 "ndiff_bottom at nwell_bottom fails" -body {
    loadVariant {ndiff_bottom 1.57}
} -returnCodes error -result $order

test rules-12.2 "ndiff_bottom just under nwell_bottom passes" -body {
    dict get [loadVariant {ndiff_bottom 1.565}] ndiff_bottom
} -result 1.565

test rules-12.3 "ndiff_bottom above nwell_bottom fails" -body {
    loadVariant {ndiff_bottom 1.60}
} -returnCodes error -result $order

test rules-12.4 "nwell_bottom under ndiff_bottom fails" -body {
    loadVariant {nwell_bottom 0.25}
} -returnCodes error -result $order

test rules-12.5 "nwell_bottom just over ndiff_bottom passes" -body {
    dict get [loadVariant {nwell_bottom 0.325}] nwell_bottom
} -result 0.325

test rules-12.6 "nwell_bottom at pdiff_top fails" -body {
    loadVariant {nwell_bottom 3.08}
} -returnCodes error -result $order

test rules-12.7 "nwell_bottom just under pdiff_top passes" -body {
    dict get [loadVariant {nwell_bottom 3.075}] nwell_bottom
} -result 3.075

test rules-12.8 "pdiff_top under nwell_bottom fails" -body {
    loadVariant {pdiff_top 1.50}
} -returnCodes error -result $order

test rules-12.9 "pdiff_top at the pitch fails" -body {
    loadVariant {pdiff_top 3.40}
} -returnCodes error -result $order

test rules-12.10 "pdiff_top just inside the pitch passes" -body {
    dict get [loadVariant {pdiff_top 3.395}] pdiff_top
} -result 3.395

test rules-12.11 "a pitch under pdiff_top fails" -body {
    loadVariant {pitch 3.06}
} -returnCodes error -result $order


set falling "rules: pitch_equal, pitch_unequal, pitch_span and pitch_break must not fall in that order"

test rules-13.1 "pitch_unequal just under pitch_equal fails" -body {
    loadVariant {pitch_unequal 0.455}
} -returnCodes error -result $falling

test rules-13.2 "pitch_unequal at pitch_equal passes" -body {
    dict get [loadVariant {pitch_unequal 0.46}] pitch_unequal
} -result 0.46

test rules-13.3 "pitch_break just under pitch_span fails" -body {
    loadVariant {pitch_break 0.50}
} -returnCodes error -result $falling

test rules-13.4 "contact_gate off half the equal pitch fails" -body {
    loadVariant {contact_gate 0.235}
} -returnCodes error -result "rules: contact_gate must be half of pitch_equal"

test rules-13.5 "a missing pair limit fails" -body {
    loadText [withoutKey pair_limit]
} -returnCodes error -result "rules: missing key pair_limit"

# Diffusion breaks, threshold pitches and the implant bands
set breakPitch "rules: pitch_break must be column_break and a contact_gate on each side"

test rules-14.1 "a column break 0.005 over pitch_break less two contact_gate fails" -body {
    loadVariant {column_break 0.525}
} -returnCodes error -result $breakPitch

test rules-14.2 "a column break 0.005 under it fails" -body {
    loadVariant {column_break 0.515}
} -returnCodes error -result $breakPitch

test rules-14.3 "a pitch_break 0.005 over the column break and two contact_gate fails" -body {
    loadVariant {pitch_break 0.985}
} -returnCodes error -result $breakPitch

test rules-14.4 "column_break and pitch_break moved together pass" -body {
    set table [loadVariant {column_break 0.53 pitch_break 0.99}]
    list [dict get $table column_break] [dict get $table pitch_break]
} -result {0.53 0.99}

test rules-14.5 "vt_pitch_n just under pitch_equal fails" -body {
    loadVariant {vt_pitch_n 0.455}
} -returnCodes error -result "rules: vt_pitch_n is under pitch_equal"

test rules-14.6 "vt_pitch_n at pitch_equal passes" -body {
    dict get [loadVariant {vt_pitch_n 0.46}] vt_pitch_n
} -result 0.46

test rules-14.7 "vt_pitch_p just under pitch_equal fails" -body {
    loadVariant {vt_pitch_p 0.455}
} -returnCodes error -result "rules: vt_pitch_p is under pitch_equal"

test rules-14.8 "vt_pitch_p at pitch_equal passes" -body {
    dict get [loadVariant {vt_pitch_p 0.46}] vt_pitch_p
} -result 0.46

set implant "rules: implant_ndiff_bottom and implant_pdiff_top must rise in that order inside the pitch"

test rules-14.9 "implant_ndiff_bottom at implant_pdiff_top fails" -body {
    loadVariant {implant_ndiff_bottom 3.03}
} -returnCodes error -result $implant

test rules-14.10 "implant_ndiff_bottom just under implant_pdiff_top passes" -body {
    dict get [loadVariant {implant_ndiff_bottom 3.025}] implant_ndiff_bottom
} -result 3.025

test rules-14.11 "implant_pdiff_top under implant_ndiff_bottom fails" -body {
    loadVariant {implant_pdiff_top 0.365}
} -returnCodes error -result $implant

test rules-14.12 "implant_pdiff_top at the pitch fails" -body {
    loadVariant {implant_pdiff_top 3.40}
} -returnCodes error -result $implant

test rules-14.13 "implant_pdiff_top just inside the pitch passes" -body {
    dict get [loadVariant {implant_pdiff_top 3.395}] implant_pdiff_top
} -result 3.395

test rules-14.14 "a missing column break fails" -body {
    loadText [withoutKey column_break]
} -returnCodes error -result "rules: missing key column_break"

test rules-14.15 "a missing vt_pitch_p fails" -body {
    loadText [withoutKey vt_pitch_p]
} -returnCodes error -result "rules: missing key vt_pitch_p"

test rules-14.16 "a missing implant_pdiff_top fails" -body {
    loadText [withoutKey implant_pdiff_top]
} -returnCodes error -result "rules: missing key implant_pdiff_top"

test rules-14.17 "the template holds the new values" -body {
    set table [cinder::rules::load]
    lmap key {column_break vt_pitch_n vt_pitch_p implant_ndiff_bottom implant_pdiff_top} {dict get $table $key}
} -result {0.52 0.565 0.51 0.37 3.03}
# Filler widths
test rules-15.1 "the template's filler widths load" -body {
    dict get [cinder::rules::load] fill_sites
} -result {1 2 4 8}

test rules-15.2 "one site alone passes" -body {
    dict get [loadVariant {fill_sites 1}] fill_sites
} -result 1

test rules-15.3 "widths without one site fail" -body {
    loadVariant {fill_sites {2 4}}
} -returnCodes error -result "rules: fill_sites has no one-site width, so a one-site gap can't be filled"

test rules-15.4 "zero sites fail" -body {
    loadVariant {fill_sites {0 1 2}}
} -returnCodes error -result "rules: fill_sites holds '0', not a whole number of sites"

test rules-15.5 "a fraction of a site fails" -body {
    loadVariant {fill_sites {1 1.5}}
} -returnCodes error -result "rules: fill_sites holds '1.5', not a whole number of sites"

test rules-15.6 "a width named twice fails" -body {
    loadVariant {fill_sites {1 2 2}}
} -returnCodes error -result "rules: fill_sites names a width twice"

test rules-15.7 "no width fails" -body {
    loadVariant {fill_sites {}}
} -returnCodes error -result "rules: fill_sites is empty"

test rules-15.8 "a broken list fails" -body {
    loadVariant {fill_sites {1 "2}}
} -returnCodes error -result {rules: fill_sites is '1 "2', not a list}

test rules-15.9 "a missing n-well width fails" -body {
    loadText [withoutKey nwell_width]
} -returnCodes error -result "rules: missing key nwell_width"

test rules-15.10 "the n-well width is nwell.1" -body {
    dict get [cinder::rules::load] nwell_width
} -result 0.84
cleanupTests
