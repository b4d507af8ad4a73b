#!/usr/bin/env tclsh
# Testbench post-script tests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]
set scratch [file join /tmp ransca_post_test_[pid]]
file mkdir $scratch

source [file join $root tests check.tcl]
set pi [expr {acos(-1)}]
set period [expr {100e-9 / 13.0}]

# Write a record from piecewise-linear signals
# signals is a dict of name to a flat list of time and value pairs. Every signal is
# sampled at the union of all breakpoints.
proc write_record {path signals {drop ""}} {
    set times {}
    dict for {name points} $signals {
        foreach {t v} $points {
            lappend times $t
        }
    }
    set times [lsort -real -unique $times]
    set names [list time]
    set columns [list $times]
    dict for {name points} $signals {
        if {$name eq $drop} {
            continue
        }
        set point_times {}
        set point_values {}
        foreach {t v} $points {
            lappend point_times $t
            lappend point_values $v
        }
        set column {}
        foreach t $times {
            if {$t <= [lindex $point_times 0]} {
                lappend column [lindex $point_values 0]
            } elseif {$t >= [lindex $point_times end]} {
                lappend column [lindex $point_values end]
            } else {
                lappend column [measure::value_at $point_times $point_values $t]
            }
        }
        lappend names $name
        lappend columns $column
    }
    set handle [open $path w]
    puts $handle [join $names " "]
    for {set i 0} {$i < [llength $times]} {incr i} {
        set row {}
        foreach column $columns {
            lappend row [lindex $column $i]
        }
        puts $handle [join $row " "]
    }
    close $handle
    set log [open [file join [file dirname $path] run.log] w]
    close $log
}

# Read one figure
# A missing figure reads as a huge negative number, which fails every check.
proc figure {figures name} {
    if {[dict exists $figures $name]} {
        return [dict get $figures $name]
    }
    return -1e300
}

# Run a post script and read its figures
proc run_post {script arguments} {
    global root
    set code [catch {exec tclsh [file join $root scripts $script] {*}$arguments 2>@1} output]
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return [list $code $figures $output]
}

