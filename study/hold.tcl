# Hold states of the studied cells: floating nodes, rails and DC paths

source [file join [file dirname [file normalize [info script]]] study.tcl]

namespace eval cinder::study::hold {
    variable inputs {D CLK VPWR VGND}

    # Largest distance of a storage node from its rail, % of VDD
    variable rail_limit 10.0

    # Stimulus times in seconds, every edge by its 50 % point. The supplies
    # of the capture copies ramp up over the first nanosecond. The first
    # capture edge comes late enough that the slowest power-up ramp, which
    # ends at the clock stop, still starts after time 0.
    variable first_edge 11e-9
    variable period 2e-9
    variable captures 3
    variable d_after 0.5e-9
    variable hold_time 1e-3

    variable offsets {}
    for {set picoseconds -350} {$picoseconds <= 30} {incr picoseconds 20} {
        lappend offsets [expr {$picoseconds * 1e-12}]
    }
    variable ramps {0.1e-9 1e-9 10e-9}
    variable routes {normal setup powerup}
    variable listing_marks {{hold device listing begins} {hold device listing ends}}
    variable route_names {normal "normal capture" setup "setup window" powerup power-up}

    # Floating nodes that signoff/pending lists, as {cell corner state net
    # row}. Each is judged alone, so that it can't hide another node or
    # state that floats in the same cell.
    variable known_floating {
        {cinder_lrff_1b tt_025C_1v80 c1d0q1 DB study:lrff:floating}
        {cinder_lrff_1b ss_100C_1v60 c1d0q1 DB study:lrff:floating}
        {cinder_lrffdt_1b tt_025C_1v80 c1d0q1 DB study:lrff:floating}
        {cinder_lrffdt_1b ss_100C_1v60 c1d0q1 DB study:lrff:floating}
    }
}

proc cinder::study::hold::state_name {clk d q} {
    return c${clk}d${d}q${q}
}

proc cinder::study::hold::states {} {
    return [lmap state [cinder::floor::states] {state_name {*}$state}]
}

# Timing

proc cinder::study::hold::last_edge {} {
    variable first_edge
    variable period
    variable captures
    return [expr {$first_edge + ($captures - 1) * $period}]
}

# Last clock fall
proc cinder::study::hold::stop_time {} {
    variable period
    return [expr {[last_edge] + $period / 2.0}]
}

proc cinder::study::hold::end_time {} {
    variable hold_time
    return [expr {[stop_time] + $hold_time}]
}

proc cinder::study::hold::seconds {value} {
    return [format %.6g $value]
}

# PWL from a start level and {time level} edges, ramps centred on the times.
# The start level ramps up with the supply over the first nanosecond.
proc cinder::study::hold::pwl {start edges ramp vdd} {
    set points [list 0 0 1e-9 [expr {$start * $vdd}]]
    set level $start
    set last 1e-9
    foreach edge $edges {
        lassign $edge time next
        if {$next == $level} continue
        set begin [expr {$time - $ramp / 2.0}]
        set end [expr {$time + $ramp / 2.0}]
        if {$begin <= $last} {
            cinder::study::fail "edge at [seconds $time] s overlaps the one before"
        }
        lappend points $begin [expr {$level * $vdd}] $end [expr {$next * $vdd}]
        set level $next
        set last $end
    }
    return "PWL([join [lmap point $points {seconds $point}]])"
}

proc cinder::study::hold::clock_wave {stop ramp vdd} {
    variable first_edge
    variable period
    variable captures
    set edges {}
    for {set index 0} {$index < $captures} {incr index} {
        set rise [expr {$first_edge + $index * $period}]
        lappend edges [list $rise 1]
        if {$index < $captures - 1 || !$stop} {
            lappend edges [list [expr {$rise + $period / 2.0}] 0]
        }
    }
    return [pwl 0 $edges $ramp $vdd]
}

# Copies

# Copies of one transient. Names stay short because ngspice's device
# listing cuts a device's full name at 21 characters.
proc cinder::study::hold::copies {} {
    variable offsets
    variable ramps
    set result {}
    foreach state [states] {
        scan $state c%1dd%1dq%1d clk d q
        lappend result [dict create name n$state route normal clk $clk d $d q $q]
    }
    foreach loaded {0 1} {
        foreach clk {0 1} {
            foreach d {0 1} {
                foreach offset $offsets {
                    set picoseconds [expr {round($offset * 1e12)}]
                    set tag [format %s%03d [expr {$picoseconds < 0 ? "m" : "p"}] [expr {abs($picoseconds)}]]
                    lappend result [dict create name s$loaded$clk$d$tag route setup \
                        clk $clk d $d loaded $loaded offset $offset]
                }
            }
        }
    }
    foreach clk {0 1} {
        foreach d {0 1} {
            foreach ramp $ramps {
                lappend result [dict create name p$clk${d}r[expr {round($ramp * 1e12)}] route powerup \
                    clk $clk d $d ramp $ramp]
            }
        }
    }
    return $result
}

