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
