# Transistor and clocked-transistor counts from CDL
source [file join [file dirname [file dirname [file normalize [info script]]]] rules rules.tcl]

namespace eval cinder::count {
    variable models {nfet_01v8 pfet_01v8 nfet_01v8_lvt pfet_01v8_hvt}
    variable supplies {VPWR VGND}
    variable ignored {AD AS PD PS NRD NRS SA SB SD}
    variable rules {}
}

proc cinder::count::fail {message} {
    return -code error -errorcode {CINDER COUNT} "count: $message"
}

proc cinder::count::rules {} {
    variable rules
    if {$rules eq ""} {
        set rules [cinder::rules::load]
    }
    return $rules
}

# Join continuation lines, keeping the number of each card's first line
proc cinder::count::cards {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set cards {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            if {[llength $cards] == 0} {
                fail "$path:$number: continuation line with nothing to continue"
            }
            set last [lindex $cards end]
            lset cards end 1 "[lindex $last 1] [string range $line 1 end]"
            continue
        }
        lappend cards [list $number $line]
    }
    return $cards
}

proc cinder::count::number {text} {
    if {![regexp {^([0-9]+[.]?[0-9]*|[.][0-9]+)(u)?$} $text -> value]} {
        return ""
    }
    return $value
}

proc cinder::count::device {where tokens} {
    variable models
    variable ignored
    set table [rules]

    if {[llength $tokens] < 6} {
        fail "$where: garbled device line, too few terminals"
    }
    lassign $tokens name drain gate source body model
    foreach terminal [list $drain $gate $source $body $model] {
        if {[string first = $terminal] >= 0} {
            fail "$where: garbled device line, too few terminals"
        }
    }

    set bare [regsub {^sky130_fd_pr__} $model ""]
    if {$bare ni $models} {
        fail "$where: $name has model $model, not one of [join $models {, }]"
    }

    set width ""
    set length ""
    foreach parameter [lrange $tokens 6 end] {
        if {![regexp {^([A-Za-z]+)=(.+)$} $parameter -> key value]} {
            fail "$where: garbled device line at '$parameter'"
        }
        set key [string toupper $key]
        switch -- $key {
            W - L {
                set value [number $value]
                if {$value eq ""} {
                    fail "$where: $name has $parameter, not a width or length in um"
                }
                if {$key eq "W"} {
                    set width $value
                } else {
                    set length $value
                }
            }
            M - MULT - NF {
                # A multiplier would hide devices from the count
                if {[number $value] eq "" || [number $value] != 1} {
                    fail "$where: $name has $parameter, and only single devices are counted"
                }
            }
            default {
                if {$key ni $ignored} {
                    fail "$where: $name has unknown parameter $parameter"
                }
            }
        }
    }

    if {$width eq "" || $length eq ""} {
        fail "$where: $name needs both W and L"
    }
    set gateLength [dict get $table gate_length]
    set widthMin [dict get $table width_min]
    if {abs($length - $gateLength) > 1e-9} {
        fail "$where: $name has L=$length, every device must have L=$gateLength"
    }
    if {$width < $widthMin - 1e-9} {
        fail "$where: $name has W=$width, under the least width $widthMin"
    }
    return [list M $name $drain $gate $source $body $bare $width $length $where]
}

proc cinder::count::instance {where tokens} {
    if {[lindex $tokens end-1] eq "/"} {
        set tokens [lreplace $tokens end-1 end-1]
    }
    if {[llength $tokens] < 2} {
        fail "$where: garbled instance line"
    }
    foreach token $tokens {
        if {[string first = $token] >= 0 || $token eq "/"} {
            fail "$where: garbled instance line at '$token'"
        }
    }
    return [list X [lindex $tokens 0] [lrange $tokens 1 end-1] [lindex $tokens end] $where]
}

# Read every file into one dict of subcircuits, in the order they are defined
proc cinder::count::parse {paths} {
    set cells [dict create]
    if {[llength $paths] == 0} {
        fail "no CDL files given"
    }
    foreach path $paths {
        set open ""
        set found 0
        foreach card [cards $path] {
            lassign $card number line
            set where "$path:$number"
            set tokens [regexp -all -inline {\S+} $line]
            set keyword [string toupper [lindex $tokens 0]]

            if {$keyword eq ".SUBCKT"} {
                if {$open ne ""} {
                    fail "[dict get $cells $open where]: .SUBCKT $open has no .ENDS"
                }
                set name [lindex $tokens 1]
                if {$name eq ""} {
                    fail "$where: .SUBCKT without a name"
                }
                if {[dict exists $cells $name]} {
                    fail "$where: $name is already defined at [dict get $cells $name where]"
                }
                foreach port [lrange $tokens 2 end] {
                    if {[string first = $port] >= 0} {
                        fail "$where: parameters on .SUBCKT $name are not supported"
                    }
                }
                dict set cells $name [dict create ports [lrange $tokens 2 end] items {} where $where]
                set open $name
                incr found
                continue
            }
            if {$keyword eq ".ENDS"} {
                if {$open eq ""} {
                    fail "$where: .ENDS outside a subcircuit"
                }
                if {[llength $tokens] > 1 && [lindex $tokens 1] ne $open} {
                    fail "$where: .ENDS [lindex $tokens 1] closes .SUBCKT $open"
                }
                set open ""
                continue
            }
            if {$keyword eq ".END" && $open eq ""} continue

            if {$open eq ""} {
                fail "$where: '$line' outside a subcircuit"
            }
            switch -- [string index $keyword 0] {
                M {set item [device $where $tokens]}
                X {set item [instance $where $tokens]}
                default {
                    fail "$where: cannot count '$line', only M and X lines are read"
                }
            }
            dict with cells $open {
                lappend items $item
            }
        }
        if {$open ne ""} {
            fail "[dict get $cells $open where]: .SUBCKT $open has no .ENDS"
        }
        if {$found == 0} {
            fail "$path: no subcircuit"
        }
    }
    return $cells
}