proc cinder::study::hold::describe {copy} {
    switch -- [dict get $copy route] {
        normal {
            return "normal capture"
        }
        setup {
            set picoseconds [expr {round([dict get $copy offset] * 1e12)}]
            set side [expr {$picoseconds < 0 ? "[expr {-$picoseconds}] ps before" : "$picoseconds ps after"}]
            return "loaded [dict get $copy loaded], D moved $side the edge"
        }
        powerup {
            return "power-up over [format %g [expr {[dict get $copy ramp] * 1e9}]] ns"
        }
    }
    cinder::study::fail "copy [dict get $copy name] has no route"
}

proc cinder::study::hold::data {copy ramp vdd} {
    variable first_edge
    variable d_after
    set final [list [expr {[last_edge] + $d_after}] [dict get $copy d]]
    switch -- [dict get $copy route] {
        normal {
            set q [dict get $copy q]
            return [pwl [expr {1 - $q}] [list [list [expr {$first_edge + $d_after}] $q] $final] $ramp $vdd]
        }
        setup {
            set loaded [dict get $copy loaded]
            set moved [list [expr {[last_edge] + [dict get $copy offset]}] [expr {1 - $loaded}]]
            return [pwl $loaded [list $moved $final] $ramp $vdd]
        }
    }
    cinder::study::fail "copy [dict get $copy name] has no data waveform"
}

# Power-up copies reach VDD at the clock stop, so every copy holds for the
# same time.
proc cinder::study::hold::supply {ramp vdd} {
    set end [stop_time]
    set begin [expr {$end - $ramp}]
    if {$begin < 0} {
        cinder::study::fail "a [seconds $ramp] s power-up ramp starts before time 0"
    }
    return "PWL(0 0 [seconds $begin] 0 [seconds $end] $vdd)"
}

# Cells

proc cinder::study::hold::cdl {cell} {
    variable ::cinder::study::root
    return [file join $root cells $cell.cdl]
}

# The devices and the ngspice subcircuit of a cell. The CDL's widths may be
# edited by a sweep while the bench runs, so they are read once and given
# to the subcircuit, and both sessions and the judging see the same cell.
proc cinder::study::hold::view {cdl cell} {
    set devices [cinder::study::devices $cdl $cell]
    set widths [dict create]
    set models [dict create]
    foreach device $devices {
        dict set widths [dict get $device name] [dict get $device width]
        dict set models [dict get $device name] [dict get $device model]
    }
    return [dict create devices $devices subckt [cinder::study::subckt $cdl $cell hold_$cell $widths $models]]
}

# Nets other than inputs and supplies
proc cinder::study::hold::nets {devices} {
    variable inputs
    set result {}
    foreach device $devices {
        foreach terminal {drain gate source body} {
            set net [dict get $device $terminal]
            if {$net ni $inputs && $net ni $result} {
                lappend result $net
            }
        }
    }
    return $result
}

proc cinder::study::hold::storage {devices} {
    variable ::cinder::study::storage
    set all [nets $devices]
    return [lmap net $storage {expr {$net in $all ? $net : [continue]}}]
}

proc cinder::study::hold::gates {devices} {
    set result {}
    foreach device $devices {
        set net [dict get $device gate]
        if {$net ni $result} {
            lappend result $net
        }
    }
    return $result
}

proc cinder::study::hold::kind {model} {
    variable ::cinder::study::kinds
    if {![dict exists $kinds $model]} {
        cinder::study::fail "no kind known for model $model"
    }
    return [dict get $kinds $model]
}

# One lone device per model and width
proc cinder::study::hold::lone_devices {devices} {
    set result {}
    foreach device $devices {
        set key [list [dict get $device model] [dict get $device width] [dict get $device length]]
        if {$key ni $result} {
            lappend result $key
        }
    }
    return $result
}

proc cinder::study::hold::lone_name {index} {
    return lone$index
}

proc cinder::study::hold::node {copy net} {
    set name [dict get $copy name]
    if {$net eq "Q"} {
        return v(q_$name)
    }
    return "v(x$name.[string tolower $net])"
}

# Printed vector names
proc cinder::study::hold::probe_name {what args} {
    return [string tolower [join [list $what {*}$args] _]]
}

proc cinder::study::hold::port_nets {copy} {
    set name [dict get $copy name]
    return [list d_$name clk_$name q_$name vpwr_$name 0]
}

# Decks

