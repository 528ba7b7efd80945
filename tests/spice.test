# Simulator options from the sign-off configuration

set spice_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $spice_root scripts spice.tcl]
set spice_cases [file join $spice_root tests cases]

tcltest::test spice-options-1 {options from the spice table} -body {
    cinder::spice_options [file join $spice_cases spice_cinder.toml]
} -result {gmin=1e-15 abstol=1e-14}

tcltest::test spice-options-2 {options only in another table are an error} -body {
    cinder::spice_options [file join $spice_cases spice_no_options.toml]
} -returnCodes error -match glob -result {spice options: no options in \[spice\] of *}

tcltest::test spice-options-3 {an unquoted value is an error} -body {
    cinder::spice_options [file join $spice_cases spice_garbled.toml]
} -returnCodes error -match glob -result {spice options: cannot parse 'options = gmin=1e-15 abstol=1e-14' in *}

tcltest::test spice-options-4 {options given twice are an error} -body {
    cinder::spice_options [file join $spice_cases spice_twice.toml]
} -returnCodes error -match glob -result {spice options: options given twice*}

tcltest::test spice-options-5 {a missing file is an error} -body {
    cinder::spice_options [file join $spice_cases spice_absent.toml]
} -returnCodes error -match glob -result {spice options: cannot read *}

tcltest::test spice-options-caller {the default file is the project's, whichever script calls} -body {
    set folder [file join $spice_root build tests spice deep nested]
    file mkdir $folder
    set script [file join $folder caller.tcl]
    set channel [open $script w]
    puts $channel {return [cinder::spice_options]}
    close $channel
    string equal [source $script] [cinder::spice_options [file join $spice_root signoff cinder.toml]]
} -result 1

# Commands run side by side

tcltest::test spice-run-1 {each run's status comes back in the order given, with its output in its log} -setup {
    set folder [tcltest::makeDirectory runs]
} -body {
    set runs [list [list "sh -c {sleep 0.2; echo first}" $folder [file join $folder one.log]] \
        [list "sh -c {echo second; exit 3}" "" [file join $folder two.log]] \
        [list "sh -c pwd" $folder [file join $folder three.log]]]
    set statuses [cinder::run_commands $runs 2]
    list [lindex $statuses 0] [lindex $statuses 1 0] [string trim [cinder::read_text [file join $folder one.log]]] \
        [string trim [cinder::read_text [file join $folder two.log]]] \
        [expr {[string trim [cinder::read_text [file join $folder three.log]]] eq [file normalize $folder]}]
} -cleanup {
    tcltest::removeDirectory runs
} -result {ok error first second 1}

tcltest::test spice-run-2 {no jobs fails} -body {
    cinder::run_commands {{true "" /dev/null}} 0
} -returnCodes error -result {run: jobs must be a positive count, not '0'}

tcltest::test spice-run-3 {one job runs them one after the other} -setup {
    set folder [tcltest::makeDirectory runs]
} -body {
    set runs [list [list "sh -c {echo a >> [file join $folder order]}" "" [file join $folder a.log]] \
        [list "sh -c {echo b >> [file join $folder order]}" "" [file join $folder b.log]]]
    list [cinder::run_commands $runs 1] [split [string trim [cinder::read_text [file join $folder order]]] \n]
} -cleanup {
    tcltest::removeDirectory runs
} -result {{ok ok} {a b}}

tcltest::test spice-run-4 {a failed ngspice run fails the whole set} -setup {
    set folder [tcltest::makeDirectory runs]
    tcltest::makeFile "* broken deck\n.tran 1p\n.end\nthis is not spice" broken.sp $folder
} -body {
    cinder::spice_run [list [file join $folder broken.sp]] 1
} -cleanup {
    tcltest::removeDirectory runs
} -returnCodes error -match glob -result {ngspice failed: *broken.sp*}
