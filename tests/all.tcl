# Test driver, run from the project root as: tclsh tests/all.tcl
set testsDir [file dirname [file normalize [info script]]]
set root [file dirname $testsDir]
cd $root

# Known misses
set misses [dict create]
set missFile [file join $testsDir misses]
if {![file readable $missFile]} {
    puts stderr "cannot read $missFile"
    exit 1
}
set channel [open $missFile]
foreach line [split [read $channel] \n] {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} continue
    regexp {^(\S+)\s*(.*)$} $line -> name reason
    dict set misses $name $reason
}
close $channel

set passed 0
set failed 0
set knownMisses 0
set failures {}

proc record {file name outcome} {
    global passed failed knownMisses failures misses
    switch $outcome {
        passed {
            incr passed
            if {[dict exists $misses $name]} {
                puts "listed miss now passes: $name"
            }
        }
        failed {
            if {[dict exists $misses $name]} {
                incr knownMisses
                puts "known miss: $name ([dict get $misses $name])"
            } else {
                incr failed
                lappend failures "$name ($file)"
            }
        }
    }
}

proc refuseExit {args} {
    return -code error "the test file called exit"
}

# Each file runs in its own interpreter, so one file's procs, variables
# and tcltest settings cannot leak into the next.
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] cinder-tests-[pid]]
file mkdir $scratch

foreach path [lsort [glob -nocomplain -directory $testsDir *.test]] {
    set file [file join tests [file tail $path]]
    set child [interp create]
    $child eval [list set ::argv {}]
    $child eval [list set ::argc 0]
    $child eval [list set ::argv0 [file join $testsDir all.tcl]]
    interp alias $child ::cinderRecord {} record $file
    $child hide exit
    interp alias $child exit {} refuseExit

    # Count each top-level test by what it added to tcltest's tallies
    set code [catch {
        $child eval [list package require tcltest]
        $child eval [list tcltest::configure -tmpdir $scratch -testdir $testsDir]
        $child eval {
            rename ::tcltest::test ::tcltest::UnwrappedTest
            proc ::tcltest::test {name args} {
                variable numTests
                set before [list $numTests(Passed) $numTests(Failed)]
                set code [catch {uplevel 1 [list ::tcltest::UnwrappedTest $name {*}$args]} result options]
                if {$numTests(Failed) > [lindex $before 1]} {
                    ::cinderRecord $name failed
                } elseif {$numTests(Passed) > [lindex $before 0]} {
                    ::cinderRecord $name passed
                }
                return -options $options $result
            }
        }
        $child eval [list source $path]
    } message]
    if {$code == 1} {
        incr failed
        lappend failures "$file (did not load: [lindex [split $message \n] 0])"
        puts "$file did not load: $message"
    }
    interp delete $child
}
file delete -force $scratch

if {[llength $failures] > 0} {
    puts "failures:"
    foreach failure $failures {
        puts "  $failure"
    }
}
puts "$knownMisses known misses"
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