proc cinder::study::hold::transient_deck {cell view corner copies} {
    variable hold_time
    lassign $corner - - vdd
    lassign [cinder::study::reference cinder_lrff_1b_imbalance] slew load
    set ramp [expr {$slew / 0.6}]
    set lines [list [cinder::study::header "$cell hold states, transient" $corner [cinder::spice_options]]]
    lappend lines "" [dict get $view subckt] ""

    set devices [dict get $view devices]
    set saves {}
    set prints {}
    foreach copy $copies {
        set copy_name [dict get $copy name]
        lappend lines "* $copy_name"
        lassign [port_nets $copy] data clock output power
        if {[dict get $copy route] eq "powerup"} {
            set rising [supply [dict get $copy ramp] $vdd]
            lappend lines "Vp_$copy_name $power 0 $rising"
            lappend lines "Vc_$copy_name $clock 0 [expr {[dict get $copy clk] ? $rising : 0}]"
            lappend lines "Vd_$copy_name $data 0 [expr {[dict get $copy d] ? $rising : 0}]"
        } else {
            lappend lines "Vp_$copy_name $power 0 PWL(0 0 1n $vdd)"
            lappend lines "Vc_$copy_name $clock 0 [clock_wave [dict get $copy clk] $ramp $vdd]"
            lappend lines "Vd_$copy_name $data 0 [data $copy $ramp $vdd]"
        }
        lappend lines "X$copy_name $data $clock $output $power 0 hold_$cell"
        lappend lines "Cq_$copy_name $output 0 [format %g $load]"
        set names {}
        foreach net [nets $devices] {
            set vector [node $copy $net]
            set end_name e_${copy_name}_[string tolower $net]
            lappend saves "save $vector"
            lappend prints "let $end_name = $vector\[last\]"
            lappend names $end_name
        }
        lappend prints "print [join $names]"
    }

    # Only the nodes that are read back are saved, to keep the memory down.
    # The step limit lets the hold take few steps, and the edges are
    # resolved by the error control at the ramps' breakpoints.
    set limit [seconds [expr {$hold_time / 50.0}]]
    lappend lines "" ".control" "set num_threads=1" "set rndseed=1" {*}$saves \
        "tran 10p [seconds [end_time]] 0 $limit uic" "let last = length(time) - 1" \
        {*}$prints "quit" ".endc" ".end"
    return [join $lines \n]
}

# End voltages, copy -> net -> V
proc cinder::study::hold::end_points {text devices copies} {
    set measures [cinder::sizing::parse_measures $text]
    set result [dict create]
    foreach copy $copies {
        set copy_name [dict get $copy name]
        foreach net [nets $devices] {
            dict set result $copy_name $net \
                [cinder::sizing::measure $measures e_${copy_name}_[string tolower $net]]
        }
    }
    return $result
}

# Operating point deck
proc cinder::study::hold::op_deck {cell view corner copies ends} {
    variable listing_marks
    lassign $corner - - vdd
    set devices [dict get $view devices]
    set lines [list [cinder::study::header "$cell hold states, operating point" $corner [cinder::spice_options]]]
    lappend lines "" [dict get $view subckt] ""

    set lets {}
    set prints {}
    foreach copy $copies {
        set copy_name [dict get $copy name]
        if {![dict exists $ends $copy_name]} {
            cinder::study::fail "no end point for copy $copy_name"
        }
        lassign [port_nets $copy] data clock output power
        lappend lines "* $copy_name, [describe $copy]"
        lappend lines "Vp_$copy_name $power 0 $vdd"
        lappend lines "Vc_$copy_name $clock 0 [expr {[dict get $copy clk] * $vdd}]"
        lappend lines "Vd_$copy_name $data 0 [expr {[dict get $copy d] * $vdd}]"
        lappend lines "X$copy_name $data $clock $output $power 0 hold_$cell"
        set seeds {}
        set names {}
        foreach net [nets $devices] {
            if {![dict exists $ends $copy_name $net]} {
                cinder::study::fail "no end voltage of $net in copy $copy_name"
            }
            lappend seeds "[node $copy $net]=[dict get $ends $copy_name $net]"
            lappend lets "let [probe_name v $copy_name $net] = [node $copy $net]"
            lappend names [probe_name v $copy_name $net]
        }
        lappend lines ".nodeset [join $seeds]"
        lappend lets "let [probe_name supply $copy_name] = i(vp_$copy_name)"
        lappend names [probe_name supply $copy_name]
        lappend prints "print [join $names]"
    }

    # Lone off devices
    set index 0
    lappend lines "* lone off devices"
    foreach lone [lone_devices $devices] {
        lassign $lone model width length
        set node [lone_name $index]
        lappend lines "Vl_$node $node 0 $vdd"
        if {[kind $model] eq "n"} {
            lappend lines "Xl_$node $node 0 0 0 sky130_fd_pr__$model W=$width L=$length"
        } else {
            lappend lines "Xl_$node 0 $node $node $node sky130_fd_pr__$model W=$width L=$length"
        }
        lappend lets "let [probe_name lone $index] = i(vl_$node)"
        lappend prints "print [probe_name lone $index]"
        incr index
    }

    # The device figures come from one listing of every MOSFET. Asked for
    # one probe at a time, ngspice looks each device up through the binned
    # models of every instance, about 20 ms a probe, which came to over four
    # minutes for one cell at one corner. The vectors that are read are
    # saved, because every lookup in a plot of all nodes is as slow.
    set saves [lmap line $lets {string cat "save " [string trim [lindex [split $line =] 1]]}]
    lassign $listing_marks begin end
    lappend lines "" ".control" "set num_threads=1" "set rndseed=1" {*}$saves "op" {*}$lets {*}$prints \
        "echo $begin" "show m : id vgs vds vth" "echo $end" "quit" ".endc" ".end"
    return [join $lines \n]
}

