# Magic batch runs with the kit's start-up file and an end marker
namespace eval cinder::magic {}

proc cinder::magic::startup {} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set rcfile [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    if {![file readable $rcfile]} {
        error "no Magic start-up file at $rcfile"
    }
    if {[catch {exec which magic}]} {
        error "magic is not on PATH"
    }
    return $rcfile
}

# Run the body in Magic inside the folder work, which keeps Magic's own files.
# The body's first error is printed, and a log without the done marker fails.
# Returns the log's text.
proc cinder::magic::run {work name body} {
    set rcfile [startup]
    set channel [open [file join $work $name.tcl] w]
    puts $channel "crashbackups stop"
    puts $channel "if {\[catch {$body} problem\]} {"
    puts $channel "    puts \"MAGIC FAILED: \$problem\""
    puts $channel "} else {"
    puts $channel "    puts \"MAGIC DONE\""
    puts $channel "}"
    puts $channel "quit -noprompt"
    close $channel

    set log [file join $work $name.log]
    catch {exec sh -c "cd '$work' && magic -dnull -noconsole -rcfile '$rcfile' $name.tcl > $name.log 2>&1"}
    if {![file readable $log]} {
        error "Magic wrote no log $log"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {![regexp -line {^MAGIC DONE$} $text]} {
        regexp -line {^MAGIC FAILED: .*$} $text reason
        error "Magic stopped: [expr {[info exists reason] ? $reason : {no end marker}}]; see $log"
    }
    return $text
}
