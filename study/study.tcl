# Shared pieces of the LRFF study benches

set cinder_study_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $cinder_study_root scripts count_devices.tcl]
source [file join $cinder_study_root scripts spice.tcl]
source [file join $cinder_study_root sizing sizing.tcl]

namespace eval cinder::study {
    variable root $::cinder_study_root
    variable kinds {nfet_01v8 n nfet_01v8_lvt n pfet_01v8 p pfet_01v8_hvt p}
    variable storage {M MB S QK SB Q}

    # Largest output load the Liberty tables will claim. It sits at dfxtp_1's
    # max_capacitance (0.162 pF), so the cells can replace it one for one.
    variable largest_load 160e-15
}

proc cinder::study::fail {message} {
    return -code error -errorcode {CINDER STUDY} "study: $message"
}

proc cinder::study::read_text {path} {
    if {[catch {cinder::read_text $path} text]} {
        fail $text
    }
    return $text
}

# Corners

# Every [[corner]] table of a limits file as name -> {name process vdd temp}
proc cinder::study::corners {{limits ""}} {
    variable root
    if {$limits eq ""} {
        set limits [file join $root signoff cinder.limits.toml]
    }
    set text [read_text $limits]

    set tables {}
    set inside 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[regexp {^\[\[?\s*([^\]]+?)\s*\]\]?$} $line -> name]} {
            if {$inside} {
                lappend tables $current
            }
            set inside [expr {$name eq "corner"}]
            set current [dict create]
            continue
        }
        if {$inside && [regexp {^(\w+)\s*=\s*(.*?)\s*$} $line -> key value]} {
            dict set current $key [cinder::sizing::unquote $value]
        }
    }
    if {$inside} {
        lappend tables $current
    }

    set result [dict create]
    foreach table $tables {
        foreach key {name process vdd temp} {
            if {![dict exists $table $key]} {
                fail "a corner in $limits has no $key"
            }
        }
        set name [dict get $table name]
        foreach key {vdd temp} {
            if {![string is double -strict [dict get $table $key]]} {
                fail "corner $name has $key '[dict get $table $key]', not a number"
            }
        }
        dict set result $name [list $name [dict get $table process] [dict get $table vdd] [dict get $table temp]]
    }
    if {[dict size $result] == 0} {
        fail "no corner in $limits"
    }
    return $result
}

proc cinder::study::corner {name {limits ""}} {
    set all [corners $limits]
    if {![dict exists $all $name]} {
        fail "no corner named $name"
    }
    return [dict get $all $name]
}

# The reference point of a specification row, {slew load} in seconds and
# farads, from its at = {slew = "50p", load = "5f"}
proc cinder::study::reference {row {limits ""}} {
    variable root
    if {$limits eq ""} {
        set limits [file join $root signoff cinder.limits.toml]
    }
    set text [read_text $limits]
    set name ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^name\s*=\s*"([^"]*)"} $line -> name]} continue
        if {$name ne $row || ![regexp {^at\s*=} $line]} continue
        if {![regexp {^at\s*=\s*\{\s*slew\s*=\s*"([0-9.]+)p"\s*,\s*load\s*=\s*"([0-9.]+)f"\s*\}$} $line -> slew load]} {
            fail "cannot read the reference point of $row from '$line'"
        }
        return [list [expr {$slew * 1e-12}] [expr {$load * 1e-15}]]
    }
    fail "no reference point for row $row in $limits"
}

# Cells

# The devices of one cell of a CDL file, as a list of dicts with name,
# drain, gate, source, body, model and width.
proc cinder::study::devices {cdl cell} {
    set cells [cinder::count::parse [list $cdl]]
    if {![dict exists $cells $cell]} {
        fail "$cdl has no .SUBCKT $cell"
    }
    set result {}
    foreach item [dict get $cells $cell items] {
        if {[lindex $item 0] ne "M"} {
            fail "$cell in $cdl instantiates a subcircuit; the study runs flat cells only"
        }
        lassign $item - name drain gate source body model width length
        lappend result [dict create name $name drain $drain gate $gate source $source \
            body $body model $model width $width length $length]
    }
    return $result
}

