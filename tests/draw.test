# Fault draw: the patches, the copies and the verdict on each mutant

set draw_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $draw_root study draw.tcl]
set draw_patches [file join $draw_root tests faults draw_20261220]
set draw_cases [file join $draw_root tests cases]

proc draw_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc draw_write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# A copy folder with the given bench files under build/study
proc draw_copy {name files} {
    set copy [file join [tcltest::temporaryDirectory] $name]
    file delete -force $copy
    dict for {file text} $files {
        draw_write [file join $copy build study $file] $text
    }
    return $copy
}

# A collected copy: bench -> status, reason and rows, and the figures
proc draw_result {rows {figures {}} {stopped {}}} {
    set result [dict create figures $figures]
    foreach bench {function hold capture setup} {
        dict set result $bench [dict create status ok reason "" rows {}]
    }
    foreach row $rows {
        lassign $row bench requirement verdict figure
        dict with result $bench {
            lappend rows [list $requirement $verdict $figure]
        }
    }
    dict for {bench reason} $stopped {
        dict set result $bench [dict create status error reason $reason rows {}]
    }
    return $result
}

set draw_clean_rows {
    {function function pass {setup and hold window -125 to 0 ps}}
    {function falling_edge pass {largest Q swing 13.1 mV (0.73 % of VDD)}}
    {hold floating known {floating DB at 0.043 V in c1d0q1 (normal capture, setup window), listed as study:lrff:floating}}
    {hold rails pass {M at 0.00 % of VDD from its rail}}
    {hold dc_path pass {0.863 nA against 2 x 1.097 nA}}
    {capture ratioed_write pass {MN7 fights 0 over 1 at S's midpoint with 12.8 % of MPS's current}}
    {setup setup pass {capture 1 186 against 270 ps, capture 0 108 against 136 ps}}
}

# Patches

tcltest::test draw-patches-1 {six patches, each a deliberate test bug that names its change} -body {
    set result {}
    foreach path [lsort [glob -directory $draw_patches *.patch]] {
        set lines [split [draw_text $path] \n]
        lappend result [file tail $path] [string equal [lindex $lines 0] "deliberate test bug: draw_20261220 [file rootname [file tail $path]]"] \
            [regexp {^(MP|MN)\S+ .*\.$} [lindex $lines 1]]
    }
    set result
} -result {m01.patch 1 1 m03.patch 1 1 m06.patch 1 1 m07.patch 1 1 m08.patch 1 1 m10.patch 1 1}

tcltest::test draw-patches-2 {the patches are what generate.tcl writes from the CDL as it is now} -setup {
    set folder [file join [tcltest::temporaryDirectory] draw_generated]
    file delete -force $folder
    file mkdir $folder
} -body {
    exec [info nameofexecutable] [file join $draw_patches generate.tcl] $folder
    set result {}
    foreach path [lsort [glob -directory $draw_patches *.patch]] {
        lappend result [file tail $path] [string equal [draw_text $path] [draw_text [file join $folder [file tail $path]]]]
    }
    list $result [lsort [lmap path [glob -directory $folder *] {file tail $path}]]
} -cleanup {
    file delete -force $folder
} -result {{m01.patch 1 m03.patch 1 m06.patch 1 m07.patch 1 m08.patch 1 m10.patch 1} {m01.patch m03.patch m06.patch m07.patch m08.patch m10.patch}}

tcltest::test draw-apply-1 {each patch applies to a copy of the CDL and changes one device} -setup {
    set copy [file join [tcltest::temporaryDirectory] draw_apply]
} -body {
    set result {}
    foreach path [lsort [glob -directory $draw_patches *.patch]] {
        file delete -force $copy
        file mkdir [file join $copy cells]
        file copy [file join $draw_root cells cinder_lrff_1b.cdl] [file join $copy cells]
        cinder::study::draw::apply_patch $path $copy
        set before [split [draw_text [file join $draw_root cells cinder_lrff_1b.cdl]] \n]
        set after [split [draw_text [file join $copy cells cinder_lrff_1b.cdl]] \n]
        lappend result [llength [lmap line $before {expr {$line in $after ? [continue] : [lindex $line 0]}}]]
    }
    set result
} -cleanup {
    file delete -force $copy
} -result {1 1 1 1 1 1}

tcltest::test draw-apply-2 {a patch that does not apply is an error} -setup {
    set copy [file join [tcltest::temporaryDirectory] draw_apply]
    file delete -force $copy
    file mkdir [file join $copy cells]
    draw_write [file join $copy cells cinder_lrff_1b.cdl] "* nothing here\n"
} -body {
    cinder::study::draw::apply_patch [file join $draw_patches m08.patch] $copy
} -cleanup {
    file delete -force $copy
} -returnCodes error -match glob -result {study: m08.patch does not apply: *}