# Build a record of conversions
# Each conversion k has a held difference, a code and a common-mode dip. A 30 mV move
# while the switch is still closing must not count. moving_input holds a flag for each
# conversion whose input moves while it tracks.
proc converter_signals {helds codes dips {moving_input 0}} {
    global period
    set edge 1e-12
    set step 0.512
    set clk {0 0}
    set sample {0 1.2}
    set gate {0 2.0}
    set topp {0 0.5}
    set topn {0 0.5}
    set valid {0 0}
    set input {0 0}
    for {set bit 9} {$bit >= 0} {incr bit -1} {
        set code_bits($bit) {0 0}
    }
    set k 0
    foreach held $helds code $codes dip $dips {
        set open [expr {10e-9 + $k * 100e-9}]
        lappend sample [expr {$open - $edge}] 1.2 $open 0 [expr {$open + 77e-9}] 0 [expr {$open + 77e-9 + $edge}] 1.2
        lappend gate [expr {$open + 0.1e-9}] 2.0 [expr {$open + 0.3e-9}] 0 [expr {$open + 77.5e-9}] 0 [expr {$open + 77.6e-9}] 2.0

        # Clock rises every period from 3.85 ns after the opening
        for {set j 0} {$j < 10} {incr j} {
            set rise [expr {$open + 3.85e-9 + $j * $period}]
            lappend clk [expr {$rise - $edge}] 0 $rise 1.2 [expr {$rise + 0.5 * $period}] 1.2 [expr {$rise + 0.5 * $period + $edge}] 0
        }

        # Top plates, with a move before the switch is open and a dip later
        set first [expr {$open + 3.85e-9}]
        set after [expr {$held - $step}]
        lappend topp [expr {$open + 0.05e-9}] [expr {0.5 + $held / 2}] [expr {$open + 0.15e-9}] [expr {0.47 + $held / 2}] \
            [expr {$open + 0.25e-9}] [expr {0.5 + $held / 2}] [expr {$first + 1e-9}] [expr {0.5 + $held / 2}] \
            [expr {$first + 2e-9}] [expr {0.5 + $after / 2}] [expr {$open + 20e-9}] [expr {0.5 + $after / 2}] \
            [expr {$open + 21e-9}] [expr {0.5 - $dip + $after / 2}] [expr {$open + 22e-9}] [expr {0.5 + $after / 2}] \
            [expr {$open + 77.7e-9}] [expr {0.5 + $after / 2}]
        lappend topn [expr {$open + 0.05e-9}] [expr {0.5 - $held / 2}] [expr {$open + 0.15e-9}] [expr {0.47 - $held / 2}] \
            [expr {$open + 0.25e-9}] [expr {0.5 - $held / 2}] [expr {$first + 1e-9}] [expr {0.5 - $held / 2}] \
            [expr {$first + 2e-9}] [expr {0.5 - $after / 2}] [expr {$open + 20e-9}] [expr {0.5 - $after / 2}] \
            [expr {$open + 21e-9}] [expr {0.5 - $dip - $after / 2}] [expr {$open + 22e-9}] [expr {0.5 - $after / 2}] \
            [expr {$open + 77.7e-9}] [expr {0.5 - $after / 2}]

        # Input moves in the hold phase, or in tracking when asked
        set moving [expr {[lindex $moving_input $k] eq "1"}]
        set change [expr {$moving ? $open - 5e-9 : $open + 40e-9}]
        lappend input [expr {$change - $edge}] [expr {0.01 * $k}] $change [expr {0.01 * ($k + 1)}]

        # Code while valid
        set valid_start [expr {$open + 80e-9}]
        set valid_end [expr {$valid_start + $period}]
        lappend valid [expr {$valid_start - $edge}] 0 $valid_start 1.2 $valid_end 1.2 [expr {$valid_end + $edge}] 0
        for {set bit 9} {$bit >= 0} {incr bit -1} {
            set level [expr {(($code >> $bit) & 1) ? 1.2 : 0.0}]
            lappend code_bits($bit) [expr {$valid_start - $edge}] 0 $valid_start $level $valid_end $level [expr {$valid_end + $edge}] 0
        }
        incr k
    }
    set end [expr {10e-9 + $k * 100e-9 + 20e-9}]
    set signals [dict create clk $clk sample_logic $sample switch_gate $gate topp $topp topn $topn valid $valid \
        input $input vdd_pin [list 0 1.2 $end 1.2] vdd_current [list 0 50e-6 $end 50e-6] \
        vref_pin [list 0 1.0 $end 1.0] vref_current [list 0 10e-6 $end 10e-6]]
    for {set bit 9} {$bit >= 0} {incr bit -1} {
        dict set signals code$bit $code_bits($bit)
    }
    return $signals
}

# Converter, known answers
# Held 0.101 V is position 562.5 (code 562 exact), held -0.0505 V is position 486.75
# (code 487 is 0.75 LSB off), held 0 is position 512 (code 512 is 0.5 off). Dips of 7,
# 3 and 1 mV, 70 uW from the supplies.
set record [file join $scratch converter converter.data]
file mkdir [file dirname $record]
write_record $record [converter_signals {0.101 -0.0505 0.0} {562 487 512} {0.007 0.003 0.001}]
lassign [run_post converter_post.tcl [list $record 3 0]] code figures output
check "converter runs" [expr {$code == 0}] $output
check "converter code error" [expr {abs([figure $figures code_error_lsb] - 0.75) < 0.01}] [figure $figures code_error_lsb]
check "converter common mode" [expr {abs([figure $figures cm_error_mv] - 7.0) < 0.1}] [figure $figures cm_error_mv]
check "converter power" [expr {abs([figure $figures power_uw] - 70.0) < 0.5}] [figure $figures power_uw]
check "converter soa count" [expr {[figure $figures soa_warnings] == 0}]

