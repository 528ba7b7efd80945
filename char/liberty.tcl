#!/usr/bin/env tclsh
# Liberty writer: one library per corner from the characterisation results

set cinder_liberty_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $cinder_liberty_root char char.tcl]

namespace eval cinder::liberty {
    variable root $::cinder_liberty_root
    variable states {c0d0q0 c0d0q1 c0d1q0 c0d1q1 c1d0q0 c1d0q1 c1d1q0 c1d1q1}

    # The kit's default_max_transition (ns), which also ends each cell's
    # load grid in char.tcl
    variable max_transition 1.5

    # Keys that every cell's results must carry
    variable keys {
        cell corner vdd clock_slews loads constraint_slews data_slews leakage
        rise_delay rise_slew rise_energy fall_delay fall_slew fall_energy
        capacitance power setup_rise setup_fall hold_rise hold_fall pulse_high pulse_low
    }
}

proc cinder::liberty::fail {message} {
    return -code error -errorcode {CINDER LIBERTY} "liberty: $message"
}

# Results

# One cell's results at one corner, as char.tcl saved them, checked for
# every key and for tables of the grid's shape
proc cinder::liberty::read_results {path} {
    variable keys
    if {![file readable $path]} {
        fail "no characterisation results at $path"
    }
    set text [cinder::read_text $path]
    if {[catch {dict size $text}]} {
        fail "$path is not a results dict"
    }
    foreach key $keys {
        if {![dict exists $text $key]} {
            fail "$path has no $key"
        }
    }
    set rows [llength [dict get $text clock_slews]]
    set columns [llength [dict get $text loads]]
    foreach key {rise_delay rise_slew rise_energy fall_delay fall_slew fall_energy} {
        check_table $path $key [dict get $text $key] $rows $columns
    }
    foreach key {setup_rise setup_fall hold_rise hold_fall} {
        check_table $path $key [dict get $text $key] \
            [llength [dict get $text constraint_slews]] [llength [dict get $text data_slews]]
    }
    foreach key {rise_delay rise_slew fall_delay fall_slew} {
        foreach row [dict get $text $key] {
            foreach value $row {
                if {$value <= 0} {
                    fail "$path: $key holds [format %g $value], which is not positive"
                }
            }
        }
    }
    foreach key {pulse_high pulse_low} {
        set value [dict get $text $key]
        if {![string is double -strict $value] || $value <= 0} {
            fail "$path: $key is '$value'"
        }
    }
    variable states
    foreach state $states {
        if {![dict exists $text leakage $state]} {
            fail "$path has no leakage in state $state"
        }
        number_check $path "leakage $state" [dict get $text leakage $state]
    }
    foreach pin {CLK D} {
        foreach kind {rise fall} {
            if {![dict exists $text capacitance $pin $kind] || ![dict exists $text power $pin $kind]} {
                fail "$path has no $kind capacitance or power of $pin"
            }
            number_check $path "$pin $kind capacitance" [dict get $text capacitance $pin $kind]
        }
    }
    return $text
}

proc cinder::liberty::number_check {path what value} {
    if {![string is double -strict $value] || [string match -nocase *n* $value]} {
        fail "$path: $what is '$value', not a number"
    }
}

proc cinder::liberty::check_table {path key table rows columns} {
    if {[llength $table] != $rows} {
        fail "$path: $key has [llength $table] rows, not $rows"
    }
    foreach row $table {
        if {[llength $row] != $columns} {
            fail "$path: $key has a row of [llength $row] values, not $columns"
        }
        foreach value $row {
            number_check $path $key $value
        }
    }
}

# Cell area from the LEF that the views step writes (um2)
proc cinder::liberty::lef_area {path cell} {
    if {![file readable $path]} {
        fail "no LEF at $path"
    }
    set text [cinder::read_text $path]
    set start [string first "MACRO $cell\n" $text]
    if {$start < 0 || ![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} [string range $text $start end] -> width height]} {
        fail "$path gives no SIZE for $cell"
    }
    return [expr {$width * $height}]
}

# Writing

proc cinder::liberty::number {value} {
    set text [format %.6g $value]
    if {$text eq "-0"} {
        set text 0
    }
    return $text
}