# Options and commands

tcltest::test draw-options-1 {three ngspice runs at once are refused} -body {
    cinder::study::draw::options {-patches p -folder f -jobs 3}
} -returnCodes error -result {study: jobs must be 1 or 2, not '3'}

tcltest::test draw-options-2 {the folders must be given} -body {
    cinder::study::draw::options {-patches p}
} -returnCodes error -result {study: usage: draw.tcl -patches FOLDER -folder FOLDER ?-jobs N?}

tcltest::test draw-command-1 {each bench runs the copy's script at tt with one ngspice run} -body {
    list [lrange [cinder::study::draw::command /copy hold] 1 end] [lrange [cinder::study::draw::command /copy setup] 1 end]
} -result {{/copy/study/hold.tcl -cells cinder_lrff_1b -corners tt_025C_1v80 -jobs 1} {/copy/study/setup.tcl -corners tt_025C_1v80 -jobs 1 -cases {lrff_equal tcff_equal lrff_sized}}}

# Rows and figures

tcltest::test draw-rows-1 {rows of the cell at its corner, other cells and corners left out} -body {
    set copy [draw_copy draw_rows [dict create hold.rows [join {
        {floating cinder_lrff_1b tt_025C_1v80 known {floating DB}}
        {floating cinder_lrff_1b ss_100C_1v60 known {floating DB}}
        {floating cinder_tcff_1b tt_025C_1v80 pass {none}}
        {rails cinder_lrff_1b tt_025C_1v80 pass {M at 0.00 %}}
    } \n]]]
    cinder::study::draw::bench_rows $copy hold
} -result {{floating known {floating DB}} {rails pass {M at 0.00 %}}}

tcltest::test draw-rows-2 {a missing rows file is an error} -body {
    cinder::study::draw::bench_rows [draw_copy draw_rows {}] hold
} -returnCodes error -match glob -result {study: cannot read */hold.rows}

tcltest::test draw-rows-3 {a garbled row is an error} -body {
    cinder::study::draw::bench_rows [draw_copy draw_rows [dict create hold.rows "floating cinder_lrff_1b tt_025C_1v80 known\n"]] hold
} -returnCodes error -match glob -result {study: */hold.rows: 'floating cinder_lrff_1b tt_025C_1v80 known' is not a row of five fields}

tcltest::test draw-rows-4 {an unknown verdict is an error} -body {
    cinder::study::draw::bench_rows [draw_copy draw_rows [dict create hold.rows "rails cinder_lrff_1b tt_025C_1v80 fine {M}\n"]] hold
} -returnCodes error -result {study: verdict 'fine' is not pass, known or miss}

tcltest::test draw-rows-5 {rows of other cells alone are an error} -body {
    cinder::study::draw::bench_rows [draw_copy draw_rows [dict create hold.rows "rails cinder_tcff_1b tt_025C_1v80 pass {M}\n"]] hold
} -returnCodes error -match glob -result {study: */hold.rows holds no row of cinder_lrff_1b at tt_025C_1v80}

tcltest::test draw-tables-1 {markdown tables as rows of column to cell} -body {
    cinder::study::draw::tables "text\n\n| A | B |\n|---|---|\n| 1 | x y |\n| 2 | z |\n\n| C |\n|---|\n| 3 |\n"
} -result {{{A 1 B {x y}} {A 2 B z}} {{C 3}}}

