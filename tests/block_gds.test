# Tests of the block stream-out's DEF reader
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts block_gds.tcl]
set cases [file join $root tests cases]

proc readCase {name} {
    set channel [open [file join $::cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

# Components
test block_gds-1.1 "a DEF gives its design and each master once, sorted" -body {
    cinder::blockgds::components [readCase block_ok.def.txt]
} -result {cinder_demo {cinder_endtap cinder_fill_1 cinder_tgff_1b}}

test block_gds-1.2 "a DEF without its DESIGN line fails" -body {
    cinder::blockgds::components [readCase block_no_design.def.txt]
} -returnCodes error -result "block_gds: the DEF has no DESIGN line"

test block_gds-1.3 "a DEF without a COMPONENTS section fails" -body {
    cinder::blockgds::components [readCase block_no_components.def.txt]
} -returnCodes error -result "block_gds: the DEF has no COMPONENTS section"

test block_gds-1.4 "a DEF that places nothing fails" -body {
    cinder::blockgds::components [readCase block_empty.def.txt]
} -returnCodes error -result "block_gds: the DEF places no component"

test block_gds-1.5 "one entry fewer than the count fails" -body {
    cinder::blockgds::components [readCase block_short.def.txt]
} -returnCodes error -result "block_gds: the DEF declares 5 components and 4 entries, of which 4 name a master"

test block_gds-1.6 "one entry more than the count fails" -body {
    cinder::blockgds::components [readCase block_long.def.txt]
} -returnCodes error -result "block_gds: the DEF declares 3 components and 4 entries, of which 4 name a master"

test block_gds-1.7 "an entry without its master fails" -body {
    cinder::blockgds::components [readCase block_garbled.def.txt]
} -returnCodes error -result "block_gds: the DEF declares 4 components and 4 entries, of which 3 name a master"

# Layouts
test block_gds-2.1 "every master with a layout passes" -setup {
    set folder [makeDirectory mags]
    foreach master {cinder_endtap cinder_fill_1} {
        makeFile "magic" $master.mag $folder
    }
} -body {
    cinder::blockgds::layouts {cinder_endtap cinder_fill_1} $folder
} -cleanup {
    removeDirectory mags
} -result {}

test block_gds-2.2 "a master without a layout fails" -setup {
    set folder [makeDirectory mags]
    makeFile "magic" cinder_endtap.mag $folder
} -body {
    cinder::blockgds::layouts {cinder_endtap cinder_fill_1} $folder
} -cleanup {
    removeDirectory mags
} -returnCodes error -result "block_gds: no layout [file join [temporaryDirectory] mags]/cinder_fill_1.mag for cinder_fill_1"

# Stream-out
test block_gds-3.1 "a missing DEF fails before Magic starts" -body {
    cinder::blockgds::stream [file join $cases no_such.def] [file join $root build mag] \
        [file join [temporaryDirectory] out.gds]
} -returnCodes error -result "block_gds: cannot read [file join $cases no_such.def]"

cleanupTests
