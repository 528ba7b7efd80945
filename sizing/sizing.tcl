# TGFF sizing sweep: deck writing, result parsing and the pick

namespace eval cinder::sizing {
    variable models {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8 sky130_fd_pr__nfet_01v8_lvt sky130_fd_pr__pfet_01v8_hvt}
}

# Limits file

# Which drawing a run used: the commit, and whether the cells' sources differ from it
proc cinder::sizing::drawing {root} {
    if {[catch {exec git -C $root rev-parse --short HEAD} commit]} {
        return "outside git"
    }
    set changed [exec git -C $root status --porcelain -- cells layout rules]
    return "at commit $commit[expr {$changed eq "" ? "" : " with local changes to the cells' sources"}]"
}

# Reads the [[corner]] tables and one [[spec]] row of the locked limits.
# Returns a dict with max, and corners as a list of {name process vdd temp}
# in the order the row lists them.
proc cinder::sizing::read_row {limits row} {
    if {![file readable $limits]} {
        error "limits: cannot read $limits"
    }
    set channel [open $limits r]
    set text [read $channel]
    close $channel

    set corners [dict create]
    set specs {}
    set current ""
    set kind ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[(\w+)\]\]$} $line -> name]} {
            if {$kind eq "corner"} {
                dict set corners [unquote [dict get $current name]] $current
            } elseif {$kind eq "spec"} {
                lappend specs $current
            }
            set kind $name
            set current [dict create]
            continue
        }
        if {[regexp {^\[} $line]} {
            set kind ""
            continue
        }
        if {$kind ne "" && [regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
            dict set current $key [string trim $value]
        }
    }
    if {$kind eq "corner"} {
        dict set corners [unquote [dict get $current name]] $current
    } elseif {$kind eq "spec"} {
        lappend specs $current
    }

    foreach spec $specs {
        if {[unquote [dict get $spec name]] ne $row} {
            continue
        }
        foreach key {max corners} {
            if {![dict exists $spec $key]} {
                error "limits: row $row has no $key"
            }
        }
        set max [dict get $spec max]
        if {![string is double -strict $max]} {
            error "limits: row $row has a max that is not a number ($max)"
        }
        set list {}
        set names [dict get $spec corners]
        if {![regexp {^\[(.*)\]$} $names -> inner]} {
            error "limits: row $row has corners that are not a list"
        }
        foreach item [split $inner ,] {
            set name [unquote [string trim $item]]
            if {![dict exists $corners $name]} {
                error "limits: row $row names corner $name, which is not defined"
            }
            set corner [dict get $corners $name]
            set entry [list $name]
            foreach key {process vdd temp} {
                if {![dict exists $corner $key]} {
                    error "limits: corner $name has no $key"
                }
                lappend entry [unquote [dict get $corner $key]]
            }
            lappend list $entry
        }
        if {[llength $list] == 0} {
            error "limits: row $row lists no corner"
        }
        return [dict create max $max corners $list]
    }
    error "limits: no row named $row"
}

proc cinder::sizing::unquote {value} {
    if {[regexp {^"(.*)"$} $value -> inner]} {
        return $inner
    }
    return $value
}

# Schematic

# Turns the CDL subcircuit into an ngspice one that takes the swept widths
# as parameters. Devices map to the kit's subcircuits, which take W and L in
# um because the model library sets scale=1u.
proc cinder::sizing::cell_subckt {cdl cell swept {name ""}} {
    variable models
    if {$name eq ""} {
        set name ${cell}_sized
    }
    set channel [open $cdl r]
    set lines [split [read $channel] \n]
    close $channel

    set inside 0
    set body {}
    set seen {}
    foreach line $lines {
        set trimmed [string trim $line]
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s+(.*)$" $trimmed -> ports]} {
            set inside 1
            set params {}
            dict for {device param} $swept {
                lappend params "$param=1"
            }
            lappend body ".subckt $name $ports [join $params]"
            continue
        }
        if {!$inside} {
            continue
        }
        if {[regexp -nocase {^\.ends} $trimmed]} {
            lappend body ".ends $name"
            set inside 2
            break
        }
        if {$trimmed eq "" || [string index $trimmed 0] eq "*"} {
            continue
        }
        if {![regexp -nocase {^(M\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+W=([0-9.]+)\s+L=([0-9.]+)\s*$} \
                $trimmed -> device drain gate source bulk model width length]} {
            error "cell_subckt: cannot parse '$trimmed' in $cdl"
        }
        set full sky130_fd_pr__$model
        if {$full ni $models} {
            error "cell_subckt: model $model of $device is not one we size with"
        }
        if {[dict exists $swept $device]} {
            set width "{[dict get $swept $device]}"
            lappend seen $device
        }
        lappend body "X$device $drain $gate $source $bulk $full W=$width L=$length"
    }
    if {$inside != 2} {
        error "cell_subckt: no complete subcircuit $cell in $cdl"
    }
    foreach device [dict keys $swept] {
        if {$device ni $seen} {
            error "cell_subckt: device $device is not in $cell"
        }
    }
    return [join $body \n]
}

