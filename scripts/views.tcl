#!/usr/bin/env tclsh
# Layout views of each cell: build/mag, build/gds, build/lef and build/ext
set root [file dirname [file dirname [file normalize [info script]]]]

proc fail {message} {
    puts stderr "views: $message"
    exit 1
}

if {[llength $argv] == 0} {
    fail "usage: tclsh scripts/views.tcl CELL ..."
}
if {![info exists env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}
set rcfile [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
if {![file readable $rcfile]} {
    fail "no Magic start-up file at $rcfile"
}
if {[catch {exec which magic}]} {
    fail "magic is not on PATH"
}

foreach cell $argv {
    set source [file join $root layout $cell.tcl]
    if {![file readable $source]} {
        fail "no layout script $source"
    }
    set work [file join $root build work views $cell]
    file delete -force $work
    file mkdir $work
    foreach kind {mag gds lef ext} {
        file mkdir [file join $root build $kind]
        file delete -force [file join $root build $kind $cell.[expr {$kind eq "ext" ? "spice" : $kind}]]
    }

    # Magic runs in its own folder, so that its .ext files stay there
    set script [file join $work views.tcl]
    set channel [open $script w]
    puts $channel [string map [list @ROOT@ $root @CELL@ $cell] {
crashbackups stop
if {[catch {
    source @ROOT@/layout/@CELL@.tcl
    select top cell
    cellname filepath @CELL@ @ROOT@/build/mag
    save
    extract path [pwd]
    gds write @ROOT@/build/gds/@CELL@.gds
    lef write @ROOT@/build/lef/@CELL@.lef
    extract all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice -o @ROOT@/build/ext/@CELL@.spice
} problem]} {
    puts "VIEWS FAILED: $problem"
} else {
    puts "VIEWS DONE"
}
quit -noprompt
}]
    close $channel

    set log [file join $work magic.log]
    set status [catch {exec sh -c "cd '$work' && magic -dnull -noconsole -rcfile '$rcfile' views.tcl > magic.log 2>&1"} output]
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {![regexp -line {^VIEWS DONE$} $text]} {
        regexp -line {^VIEWS FAILED: .*$} $text reason
        fail "$cell: Magic stopped: [expr {[info exists reason] ? $reason : {no end marker}}]; see $log"
    }
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|couldn't|can't|unknown)} $line]} {
            fail "$cell: Magic said '$line'; see $log"
        }
    }
    foreach file [list mag/$cell.mag gds/$cell.gds lef/$cell.lef ext/$cell.spice] {
        set path [file join $root build $file]
        if {![file exists $path] || [file size $path] == 0} {
            fail "$cell: Magic wrote no $file; see $log"
        }
    }
    puts "views: $cell done"
}
