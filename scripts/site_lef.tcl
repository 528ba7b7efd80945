# Site LEF from the rule table
source [file join [file dirname [file dirname [file normalize [info script]]]] rules rules.tcl]

namespace eval cinder::sitelef {}

proc cinder::sitelef::text {table} {
    set name [dict get $table site_name]
    set width [format %.3f [dict get $table site_width]]
    set height [format %.3f [dict get $table pitch]]
    return [join [list \
        "# Written by scripts/site_lef.tcl from rules/template.tcl. Do not edit." \
        "VERSION 5.7 ;" \
        "BUSBITCHARS \"\[\]\" ;" \
        "DIVIDERCHAR \"/\" ;" \
        "" \
        "SITE $name" \
        "  CLASS CORE ;" \
        "  SYMMETRY X Y ;" \
        "  SIZE $width BY $height ;" \
        "END $name" \
        "" \
        "END LIBRARY" \
        ""] \n]
}

# Load the table before opening the output, so a bad table leaves no file behind
proc cinder::sitelef::write {path {rules ""}} {
    set text [text [cinder::rules::load $rules]]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] < 1 || [llength $::argv] > 2} {
        puts stderr "usage: tclsh scripts/site_lef.tcl output.lef ?rules.tcl?"
        exit 2
    }
    if {[catch {cinder::sitelef::write {*}$::argv} message]} {
        puts stderr [lindex [split $message \n] 0]
        exit 1
    }
}
