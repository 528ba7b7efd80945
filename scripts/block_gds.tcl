#!/usr/bin/env tclsh
# Block GDS from the routed DEF, with every cell's own layout from build/mag
namespace eval cinder::blockgds {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}
source [file join $cinder::blockgds::root scripts magic.tcl]

proc cinder::blockgds::fail {message} {
    return -code error -errorcode {CINDER BLOCKGDS} "block_gds: $message"
}

# Design name and the sorted masters of a DEF's COMPONENTS section. The
# section's count must match its entries, so that a line we cannot read fails.
proc cinder::blockgds::components {text} {
    if {![regexp -line {^DESIGN\s+(\S+)\s*;} $text -> design]} {
        fail "the DEF has no DESIGN line"
    }
    if {![regexp {(?:^|\n)COMPONENTS\s+(\d+)\s*;(.*?)\nEND COMPONENTS} $text -> count body]} {
        fail "the DEF has no COMPONENTS section"
    }
    if {$count == 0} {
        fail "the DEF places no component"
    }
    set entries [regexp -all -line {^\s*-\s} $body]
    set masters [lmap {whole master} [regexp -all -inline -line {^\s*-\s+\S+\s+([A-Za-z_][A-Za-z_0-9]*)\s*(?:$|[+;])} $body] {set master}]
    if {[llength $masters] != $count || $entries != $count} {
        fail "the DEF declares $count components and $entries entries, of which [llength $masters] name a master"
    }
    return [list $design [lsort -unique $masters]]
}

# A master without a layout would reach the GDS as Magic's abstract view
proc cinder::blockgds::layouts {masters folder} {
    foreach master $masters {
        if {![file readable [file join $folder $master.mag]]} {
            fail "no layout $folder/$master.mag for $master"
        }
    }
}

proc cinder::blockgds::stream {def mags gds} {
    global env
    variable root
    if {![info exists env(PDK_ROOT)]} {
        fail "PDK_ROOT is not set"
    }
    set techlef [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd techlef sky130_fd_sc_hd__nom.tlef]
    foreach path [list $techlef $def] {
        if {![file readable $path]} {
            fail "cannot read $path"
        }
    }
    set channel [open $def]
    set text [read $channel]
    close $channel
    lassign [components $text] design masters
    layouts $masters $mags

    set work [file join $root build work block_gds]
    file delete -force $work $gds
    file mkdir $work [file dirname $gds]

    # Magic needs each cell in memory before the DEF places it, and the
    # technology LEF for the router's fixed vias
    set body [string map [list @TECHLEF@ $techlef @MAGS@ $mags @DEF@ $def @GDS@ $gds @DESIGN@ $design @MASTERS@ $masters] {
    drc off
    foreach master {@MASTERS@} {
        load @MAGS@/$master -silent
    }
    lef read @TECHLEF@
    def read @DEF@
    load @DESIGN@
    select top cell
    gds write @GDS@
}]
    if {[catch {cinder::magic::run $work stream $body} problem]} {
        fail $problem
    }
    if {![file exists $gds] || [file size $gds] == 0} {
        fail "Magic wrote no $gds; see [file join $work stream.log]"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 3} {
        puts stderr "usage: tclsh scripts/block_gds.tcl BLOCK.def MAG_FOLDER OUT.gds"
        exit 2
    }
    if {[catch {cinder::blockgds::stream {*}[lmap path $::argv {file normalize $path}]} message]} {
        puts stderr [lindex [split $message \n] 0]
        exit 1
    }
    puts "block_gds: wrote [lindex $::argv 2]"
}
