# Simulator options shared by our decks and by signoff

namespace eval cinder {
    variable spice_root [file dirname [file dirname [file normalize [info script]]]]
}

proc cinder::read_text {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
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

# Runs ngspice -b on each deck in its own folder, at most jobs at a time,
# one thread each, and writes DECK.log beside it. Any failed run fails all.
proc cinder::spice_run {decks jobs} {
    global env
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "spice run: jobs must be a positive count, not '$jobs'"
    }
    if {[auto_execok ngspice] eq ""} {
        error "spice run: ngspice is not on PATH"
    }
    set env(OMP_NUM_THREADS) 1
    variable run_pending $decks
    variable run_active 0
    variable run_failures {}
    variable run_done 0
    while {[llength $run_pending] > 0 || $run_active > 0} {
        while {$run_active < $jobs && [llength $run_pending] > 0} {
            set deck [lindex $run_pending 0]
            set run_pending [lrange $run_pending 1 end]
            set previous [pwd]
            cd [file dirname $deck]
            set channel [open "|ngspice -b [list [file tail $deck]] 2>@1" r]
            cd $previous
            fconfigure $channel -blocking 0
            fileevent $channel readable [list cinder::spice_finished $channel $deck]
            incr run_active
        }
        vwait cinder::run_done
    }
    if {[llength $run_failures] > 0} {
        error "ngspice failed: [join $run_failures {; }]"
    }
}

proc cinder::spice_finished {channel deck} {
    variable run_active
    variable run_failures
    variable run_done
    variable run_output
    append run_output($deck) [read $channel]
    if {![eof $channel]} {
        return
    }
    set log [open [file rootname $deck].log w]
    puts -nonewline $log $run_output($deck)
    close $log
    unset run_output($deck)
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        lappend run_failures "$deck: [lindex [split $message \n] 0]"
    }
    incr run_active -1
    incr run_done
}
