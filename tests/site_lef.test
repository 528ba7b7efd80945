# Tests of the site LEF writer
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts site_lef.tcl]
set template [file join $root rules template.tcl]

proc tempPath {name} {
    set channel [file tempfile path $name]
    close $channel
    file delete $path
    return $path
}

proc readFile {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

test site_lef-1.1 "the site is one track wide and one bit tall" -body {
    set path [tempPath cinder_bit.lef]
    exec [info nameofexecutable] $script $path
    regexp -line -inline {^\s*SIZE .*$} [readFile $path]
} -cleanup {
    file delete $path
} -result {{  SIZE 0.340 BY 3.400 ;}}

test site_lef-1.2 "the site is named, CORE and symmetric in X and Y" -body {
    set path [tempPath cinder_bit.lef]
    exec [info nameofexecutable] $script $path
    set text [readFile $path]
    list [regexp -line {^SITE cinder_bit$} $text] [regexp -line {^  CLASS CORE ;$} $text] \
        [regexp -line {^  SYMMETRY X Y ;$} $text] [regexp -line {^END LIBRARY$} $text]
} -cleanup {
    file delete $path
} -result {1 1 1 1}

test site_lef-1.3 "the committed LEF matches the rule table" -body {
    set path [tempPath cinder_bit.lef]
    exec [info nameofexecutable] $script $path
    string equal [readFile $path] [readFile [file join $root lef cinder_bit.lef]]
} -cleanup {
    file delete $path
} -result 1

test site_lef-2.1 "a pitch off the grid fails and writes nothing" -body {
    set rules [tempPath rules_variant.tcl]
    set path [tempPath cinder_bit.lef]
    set channel [open $rules w]
    puts -nonewline $channel [string map {"rules pitch           3.40" "rules pitch           3.41"} [readFile $template]]
    close $channel
    set code [catch {exec [info nameofexecutable] $script $path $rules} message]
    list $code $message [file exists $path]
} -cleanup {
    file delete $rules $path
} -result {1 {rules: pitch is 3.41, off the 0.34 um grid} 0}

test site_lef-2.2 "a missing rule table fails" -body {
    set path [tempPath cinder_bit.lef]
    set code [catch {exec [info nameofexecutable] $script $path [file join $root tests cases rules_absent.tcl]} message]
    list $code [string match "rules: cannot read *rules_absent.tcl" $message] [file exists $path]
} -result {1 1 0}

test site_lef-2.3 "no output path fails" -body {
    catch {exec [info nameofexecutable] $script} message
} -result 1

cleanupTests