proc cinder::liberty::list_text {values} {
    return "\"[join [lmap value $values {number $value}] {, }]\""
}

# A table group with its indexes and values, indented by indent
proc cinder::liberty::table {indent name template indexes values} {
    set lines [list "$indent$name (\"$template\") \{"]
    set count 1
    foreach index $indexes {
        lappend lines "$indent    index_$count ([list_text $index]);"
        incr count
    }
    if {[llength $indexes] == 1} {
        lappend lines "$indent    values ([list_text $values]);"
    } else {
        set rows [lmap row $values {list_text $row}]
        lappend lines "$indent    values ([join $rows ", \\\n$indent        "]);"
    }
    lappend lines "$indent\}"
    return $lines
}

proc cinder::liberty::scalar {indent name value} {
    return [list "$indent$name (\"scalar\") \{" "$indent    values (\"[number $value]\");" "$indent\}"]
}

proc cinder::liberty::when {state} {
    set terms {}
    foreach {pin level} [list CLK [string index $state 1] D [string index $state 3] Q [string index $state 5]] {
        lappend terms [expr {$level ? $pin : "!$pin"}]
    }
    return [join $terms &]
}

# The header of one corner's library, with the grid of the first results
proc cinder::liberty::header {corner results} {
    lassign $corner name process vdd temp
    set lines [list \
        "/* Generated by char/liberty.tcl from the results of char/char.tcl; edit those, not this file */" \
        "library (\"cinder_$name\") \{" \
        "    technology (\"cmos\");" \
        "    delay_model : \"table_lookup\";" \
        "    time_unit : \"1ns\";" \
        "    voltage_unit : \"1V\";" \
        "    current_unit : \"1mA\";" \
        "    leakage_power_unit : \"1nW\";" \
        "    pulling_resistance_unit : \"1kohm\";" \
        "    capacitive_load_unit (1, \"pf\");" \
        "    nom_process : 1;" \
        "    nom_temperature : [number $temp];" \
        "    nom_voltage : [number $vdd];" \
        "    operating_conditions (\"$name\") \{" \
        "        process : 1;" \
        "        temperature : [number $temp];" \
        "        voltage : [number $vdd];" \
        "        tree_type : \"balanced_tree\";" \
        "    \}" \
        "    default_operating_conditions : \"$name\";" \
        "    input_threshold_pct_rise : 50;" \
        "    input_threshold_pct_fall : 50;" \
        "    output_threshold_pct_rise : 50;" \
        "    output_threshold_pct_fall : 50;" \
        "    slew_lower_threshold_pct_rise : 20;" \
        "    slew_lower_threshold_pct_fall : 20;" \
        "    slew_upper_threshold_pct_rise : 80;" \
        "    slew_upper_threshold_pct_fall : 80;" \
        "    slew_derate_from_library : 1;" \
        "    default_cell_leakage_power : 0;" \
        "    default_fanout_load : 1;" \
        "    default_inout_pin_cap : 0;" \
        "    default_input_pin_cap : 0;" \
        "    default_output_pin_cap : 0;" \
        "    default_leakage_power_density : 0;" \
        "    default_max_transition : [number $cinder::liberty::max_transition];" \
        "    voltage_map (\"VPWR\", [number $vdd]);" \
        "    voltage_map (\"VGND\", 0);"]
    lappend lines "    lu_table_template (\"cinder_delay\") \{" \
        "        variable_1 : input_net_transition;" \
        "        variable_2 : total_output_net_capacitance;" \
        "        index_1 ([list_text [dict get $results clock_slews]]);" \
        "        index_2 ([list_text [dict get $results loads]]);" \
        "    \}" \
        "    lu_table_template (\"cinder_constraint\") \{" \
        "        variable_1 : related_pin_transition;" \
        "        variable_2 : constrained_pin_transition;" \
        "        index_1 ([list_text [dict get $results constraint_slews]]);" \
        "        index_2 ([list_text [dict get $results data_slews]]);" \
        "    \}" \
        "    power_lut_template (\"cinder_power_outputs\") \{" \
        "        variable_1 : input_transition_time;" \
        "        variable_2 : total_output_net_capacitance;" \
        "        index_1 ([list_text [dict get $results clock_slews]]);" \
        "        index_2 ([list_text [dict get $results loads]]);" \
        "    \}" \
        "    power_lut_template (\"cinder_power_clock\") \{" \
        "        variable_1 : input_transition_time;" \
        "        index_1 ([list_text [dict get $results clock_slews]]);" \
        "    \}" \
        "    power_lut_template (\"cinder_power_data\") \{" \
        "        variable_1 : input_transition_time;" \
        "        index_1 ([list_text [dict get $results data_slews]]);" \
        "    \}"
    return $lines
}

