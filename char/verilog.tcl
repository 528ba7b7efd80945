#!/usr/bin/env tclsh
# Verilog models with specify blocks taken from Liberty at the reference point

set cinder_verilog_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $cinder_verilog_root study study.tcl]

namespace eval cinder::verilog {
    variable root $::cinder_verilog_root
    variable marker "// specify block from Liberty"
}

proc cinder::verilog::fail {message} {
    return -code error -errorcode {CINDER VERILOG} "verilog: $message"
}

# Liberty reading

# Tokens of a Liberty text: words, quoted strings (with their quotes) and
# the punctuation ( ) { } : ; and ,. Comments and line continuations go.
proc cinder::verilog::tokens {text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\\n} $text " " text
    set result {}
    set position 0
    set length [string length $text]
    while {$position < $length} {
        set rest [string range $text $position end]
        if {[regexp {^\s+} $rest space]} {
            incr position [string length $space]
        } elseif {[regexp {^"([^"]*)"} $rest whole]} {
            lappend result $whole
            incr position [string length $whole]
        } elseif {[regexp {^[(){}:;,]} $rest mark]} {
            lappend result $mark
            incr position
        } elseif {[regexp {^[^\s(){}:;,"]+} $rest word]} {
            lappend result $word
            incr position [string length $word]
        } else {
            fail "cannot read Liberty at '[string range $rest 0 20]'"
        }
    }
    return $result
}

proc cinder::verilog::unquote {token} {
    if {[regexp {^"(.*)"$} $token -> inner]} {
        return $inner
    }
    return $token
}

# Parses groups into nodes {kind arguments attributes children}, where
# attributes is a list of {name value} and a complex attribute's value is
# its argument list
proc cinder::verilog::parse {text} {
    set tokens [tokens $text]
    set position 0
    set nodes {}
    while {$position < [llength $tokens]} {
        lappend nodes [statement $tokens position]
    }
    if {[llength $nodes] != 1 || [lindex $nodes 0 0] ne "group"} {
        fail "a Liberty file holds one library group"
    }
    return [lindex $nodes 0 1]
}

proc cinder::verilog::expect {tokens positionName token} {
    upvar 1 $positionName position
    if {[lindex $tokens $position] ne $token} {
        fail "expected '$token' in Liberty, found '[lindex $tokens $position]' near token $position"
    }
    incr position
}

# One statement: {attribute name value} or {group node}
proc cinder::verilog::statement {tokens positionName} {
    upvar 1 $positionName position
    set name [lindex $tokens $position]
    if {$name eq "" || $name in {( ) \{ \} : ; ,}} {
        fail "expected a name in Liberty, found '$name' near token $position"
    }
    incr position
    if {[lindex $tokens $position] eq ":"} {
        incr position
        set value [unquote [lindex $tokens $position]]
        incr position
        expect $tokens position ";"
        return [list attribute $name $value]
    }
    expect $tokens position "("
    set arguments {}
    while {[lindex $tokens $position] ne ")"} {
        if {$position >= [llength $tokens]} {
            fail "unclosed ( after $name"
        }
        if {[lindex $tokens $position] ne ","} {
            lappend arguments [unquote [lindex $tokens $position]]
        }
        incr position
    }
    incr position
    if {[lindex $tokens $position] eq ";"} {
        incr position
        return [list attribute $name $arguments]
    }
    if {[lindex $tokens $position] ne "\{"} {
        # a complex attribute may end without a semicolon
        return [list attribute $name $arguments]
    }
    incr position
    set attributes {}
    set children {}
    while {[lindex $tokens $position] ne "\}"} {
        if {$position >= [llength $tokens]} {
            fail "unclosed group $name"
        }
        set item [statement $tokens position]
        if {[lindex $item 0] eq "attribute"} {
            lappend attributes [lrange $item 1 2]
        } else {
            lappend children [lindex $item 1]
        }
    }
    incr position
    return [list group [list $name $arguments $attributes $children]]
}

proc cinder::verilog::attribute {node name} {
    foreach pair [lindex $node 2] {
        if {[lindex $pair 0] eq $name} {
            return [lindex $pair 1]
        }
    }
    fail "[lindex $node 0] [lindex $node 1] has no $name"
}

proc cinder::verilog::children {node kind {argument ""}} {
    set result {}
    foreach child [lindex $node 3] {
        if {[lindex $child 0] eq $kind && ($argument eq "" || [lindex $child 1 0] eq $argument)} {
            lappend result $child
        }
    }
    return $result
}

proc cinder::verilog::only {nodes what} {
    if {[llength $nodes] != 1} {
        fail "[llength $nodes] of $what, not one"
    }
    return [lindex $nodes 0]
}

# The timing group of pin with this related pin and timing type
proc cinder::verilog::timing {cell pin type} {
    set node [only [children $cell pin $pin] "pin $pin"]
    set found {}
    foreach group [children $node timing] {
        if {[attribute $group related_pin] eq "CLK" && [attribute $group timing_type] eq $type} {
            lappend found $group
        }
    }
    return [only $found "$type timing groups of $pin"]
}

proc cinder::verilog::numbers {text what} {
    set result {}
    foreach item [split $text ,] {
        set item [string trim $item]
        if {![string is double -strict $item]} {
            fail "$what holds '$item', not a number"
        }
        lappend result $item
    }
    return $result
}

# The value of a table group at index points (one per index), by linear
# interpolation between grid points; a point outside the grid fails
proc cinder::verilog::lookup {table points} {
    set name [lindex $table 0]
    if {[lindex $table 1 0] eq "scalar"} {
        return [numbers [attribute $table values] "$name values"]
    }
    set indexes {}
    for {set count 1} {$count <= [llength $points]} {incr count} {
        lappend indexes [numbers [lindex [attribute $table index_$count] 0] "$name index_$count"]
    }
    set rows [lmap row [attribute $table values] {numbers $row "$name values"}]
    if {[llength $points] == 1} {
        set rows [list [lindex $rows 0]]
        set indexes [list {0} {*}$indexes]
        set points [list 0 {*}$points]
    }
    lassign $indexes first second
    if {[llength $rows] != [llength $first] || [llength [lindex $rows 0]] != [llength $second]} {
        fail "$name has values of another shape than its indexes"
    }
    set weights {}
    foreach index [list $first $second] point $points {
        lappend weights [bracket $index $point $name]
    }
    lassign $weights row_weight column_weight
    lassign $row_weight row row_share
    lassign $column_weight column column_share
    set value 0.0
    foreach {r rw} [list $row [expr {1 - $row_share}] [expr {$row + 1}] $row_share] {
        foreach {c cw} [list $column [expr {1 - $column_share}] [expr {$column + 1}] $column_share] {
            if {$rw == 0 || $cw == 0} continue
            set value [expr {$value + $rw * $cw * [lindex $rows $r $c]}]
        }
    }
    return $value
}

# The grid cell of point on index as {lower share}, share running from 0
# at index(lower) to 1 at index(lower + 1)
proc cinder::verilog::bracket {index point name} {
    if {[llength $index] == 1} {
        if {abs($point - [lindex $index 0]) > 1e-9 * max(abs($point), 1e-12)} {
            fail "$name has one point, [lindex $index 0], not $point"
        }
        return {0 0}
    }
    set last [expr {[llength $index] - 1}]
    if {$point < [lindex $index 0] * (1 - 1e-9) || $point > [lindex $index end] * (1 + 1e-9)} {
        fail "$point lies outside the index [join $index {, }] of $name"
    }
    for {set lower 0} {$lower < $last} {incr lower} {
        set low [lindex $index $lower]
        set high [lindex $index [expr {$lower + 1}]]
        if {$point <= $high * (1 + 1e-9)} {
            return [list $lower [expr {min(1.0, max(0.0, ($point - $low) / ($high - $low)))}]]
        }
    }
    return [list [expr {$last - 1}] 1.0]
}

# Specify block

# The figures of one flip-flop at the reference point (ns): clock-to-Q rise
# and fall, setup and hold for D rising and falling, CLK high and low
proc cinder::verilog::figures {library cell slew load} {
    set node [only [children $library cell $cell] "cell $cell"]
    set arc [timing $node Q rising_edge]
    set result [dict create]
    dict set result rise [lookup [only [children $arc cell_rise] "cell_rise of $cell"] [list $slew $load]]
    dict set result fall [lookup [only [children $arc cell_fall] "cell_fall of $cell"] [list $slew $load]]
    foreach kind {setup hold} {
        set group [timing $node D ${kind}_rising]
        foreach edge {rise fall} {
            dict set result ${kind}_$edge [lookup [only [children $group ${edge}_constraint] "$kind ${edge}_constraint of $cell"] [list $slew $slew]]
        }
    }
    set pulse [timing $node CLK min_pulse_width]
    dict set result high [lookup [only [children $pulse rise_constraint] "min_pulse_width rise_constraint of $cell"] {}]
    dict set result low [lookup [only [children $pulse fall_constraint] "min_pulse_width fall_constraint of $cell"] {}]
    dict for {key value} $result {
        if {![string is double -strict $value]} {
            fail "$cell: $key is '$value'"
        }
    }
    return $result
}

proc cinder::verilog::time_text {value} {
    return [format %.3f $value]
}

proc cinder::verilog::specify {figures library slew load} {
    set lines [list \
        "    // $library at CLK and D transitions of [format %g $slew] ns and [format %g $load] pF on Q" \
        "    specify" \
        "        (posedge CLK => (Q +: D)) = ([time_text [dict get $figures rise]], [time_text [dict get $figures fall]]);" \
        "        \$setuphold (posedge CLK, posedge D, [time_text [dict get $figures setup_rise]], [time_text [dict get $figures hold_rise]], notifier);" \
        "        \$setuphold (posedge CLK, negedge D, [time_text [dict get $figures setup_fall]], [time_text [dict get $figures hold_fall]], notifier);" \
        "        \$width (posedge CLK, [time_text [dict get $figures high]], 0, notifier);" \
        "        \$width (negedge CLK, [time_text [dict get $figures low]], 0, notifier);" \
        "    endspecify"]
    return [join $lines \n]
}

# The model: the hand-written source with its marker line replaced by the
# specify block, under a first line that names the generator
proc cinder::verilog::model {source cell specify library} {
    variable marker
    set lines [split [string trimright $source \n] \n]
    set found [lsearch -all -exact [lmap line $lines {string trim $line}] $marker]
    if {[llength $found] != 1} {
        fail "the source of $cell holds the line '$marker' [llength $found] times, not once"
    }
    set index [lindex $found 0]
    set lines [lreplace $lines $index $index $specify]
    return "// Generated by char/verilog.tcl from cells/$cell.v and $library; edit those, not this file\n[join $lines \n]\n"
}

proc cinder::verilog::main {arguments} {
    variable root
    set usage "usage: verilog.tcl -cells LIST -lib FILE -out FOLDER"
    if {[llength $arguments] % 2} {
        fail $usage
    }
    set settings [dict create]
    foreach {key value} $arguments {
        switch -- $key {
            -cells - -lib - -out {dict set settings [string range $key 1 end] $value}
            default {fail $usage}
        }
    }
    foreach key {cells lib out} {
        if {![dict exists $settings $key]} {
            fail $usage
        }
    }
    lassign [cinder::study::reference cinder_lrff_1b_imbalance] slew load
    set slew [expr {$slew * 1e9}]
    set load [expr {$load * 1e12}]
    set lib [dict get $settings lib]
    if {![file readable $lib]} {
        fail "no Liberty at $lib"
    }
    set library [parse [cinder::read_text $lib]]
    set name [file tail $lib]
    set models [dict create]
    foreach cell [dict get $settings cells] {
        set source [file join $root cells $cell.v]
        if {![file readable $source]} {
            fail "no Verilog source at $source"
        }
        set figures [figures $library $cell $slew $load]
        dict set models $cell [model [cinder::read_text $source] $cell [specify $figures $name $slew $load] build/lib/$name]
    }
    set out [dict get $settings out]
    file mkdir $out
    dict for {cell text} $models {
        set channel [open [file join $out $cell.v] w]
        puts -nonewline $channel $text
        close $channel
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {cinder::verilog::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
