# Simulator options shared by our decks and by signoff

namespace eval cinder {
    variable spice_root [file dirname [file dirname [file normalize [info script]]]]
}

# Reads options = "..." from the [spice] table of a TOML file. Only the
# plain one-line string form is accepted, because that is all the sign-off
# configuration uses; anything else is an error rather than a guess.
proc cinder::spice_options {{toml ""}} {
    if {$toml eq ""} {
        set toml [file join $cinder::spice_root signoff cinder.toml]
    }
    if {![file readable $toml]} {
        error "spice options: cannot read $toml"
    }
    set channel [open $toml r]
    set lines [split [read $channel] \n]
    close $channel

    set table ""
    set found 0
    set options ""
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[?\s*([^\]]+?)\s*\]\]?$} $line -> name]} {
            set table $name
            continue
        }
        if {$table ne "spice" || ![regexp {^options\s*=} $line]} {
            continue
        }
        if {$found} {
            error "spice options: options given twice in \[spice\] of $toml"
        }
        if {![regexp {^options\s*=\s*"([^"\\]*)"\s*(#.*)?$} $line -> options]} {
            error "spice options: cannot parse '$line' in $toml"
        }
        set found 1
    }
    if {!$found} {
        error "spice options: no options in \[spice\] of $toml"
    }
    if {[string trim $options] eq ""} {
        error "spice options: empty options in \[spice\] of $toml"
    }
    return [string trim $options]
}
