#!/usr/bin/env tclsh
# Fault draw: the study benches on copies of the project, each with one fault patch

source [file join [file dirname [file normalize [info script]]] study.tcl]

namespace eval cinder::study::draw {
    variable cell cinder_lrff_1b
    variable corner tt_025C_1v80
    variable benches {function hold capture setup}

    # The setup row compares these two, and lrff_sized runs at the CDL's widths
    variable setup_cases {lrff_equal tcff_equal lrff_sized}

    # A figure has moved when it changes by more than this share
    variable moved 0.02
}

proc cinder::study::draw::options {arguments} {
    set result [dict create patches "" folder "" jobs 2]
    set usage "usage: draw.tcl -patches FOLDER -folder FOLDER ?-jobs N?"
    if {[llength $arguments] % 2} {
        cinder::study::fail $usage
    }
    foreach {key value} $arguments {
        switch -- $key {
            -patches - -folder - -jobs {dict set result [string range $key 1 end] $value}
            default {cinder::study::fail $usage}
        }
    }
    foreach key {patches folder} {
        if {[dict get $result $key] eq ""} {
            cinder::study::fail $usage
        }
    }
    set jobs [dict get $result jobs]
    if {![string is integer -strict $jobs] || $jobs < 1 || $jobs > 2} {
        cinder::study::fail "jobs must be 1 or 2, not '$jobs'"
    }
    return $result
}

# Copies

# HEAD and every change of the work tree, ignored files aside
proc cinder::study::draw::copy_project {root target} {
    file delete -force $target
    file mkdir $target
    exec git -C $root archive HEAD | tar -x -C $target
    set changed [split [exec git -C $root diff --name-only HEAD] \n]
    lappend changed {*}[split [exec git -C $root ls-files --others --exclude-standard] \n]
    foreach path $changed {
        if {$path eq ""} continue
        set source [file join $root $path]
        set destination [file join $target $path]
        if {[file exists $source]} {
            file mkdir [file dirname $destination]
            file copy -force $source $destination
        } else {
            file delete $destination
        }
    }
}

proc cinder::study::draw::apply_patch {patch target} {
    if {[catch {exec patch -p1 --batch --forward -d $target -i [file normalize $patch]} message]} {
        cinder::study::fail "[file tail $patch] does not apply: $message"
    }
}

# Bench runs

proc cinder::study::draw::command {copy bench} {
    variable cell
    variable corner
    variable setup_cases
    set script [file join $copy study $bench.tcl]
    if {$bench eq "setup"} {
        return [list [info nameofexecutable] $script -corners $corner -jobs 1 -cases $setup_cases]
    }
    return [list [info nameofexecutable] $script -cells $cell -corners $corner -jobs 1]
}

# Runs every {name copy bench} job, at most jobs at once and each with one
# ngspice run at a time. Returns name -> bench -> exit status and log path.
proc cinder::study::draw::run_jobs {jobs limit} {
    set runs {}
    foreach job $jobs {
        lassign $job name copy bench
        set log [file join $copy build draw $bench.log]
        file mkdir [file dirname $log]
        lappend runs [list [command $copy $bench] "" $log]
    }
    set outcome [dict create]
    foreach job $jobs run $runs status [cinder::run_commands $runs $limit] {
        lassign $job name copy bench
        dict set outcome $name $bench [list [expr {$status eq "ok" ? "ok" : "error"}] [lindex $run 2]]
        puts "finished $name $bench ([lindex $status 0])"
    }
    return $outcome
}

# Why a bench stopped: the first line of its output, which is the error
# that tclsh reports ahead of the stack
proc cinder::study::draw::reason {log} {
    if {[catch {cinder::read_text $log} text] || [string trim $text] eq ""} {
        return "no output"
    }
    return [string trim [lindex [split [string trim $text] \n] 0]]
}

# Results

