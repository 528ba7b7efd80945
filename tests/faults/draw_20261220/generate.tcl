# Generates m01.patch ... m10.patch here from the current cells/cinder_lrff_1b.cdl
# Run as: tclsh tests/faults/draw_20261220/generate.tcl ?FOLDER?

set root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
set folder [file dirname [file normalize [info script]]]
if {[llength $argv] > 0} {
    set folder [file normalize [lindex $argv 0]]
}
set cdl cells/cinder_lrff_1b.cdl

# Survivors of the draw at seed 20261220, {name device change from to}.
# A width change gives the new width, and from is read from the CDL.
set changes {
    {m01 MP2 width {} 0.42}
    {m03 MP4 width {} 0.42}
    {m06 MP1 width {} 0.42}
    {m07 MNG delete {} {}}
    {m08 MPS source X VPWR}
    {m10 MP7 gate QK VPWR}
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# The CDL text with one change, and the sentence that says what it is
proc mutate {text device change from to} {
    set lines [split $text \n]
    set found [lsearch -all -regexp $lines "^$device\\s"]
    if {[llength $found] != 1} {
        error "$device is on [llength $found] lines of the CDL, not one"
    }
    set index [lindex $found 0]
    set words [regexp -all -inline {\S+} [lindex $lines $index]]
    lassign $words - drain gate source
    switch -- $change {
        delete {
            set lines [lreplace $lines $index $index]
            return [list [join $lines \n] "$device ($drain-$gate-$source) is deleted."]
        }
        width {
            set position [lsearch -regexp $words {^W=}]
            set from [string range [lindex $words $position] 2 end]
            if {$from == $to} {
                error "$device is already $to um wide"
            }
            lset words $position W=$to
            set sentence "$device's width is cut from $from to $to um."
        }
        drain - gate - source {
            set position [dict get {drain 1 gate 2 source 3} $change]
            if {[lindex $words $position] ne $from} {
                error "$device's $change is [lindex $words $position], not $from"
            }
            lset words $position $to
            set sentence "$device's $change moves from $from to $to."
        }
        default {
            error "unknown change $change"
        }
    }
    lset lines $index [join $words]
    return [list [join $lines \n] $sentence]
}

set original [read_file [file join $root $cdl]]
set scratch [file join $folder scratch]
file mkdir $scratch
write_file [file join $scratch before.cdl] $original
foreach item $changes {
    lassign $item name device change from to
    lassign [mutate $original $device $change $from $to] text sentence
    write_file [file join $scratch after.cdl] $text

    # diff exits with 1 when the files differ, and exec adds a line for it
    catch {exec diff -u --label a/$cdl --label b/$cdl [file join $scratch before.cdl] [file join $scratch after.cdl]} difference options
    if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS" || [lindex [dict get $options -errorcode] 2] != 1} {
        error "diff of $name failed: $difference"
    }
    regsub {\nchild process exited abnormally$} $difference {} difference
    set header "deliberate test bug: draw_20261220 $name\n$sentence\nWritten by tests/faults/draw_20261220/generate.tcl.\n\n"
    write_file [file join $folder $name.patch] "$header$difference\n"
    puts "$name: $sentence"
}
file delete -force $scratch
