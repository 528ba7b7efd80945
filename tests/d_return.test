# D leaving and returning while CLK is low: stimulus, readings, judging and rows

set d_return_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $d_return_root char d_return.tcl]

# Stimulus

tcltest::test d_return-stimulus-1 {D leaves 0.2 ns after each falling edge and comes back T before the next rising one} -body {
    lassign [cinder::d_return::stimulus 8e-9 0.7e-9 0.5e-9] clock data reads stop
    set rises [lmap edge $clock {expr {[lindex $edge 1] == 1 ? [lindex $edge 0] : [continue]}}]
    set falls [lmap edge $clock {expr {[lindex $edge 1] == 0 ? [lindex $edge 0] : [continue]}}]
    list \
        [format %.3g [expr {([lindex $data 0 0] - [lindex $falls 0]) * 1e9}]] [lindex $data 0 1] \
        [format %.3g [expr {([lindex $rises 1] - [lindex $data 1 0]) * 1e9}]] [lindex $data 1 1] \
        [format %.3g [expr {([lindex $rises 2] - [lindex $data 2 0]) * 1e9}]] [lindex $data 2 1] \
        [format %.3g [expr {([lindex $data 3 0] - [lindex $falls 2]) * 1e9}]] [lindex $data 3 1] \
        [format %.3g [expr {([lindex $rises 3] - [lindex $data 4 0]) * 1e9}]] [lindex $data 4 1] \
        [format %.3g [expr {([lindex $rises 4] - [lindex $data 5 0]) * 1e9}]] [lindex $data 5 1]
} -result {0.2 0 0.7 1 0.5 0 0.2 1 0.5 0 0.7 1}

tcltest::test d_return-stimulus-2 {CLK stays low for the case's time and Q is read before each falling edge} -body {
    lassign [cinder::d_return::stimulus 30e-9 4e-9 4e-9] clock data reads stop
    set falls [lmap edge $clock {expr {[lindex $edge 1] == 0 ? [lindex $edge 0] : [continue]}}]
    list [llength $reads] [format %.3g [expr {([lindex $clock 2 0] - [lindex $clock 1 0]) * 1e9}]] \
        [format %.4g [expr {([lindex $falls 0] - [lindex $reads 0]) * 1e12}]] [expr {$stop > [lindex $reads end]}]
} -result {5 30 83.33 1}

tcltest::test d_return-stimulus-3 {D back so early that it had no time to leave fails} -body {
    cinder::d_return::stimulus 8e-9 7.65e-9 0.5e-9
} -returnCodes error -match glob -result {d_return: D back 7.65e-09 s before the edge leaves no time after it left*}

tcltest::test d_return-stimulus-4 {D back just late enough to leave room for both ramps passes} -body {
    llength [lindex [cinder::d_return::stimulus 8e-9 7.63e-9 0.5e-9] 1]
} -result 6

tcltest::test d_return-stimulus-5 {a time that is not positive fails} -body {
    cinder::d_return::stimulus 8e-9 0 0.5e-9
} -returnCodes error -result {d_return: rise time '0' is not a positive time}

# Readings and captures

tcltest::test d_return-readings-1 {a log without one of the five readings fails} -body {
    cinder::d_return::readings "q0 = 1.6\nq1 = 1.6\nq2 = 0\nq3 = 0\n"
} -returnCodes error -result {d_return: no reading of Q at edge 4}

tcltest::test d_return-readings-2 {a garbled reading fails} -body {
    cinder::d_return::readings "q0 = 1.6\nq1 = 1.6\nq2 = 0\nq3 = nan\nq4 = 1.6\n"
} -returnCodes error -result {d_return: no reading of Q at edge 3}

tcltest::test d_return-captures-1 {Q just inside 10 % of its rail is right, just outside is neither rail} -body {
    dict values [cinder::d_return::captures {1.441 1.439 0.159 0.161 0.0} 1.6]
} -result {right mid right mid wrong}

tcltest::test d_return-captures-2 {four readings for five edges fail} -body {
    cinder::d_return::captures {1.6 1.6 0 0} 1.6
} -returnCodes error -result {d_return: 4 readings of Q, not 5}

# Tally and rows

proc d_return_capture {load rise plain_rise fall plain_fall} {
    return [dict create load $load return_rise $rise plain_fall $plain_fall return_fall $fall plain_rise $plain_rise]
}

tcltest::test d_return-tally-1 {a wrong return counts only where the loading and plain captures are right} -body {
    set captures [dict create \
        1 [d_return_capture right wrong right right right] \
        2 [d_return_capture right wrong wrong right right] \
        3 [d_return_capture wrong wrong right right right] \
        4 [d_return_capture right right right mid right]]
    cinder::d_return::tally $captures
} -result {rise {judged 2 wrong 1 plain {2 3}} fall {judged 3 wrong 4 plain 3}}