# Converter, worst in the other order
write_record $record [converter_signals {0.0 -0.0505 0.101} {512 487 562} {0.001 0.003 0.007}]
lassign [run_post converter_post.tcl [list $record 3 0]] code figures output
check "converter code error reversed" [expr {abs([figure $figures code_error_lsb] - 0.75) < 0.01}] $output
check "converter common mode reversed" [expr {abs([figure $figures cm_error_mv] - 7.0) < 0.1}] $output

# Converter, swapped sign of the held input
write_record $record [converter_signals {-0.101 -0.0505 0.0} {562 487 512} {0.007 0.003 0.001}]
lassign [run_post converter_post.tcl [list $record 3 0]] code figures output
check "converter swapped sign" [expr {[figure $figures code_error_lsb] > 50}] $output

# Converter, bad records must fail
write_record $record [converter_signals {0.101 -0.0505 0.0} {562 487 512} {0.007 0.003 0.001} {0 1 0}]
check "converter input moving while tracking" [expr {[lindex [run_post converter_post.tcl [list $record 3 0]] 0] != 0}]
write_record $record [converter_signals {0.101 -0.0505 0.0} {562 487 512} {0.007 0.003 0.001}] topn
check "converter missing column" [expr {[lindex [run_post converter_post.tcl [list $record 3 0]] 0] != 0}]
write_record $record [converter_signals {0.101 -0.0505 0.0} {562 487 512} {0.007 0.003 0.001}]
check "converter too few codes" [expr {[lindex [run_post converter_post.tcl [list $record 4 0]] 0] != 0}]
file delete [file join [file dirname $record] run.log]
check "converter missing log" [expr {[lindex [run_post converter_post.tcl [list $record 3 0]] 0] != 0}]
check "converter missing record" [expr {[lindex [run_post converter_post.tcl [list [file join $scratch none.data] 2 0]] 0] != 0}]

# Converter, tone conversions after the steps
# The third conversion tracks a moving input and is judged apart: 0.5 LSB off, while
# the steps' worst is 0.75.
write_record $record [converter_signals {0.101 -0.0505 0.0} {562 487 512} {0.007 0.003 0.001} {0 0 1}]
lassign [run_post converter_post.tcl [list $record 2 1]] code figures output
check "converter tone runs" [expr {$code == 0}] $output
check "converter tone error" [expr {abs([figure $figures tone_error_lsb] - 0.5) < 0.01}] [figure $figures tone_error_lsb]
check "converter steps beside a tone" [expr {abs([figure $figures code_error_lsb] - 0.75) < 0.01}] [figure $figures code_error_lsb]

# Converter, tone worst in the other order
# Two tone conversions, 2.5 LSB off first and 0.75 second, after a step at its code centre.
write_record $record [converter_signals {0.101 0.0 -0.0505} {562 514 487} {0.007 0.003 0.001} {0 1 1}]
lassign [run_post converter_post.tcl [list $record 1 2]] code figures output
check "converter tone error reversed" [expr {abs([figure $figures tone_error_lsb] - 2.5) < 0.01}] $output
check "converter step alone" [expr {abs([figure $figures code_error_lsb]) < 0.01}] $output

# Converter, a step that moves while it tracks still fails beside tones
write_record $record [converter_signals {0.101 -0.0505 0.0} {562 487 512} {0.007 0.003 0.001} {1 0 1}]
check "converter moving step beside tones" [expr {[lindex [run_post converter_post.tcl [list $record 2 1]] 0] != 0}]
write_record $record [converter_signals {0.101 -0.0505 0.0} {562 487 512} {0.007 0.003 0.001}]
check "converter too few codes for the tones" [expr {[lindex [run_post converter_post.tcl [list $record 2 2]] 0] != 0}]

