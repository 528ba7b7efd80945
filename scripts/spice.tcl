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

# Runs each command of runs, a list of {command folder log}, in its folder
# (the current one where folder is empty) with its output written to log, at
# most jobs at a time. Returns each run's status in order: ok, or error and
# the first line of what closing it said.
proc cinder::run_commands {runs jobs} {
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "run: jobs must be a positive count, not '$jobs'"
    }
    variable run_pending
    variable run_active 0
    variable run_done 0
    variable run_status [dict create]
    set run_pending {}
    for {set index 0} {$index < [llength $runs]} {incr index} {
        lappend run_pending $index
    }
    while {[llength $run_pending] > 0 || $run_active > 0} {
        while {$run_active < $jobs && [llength $run_pending] > 0} {
            set index [lindex $run_pending 0]
            set run_pending [lrange $run_pending 1 end]
            lassign [lindex $runs $index] command folder log
            set previous [pwd]
            if {$folder ne ""} {
                cd $folder
            }
            set channel [open "|$command 2>@1" r]
            cd $previous
            fconfigure $channel -blocking 0
            fileevent $channel readable [list cinder::run_finished $channel $index $log]
            incr run_active
        }
        vwait cinder::run_done
    }
    return [lmap index [lsort -integer [dict keys $run_status]] {dict get $run_status $index}]
}

proc cinder::run_finished {channel index log} {
    variable run_active
    variable run_done
    variable run_output
    variable run_status
    append run_output($index) [read $channel]
    if {![eof $channel]} {
        return
    }
    set file [open $log w]
    puts -nonewline $file $run_output($index)
    close $file
    unset run_output($index)
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        dict set run_status $index [list error [lindex [split $message \n] 0]]
    } else {
        dict set run_status $index ok
    }
    incr run_active -1
    incr run_done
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
    set runs [lmap deck $decks {
        list "ngspice -b [list [file tail $deck]]" [file dirname $deck] [file rootname $deck].log
    }]
    set failures {}
    foreach deck $decks status [run_commands $runs $jobs] {
        if {$status ne "ok"} {
            lappend failures "$deck: [lindex $status 1]"
        }
    }
    if {[llength $failures] > 0} {
        error "ngspice failed: [join $failures {; }]"
    }
}