tcltest::test d_return-tally-2 {a wrong plain capture of 0 leaves the falling return unjudged} -body {
    dict get [cinder::d_return::tally [dict create 5 [d_return_capture right right right wrong wrong]]] fall
} -result {judged 0 wrong {} plain 5}

tcltest::test d_return-row-1 {one wrong return fails the row} -body {
    cinder::d_return::row {judged 18 wrong 7 plain {}} 0
} -result {fail {1 wrong of 18 judged (seeds 7)}}

tcltest::test d_return-row-2 {no wrong return passes} -body {
    cinder::d_return::row {judged 18 wrong {} plain {}} 0
} -result {pass {0 wrong of 18 judged}}

tcltest::test d_return-row-3 {a failing row that signoff/pending lists is a known miss} -body {
    cinder::d_return::row {judged 17 wrong {2 9} plain 4} 1
} -result {known {2 wrong of 17 judged (seeds 2, 9); loading or plain capture wrong at seeds 4, not judged}}

tcltest::test d_return-row-4 {a listed row that passes says so} -body {
    cinder::d_return::row {judged 1 wrong {} plain {}} 1
} -result {pass {0 wrong of 1 judged; listed in signoff/pending but passes}}

tcltest::test d_return-row-5 {a row with no seed judged fails} -body {
    cinder::d_return::row {judged 0 wrong {} plain {1 2}} 0
} -result {fail {no seed judged; 0 wrong of 0 judged; loading or plain capture wrong at seeds 1, 2, not judged}}

# Files

tcltest::test d_return-listed-1 {the rows of this bench in a pending list} -setup {
    set path [tcltest::makeFile "# rows\nstudy:d_return:cinder_lrff_1b/cold/rise   reason\nstudy:other:x  reason\n" d_return_pending]
} -body {
    cinder::char::listed $path d_return
} -cleanup {
    tcltest::removeFile d_return_pending
} -result {cinder_lrff_1b/cold/rise}

tcltest::test d_return-listed-2 {a missing pending list fails} -body {
    cinder::char::listed /nonexistent/pending d_return
} -returnCodes error -result {char: cannot read /nonexistent/pending}

tcltest::test d_return-log-1 {a log with a simulator error fails} -setup {
    set path [tcltest::makeFile "q0 = 1.6\nError: no such vector v(q)\nTotal analysis time (seconds) = 1.2\n" d_return_error.log]
} -body {
    cinder::char::read_log $path
} -cleanup {
    tcltest::removeFile d_return_error.log
} -returnCodes error -match glob -result {char: *d_return_error.log: ngspice reported 'Error: no such vector v(q)'}

tcltest::test d_return-log-2 {a log that ends before the run does fails} -setup {
    set path [tcltest::makeFile "q0 = 1.6\nq1 = 1.6\n" d_return_short.log]
} -body {
    cinder::char::read_log $path
} -cleanup {
    tcltest::removeFile d_return_short.log
} -returnCodes error -match glob -result {char: *d_return_short.log ends before the run does}

tcltest::test d_return-deck-2 {a deck prints its run time, which the log reader looks for} -body {
    set deck [cinder::d_return::deck cinder_lrff_1b "* subckt" {ss_100C_1v60 ss 1.6 100} "gmin=1e-15" 1 8e-9 0.7e-9 0.5e-9]
    list [regexp -line {^rusage time$} $deck] [regexp -line {^quit$} $deck]
} -result {1 1}

tcltest::test d_return-setup-1 {a missing Liberty fails} -body {
    cinder::d_return::published_setup /nonexistent/cinder_ss_100C_1v60.lib cinder_lrff_1b
} -returnCodes error -result {d_return: no Liberty at /nonexistent/cinder_ss_100C_1v60.lib; run make lib}

tcltest::test d_return-setup-2 {the published setup is the Liberty's constraint at 50 ps CLK and D transitions} -body {
    lmap value [cinder::d_return::published_setup [file join $d_return_root tests cases liberty_setup.lib] cinder_lrff_1b] {format %.4g $value}
} -result {6.5e-10 4.5e-10}

tcltest::test d_return-option-1 {an unknown case fails} -body {
    cinder::d_return::options {-cases warm}
} -returnCodes error -result {d_return: no case named warm}

tcltest::test d_return-deck-1 {a mismatch deck draws with its own seed} -body {
    set deck [cinder::d_return::deck cinder_lrff_1b "* subckt" {ss_100C_1v60 ss_mm 1.6 100} "gmin=1e-15" 7 8e-9 0.7e-9 0.5e-9]
    list [regexp -line {^\.lib "[^"]+" ss_mm$} $deck] [regexp -line {^\.option seed=7 gmin=1e-15$} $deck] [regexp -line {^\.temp 100$} $deck] \
        [llength [regexp -all -inline -line {^meas tran q\d FIND v\(q\)} $deck]]
} -result {1 1 1 5}