# Cells that no other cell instantiates
proc cinder::count::tops {cells} {
    set used {}
    dict for {name cell} $cells {
        foreach item [dict get $cell items] {
            if {[lindex $item 0] eq "X"} {
                lappend used [lindex $item 3]
            }
        }
    }
    set result {}
    foreach name [dict keys $cells] {
        if {$name ni $used} {
            lappend result $name
        }
    }
    return $result
}

# Devices of a cell with nets renamed into the top cell's namespace
proc cinder::count::flatten {cells name {nets {}} {prefix ""} {stack {}}} {
    variable supplies
    if {$name in $stack} {
        fail "$name instantiates itself through [join $stack { > }]"
    }
    lappend stack $name
    set cell [dict get $cells $name]
    set map [dict create]
    foreach port [dict get $cell ports] net $nets {
        if {$net ne ""} {
            dict set map $port $net
        }
    }

    set devices {}
    foreach item [dict get $cell items] {
        set kind [lindex $item 0]
        if {$kind eq "M"} {
            lassign $item kind device drain gate source body model width length where
            set renamed {}
            foreach net [list $drain $gate $source $body] {
                if {[dict exists $map $net]} {
                    lappend renamed [dict get $map $net]
                } elseif {$net in $supplies} {
                    lappend renamed $net
                } else {
                    lappend renamed $prefix$net
                }
            }
            lappend devices [list $prefix$device {*}$renamed $model $width $length $where]
            continue
        }

        lassign $item kind instance connections child where
        if {![dict exists $cells $child]} {
            fail "$where: $instance names subcircuit $child, which no file defines"
        }
        set ports [dict get $cells $child ports]
        if {[llength $ports] != [llength $connections]} {
            fail "$where: $instance gives [llength $connections] nets to $child, which has [llength $ports] ports"
        }
        set outer {}
        foreach net $connections {
            if {[dict exists $map $net]} {
                lappend outer [dict get $map $net]
            } elseif {$net in $supplies} {
                lappend outer $net
            } else {
                lappend outer $prefix$net
            }
        }
        lappend devices {*}[flatten $cells $child $outer $prefix$instance/ $stack]
    }
    return $devices
}

# Start from CLK and add every net driven only by clocked devices from a rail
proc cinder::count::clocks {devices ports} {
    variable supplies
    set clocks {}
    if {"CLK" in $ports} {
        lappend clocks CLK
    }

    set drivers [dict create]
    foreach device $devices {
        lassign $device name drain gate source
        dict lappend drivers $drain [list $gate $source]
        if {$source ne $drain} {
            dict lappend drivers $source [list $gate $drain]
        }
    }

    set changed 1
    while {$changed} {
        set changed 0
        dict for {net connections} $drivers {
            if {$net in $clocks || $net in $supplies} continue
            set clocked 1
            foreach connection $connections {
                lassign $connection gate other
                if {$gate ni $clocks || $other ni $supplies} {
                    set clocked 0
                    break
                }
            }
            if {$clocked} {
                lappend clocks $net
                set changed 1
            }
        }
    }
    return $clocks
}

proc cinder::count::count {cells name} {
    set devices [flatten $cells $name]
    set clocks [clocks $devices [dict get $cells $name ports]]
    set clocked 0
    foreach device $devices {
        if {[lindex $device 2] in $clocks} {
            incr clocked
        }
    }
    return [list [llength $devices] $clocked]
}

# Widths of a cell's own transistors, device name -> W in um
proc cinder::count::widths {path cell} {
    set cells [parse [list $path]]
    if {![dict exists $cells $cell]} {
        fail "$path has no .SUBCKT $cell"
    }
    set widths [dict create]
    foreach item [dict get $cells $cell items] {
        if {[lindex $item 0] eq "M"} {
            dict set widths [lindex $item 1] [lindex $item 7]
        }
    }
    return $widths
}

proc cinder::count::report {paths} {
    set cells [parse $paths]

    # Walk every cell so that a loop among cells no top reaches still fails
    foreach name [dict keys $cells] {
        flatten $cells $name
    }

    set lines {}
    foreach name [tops $cells] {
        lassign [count $cells $name] devices clocked
        lappend lines "$name devices $devices clocked $clocked"
    }
    return $lines
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {cinder::count::report $::argv} result]} {
        puts stderr [lindex [split $result \n] 0]
        exit 1
    }
    puts [join $result \n]
}
