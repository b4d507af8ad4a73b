#!/usr/bin/env tclsh
# Converter figures

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]

# Locate the record
set data [measure::record_path converter.data $argv]
set steps 16
set tones 4
if {$argc >= 2} {
    set steps [lindex $argv 1]
}
if {$argc >= 3} {
    set tones [lindex $argv 2]
}
set conversions [expr {$steps + $tones}]

# Read the record
puts "converter_post: reading $data"
set table [measure::read_table $data]
set times [measure::column $table time]
foreach name {clk sample_logic switch_gate topp topn valid input vdd_pin vdd_current vref_pin vref_current} {
    set wave($name) [measure::column $table $name]
}
set code_columns {}
for {set bit 9} {$bit >= 0} {incr bit -1} {
    lappend code_columns [measure::column $table code$bit]
}
set vdd [measure::worst $wave(vdd_pin)]
set half [expr {$vdd / 2.0}]

# Find conversions
# A conversion opens where the logic's sample falls, and its code is read in the middle
# of the next valid pulse.
set opens [measure::crossings $times $wave(sample_logic) $half fall]
set closes [measure::crossings $times $wave(sample_logic) $half rise]
# The switch counts as open once its boosted gate is below a tenth of vdd.
set switch_opens [measure::crossings $times $wave(switch_gate) [expr {0.1 * $vdd}] fall]
set clock_rises [measure::crossings $times $wave(clk) $half rise]
set valid_rises [measure::crossings $times $wave(valid) $half rise]
set valid_falls [measure::crossings $times $wave(valid) $half fall]
puts "converter_post: [llength $opens] samples taken, [llength $valid_rises] codes marked valid"
if {[llength $valid_rises] < $conversions} {
    puts stderr "converter_post: only [llength $valid_rises] valid codes, $conversions needed"
    exit 1
}

set common {}
foreach p $wave(topp) n $wave(topn) {
    lappend common [expr {0.5 * ($p + $n)}]
}
set errors {}
set tone_errors {}
set moves {}
for {set k 0} {$k < $conversions} {incr k} {
    set valid_time [lindex $valid_rises $k]

    # Take the last sampling instant before this code
    set open {}
    foreach t $opens {
        if {$t < $valid_time} {
            set open $t
        }
    }
    if {$open eq ""} {
        puts stderr "converter_post: code $k has no sampling instant before it"
        exit 1
    }

    # Check that a DC step held still while tracking
    # The tone conversions after the steps track a moving input.
    set track_start [expr {$open - 20e-9}]
    foreach t $closes {
        if {$t < $open} {
            set track_start $t
        }
    }
    set input [measure::value_at $times $wave(input) $open]
    set input_start [measure::value_at $times $wave(input) [expr {max($track_start, [lindex $times 0])}]]
    if {$k < $steps && abs($input - $input_start) > 1e-6} {
        puts stderr "converter_post: the input moved while conversion $k tracked"
        exit 1
    }

    # Read the held difference and the first step
    # Both are taken 20 ps before a clock rise, just ahead of a comparison.
    set first [measure::first_after $clock_rises $open]
    set second [measure::first_after $clock_rises $first]
    if {$first eq "" || $second eq ""} {
        puts stderr "converter_post: conversion $k has no comparison edges"
        exit 1
    }
    set held [expr {[measure::value_at $times $wave(topp) [expr {$first - 20e-12}]] - [measure::value_at $times $wave(topn) [expr {$first - 20e-12}]]}]
    set after [expr {[measure::value_at $times $wave(topp) [expr {$second - 20e-12}]] - [measure::value_at $times $wave(topn) [expr {$second - 20e-12}]]}]
    set first_step [expr {abs($after - $held)}]

    # Read the code
    set valid_end [measure::first_after $valid_falls $valid_time]
    if {$valid_end eq ""} {
        puts stderr "converter_post: valid pulse $k never ends"
        exit 1
    }
    set read_time [expr {0.5 * ($valid_time + $valid_end)}]
    set bits {}
    foreach column $code_columns {
        lappend bits [measure::value_at $times $column $read_time]
    }
    set code [measure::bus_value $bits $half]
    set error [measure::code_error $held $first_step $code]
    if {$k < $steps} {
        lappend errors $error
        set kind step
    } else {
        lappend tone_errors $error
        set kind tone
    }

    # Follow the common mode
    # From just after the switch opens to the end of state 12, where sample rises again.
    set start [measure::first_after $switch_opens $open]
    set stop [measure::first_after $closes $open]
    if {$start eq "" || $stop eq ""} {
        puts stderr "converter_post: conversion $k has no common-mode window"
        exit 1
    }
    set start [expr {$start + 50e-12}]
    set move [measure::excursion $times $common $start $stop]
    lappend moves $move
    puts [format "conversion %2d: $kind, input %+.6f V, held %+.6f V, lsb %.5f mV, code %4d, error %.3f LSB, common mode %.2f mV" \
        $k $input $held [expr {1e3 * $first_step / 256.0}] $code $error [expr {1e3 * $move}]]
}

# Integrate power over whole conversions
# From the first sample rise after the first code to the last rise before the run ends.
set power_start [measure::first_after $closes [lindex $valid_rises 0]]
set power_stop [lindex $closes end]
if {$power_start eq "" || $power_stop <= $power_start} {
    puts stderr "converter_post: no whole conversions for the power figure"
    exit 1
}
set power {}
foreach vdd_v $wave(vdd_pin) vdd_i $wave(vdd_current) vref_v $wave(vref_pin) vref_i $wave(vref_current) {
    lappend power [expr {$vdd_v * $vdd_i + $vref_v * $vref_i}]
}
set power_uw [expr {1e6 * [measure::mean_between $times $power $power_start $power_stop]}]
set whole [expr {round(($power_stop - $power_start) / ([lindex $closes end] - [lindex $closes end-1]))}]
puts "converter_post: power over $whole whole conversions"

puts [format "code_error_lsb = %.4f" [measure::worst $errors]]
if {$tones > 0} {
    puts [format "tone_error_lsb = %.4f" [measure::worst $tone_errors]]
}
puts [format "cm_error_mv = %.3f" [expr {1e3 * [measure::worst $moves]}]]
puts [format "power_uw = %.2f" $power_uw]

# Count safe-operating warnings
set log [file join [file dirname $data] run.log]
puts "soa_warnings = [measure::soa_warnings $log]"