# Extracted netlist

# The first line of the schematic that matches a device's pattern, as the
# pattern's groups; WHAT names the lookup in the error when none matches
proc cinder::sizing::device_line {cdl device pattern what} {
    set channel [open $cdl r]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        set groups [regexp -nocase -inline "^\\s*$device\\s+$pattern" $line]
        if {[llength $groups] > 0} {
            return [lrange $groups 1 end]
        }
    }
    error "$what: no transistor $device in $cdl"
}

# The schematic's nets and kind of one device: {n|p gate {drain source}}, the
# last two in lower case and sorted.
proc cinder::sizing::device_key {cdl cell device} {
    lassign [device_line $cdl $device {(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+([np])fet_} device_key] drain gate source kind
    return [list [string tolower $kind] [string tolower $gate] \
        [lsort [list [string tolower $drain] [string tolower $source]]]]
}

# The kit's model of one device of the schematic
proc cinder::sizing::device_model {cdl cell device} {
    lassign [device_line $cdl $device {\S+\s+\S+\s+\S+\s+\S+\s+(\S+)} device_model] model
    return sky130_fd_pr__$model
}

# The width of one device of the schematic, in um
proc cinder::sizing::device_width {cdl cell device} {
    lassign [device_line $cdl $device {\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+.*\mW=([0-9.eE+-]+)} device_width] width
    return $width
}

# The extracted subcircuit with the swept widths as parameters. signoff names
# every piece of a net NET__something, so a device is found by the plain
# names of its gate, drain and source. A device drawn in fingers is found as
# several devices on the same three nets, whose widths must add up to the
# schematic's; each finger then takes its share of the parameter. Diffusion
# areas scale with the width and perimeters follow it, which holds while the
# layout only grows a device in height.
proc cinder::sizing::extracted_subckt {netlist cdl cell swept {name ""}} {
    if {$name eq ""} {
        set name ${cell}_sized
    }
    if {![file readable $netlist]} {
        error "extracted_subckt: cannot read $netlist"
    }
    set keys [dict create]
    dict for {device param} $swept {
        dict set keys [device_key $cdl $cell $device] $device
    }
    set channel [open $netlist r]
    set lines [split [read $channel] \n]
    close $channel

    # First the lines of the subcircuit and the devices that each swept
    # device is drawn as
    set body {}
    set found [dict create]
    set inside 0
    set device_pattern {^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__([np])fet_01v8(?:_lvt|_hvt)?)\s+(.*)$}
    foreach line $lines {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s+(.*)$" $line -> ports]} {
            set params {}
            dict for {device param} $swept {
                lappend params "$param=1"
            }
            lappend body ".subckt $name $ports [join $params]"
            set inside 1
            continue
        }
        if {$inside && [regexp -nocase {^\.ends} $line]} {
            lappend body ".ends $name"
            set inside 2
            break
        }
        if {$inside != 1} {
            continue
        }
        lappend body $line
        if {[regexp $device_pattern $line -> instance drain gate source bulk model kind values]} {
            set plain [lmap net [list $drain $gate $source] {string tolower [regsub {__.*$} $net {}]}]
            set key [list $kind [lindex $plain 1] [lsort [list [lindex $plain 0] [lindex $plain 2]]]]
            if {[dict exists $keys $key]} {
                set device [dict get $keys $key]
                set schematic [device_model $cdl $cell $device]
                if {$model ne $schematic} {
                    error "extracted_subckt: $device is $schematic in $cdl but $instance is $model in $netlist"
                }
                if {![regexp {\mw=([0-9.eE+-]+)} $values -> width]} {
                    error "extracted_subckt: no width on $instance in $netlist"
                }
                dict lappend found $device [list [expr {[llength $body] - 1}] $width]
            }
        }
    }
    if {$inside != 2} {
        error "extracted_subckt: no complete subcircuit $cell in $netlist"
    }

    # Then each swept device's fingers, which must add up to its width
    dict for {device param} $swept {
        if {![dict exists $found $device]} {
            error "extracted_subckt: no device of $netlist matches $device"
        }
        set fingers [dict get $found $device]
        set total [tcl::mathop::+ {*}[lmap finger $fingers {lindex $finger 1}]]
        set schematic [device_width $cdl $cell $device]
        if {abs($total - $schematic) > 0.0005} {
            error "extracted_subckt: $device matches [llength $fingers] devices in $netlist, of [format %.3f $total] um in all against its [format %.3f $schematic] um"
        }
        foreach finger $fingers {
            lassign $finger index width
            regexp $device_pattern [lindex $body $index] -> instance drain gate source bulk model kind values
            # A lone device keeps the plain parameter; a finger takes its share
            set share [expr {[llength $fingers] == 1 ? $param : "$param*$width/$total"}]
            set scaled {}
            foreach pair $values {
                lassign [split $pair =] key value
                switch -- $key {
                    w {lappend scaled "w={$share}"}
                    ad - as {lappend scaled "$key={$value*$param/$total}"}
                    pd - ps {lappend scaled "$key={$value+2*($share-$width)}"}
                    default {lappend scaled $pair}
                }
            }
            lset body $index "$instance $drain $gate $source $bulk $model [join $scaled]"
        }
    }
    return [join $body \n]
}