# Reading the operating point

# Plain numbers only, no nan or inf
proc cinder::study::hold::number {text} {
    return [regexp {^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

# Device listing of show, m.INSTANCE.DEVICE -> figures. The rest of each
# name, which ngspice cuts short, is kept as tail.
proc cinder::study::hold::listing {text} {
    variable listing_marks
    lassign $listing_marks begin end
    set result [dict create]
    set inside 0
    set finished 0
    set keys {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq $begin} {
            set inside 1
            continue
        }
        if {$line eq $end && $inside} {
            set finished 1
            break
        }
        if {!$inside} continue
        if {$line eq ""} {
            set keys {}
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set key [lindex $words 0]
        if {$key eq "device"} {
            set keys {}
            foreach name [lrange $words 1 end] {
                set name [string tolower $name]
                if {![regexp {^(m\.[^.]+\.[^.]+)\.(.*)$} $name -> device tail]} {
                    set device $name
                    set tail ""
                }
                if {[dict exists $result $device]} {
                    cinder::study::fail "device $device is listed twice"
                }
                dict set result $device tail $tail
                lappend keys $device
            }
            continue
        }
        if {$key ni {id vgs vds vth}} continue
        set values [lrange $words 1 end]
        if {[llength $keys] == 0 || [llength $values] != [llength $keys]} {
            cinder::study::fail "garbled device listing line '$line'"
        }
        foreach device $keys value $values {
            if {![number $value]} {
                cinder::study::fail "device $device has $key '$value' in the listing, not a number"
            }
            dict set result $device $key $value
        }
    }
    if {!$finished} {
        cinder::study::fail "the device listing is missing or cut short"
    }
    return $result
}

# Figures of one listed device
proc cinder::study::hold::device_figures {listed copy_name device model} {
    set path [cinder::study::device_path X$copy_name $device $model]
    set key [join [lrange [split $path .] 0 2] .]
    if {![dict exists $listed $key]} {
        cinder::study::fail "$path is missing from the device listing"
    }
    set figures [dict get $listed $key]
    if {[string first [dict get $figures tail] [lindex [split $path .] 3]] != 0} {
        cinder::study::fail "$key is listed as [dict get $figures tail], not as $model"
    }
    foreach parameter {id vgs vds vth} {
        if {![dict exists $figures $parameter]} {
            cinder::study::fail "$path has no $parameter in the device listing"
        }
    }
    return [dict remove $figures tail]
}

# ngspice reports a pfet's vgs, vds and vth with the sign turned, so a pfet
# that is on has vgs above a positive vth, as an nfet does. The threshold is
# that of the conducting direction, so the overdrive is taken from whichever
# of drain and source lies further from the gate.
proc cinder::study::hold::conducts {vgs vds vth} {
    return [expr {max($vgs, $vgs - $vds) > $vth}]
}

# Nets with no conducting path to a supply or input
proc cinder::study::hold::floating {devices conducting} {
    variable inputs
    set reached $inputs
    set changed 1
    while {$changed} {
        set changed 0
        foreach device $devices {
            if {[dict get $device name] ni $conducting} continue
            set drain [dict get $device drain]
            set source [dict get $device source]
            if {($drain in $reached) != ($source in $reached)} {
                lappend reached [expr {$drain in $reached ? $source : $drain}]
                set changed 1
            }
        }
    }
    return [lmap net [nets $devices] {expr {$net in $reached ? [continue] : $net}}]
}

proc cinder::study::hold::distance {voltage vdd} {
    return [expr {100.0 * min(abs($voltage), abs($vdd - $voltage)) / $vdd}]
}

# One copy at its operating point
proc cinder::study::hold::judge_copy {values listed copy devices vdd lone_currents} {
    set copy_name [dict get $copy name]
    set voltages [dict create]
    foreach net [nets $devices] {
        dict set voltages $net [cinder::sizing::measure $values [probe_name v $copy_name $net]]
    }
    set q [expr {[dict get $voltages Q] > $vdd / 2.0}]
    set state [state_name [dict get $copy clk] [dict get $copy d] $q]

    set figures_of [dict create]
    set conducting {}
    set bound 0.0
    foreach device $devices {
        set name [dict get $device name]
        set figures [device_figures $listed $copy_name $name [dict get $device model]]
        set on [conducts [dict get $figures vgs] [dict get $figures vds] [dict get $figures vth]]
        dict set figures on $on
        dict set figures_of $name $figures
        if {$on} {
            lappend conducting $name
        } else {
            set key [list [dict get $device model] [dict get $device width] [dict get $device length]]
            set bound [expr {$bound + [dict get $lone_currents $key]}]
        }
    }

    set floating [floating $devices $conducting]
    set gates [gates $devices]
    set storage [storage $devices]
    set failing [lmap net $floating {expr {$net in $gates || $net in $storage ? $net : [continue]}}]
    set listed_nets [lmap net $floating {expr {$net in $failing ? [continue] : $net}}]

    set worst ""
    set distance -1
    foreach net $storage {
        set here [distance [dict get $voltages $net] $vdd]
        if {$here > $distance} {
            set distance $here
            set worst $net
        }
    }

    return [dict create copy $copy name $copy_name route [dict get $copy route] state $state \
        supply [expr {-[cinder::sizing::measure $values [probe_name supply $copy_name]]}] bound $bound \
        voltages $voltages devices $figures_of failing $failing listed $listed_nets \
        distance $distance distance_net $worst]
}

proc cinder::study::hold::lone_currents {values devices} {
    set result [dict create]
    set index 0
    foreach lone [lone_devices $devices] {
        set current [expr {-[cinder::sizing::measure $values [probe_name lone $index]]}]
        if {$current <= 0} {
            cinder::study::fail "lone device [join $lone] draws $current A, not a positive current"
        }
        dict set result $lone $current
        incr index
    }
    return $result
}

proc cinder::study::hold::judge {text devices vdd copies} {
    set values [cinder::sizing::parse_measures $text]
    set listed [listing $text]
    set lone [lone_currents $values $devices]
    set judged {}
    foreach copy $copies {
        lappend judged [judge_copy $values $listed $copy $devices $vdd $lone]
    }
    return [dict create lone $lone copies $judged]
}

# Verdicts

# Copies of a route in a state, largest ratio first
proc cinder::study::hold::landed {judged route state} {
    set result {}
    foreach copy $judged {
        if {[dict get $copy route] eq $route && [dict get $copy state] eq $state} {
            lappend result $copy
        }
    }
    return [lsort -decreasing -command cinder::study::hold::by_ratio $result]
}

proc cinder::study::hold::ratio {copy} {
    if {[dict get $copy bound] <= 0} {
        cinder::study::fail "copy [dict get $copy name] has no off device to bound its current"
    }
    return [expr {[dict get $copy supply] / (2.0 * [dict get $copy bound])}]
}

proc cinder::study::hold::by_ratio {first second} {
    set difference [expr {[ratio $first] - [ratio $second]}]
    return [expr {$difference > 0 ? 1 : $difference < 0 ? -1 : 0}]
}

# Normal captures that missed, {intended landed}
proc cinder::study::hold::normal_misses {judged} {
    set result {}
    foreach copy $judged {
        if {[dict get $copy route] ne "normal"} continue
        set intended [state_name [dict get $copy copy clk] [dict get $copy copy d] [dict get $copy copy q]]
        if {[dict get $copy state] ne $intended} {
            lappend result [list $intended [dict get $copy state]]
        }
    }
    return $result
}

# Listed floating nodes of one cell at one corner, {state net row} each
proc cinder::study::hold::known_floating {cell corner} {
    variable known_floating
    set result {}
    foreach item $known_floating {
        if {[llength $item] != 5} {
            cinder::study::fail "known floating node '$item' is not {cell corner state net row}"
        }
        lassign $item known_cell known_corner state net row
        if {$known_cell eq $cell && $known_corner eq $corner} {
            lappend result [list $state $net $row]
        }
    }
    return $result
}

# The pending row of a floating net in a state, or empty when it is not listed
proc cinder::study::hold::known_row {known state net} {
    foreach item $known {
        lassign $item known_state known_net row
        if {$known_state eq $state && $known_net eq $net} {
            return $row
        }
    }
    return ""
}

# Each floating net is judged in its own state. A net listed in known for
# that state is a known miss, and any other net or state misses the row.
proc cinder::study::hold::floating_row {judged {known {}}} {
    variable route_names
    set found [dict create]
    foreach copy $judged {
        foreach net [dict get $copy failing] {
            if {![dict exists $copy voltages $net]} {
                cinder::study::fail "copy [dict get $copy name] has no voltage of its floating net $net"
            }
            set key [list $net [dict get $copy state]]
            if {![dict exists $found $key]} {
                dict set found $key [dict create voltage [dict get $copy voltages $net] routes {}]
            }
            set route [dict get $route_names [dict get $copy route]]
            if {$route ni [dict get $found $key routes]} {
                dict with found $key {
                    lappend routes $route
                }
            }
        }
    }

    set failing {}
    set listed {}
    dict for {key facts} $found {
        lassign $key net state
        set text [format "%s at %.3f V in %s (%s)" $net [dict get $facts voltage] $state [join [dict get $facts routes] {, }]]
        set row [known_row $known $state $net]
        if {$row eq ""} {
            lappend failing $text
        } else {
            lappend listed "$text, listed as $row"
        }
    }

    if {[llength $failing] > 3} {
        set failing [list {*}[lrange $failing 0 2] "[expr {[llength $failing] - 3}] more"]
    }
    if {[llength $failing] > 0} {
        set figure "floating [join $failing {, }]"
        if {[llength $listed] > 0} {
            append figure "; known miss [join $listed {; }]"
        }
        return [list miss $figure]
    }
    if {[llength $listed] > 0} {
        return [list known "floating [join $listed {; }]"]
    }
    set figure "no floating gate or storage node in [llength $judged] copies"
    foreach item $known {
        lassign $item state net row
        append figure "; $net in $state ($row) no longer floats"
    }
    return [list pass $figure]
}

proc cinder::study::hold::rails_row {judged limit} {
    set worst ""
    foreach copy $judged {
        if {$worst eq "" || [dict get $copy distance] > [dict get $worst distance]} {
            set worst $copy
        }
    }
    if {$worst eq ""} {
        cinder::study::fail "rails: no copy"
    }
    set verdict [expr {[dict get $worst distance] <= $limit ? "pass" : "miss"}]
    return [list $verdict [format "%s at %.2f %% of VDD from its rail in %s (%s)" \
        [dict get $worst distance_net] [dict get $worst distance] [dict get $worst state] [describe [dict get $worst copy]]]]
}

proc cinder::study::hold::dc_path_row {judged} {
    set worst ""
    foreach copy $judged {
        if {$worst eq "" || [ratio $copy] > [ratio $worst]} {
            set worst $copy
        }
    }
    if {$worst eq ""} {
        cinder::study::fail "dc_path: no copy"
    }
    set verdict [expr {[dict get $worst supply] <= 2.0 * [dict get $worst bound] ? "pass" : "miss"}]
    return [list $verdict [format "%.3f nA against 2 x %.3f nA in %s (%s)" \
        [expr {[dict get $worst supply] * 1e9}] [expr {[dict get $worst bound] * 1e9}] \
        [dict get $worst state] [describe [dict get $worst copy]]]]
}

# A state that the normal capture did not reach was not measured, so every
# row misses.
proc cinder::study::hold::rows {judged {cell ""} {corner ""}} {
    variable rail_limit
    set misses [normal_misses $judged]
    set rows [dict create floating [floating_row $judged [known_floating $cell $corner]] rails [rails_row $judged $rail_limit] \
        dc_path [dc_path_row $judged]]
    if {[llength $misses] > 0} {
        set text [join [lmap miss $misses {lassign $miss intended landed; string cat "$intended ended in $landed"}] {, }]
        dict for {key row} $rows {
            dict set rows $key [list miss "normal capture missed: $text"]
        }
    }
    return $rows
}

# Report

proc cinder::study::hold::nano {current} {
    return [format %.3f [expr {$current * 1e9}]]
}

proc cinder::study::hold::state_table {judged {known {}}} {
    variable routes
    variable route_names
    set lines [list "| State | Route | Copies | Supply (nA) | Limit (nA) | Worst storage node (% of VDD) | Floating, failing | Floating, listed |" \
        "|---|---|---|---|---|---|---|---|"]
    foreach state [states] {
        foreach route $routes {
            set landed [landed $judged $route $state]
            set name [dict get $route_names $route]
            if {[llength $landed] == 0} {
                lappend lines "| $state | $name | 0 | | | | | |"
                continue
            }
            set top [lindex $landed 0]
            set far [lindex [lsort -decreasing -command cinder::study::hold::by_distance $landed] 0]
            set failing {}
            set listed {}
            foreach copy $landed {
                foreach net [dict get $copy failing] {
                    if {[known_row $known $state $net] ne ""} {
                        set net "$net (known miss)"
                    }
                    if {$net ni $failing} {
                        lappend failing $net
                    }
                }
                foreach net [dict get $copy listed] {
                    if {$net ni $listed} {
                        lappend listed $net
                    }
                }
            }
            lappend lines [format "| %s | %s | %d | %s | %s | %.3f (%s) | %s | %s |" $state $name [llength $landed] \
                [nano [dict get $top supply]] [nano [expr {2.0 * [dict get $top bound]}]] \
                [dict get $far distance] [dict get $far distance_net] [join $failing {, }] [join $listed {, }]]
        }
    }
    return [join $lines \n]
}

proc cinder::study::hold::by_distance {first second} {
    set difference [expr {[dict get $first distance] - [dict get $second distance]}]
    return [expr {$difference > 0 ? 1 : $difference < 0 ? -1 : 0}]
}

proc cinder::study::hold::powerup_table {judged} {
    variable ramps
    set landed [dict create]
    foreach copy $judged {
        if {[dict get $copy route] eq "powerup"} {
            set inputs [dict get $copy copy]
            dict set landed [list [dict get $inputs clk] [dict get $inputs d] [dict get $inputs ramp]] [dict get $copy state]
        }
    }
    set header "| CLK | D |"
    set rule "|---|---|"
    foreach ramp $ramps {
        append header " [format %g [expr {$ramp * 1e9}]] ns ramp |"
        append rule "---|"
    }
    set lines [list $header $rule]
    foreach clk {0 1} {
        foreach d {0 1} {
            set line "| $clk | $d |"
            foreach ramp $ramps {
                if {![dict exists $landed [list $clk $d $ramp]]} {
                    cinder::study::fail "no power-up copy for CLK $clk, D $d and a [format %g $ramp] s ramp"
                }
                append line " [dict get $landed [list $clk $d $ramp]] |"
            }
            lappend lines $line
        }
    }
    return [join $lines \n]
}

proc cinder::study::hold::unreached {judged} {
    set reached {}
    foreach copy $judged {
        if {[dict get $copy route] eq "powerup"} {
            lappend reached [dict get $copy state]
        }
    }
    return [lmap state [states] {expr {$state in $reached ? [continue] : $state}}]
}

# Off currents after the normal capture
proc cinder::study::hold::off_table {judged devices} {
    set normal [dict create]
    foreach copy $judged {
        if {[dict get $copy route] eq "normal"} {
            dict set normal [dict get $copy state] $copy
        }
    }
    set header "| Device | Model | W (um) |"
    set rule "|---|---|---|"
    foreach state [states] {
        append header " $state |"
        append rule "---|"
    }
    set lines [list $header $rule]
    foreach device $devices {
        set name [dict get $device name]
        set line "| $name | [dict get $device model] | [dict get $device width] |"
        foreach state [states] {
            if {![dict exists $normal $state]} {
                append line " not reached |"
                continue
            }
            set figures [dict get $normal $state devices $name]
            if {[dict get $figures on]} {
                append line " on |"
            } else {
                append line [format " %.3g |" [expr {abs([dict get $figures id]) * 1e12}]]
            }
        }
        lappend lines $line
    }
    return [join $lines \n]
}

proc cinder::study::hold::section {cell devices corner result} {
    set judged [dict get $result copies]
    set lines [list "### $cell at [lindex $corner 0]" "" [state_table $judged [known_floating $cell [lindex $corner 0]]] ""]
    set misses [normal_misses $judged]
    if {[llength $misses] > 0} {
        lappend lines "The normal capture did not reach [join [lmap miss $misses {lassign $miss intended landed; string cat "$intended (it ended in $landed)"}] {, }]." ""
    }
    lappend lines "Power-up landed in these states." "" [powerup_table $judged] ""
    set unreached [unreached $judged]
    if {[llength $unreached] == 0} {
        lappend lines "Power-up reached all eight states." ""
    } else {
        lappend lines "No power-up copy reached [join $unreached {, }]." ""
    }
    set lone_lines [list "| Model | W (um) | L (um) | Off current (pA) |" "|---|---|---|---|"]
    dict for {key current} [dict get $result lone] {
        lassign $key model width length
        lappend lone_lines [format "| %s | %s | %s | %.2f |" $model $width $length [expr {$current * 1e12}]]
    }
    lappend lines "Lone devices at VGS = 0 with VDD across them draw these currents." "" {*}$lone_lines ""
    lappend lines "Drain currents of the devices that are off after the normal capture (pA)." "" \
        [off_table $judged $devices] ""
    return [join $lines \n]
}

proc cinder::study::hold::duration {value} {
    foreach {scale unit} {1 s 1e-3 ms 1e-6 us 1e-9 ns 1e-12 ps} {
        if {$value >= $scale} {
            return "[format %g [expr {$value / $scale}]] $unit"
        }
    }
    return "[format %g $value] s"
}

proc cinder::study::hold::report {corners rows sections seconds runs jobs} {
    variable offsets
    variable ramps
    variable hold_time
    set first [expr {round([lindex $offsets 0] * 1e12)}]
    set last [expr {round([lindex $offsets end] * 1e12)}]
    set ramp_text [join [lmap ramp $ramps {format %g [expr {$ramp * 1e9}]}] ", "]
    set lines [list "## Hold states" ""]
    lappend lines "Each cell was brought into the eight hold states (CLK, D, stored Q) as [llength [copies]] copies in one transient.\
There was a normal capture per state, D moved at [llength $offsets] offsets from [expr {-$first}] ps before the last capture edge to $last ps after it,\
and power-up with $ramp_text ns supply ramps, and every copy was then held for [duration $hold_time] after the clock stopped.\
A second ngspice session ran an operating point seeded with every node's voltage at the end of the transient as a .nodeset,\
and each copy was judged there device by device, a device conducting when its gate passes vth from the lower side of its channel (the upper side for a pfet).\
Both sessions used the sign-off options ([cinder::spice_options]) on the schematic at [join $corners { and }],\
and the $runs transients and operating points took [format %.0f $seconds] s with $jobs ngspice processes." ""
    lappend lines "A floating net fails the floating row when it drives a gate or stores state, and the other floating nets, inner nodes of stacks, are listed.\
A floating net that signoff/pending lists for its cell, corner and state is a known miss, and the row reads known miss while no other net or state floats.\
The limit of the dc_path row is twice the summed off currents of the devices that are off in the copy, each from a lone device of its model and width at VGS = 0 with VDD across it.\
Where a route put several copies in one state, the table gives the largest ratio of supply current to limit and the largest storage-node distance among them." ""
    lappend lines "| Cell | Corner | Requirement | Verdict | Deciding figure |" "|---|---|---|---|---|"
    foreach row $rows {
        lassign $row key cell corner verdict figure
        lappend lines "| $cell | $corner | $key | [cinder::study::verdict_text $verdict] | $figure |"
    }
    lappend lines "" {*}$sections
    return [join $lines \n]
}

# Main

proc cinder::study::hold::write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc cinder::study::hold::main {arguments} {
    variable ::cinder::study::root
    set cells {cinder_lrff_1b cinder_tcff_1b}
    set corners {tt_025C_1v80 ss_100C_1v60}
    set jobs 2
    foreach {key value} $arguments {
        switch -- $key {
            -cells {set cells $value}
            -corners {set corners $value}
            -jobs {set jobs $value}
            default {cinder::study::fail "usage: hold.tcl ?-cells LIST? ?-corners LIST? ?-jobs N?"}
        }
    }
    if {[llength $arguments] % 2} {
        cinder::study::fail "usage: hold.tcl ?-cells LIST? ?-corners LIST? ?-jobs N?"
    }
    if {![string is integer -strict $jobs] || $jobs < 1} {
        cinder::study::fail "jobs must be a positive count, not '$jobs'"
    }
    if {$jobs > 2} {
        cinder::study::fail "at most two ngspice runs at once, not $jobs"
    }
    set folder [file join $root build study hold]

    # transients
    set views [dict create]
    foreach cell $cells {
        dict set views $cell [view [cdl $cell] $cell]
    }
    set runs {}
    set decks [dict create]
    foreach corner_name $corners {
        set corner [cinder::study::corner $corner_name]
        foreach cell $cells {
            set path [file join $folder ${corner_name}_$cell.sp]
            dict set decks $path [transient_deck $cell [dict get $views $cell] $corner [copies]]
            lappend runs [list $cell $corner $path]
        }
    }
    set started [clock milliseconds]
    cinder::study::run $decks $jobs

    # operating points from the end points
    set decks [dict create]
    foreach run $runs {
        lassign $run cell corner path
        set view [dict get $views $cell]
        set ends [end_points [cinder::study::read_log [file rootname $path].log] [dict get $view devices] [copies]]
        dict set decks [file rootname $path]_op.sp [op_deck $cell $view $corner [copies] $ends]
    }
    cinder::study::run $decks $jobs
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]

    # judging and the report
    set sections {}
    set rows {}
    foreach run $runs {
        lassign $run cell corner path
        set devices [dict get $views $cell devices]
        set result [judge [cinder::study::read_log [file rootname $path]_op.log] $devices [lindex $corner 2] [copies]]
        lappend sections [section $cell $devices $corner $result]
        dict for {key row} [rows [dict get $result copies] $cell [lindex $corner 0]] {
            lappend rows [list $key $cell [lindex $corner 0] {*}$row]
        }
    }
    write_file [file join $root build study hold.md] [report $corners $rows $sections $seconds [llength $runs] $jobs]
    write_file [file join $root build study hold.rows] [join $rows \n]\n
    foreach row $rows {
        puts $row
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    cinder::study::hold::main $argv
}