proc cinder::study::ports {cdl cell} {
    set cells [cinder::count::parse [list $cdl]]
    if {![dict exists $cells $cell]} {
        fail "$cdl has no .SUBCKT $cell"
    }
    return [dict get $cells $cell ports]
}

# An ngspice subcircuit of the cell. Widths and models may be replaced
# device by device, and every replaced name must exist in the cell.
proc cinder::study::subckt {cdl cell subckt {widths {}} {models {}}} {
    variable kinds
    set devices [devices $cdl $cell]
    set names [lmap device $devices {dict get $device name}]
    foreach {table what} [list $widths width $models model] {
        dict for {device value} $table {
            if {$device ni $names} {
                fail "no device $device in $cell to give a $what"
            }
        }
    }

    set lines [list ".subckt $subckt [join [ports $cdl $cell]]"]
    foreach device $devices {
        dict with device {
            if {[dict exists $widths $name]} {
                set width [dict get $widths $name]
            }
            if {[dict exists $models $name]} {
                set replaced [dict get $models $name]
                if {![dict exists $kinds $replaced] || ![dict exists $kinds $model]
                        || [dict get $kinds $replaced] ne [dict get $kinds $model]} {
                    fail "$name is a $model and cannot become a $replaced"
                }
                set model $replaced
            }
            if {![string is double -strict $width] || $width <= 0} {
                fail "$name has width '$width'"
            }
            lappend lines "X$name $drain $gate $source $body sky130_fd_pr__$model W=$width L=$length"
        }
    }
    lappend lines ".ends $subckt"
    return [join $lines \n]
}

# Every device at one width per kind, for comparisons at equal sizes
proc cinder::study::equal_widths {cdl cell nfet pfet} {
    variable kinds
    set widths [dict create]
    foreach device [devices $cdl $cell] {
        set kind [dict get $kinds [dict get $device model]]
        dict set widths [dict get $device name] [expr {$kind eq "n" ? $nfet : $pfet}]
    }
    return $widths
}

# The probe path of a device inside copy instance, for @...[id] and friends
proc cinder::study::device_path {instance device model} {
    return "m.[string tolower $instance].x[string tolower $device].msky130_fd_pr__$model"
}

# Decks

proc cinder::study::library {} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        fail "PDK_ROOT is not set"
    }
    set library [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $library]} {
        fail "cannot read the model library $library"
    }
    return $library
}

# Title line, models, options, temperature and supply for one corner
proc cinder::study::header {title corner options} {
    lassign $corner name process vdd temp
    return [join [list "* $title, $name" \
        ".lib \"[library]\" $process" \
        ".option $options" \
        ".temp $temp" \
        ".param vdd=$vdd"] \n]
}

# A clock with count rising edges, the first at one period, 50 % duty and
# straight ramps, as an ngspice PWL source in units of the deck's vdd
proc cinder::study::clock {count period ramp} {
    set points "0 0"
    for {set edge 1} {$edge <= $count} {incr edge} {
        set rise [expr {$edge * $period - $ramp / 2.0}]
        set fall [expr {$rise + $period / 2.0}]
        append points " [format %.4e $rise] 0 [format %.4e [expr {$rise + $ramp}]] {vdd}"
        append points " [format %.4e $fall] {vdd} [format %.4e [expr {$fall + $ramp}]] 0"
    }
    return "PWL($points)"
}

# Writes each deck of a dict path -> text into its folder with the kit's
# ngspice init file beside it, and returns the paths
proc cinder::study::write_decks {decks} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        fail "PDK_ROOT is not set"
    }
    set init [file join $env(PDK_ROOT) sky130A libs.tech combined spinit]
    if {![file readable $init]} {
        fail "cannot read $init"
    }
    set paths {}
    dict for {path text} $decks {
        file mkdir [file dirname $path]
        file copy -force $init [file join [file dirname $path] .spiceinit]
        set channel [open $path w]
        puts $channel $text
        close $channel
        lappend paths $path
    }
    return $paths
}

# Writes the decks, runs them at most jobs at a time and returns the log paths
proc cinder::study::run {decks jobs} {
    set paths [write_decks $decks]
    cinder::spice_run $paths $jobs
    return [lmap path $paths {string cat [file rootname $path] .log}]
}

