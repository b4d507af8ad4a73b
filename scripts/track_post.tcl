#!/usr/bin/env tclsh
# Track-mode figures

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]

# Locate the record
set data [measure::record_path track.data $argv]
set count 256
set bin 111

# Read the record
puts "track_post: reading $data"
set table [measure::read_table $data]
set times [measure::column $table time]
set sample [measure::column $table sample_logic]
set topp [measure::column $table topp]
set topn [measure::column $table topn]
set vdd [measure::worst [measure::column $table vdd_pin]]

# Find the sampling instants
# The first opening is dropped, because the boost capacitors start uncharged.
set opens [lrange [measure::crossings $times $sample [expr {$vdd / 2.0}] fall] 1 end]
if {[llength $opens] < $count} {
    puts stderr "track_post: only [llength $opens] samples, $count needed"
    exit 1
}
puts "track_post: [llength $opens] samples found, using $count"

# Read the held difference
# 3.8 ns after the switch opens, where the first comparison would be, so that the range
# halves have returned to rest.
set held {}
foreach t [lrange $opens 0 [expr {$count - 1}]] {
    set probe [expr {$t + 3.8e-9}]
    lappend held [expr {[measure::value_at $times $topp $probe] - [measure::value_at $times $topn $probe]}]
}
set figures [measure::tone_figures $held $bin]
puts [format "track_post: held amplitude %.4f V" [expr {sqrt(2.0 * [dict get $figures signal_power])}]]
puts [format "sfdr_db = %.2f" [dict get $figures sfdr_db]]
puts [format "track_sndr_db = %.2f" [dict get $figures sndr_db]]

# Count safe-operating warnings
set log [file join [file dirname $data] run.log]
puts "soa_warnings = [measure::soa_warnings $log]"