# Rows of one bench for the draw's cell at its corner, {requirement verdict
# figure} each
proc cinder::study::draw::bench_rows {copy bench} {
    variable cell
    variable corner
    set path [file join $copy build study $bench.rows]
    set rows {}
    foreach line [split [cinder::study::read_text $path] \n] {
        if {[string trim $line] eq ""} continue
        if {[catch {llength $line} count] || $count != 5} {
            cinder::study::fail "$path: '$line' is not a row of five fields"
        }
        lassign $line requirement row_cell row_corner verdict figure
        cinder::study::verdict_text $verdict
        if {$row_cell eq $cell && $row_corner eq $corner} {
            lappend rows [list $requirement $verdict $figure]
        }
    }
    if {[llength $rows] == 0} {
        cinder::study::fail "$path holds no row of $cell at $corner"
    }
    return $rows
}

# Markdown tables of a text, each a list of dicts from column to cell
proc cinder::study::draw::tables {text} {
    set result {}
    set header {}
    set table {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {![string match |*| $line]} {
            if {[llength $table] > 0} {
                lappend result $table
            }
            set header {}
            set table {}
            continue
        }
        set cells [lmap item [split [string range $line 1 end-1] |] {string trim $item}]
        if {[llength $header] == 0} {
            set header $cells
        } elseif {![regexp {^[-|]+$} [string map {{ } {}} $line]]} {
            set row [dict create]
            foreach column $header item $cells {
                dict set row $column $item
            }
            lappend table $row
        }
    }
    if {[llength $table] > 0} {
        lappend result $table
    }
    return $result
}

# The first number in a cell or figure, or empty
proc cinder::study::draw::number {text} {
    if {[regexp {[-+]?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?} $text value]} {
        return $value
    }
    return ""
}