# One deck per cell and corner from the bench's deck command (called with
# cell, CDL and corner, then extra), run at the settings' job count. A cell may
# take its CDL from the settings' cdl table, and each log is read by reader.
# Returns the runs, each a dict of cell, cdl, corner, the ngspice output and
# its analysis time, and the device widths of each cell's deck.
proc cinder::study::run_cells {settings folder command {extra {}} {reader cinder::study::read_log}} {
    variable root
    set decks [dict create]
    set sizes [dict create]
    set jobs {}
    foreach cell [dict get $settings cells] {
        set cdl [file join $root cells $cell.cdl]
        if {[dict exists $settings cdl $cell]} {
            set cdl [dict get $settings cdl $cell]
        }
        foreach name [dict get $settings corners] {
            set corner [corner $name]
            set path [file join $folder ${name}_$cell.sp]
            dict set decks $path [{*}$command $cell $cdl $corner {*}$extra]
            dict set sizes $cell [deck_widths [dict get $decks $path]]
            lappend jobs [list $cell $cdl $corner]
        }
    }
    set runs {}
    foreach job $jobs log [run $decks [dict get $settings jobs]] {
        lassign $job cell cdl corner
        set text [{*}$reader $log]
        lappend runs [dict create cell $cell cdl $cdl corner $corner text $text seconds [analysis_time $text]]
    }
    return [list $runs $sizes]
}

proc cinder::study::read_log {path} {
    set text [read_text $path]
    check_log $path $text
    return $text
}

proc cinder::study::check_log {path text} {
    foreach pattern {{Error[: ]} {[Ff]atal} {Simulation interrupted} {[Tt]imestep too small} {singular matrix}} {
        if {[regexp -line "^.*$pattern.*$" $text line]} {
            fail "$path: ngspice reported '[string trim $line]'"
        }
    }
}

# Analysis time of one ngspice run, from rusage's report
proc cinder::study::analysis_time {text} {
    if {![regexp {Total analysis time \(seconds\) = ([0-9.]+)} $text -> seconds]} {
        fail "no analysis time in the ngspice output"
    }
    return $seconds
}

# Widths of the cell as a deck holds them, "MP1 0.84, MN1 0.42, ..."
proc cinder::study::deck_widths {deck} {
    set inside 0
    set result {}
    foreach line [split $deck \n] {
        if {[regexp {^\.subckt } $line]} {
            set inside 1
        } elseif {[regexp {^\.ends } $line]} {
            break
        } elseif {$inside && [regexp {^X(\S+) .* W=(\S+) } $line -> name width]} {
            lappend result "$name $width"
        }
    }
    if {[llength $result] == 0} {
        fail "no device widths in the deck"
    }
    return [join $result {, }]
}

proc cinder::study::widths_table {widths} {
    set lines [list "" "| Cell | Widths as run (um) |" "|---|---|"]
    dict for {cell text} $widths {
        lappend lines "| $cell | $text |"
    }
    return $lines
}

# The -cells, -corners and -jobs options of a bench, over its defaults
proc cinder::study::options {script arguments cells corners} {
    set result [dict create cells $cells corners $corners jobs 2]
    if {[llength $arguments] % 2} {
        fail "usage: $script ?-cells LIST? ?-corners LIST? ?-jobs N?"
    }
    foreach {key value} $arguments {
        switch -- $key {
            -cells - -corners - -jobs {dict set result [string range $key 1 end] $value}
            default {fail "unknown option $key"}
        }
    }
    return $result
}

# A row's verdict as the tables print it. A known miss fails only on what
# signoff/pending lists.
proc cinder::study::verdict_text {verdict} {
    switch -- $verdict {
        pass - miss {return $verdict}
        known {return "known miss"}
    }
    fail "verdict '$verdict' is not pass, known or miss"
}

# A bench's section and requirement rows, into build/study and to stdout
proc cinder::study::write_results {bench section rows} {
    variable root
    set folder [file join $root build study]
    file mkdir $folder
    set channel [open [file join $folder $bench.md] w]
    puts $channel $section
    close $channel
    set channel [open [file join $folder $bench.rows] w]
    foreach row $rows {
        puts $channel $row
    }
    close $channel
    foreach row $rows {
        puts $row
    }
}