proc cinder::liberty::supply_pins {} {
    return [list \
        "        pg_pin (\"VPWR\") \{" \
        "            pg_type : primary_power;" \
        "            voltage_name : \"VPWR\";" \
        "        \}" \
        "        pg_pin (\"VGND\") \{" \
        "            pg_type : primary_ground;" \
        "            voltage_name : \"VGND\";" \
        "        \}"]
}

# An input pin's capacitance, internal power and supply pins
proc cinder::liberty::input_pin {results pin template slews} {
    set rise [dict get $results capacitance $pin rise]
    set fall [dict get $results capacitance $pin fall]
    set lines [list \
        "            direction : input;" \
        "            capacitance : [number [expr {max($rise, $fall)}]];" \
        "            rise_capacitance : [number $rise];" \
        "            fall_capacitance : [number $fall];" \
        "            max_transition : [number [lindex $slews end]];" \
        "            related_power_pin : \"VPWR\";" \
        "            related_ground_pin : \"VGND\";" \
        "            internal_power () \{"]
    foreach kind {rise fall} {
        lappend lines {*}[table "                " ${kind}_power $template [list $slews] \
            [dict get $results power $pin $kind]]
    }
    lappend lines "            \}"
    return $lines
}

proc cinder::liberty::cell {results area} {
    variable states
    set name [dict get $results cell]
    set slews [dict get $results clock_slews]
    set loads [dict get $results loads]
    set indexes [list $slews $loads]
    set constraint_indexes [list [dict get $results constraint_slews] [dict get $results data_slews]]

    set leakage [dict get $results leakage]
    set total 0.0
    foreach state $states {
        set total [expr {$total + [dict get $leakage $state]}]
    }
    set lines [list "    cell (\"$name\") \{" \
        "        area : [number $area];" \
        "        cell_leakage_power : [number [expr {$total / [llength $states]}]];"]
    foreach state $states {
        lappend lines "        leakage_power () \{" \
            "            when : \"[when $state]\";" \
            "            value : [number [dict get $leakage $state]];" \
            "        \}"
    }
    lappend lines {*}[supply_pins] \
        "        ff (\"IQ\", \"IQ_N\") \{" \
        "            clocked_on : \"CLK\";" \
        "            next_state : \"D\";" \
        "        \}"

    # CLK
    lappend lines "        pin (\"CLK\") \{" "            clock : true;" \
        {*}[input_pin $results CLK cinder_power_clock $slews] \
        "            timing () \{" \
        "                related_pin : \"CLK\";" \
        "                timing_type : min_pulse_width;" \
        {*}[scalar "                " rise_constraint [dict get $results pulse_high]] \
        {*}[scalar "                " fall_constraint [dict get $results pulse_low]] \
        "            \}" \
        "        \}"

    # D
    lappend lines "        pin (\"D\") \{" {*}[input_pin $results D cinder_power_data [dict get $results data_slews]]
    foreach kind {setup hold} {
        lappend lines "            timing () \{" \
            "                related_pin : \"CLK\";" \
            "                timing_type : ${kind}_rising;"
        foreach edge {rise fall} {
            lappend lines {*}[table "                " ${edge}_constraint cinder_constraint $constraint_indexes \
                [dict get $results ${kind}_$edge]]
        }
        lappend lines "            \}"
    }
    lappend lines "        \}"

    # Q. A transition past the library's max_transition means the cell's
    # load grid, and so its max_capacitance, reaches too far.
    set largest 0.0
    foreach key {rise_slew fall_slew} {
        foreach row [dict get $results $key] {
            foreach value $row {
                set largest [expr {max($largest, $value)}]
            }
        }
    }
    variable max_transition
    if {$largest > $max_transition} {
        fail "$name: Q's transition reaches [number $largest] ns, past the library's $max_transition ns; end its load grid earlier"
    }
    lappend lines "        pin (\"Q\") \{" \
        "            direction : output;" \
        "            function : \"IQ\";" \
        "            max_capacitance : [number [lindex $loads end]];" \
        "            max_transition : [number $largest];" \
        "            related_power_pin : \"VPWR\";" \
        "            related_ground_pin : \"VGND\";" \
        "            timing () \{" \
        "                related_pin : \"CLK\";" \
        "                timing_type : rising_edge;" \
        "                timing_sense : non_unate;"
    foreach {group key} {cell_rise rise_delay rise_transition rise_slew cell_fall fall_delay fall_transition fall_slew} {
        lappend lines {*}[table "                " $group cinder_delay $indexes [dict get $results $key]]
    }
    lappend lines "            \}" \
        "            internal_power () \{" \
        "                related_pin : \"CLK\";" \
        {*}[table "                " rise_power cinder_power_outputs $indexes [dict get $results rise_energy]] \
        {*}[table "                " fall_power cinder_power_outputs $indexes [dict get $results fall_energy]] \
        "            \}" \
        "        \}" \
        "    \}"
    return $lines
}