tcltest::test draw-figures-1 {figures of the cell at tt from the bench sections of a study run} -body {
    set text [draw_text [file join $draw_root tests cases draw_study.md]]
    set files [dict create]
    foreach {bench heading} {function "## Function" hold "## Hold states" capture "## Capture currents" setup "## Setup"} {
        set start [string first $heading $text]
        set end [string first "\n## " $text [expr {$start + 5}]]
        dict set files $bench.md [string range $text $start [expr {$end < 0 ? "end" : $end}]]
    }
    set figures [cinder::study::draw::figures [draw_copy draw_figures $files]]
    lmap label {{function setup D=1} {setup, capture 1 at the CDL's widths} {clock-to-Q fall at the CDL's widths}
        {largest share of a writer's current that fights it} {hold supply current in c1d0q1} {charge of a capture of 0 over 1}} {
        dict get $figures $label
    }
} -result {{200 ps} {182 ps} {152.9 ps} {12.8 %} {0.662 nA} {9.23 fC}}

# Verdicts

tcltest::test draw-moves-1 {the larger change comes first, in both orders} -body {
    set before {a {100 ps} b {10 nA} c {50 ps}}
    set after {a {110 ps} b {6 nA} c {50.5 ps}}
    set reversed {c {50 ps} b {10 nA} a {100 ps}}
    list [lmap move [cinder::study::draw::moves $before $after] {lindex $move 0}] \
        [lmap move [cinder::study::draw::moves $reversed $after] {lindex $move 0}]
} -result {{b a} {b a}}

tcltest::test draw-moves-2 {a change of exactly 2 % has not moved, one just past it has} -body {
    list [cinder::study::draw::moves {a {100 ps}} {a {102 ps}}] \
        [cinder::study::draw::move_text [lindex [cinder::study::draw::moves {a {100 ps}} {a {102.1 ps}}] 0]]
} -result {{} {a 100 to 102.1 ps (+2.1 %)}}

tcltest::test draw-verdict-1 {a row that misses where the clean copy's is known catches the mutant} -body {
    set mutant $draw_clean_rows
    lset mutant 2 {hold floating miss {floating M at 0.014 V in c1d1q0 (normal capture); known miss DB at 0.043 V in c1d0q1 (normal capture), listed as study:lrff:floating}}
    cinder::study::draw::verdict [draw_result $draw_clean_rows] [draw_result $mutant]
} -result {caught {{hold, floating row: floating M at 0.014 V in c1d1q0 (normal capture); known miss DB at 0.043 V in c1d0q1 (normal capture), listed as study:lrff:floating}}}

tcltest::test draw-verdict-2 {the known miss alone catches nothing, and the figures that moved are given} -body {
    cinder::study::draw::verdict [draw_result $draw_clean_rows {{setup, capture 1 at the CDL's widths} {182 ps} x {1 ps}}] \
        [draw_result $draw_clean_rows {{setup, capture 1 at the CDL's widths} {220 ps} x {1 ps}}]
} -result {survived {{{setup, capture 1 at the CDL's widths} 182 220 ps 0.2087912087912088}}}

tcltest::test draw-verdict-3 {a bench that stopped on the mutant catches it, with its reason} -body {
    lindex [cinder::study::draw::verdict [draw_result $draw_clean_rows] \
        [draw_result [lrange $draw_clean_rows 2 end] {} {function {study: ngspice failed}}]] 1
} -result {{function stopped: study: ngspice failed}}

tcltest::test draw-verdict-4 {a row the mutant did not write catches it} -body {
    cinder::study::draw::verdict [draw_result $draw_clean_rows] [draw_result [lrange $draw_clean_rows 0 end-1]]
} -result {caught {{setup wrote no setup row}}}

tcltest::test draw-collect-1 {a bench that ran but wrote no rows counts as stopped} -body {
    set copy [draw_copy draw_collect [dict create function.rows "function cinder_lrff_1b tt_025C_1v80 pass {window}\n"]]
    set outcome {function {ok f.log} hold {ok h.log} capture {ok c.log} setup {ok s.log}}
    set result [cinder::study::draw::collect $copy $outcome]
    list [dict get $result function status] [dict get $result function rows] [dict get $result hold status] \
        [string match "study: cannot read */hold.rows" [dict get $result hold reason]]
} -result {ok {{function pass window}} error 1}

tcltest::test draw-collect-2 {a bench that stopped gives the first line of its output as the reason} -setup {
    set log [file join [tcltest::temporaryDirectory] draw_stopped.log]
    draw_write $log "study: ngspice failed: deck.sp: child killed\n    while executing\n\"error\"\n"
} -body {
    cinder::study::draw::reason $log
} -cleanup {
    file delete $log
} -result {study: ngspice failed: deck.sp: child killed}

tcltest::test draw-collect-3 {a bench that stopped without output says so} -body {
    cinder::study::draw::reason [file join [tcltest::temporaryDirectory] draw_no_such.log]
} -result {no output}

tcltest::test draw-table-1 {every figure of the clean copy with each copy's value, blank where missing} -body {
    cinder::study::draw::figure_table {clean {figures {a {1 ps} b {2 nA}}} m01 {figures {a {3 ps}}}}
} -result "| Figure | clean | m01 |\n|---|---|---|\n| a (ps) | 1 | 3 |\n| b (nA) | 2 |  |"

tcltest::test draw-moved-1 {a survivor's line gives every timing figure and the largest of the rest} -body {
    cinder::study::draw::moved_text [cinder::study::draw::moves \
        {a {100 ps} b {10 nA} c {1 fC} d {50 ps} e {2 nA}} {a {90 ps} b {5 nA} c {1.5 fC} d {60 ps} e {2 nA}}]
} -result {d 50 to 60 ps (+20.0 %); a 100 to 90 ps (-10.0 %); b 10 to 5 nA (-50.0 %); 1 more currents or charges}
