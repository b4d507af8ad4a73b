#!/usr/bin/env tclsh
# Converter tone figures

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]

# Locate the record
set data [measure::record_path converter.data $argv]
set count 64
set bin 27

# Read the codes
puts "tone_post: reading $data"
set table [measure::read_table $data]
set times [measure::column $table time]
set valid [measure::column $table valid]
set vdd [measure::worst [measure::column $table vdd_pin]]
set half [expr {$vdd / 2.0}]
set code_columns {}
for {set bit 9} {$bit >= 0} {incr bit -1} {
    lappend code_columns [measure::column $table code$bit]
}
set rises [measure::crossings $times $valid $half rise]
set falls [measure::crossings $times $valid $half fall]
if {[llength $rises] < $count} {
    puts stderr "tone_post: only [llength $rises] valid codes, $count needed"
    exit 1
}

# Read each code in the middle of its valid pulse
set codes {}
set clipped 0
foreach rise [lrange $rises 0 [expr {$count - 1}]] {
    set fall [measure::first_after $falls $rise]
    if {$fall eq ""} {
        puts stderr "tone_post: a valid pulse never ends"
        exit 1
    }
    set bits {}
    foreach column $code_columns {
        lappend bits [measure::value_at $times $column [expr {0.5 * ($rise + $fall)}]]
    }
    set code [measure::bus_value $bits $half]
    if {$code == 0 || $code == 1023} {
        incr clipped
    }
    lappend codes $code
}
puts "tone_post: codes $codes"
puts "tone_post: lowest [tcl::mathfunc::min {*}$codes], highest [tcl::mathfunc::max {*}$codes]"

set figures [measure::tone_figures $codes $bin]
puts [format "tone_sndr_db = %.2f" [dict get $figures sndr_db]]
puts [format "tone_sfdr_db = %.2f" [dict get $figures sfdr_db]]
puts "clipped_codes = $clipped"