# Measures

# Reads the .meas lines that ngspice prints (name = value). A measure that
# ngspice reports as failed is recorded as failed, so a later lookup errors.
proc cinder::sizing::parse_measures {text} {
    set result [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s*=\s*failed} $line -> name]} {
            dict set result [string tolower $name] failed
            continue
        }
        if {[regexp {^\s*([a-z]\w*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(\s|$)} $line -> name value]} {
            dict set result [string tolower $name] $value
        }
    }
    return $result
}

proc cinder::sizing::measure {measures name} {
    set name [string tolower $name]
    if {![dict exists $measures $name]} {
        error "measure $name is missing from the ngspice output"
    }
    set value [dict get $measures $name]
    if {![string is double -strict $value]} {
        error "measure $name failed in ngspice ($value)"
    }
    return $value
}

proc cinder::sizing::imbalance {rise fall} {
    foreach value [list $rise $fall] {
        if {![string is double -strict $value] || $value <= 0} {
            error "imbalance: delay '$value' is not a positive number"
        }
    }
    return [expr {100.0 * abs($rise - $fall) / (($rise + $fall) / 2.0)}]
}

# How far a delay moves when the clock phases are doubled, in % of the
# delay at the settled phases
proc cinder::sizing::phase_shift {settled doubled} {
    foreach value [list $settled $doubled] {
        # string is double takes nan and inf
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value] || $value <= 0} {
            error "phase_shift: delay '$value' is not a positive number"
        }
    }
    return [expr {100.0 * abs($doubled - $settled) / $settled}]
}

# Rise and fall of copy index from one corner's measures, after checking
# that the copy held the loaded value before each edge and after the last.
proc cinder::sizing::copy_edges {measures index vdd} {
    set before [measure $measures before_$index]
    set between [measure $measures between_$index]
    set after [measure $measures after_$index]
    if {$before > 0.1 * $vdd} {
        error "copy $index: Q is $before V before the rising capture, not 0"
    }
    if {$between < 0.9 * $vdd} {
        error "copy $index: Q is $between V before the falling capture, not 1"
    }
    if {$after > 0.1 * $vdd} {
        error "copy $index: Q is $after V after the falling capture, not 0"
    }
    set rise [measure $measures rise_$index]
    set fall [measure $measures fall_$index]
    return [list $rise $fall [imbalance $rise $fall]]
}

