# The sweep's small decks, its ranking of every point, and its pick within today's CLK charge and CLK-low width

set limits_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $limits_root sizing sweep.tcl]
set limits_corners {{tt_025C_1v80 tt 1.8 25} {ss_100C_1v60 ss 1.6 100}}

# Stand-ins for the two ngspice measures, answering from tables by label
proc limits_stubs {charge_table low_table today} {
    rename cinder::sweep::charges limits_charges
    rename cinder::sweep::clock_low_meets limits_clock_low_meets
    proc cinder::sweep::charges {points options folder} [string map [list @TABLE@ [list $charge_table] @TODAY@ [list $today]] {
        set result {}
        foreach point $points {
            if {$point eq @TODAY@} {
                lappend result [dict get @TABLE@ today]
            } else {
                lappend result [dict get @TABLE@ [cinder::sweep::label $point]]
            }
        }
        return $result
    }]
    proc cinder::sweep::clock_low_meets {points width corner options folder jobs} [string map [list @TABLE@ [list $low_table]] {
        lmap point $points {dict get @TABLE@ [cinder::sweep::label $point]}
    }]
}

proc limits_restore {} {
    rename cinder::sweep::charges {}
    rename cinder::sweep::clock_low_meets {}
    rename limits_charges cinder::sweep::charges
    rename limits_clock_low_meets cinder::sweep::clock_low_meets
}

proc limits_pick {ranked charge_table low_table {limit 8}} {
    set today {MPS 0.88}
    limits_stubs $charge_table $low_table $today
    try {
        lassign [cinder::sweep::limited $ranked $today 800 {ss_100C_1v60 ss 1.6 100} "" /tmp 1 $limit] point largest charge
        return [list [cinder::sweep::label $point] $largest [format %.3f $charge]]
    } finally {
        limits_restore
    }
}

# Decks of a pass

tcltest::test limits-chunks-1 {five points in decks of two give three decks a corner} -body {
    lmap piece [cinder::sweep::chunks $limits_corners 5 2] {lrange $piece 1 end}
} -result {{0 0 2} {1 2 2} {2 4 1} {0 0 2} {1 2 2} {2 4 1}}

tcltest::test limits-chunks-2 {a deck size just past the count gives one deck a corner} -body {
    lmap piece [cinder::sweep::chunks $limits_corners 5 6] {lrange $piece 1 end}
} -result {{0 0 5} {0 0 5}}

tcltest::test limits-chunks-3 {a deck size of zero fails} -body {
    cinder::sweep::chunks $limits_corners 5 0
} -returnCodes error -result {chunks: deck size '0' is not a positive count}

tcltest::test limits-chunks-4 {a garbled deck size fails} -body {
    cinder::sweep::chunks $limits_corners 5 two
} -returnCodes error -result {chunks: deck size 'two' is not a positive count}

# Ranking

tcltest::test limits-ranked-1 {the least worst-corner imbalance comes first, whichever pass ran it} -body {
    set runs [list \
        [list {{MPS 0.84} {MPS 1.26}} {0 {tt {1 1 9.0} ss {1 1 4.0}} 1 {tt {1 1 3.0} ss {1 1 2.0}}}] \
        [list {{MPS 1.05}} {0 {tt {1 1 2.5} ss {1 1 1.0}}}]]
    lmap entry [cinder::sweep::ranked $runs] {list [cinder::sweep::label [lindex $entry 0]] [lindex $entry 1]}
} -result {{MPS=1.05 2.5} {MPS=1.26 3.0} {MPS=0.84 9.0}}

tcltest::test limits-ranked-2 {the same in the other order} -body {
    set runs [list \
        [list {{MPS 1.05}} {0 {tt {1 1 2.5} ss {1 1 1.0}}}] \
        [list {{MPS 1.26} {MPS 0.84}} {0 {tt {1 1 3.0} ss {1 1 2.0}} 1 {tt {1 1 9.0} ss {1 1 4.0}}}]]
    lmap entry [cinder::sweep::ranked $runs] {list [cinder::sweep::label [lindex $entry 0]] [lindex $entry 1]}
} -result {{MPS=1.05 2.5} {MPS=1.26 3.0} {MPS=0.84 9.0}}

tcltest::test limits-ranked-3 {a tie goes to the smaller total width, in either order} -body {
    set one [list [list {{MPS 1.26} {MPS 0.84}} {0 {tt {1 1 3.0}} 1 {tt {1 1 3.0}}}]]
    set two [list [list {{MPS 0.84} {MPS 1.26}} {0 {tt {1 1 3.0}} 1 {tt {1 1 3.0}}}]]
    list [cinder::sweep::label [lindex [cinder::sweep::ranked $one] 0 0]] [cinder::sweep::label [lindex [cinder::sweep::ranked $two] 0 0]]
} -result {MPS=0.84 MPS=0.84}