# Track, known spur
# Held samples of a bin-111 tone with a third harmonic 70 dB down, after a dropped first.
proc track_signals {spur_db count} {
    global period
    set sample {0 1.2}
    set topp {0 0.5}
    set topn {0 0.5}
    for {set k 0} {$k <= $count} {incr k} {
        set open [expr {10e-9 + $k * 100e-9}]
        set phase [expr {2 * acos(-1) * 111 * ($k - 1) / 256.0}]
        set held [expr {0.9 * (sin($phase) + pow(10, -$spur_db / 20.0) * sin(3 * $phase))}]
        lappend sample [expr {$open - 1e-12}] 1.2 $open 0 [expr {$open + 77e-9}] 0 [expr {$open + 77e-9 + 1e-12}] 1.2
        lappend topp [expr {$open + 1e-9}] [expr {0.5 + $held / 2}] [expr {$open + 6e-9}] [expr {0.5 + $held / 2}]
        lappend topn [expr {$open + 1e-9}] [expr {0.5 - $held / 2}] [expr {$open + 6e-9}] [expr {0.5 - $held / 2}]
    }
    set end [expr {10e-9 + ($count + 1) * 100e-9}]
    return [dict create sample_logic $sample topp $topp topn $topn vdd_pin [list 0 1.2 $end 1.2]]
}
set record [file join $scratch track track.data]
file mkdir [file dirname $record]
write_record $record [track_signals 70 256]
lassign [run_post track_post.tcl [list $record]] code figures output
check "track runs" [expr {$code == 0}] $output
check "track sfdr" [expr {abs([figure $figures sfdr_db] - 70.0) < 0.1}] [figure $figures sfdr_db]
write_record $record [track_signals 64 256]
lassign [run_post track_post.tcl [list $record]] code figures output
check "track sfdr spur doubled" [expr {abs([figure $figures sfdr_db] - 64.0) < 0.1}] $output
write_record $record [track_signals 70 200]
check "track too few samples" [expr {[lindex [run_post track_post.tcl [list $record]] 0] != 0}]

# Tone, known codes
# A quantised tone 500 codes in amplitude at bin 27 of 64, with one code forced to 1023.
proc tone_signals {clip} {
    global period
    set valid {0 0}
    for {set bit 9} {$bit >= 0} {incr bit -1} {
        set code_bits($bit) {0 0}
    }
    for {set k 0} {$k < 64} {incr k} {
        set code [expr {int(floor(500.0 * sin(2 * acos(-1) * 27 * $k / 64.0 + 0.2) + 512))}]
        if {$clip && $k == 5} {
            set code 1023
        }
        set start [expr {10e-9 + $k * 100e-9}]
        set stop [expr {$start + $period}]
        lappend valid [expr {$start - 1e-12}] 0 $start 1.2 $stop 1.2 [expr {$stop + 1e-12}] 0
        for {set bit 9} {$bit >= 0} {incr bit -1} {
            set level [expr {(($code >> $bit) & 1) ? 1.2 : 0.0}]
            lappend code_bits($bit) [expr {$start - 1e-12}] 0 $start $level $stop $level [expr {$stop + 1e-12}] 0
        }
    }
    set signals [dict create valid $valid vdd_pin [list 0 1.2 7e-6 1.2]]
    for {set bit 9} {$bit >= 0} {incr bit -1} {
        dict set signals code$bit $code_bits($bit)
    }
    return $signals
}
set record [file join $scratch tone converter.data]
file mkdir [file dirname $record]
write_record $record [tone_signals 0]
lassign [run_post tone_post.tcl [list $record]] code figures output
check "tone runs" [expr {$code == 0}] $output
check "tone ideal sndr" [expr {[figure $figures tone_sndr_db] > 58 && [figure $figures tone_sndr_db] < 66}] [figure $figures tone_sndr_db]
check "tone no clipping" [expr {[figure $figures clipped_codes] == 0}]
write_record $record [tone_signals 1]
lassign [run_post tone_post.tcl [list $record]] code figures output
check "tone one clipped code" [expr {[figure $figures clipped_codes] == 1}] $output
write_record $record [tone_signals 0] code3
check "tone missing bit" [expr {[lindex [run_post tone_post.tcl [list $record]] 0] != 0}]

file delete -force $scratch
puts "post: $passed passed, $failed failed"
exit [expr {$failed > 0}]