# Figures of one copy as label -> {value unit}. A figure that a bench did
# not write is left out, and its absence is reported by compare.
proc cinder::study::draw::figures {copy} {
    variable cell
    variable corner
    set result [dict create]
    foreach bench {function setup capture hold} {
        set path [file join $copy build study $bench.md]
        if {![file readable $path]} continue
        set text [cinder::read_text $path]

        # the hold states' own tables name no cell, so only the cell's section is read
        if {$bench eq "hold"} {
            set sections [regexp -all -inline -indices -line {^### .*$} $text]
            set kept [string range $text 0 [expr {[llength $sections] > 0 ? [lindex $sections 0 0] - 1 : "end"}]]
            foreach section $sections next [lrange $sections 1 end] {
                set heading [string range $text {*}$section]
                if {$heading eq "### $cell at $corner"} {
                    append kept [string range $text [lindex $section 0] [expr {$next eq "" ? "end" : [lindex $next 0] - 1}]]
                }
            }
            set text $kept
        }
        foreach table [tables $text] {
            foreach row $table {
                set matches [expr {(![dict exists $row Cell] || [dict get $row Cell] eq $cell)
                    && (![dict exists $row Corner] || [dict get $row Corner] eq $corner)}]
                if {!$matches} continue
                switch -- $bench {
                    function {
                        foreach {column label unit} {
                            {Setup D=1 (ps)} {function setup D=1} ps
                            {Setup D=0 (ps)} {function setup D=0} ps
                            {Window D=1 (ps)} {function window D=1 from} ps
                            {Window D=0 (ps)} {function window D=0 from} ps
                            {Largest swing (mV)} {largest Q swing} mV
                        } {
                            if {[dict exists $row $column]} {
                                dict set result $label [list [number [dict get $row $column]] $unit]
                            }
                        }
                    }
                    setup {
                        if {![dict exists $row Circuit]} continue
                        set circuit [dict get $row Circuit]
                        if {$circuit eq "$cell at its CDL sizes"} {
                            set where "at the CDL's widths"
                        } elseif {$circuit eq "$cell at equal sizes"} {
                            set where "at equal sizes"
                        } else {
                            continue
                        }
                        foreach {column label} {
                            {Setup, capture 1 (ps)} {setup, capture 1}
                            {Setup, capture 0 (ps)} {setup, capture 0}
                            {Clock-to-Q rise, settled (ps)} {clock-to-Q rise}
                            {Clock-to-Q fall, settled (ps)} {clock-to-Q fall}
                        } {
                            dict set result "$label $where" [list [number [dict get $row $column]] ps]
                        }
                    }
                    capture {
                        if {[dict exists $row Charge\ (fC)]} {
                            set capture [dict get $row Capture]
                            dict set result "charge of a capture of $capture" [list [number [dict get $row Charge\ (fC)]] fC]
                            dict set result "peak supply current of a capture of $capture" [list [number [dict get $row Peak\ (uA)]] uA]
                        } elseif {[dict exists $row Verdict] && [dict exists $row Figure]} {
                            dict set result "largest share of a writer's current that fights it" [list [number [lindex [regexp -inline {([0-9.]+) %} [dict get $row Figure]] 1]] %]
                        }
                    }
                    hold {
                        if {[dict exists $row Requirement] && [dict get $row Requirement] eq "dc_path"} {
                            dict set result "supply current of the dc_path row" [list [number [dict get $row Deciding\ figure]] nA]
                        } elseif {[dict exists $row Route] && [dict get $row Route] eq "normal capture" && [dict get $row Copies] ne "0"} {
                            dict set result "hold supply current in [dict get $row State]" [list [number [dict get $row Supply\ (nA)]] nA]
                        }
                    }
                }
            }
        }
    }
    return $result
}

# Figures of both copies that differ by more than the moved share, each
# {bench label before after unit change}, largest change first
proc cinder::study::draw::moves {before after} {
    variable moved
    set result {}
    dict for {label figure} $before {
        if {![dict exists $after $label]} continue
        lassign $figure old unit
        set new [lindex [dict get $after $label] 0]
        if {![string is double -strict $old] || ![string is double -strict $new]} continue
        if {$old == $new} continue
        set change [expr {$old == 0 ? 1e9 : ($new - $old) / double(abs($old))}]
        if {abs($change) > $moved} {
            lappend result [list $label $old $new $unit $change]
        }
    }
    return [lsort -decreasing -command cinder::study::draw::by_change $result]
}

proc cinder::study::draw::by_change {first second} {
    set difference [expr {abs([lindex $first 4]) - abs([lindex $second 4])}]
    return [expr {$difference > 0 ? 1 : $difference < 0 ? -1 : 0}]
}

proc cinder::study::draw::move_text {move} {
    lassign $move label old new unit change
    if {abs($change) >= 1e8} {
        return "$label $old to $new $unit"
    }
    return [format "%s %s to %s %s (%+.1f %%)" $label $old $new $unit [expr {100.0 * $change}]]
}

# Moved figures for a survivor's line. Every timing figure is given, and of
# the rest, currents and charges that follow the widths, only the largest.
proc cinder::study::draw::moved_text {moves} {
    set timing [lmap move $moves {expr {[lindex $move 3] eq "ps" ? $move : [continue]}}]
    set others [lmap move $moves {expr {[lindex $move 3] ne "ps" ? $move : [continue]}}]
    set parts [lmap move [list {*}$timing {*}[lrange $others 0 0]] {move_text $move}]
    if {[llength $others] > 1} {
        lappend parts "[expr {[llength $others] - 1}] more currents or charges"
    }
    return [join $parts {; }]
}

# The verdict on one mutant: caught with the rows or benches that caught it,
# or survived with the figures that moved
proc cinder::study::draw::verdict {clean mutant} {
    variable benches
    set catches {}
    foreach bench $benches {
        if {[dict get $mutant $bench status] ne "ok"} {
            lappend catches "$bench stopped: [dict get $mutant $bench reason]"
            continue
        }
        set rows [dict create]
        foreach row [dict get $mutant $bench rows] {
            dict set rows [lindex $row 0] [lrange $row 1 2]
        }
        foreach row [dict get $clean $bench rows] {
            lassign $row requirement verdict
            if {![dict exists $rows $requirement]} {
                lappend catches "$bench wrote no $requirement row"
                continue
            }
            lassign [dict get $rows $requirement] now figure
            if {$now eq "miss" && $verdict ne "miss"} {
                lappend catches "$bench, $requirement row: $figure"
            }
        }
    }
    if {[llength $catches] > 0} {
        return [list caught $catches]
    }
    return [list survived [moves [dict get $clean figures] [dict get $mutant figures]]]
}

proc cinder::study::draw::collect {copy outcome} {
    variable benches
    set result [dict create figures [figures $copy]]
    foreach bench $benches {
        lassign [dict get $outcome $bench] status log
        dict set result $bench status $status
        dict set result $bench reason ""
        dict set result $bench rows {}
        if {$status ne "ok"} {
            dict set result $bench reason [reason $log]
        } elseif {[catch {bench_rows $copy $bench} rows]} {
            dict set result $bench status error
            dict set result $bench reason $rows
        } else {
            dict set result $bench rows $rows
        }
    }
    return $result
}

# Every figure of every copy, one column per copy
proc cinder::study::draw::figure_table {results} {
    set names [dict keys $results]
    set lines [list "| Figure | [join $names { | }] |" "|---|[string repeat ---| [llength $names]]"]
    dict for {label figure} [dict get $results clean figures] {
        set cells {}
        foreach name $names {
            set figures [dict get $results $name figures]
            lappend cells [expr {[dict exists $figures $label] ? [lindex [dict get $figures $label] 0] : ""}]
        }
        lappend lines "| $label ([lindex $figure 1]) | [join $cells { | }] |"
    }
    return [join $lines \n]
}

# Main

proc cinder::study::draw::main {arguments} {
    variable benches
    set settings [options $arguments]
    set root $cinder::study::root
    set folder [file normalize [dict get $settings folder]]
    set patches [lsort [glob -nocomplain -directory [dict get $settings patches] *.patch]]
    if {[llength $patches] == 0} {
        cinder::study::fail "no patch in [dict get $settings patches]"
    }

    # every copy is made before any bench writes into build/
    set copies [dict create clean [file join $folder clean]]
    copy_project $root [dict get $copies clean]
    foreach patch $patches {
        set name [file rootname [file tail $patch]]
        set copy [file join $folder $name]
        copy_project $root $copy
        apply_patch $patch $copy
        dict set copies $name $copy
    }

    set jobs {}
    dict for {name copy} $copies {
        foreach bench $benches {
            lappend jobs [list $name $copy $bench]
        }
    }
    set outcome [run_jobs $jobs [dict get $settings jobs]]

    # a row that misses on the clean copy can't catch anything
    set clean [collect [dict get $copies clean] [dict get $outcome clean]]
    set broken {}
    foreach bench $benches {
        if {[dict get $clean $bench status] ne "ok"} {
            lappend broken "$bench stopped on the clean copy: [dict get $clean $bench reason]"
            continue
        }
        foreach row [dict get $clean $bench rows] {
            if {[lindex $row 1] eq "miss"} {
                lappend broken "$bench, [lindex $row 0] row misses on the clean copy: [lindex $row 2]"
            }
        }
    }

    set lines {}
    foreach item $broken {
        lappend lines "clean: $item"
    }
    set results [dict create clean $clean]
    dict for {name copy} $copies {
        if {$name eq "clean"} continue
        dict set results $name [collect $copy [dict get $outcome $name]]
        lassign [verdict $clean [dict get $results $name]] result details
        if {$result eq "caught"} {
            lappend lines "$name: caught by [join $details {; }]"
        } elseif {[llength $details] == 0} {
            lappend lines "$name: survived, and no figure moved by more than [expr {round($cinder::study::draw::moved * 100)}] %"
        } else {
            lappend lines "$name: survived; [moved_text $details]"
        }
    }
    set channel [open [file join $folder summary.txt] w]
    puts $channel [join $lines \n]
    close $channel
    set channel [open [file join $folder figures.md] w]
    puts $channel [figure_table $results]
    close $channel
    puts [join $lines \n]
    if {[llength $broken] > 0} {
        exit 1
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    cinder::study::draw::main $argv
}