# Pick

# Worst corner of a dict corner -> imbalance. The first listed corner wins
# a tie, so the result does not depend on anything but the input order.
proc cinder::sizing::worst_corner {imbalances} {
    if {[dict size $imbalances] == 0} {
        error "worst_corner: no corner"
    }
    set worst ""
    dict for {corner value} $imbalances {
        if {![string is double -strict $value]} {
            error "worst_corner: $corner has no number ($value)"
        }
        if {$worst eq "" || $value > $largest} {
            set worst $corner
            set largest $value
        }
    }
    return [list $worst $largest]
}

# Least worst-corner imbalance over a list of {point worst total_width},
# ties going to the smaller total width, then to the earlier point.
proc cinder::sizing::least {candidates} {
    if {[llength $candidates] == 0} {
        error "least: no candidate"
    }
    set best ""
    foreach candidate $candidates {
        if {[llength $candidate] != 3} {
            error "least: malformed candidate '$candidate'"
        }
        lassign $candidate point worst total
        foreach value [list $worst $total] {
            if {![string is double -strict $value]} {
                error "least: $point has no number ($value)"
            }
        }
        if {$best eq ""} {
            set best $candidate
            continue
        }
        lassign $best - best_worst best_total
        if {$worst < $best_worst || ($worst == $best_worst && $total < $best_total)} {
            set best $candidate
        }
    }
    return $best
}

proc cinder::sizing::meets {value limit} {
    if {![string is double -strict $value] || ![string is double -strict $limit]} {
        error "meets: '$value' against '$limit' is not a comparison of numbers"
    }
    return [expr {$value <= $limit}]
}

# Leakage

namespace eval cinder::floor {}

# Storage nodes for a state, so that the operating point lands in it. With
# CLK low the master follows D and the slave holds Q; with CLK high the
# master holds Q and the slave passes it.
proc cinder::floor::nodes {clk d q vdd} {
    set high $vdd
    set nodes [dict create DB [expr {$d ? 0 : $high}] SA [expr {$q ? $high : 0}] \
        SB [expr {$q ? 0 : $high}] SF [expr {$q ? $high : 0}] Q [expr {$q ? $high : 0}] \
        CKB [expr {$clk ? 0 : $high}] CKI [expr {$clk ? $high : 0}]]
    set stored [expr {$clk ? $q : $d}]
    dict set nodes MA [expr {$stored ? 0 : $high}]
    dict set nodes MB [expr {$stored ? $high : 0}]
    dict set nodes MF [expr {$stored ? 0 : $high}]
    return $nodes
}

proc cinder::floor::states {} {
    set states {}
    foreach clk {0 1} {
        foreach d {0 1} {
            foreach q {0 1} {
                lappend states [list $clk $d $q]
            }
        }
    }
    return $states
}

# Leakage in pW per state from one corner's log, after checking that
# every copy sits in the state it was set up for.
proc cinder::floor::leakage {text vdd} {
    set values [cinder::sizing::parse_measures $text]
    set result [dict create]
    foreach state [states] {
        lassign $state clk d q
        set tag c${clk}d${d}q${q}
        set level [cinder::sizing::measure $values q_$tag]
        if {($q && $level < 0.9 * $vdd) || (!$q && $level > 0.1 * $vdd)} {
            error "state $tag: Q is $level V"
        }
        set leak [cinder::sizing::measure $values leak_$tag]
        if {$leak <= 0} {
            error "state $tag: leakage $leak pW is not positive"
        }
        dict set result $tag $leak
    }
    return $result
}

# Smallest state of a dict state -> pW; the first listed wins a tie.
proc cinder::floor::least_state {values} {
    if {[dict size $values] == 0} {
        error "least_state: no state"
    }
    set least ""
    dict for {state value} $values {
        if {![string is double -strict $value]} {
            error "least_state: $state has no number ($value)"
        }
        if {$least eq "" || $value < $smallest} {
            set least $state
            set smallest $value
        }
    }
    return [list $least $smallest]
}
