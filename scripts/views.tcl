#!/usr/bin/env tclsh
# Layout views of each cell: build/mag, build/gds, build/lef and build/ext
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts magic.tcl]

proc fail {message} {
    puts stderr "views: $message"
    exit 1
}

if {[llength $argv] == 0} {
    fail "usage: tclsh scripts/views.tcl CELL ..."
}
if {[catch {cinder::magic::startup} problem]} {
    fail $problem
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
    set body [string map [list @ROOT@ $root @CELL@ $cell] {
    source @ROOT@/layout/@CELL@.tcl
    select top cell
    cellname filepath @CELL@ @ROOT@/build/mag
    save
    extract path [pwd]
    gds write @ROOT@/build/gds/@CELL@.gds
    lef write @ROOT@/build/lef/@CELL@.lef -toplayer
    extract all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice -o @ROOT@/build/ext/@CELL@.spice
}]
    if {[catch {cinder::magic::run $work views $body} text]} {
        fail "$cell: $text"
    }
    set log [file join $work views.log]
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