tcltest::test limits-ranked-4 {a point a later pass runs again keeps its first figures} -body {
    set runs [list [list {{MPS 1.26}} {0 {tt {1 1 3.0}}}] [list {{MPS 1.26}} {0 {tt {1 1 1.0}}}]]
    cinder::sweep::ranked $runs
} -result {{{MPS 1.26} 3.0}}

tcltest::test limits-ranked-5 {a pass with a point missing from its table fails} -body {
    cinder::sweep::ranked [list [list {{MPS 1.26} {MPS 0.84}} {0 {tt {1 1 3.0}}}]]
} -returnCodes error -match glob -result {*key "1" not known*}

# Pick within the limits

set limits_ranked {{{MPS 1.26} 1.0} {{MPS 1.05} 2.0} {{MPS 0.94} 3.0}}

tcltest::test limits-pick-1 {the most balanced point within both limits is kept} -body {
    limits_pick $limits_ranked {today 4.94 MPS=1.26 4.90 MPS=1.05 4.80 MPS=0.94 4.70} {MPS=1.26 1 MPS=1.05 1 MPS=0.94 1}
} -result {MPS=1.26 1.0 4.900}

tcltest::test limits-pick-2 {a charge 0.01 fF over today's passes on to the next point} -body {
    limits_pick $limits_ranked {today 4.94 MPS=1.26 4.95 MPS=1.05 4.94 MPS=0.94 4.70} {MPS=1.26 1 MPS=1.05 1 MPS=0.94 1}
} -result {MPS=1.05 2.0 4.940}

tcltest::test limits-pick-3 {a point that misses the CLK-low rule passes on to the next} -body {
    limits_pick $limits_ranked {today 4.94 MPS=1.26 4.90 MPS=1.05 4.90 MPS=0.94 4.70} {MPS=1.26 0 MPS=1.05 0 MPS=0.94 1}
} -result {MPS=0.94 3.0 4.700}

tcltest::test limits-pick-4 {no point within both limits fails and lists what was tried} -body {
    limits_pick $limits_ranked {today 4.94 MPS=1.26 4.90 MPS=1.05 5.00 MPS=0.94 4.70} {MPS=1.26 0 MPS=1.05 1 MPS=0.94 0}
} -returnCodes error -match glob -result {limited: none of the 3 most balanced points*MPS=1.05 worst 2.000 charge 5.00 fF (today 4.94) CLK-low met at 800 ps*}

tcltest::test limits-pick-5 {the candidate limit stops the search before a point past it} -body {
    limits_pick $limits_ranked {today 4.94 MPS=1.26 4.90 MPS=1.05 4.90 MPS=0.94 4.70} {MPS=1.26 0 MPS=1.05 0 MPS=0.94 1} 2
} -returnCodes error -match glob -result {limited: none of the 2 most balanced points*}

# Fixed widths

proc limits_pair {} {
    set cinder::sweep::cell pair
    set cinder::sweep::swept {MN2 wn2 MP2 wp2}
    set cinder::sweep::netlist [file join $::limits_root tests cases sizing_pair_extracted.spice]
}

proc limits_unpair {} {
    set cinder::sweep::netlist ""
    cinder::sweep::select cinder_tgff_1b
}

tcltest::test limits-fixed-1 {a sized copy's widths become its defaults} -setup limits_pair -body {
    set text [cinder::sweep::fixed_subckt {MN2 0.55 MP2 1.05} copy0 [file join $limits_root tests cases sizing_cell.cdl]]
    list [regexp -line -inline {^\.subckt copy0 .*$} $text] [regexp -line {^X3 .* w=\{wp2\} l=0\.15$} $text] \
        [regexp -line {^\.ends copy0$} $text]
} -cleanup limits_unpair -result {{{.subckt copy0 A Y VPWR VGND wn2=0.55 wp2=1.05}} 1 1}

tcltest::test limits-fixed-2 {the parameters of a point follow the swept devices} -setup limits_pair -body {
    cinder::sweep::params {MN2 0.55 MP2 1.05}
} -cleanup limits_unpair -result {wn2 0.55 wp2 1.05}

tcltest::test limits-fixed-3 {a point without a swept device fails} -setup limits_pair -body {
    cinder::sweep::params {MN2 0.55}
} -cleanup limits_unpair -returnCodes error -match glob -result {*MP2*}