# The library of one corner from a list of results dicts and their areas.
# Every cell must share the first one's corner and transitions. Loads may
# differ, since each table carries its own indexes.
proc cinder::liberty::library {corner cells} {
    if {[llength $cells] == 0} {
        fail "no cell for [lindex $corner 0]"
    }
    set first [lindex $cells 0 0]
    set lines [header $corner $first]
    foreach item $cells {
        lassign $item results area
        if {[dict get $results corner] ne [lindex $corner 0]} {
            fail "results of [dict get $results cell] are for [dict get $results corner], not [lindex $corner 0]"
        }
        if {abs([dict get $results vdd] - [lindex $corner 2]) > 1e-9} {
            fail "results of [dict get $results cell] were run at [dict get $results vdd] V, not [lindex $corner 2] V"
        }
        foreach key {clock_slews constraint_slews data_slews} {
            if {[dict get $results $key] ne [dict get $first $key]} {
                fail "[dict get $results cell] has $key [dict get $results $key], not [dict get $first $key]"
            }
        }
        lappend lines {*}[cell $results $area]
    }
    lappend lines "\}"
    return [join $lines \n]\n
}

# Writes path whole or not at all. Any failure also removes an older file
# at path, so that nothing reads a library of an earlier run.
proc cinder::liberty::write {path corner cells} {
    file delete $path
    set text [library $corner $cells]
    file mkdir [file dirname $path]
    set partial $path.partial
    set channel [open $partial w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $partial $path
}

proc cinder::liberty::main {arguments} {
    variable root
    set usage "usage: liberty.tcl -corner NAME -cells LIST -results FOLDER -lef FOLDER -out FILE"
    if {[llength $arguments] % 2} {
        fail $usage
    }
    set settings [dict create]
    foreach {key value} $arguments {
        switch -- $key {
            -corner - -cells - -results - -lef - -out {dict set settings [string range $key 1 end] $value}
            default {fail $usage}
        }
    }
    foreach key {corner cells results lef out} {
        if {![dict exists $settings $key]} {
            fail $usage
        }
    }
    set out [dict get $settings out]
    try {
        set corner [cinder::study::corner [dict get $settings corner]]
        set cells {}
        foreach cell [dict get $settings cells] {
            set results [read_results [file join [dict get $settings results] $cell [lindex $corner 0].results]]
            if {[dict get $results cell] ne $cell} {
                fail "the results for $cell are of [dict get $results cell]"
            }
            lappend cells [list $results [lef_area [file join [dict get $settings lef] $cell.lef] $cell]]
        }
        write $out $corner $cells
    } on error {message options} {
        file delete $out $out.partial
        return -options $options $message
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {cinder::liberty::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
