#!/usr/bin/env tclsh
# Measurement tests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]

source [file join $root tests check.tcl]
set pi [expr {acos(-1)}]

# Expect an error
proc check_error {name script} {
    set code [catch {uplevel 1 $script} message]
    check $name [expr {$code == 1}] "(no error raised)"
}

# Write a scratch table
proc write_table {name text} {
    set path [file join [file normalize /tmp] ransca_measure_test_[pid]_$name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Tone with a known third harmonic
# A full-scale tone at bin 111 of 256 with a harmonic 70 dB down must give 70 dB of SFDR.
set samples {}
for {set n 0} {$n < 256} {incr n} {
    set phase [expr {2 * $pi * 111 * $n / 256.0}]
    lappend samples [expr {sin($phase) + pow(10, -70 / 20.0) * sin(3 * $phase)}]
}
set figures [measure::tone_figures $samples 111]
check "sfdr known harmonic" [expr {abs([dict get $figures sfdr_db] - 70.0) < 0.01}] [dict get $figures sfdr_db]
check "sndr known harmonic" [expr {abs([dict get $figures sndr_db] - 70.0) < 0.01}] [dict get $figures sndr_db]

# Spur amplitude factor of two
# Doubling the spur must cost 6.02 dB.
set doubled {}
for {set n 0} {$n < 256} {incr n} {
    set phase [expr {2 * $pi * 111 * $n / 256.0}]
    lappend doubled [expr {sin($phase) + 2 * pow(10, -70 / 20.0) * sin(3 * $phase)}]
}
set figures2 [measure::tone_figures $doubled 111]
check "sfdr spur doubled" [expr {abs([dict get $figures2 sfdr_db] - 63.98) < 0.01}] [dict get $figures2 sfdr_db]

# Quantised ideal tone
# A 10-bit quantiser on a full-scale tone gives about 61.96 dB SNDR.
set quantised {}
for {set n 0} {$n < 1024} {incr n} {
    set x [expr {511.5 * sin(2 * $pi * 441 * $n / 1024.0 + 0.3) + 511.5}]
    lappend quantised [expr {floor($x) + 0.5}]
}
set figures3 [measure::tone_figures $quantised 441]
set sndr3 [dict get $figures3 sndr_db]
check "sndr ideal 10-bit" [expr {$sndr3 > 61.0 && $sndr3 < 63.0}] $sndr3

# Tone in the wrong bin
# Naming bin 110 for a tone at 111 must not pass as a good figure.
set figures4 [measure::tone_figures $samples 110]
check "wrong tone bin" [expr {[dict get $figures4 sfdr_db] < -100}] [dict get $figures4 sfdr_db]

# Bad records
check_error "record not power of two" {measure::tone_figures [lrange $samples 0 99] 11}
check_error "record with text" {measure::tone_figures [lreplace $samples 5 5 nan_text] 111}
check_error "tone bin out of range" {measure::tone_figures $samples 128}

# Code error, known answers
# With a 2 mV LSB the held difference 0.101 V is position 562.5, so code 562 is exact.
set step [expr {256 * 0.002}]
check "code error exact" [expr {abs([measure::code_error 0.101 $step 562]) < 1e-9}]
check "code error one high" [expr {abs([measure::code_error 0.101 $step 563] - 1.0) < 1e-9}]
check "code error one low" [expr {abs([measure::code_error 0.101 $step 561] - 1.0) < 1e-9}]

# Swapped sign of the input
# A negative difference must land below 512: -0.101 V is position 461.5.
check "code error negative input" [expr {abs([measure::code_error -0.101 $step 461]) < 1e-9}]
check "code error sign swapped" [expr {[measure::code_error 0.101 $step 461] > 50}]

# Factor of two in the LSB
check "code error lsb doubled" [expr {[measure::code_error 0.101 [expr {2 * $step}] 562] > 20}]
check_error "code error zero step" {measure::code_error 0.1 0.0 512}
check_error "code error code out of range" {measure::code_error 0.1 $step 1024}

# Worst in both orders
check "worst ascending" [expr {[measure::worst {0.2 0.7}] == 0.7}]
check "worst descending" [expr {[measure::worst {0.7 0.2}] == 0.7}]
check_error "worst of nothing" {measure::worst {}}

# Crossings and edge direction
set times {0 1 2 3 4 5}
set square {0 0 1 1 0 0}
set rises [measure::crossings $times $square 0.5 rise]
set falls [measure::crossings $times $square 0.5 fall]
check "rising edge time" [expr {[llength $rises] == 1 && abs([lindex $rises 0] - 1.5) < 1e-12}] $rises
check "falling edge time" [expr {[llength $falls] == 1 && abs([lindex $falls 0] - 3.5) < 1e-12}] $falls
check_error "edge direction garbled" {measure::crossings $times $square 0.5 up}

# Excursion in both directions
# A dip of 30 mV and a rise of 10 mV from the start value must give 30 mV either way round.
set times {0 1 2 3 4}
check "excursion dip first" [expr {abs([measure::excursion $times {0.5 0.47 0.51 0.5 0.5} 0 4] - 0.03) < 1e-12}]
check "excursion rise first" [expr {abs([measure::excursion $times {0.5 0.51 0.47 0.5 0.5} 0 4] - 0.03) < 1e-12}]
check "excursion from window start" [expr {abs([measure::excursion $times {0.9 0.5 0.52 0.5 0.5} 1 4] - 0.02) < 1e-12}]
check_error "excursion empty window" {measure::excursion $times {0 0 0 0 0} 3 3}

# Mean power, known answer
# A 1 V by 100 uA rectangle over half the window averages to 50 uW.
set times {0 1e-9 1.0001e-9 2e-9 2.0001e-9 4e-9}
set current {0 0 1e-4 1e-4 0 0}
set mean [measure::mean_between $times $current 0 4e-9]
check "mean current rectangle" [expr {abs($mean - 2.5e-5) / 2.5e-5 < 1e-3}] $mean
check_error "mean outside record" {measure::mean_between $times $current 0 5e-9}

# Bus value, most significant bit first
check "bus value order" [expr {[measure::bus_value {1.2 0 0 0 0 0 0 0 0 0} 0.6] == 512}]
check "bus value lsb" [expr {[measure::bus_value {0 0 0 0 0 0 0 0 0 1.2} 0.6] == 1}]

# Table reading
set good [write_table good "time v(a) v(b)\n0 1 2\n1e-9 3 4\n2e-9 5 6\n"]
set table [measure::read_table $good]
check "table column" [expr {[measure::column $table v(b)] eq {2 4 6}}]
check_error "table missing column" {measure::column $table v(c)}
check_error "table missing file" {measure::read_table /nonexistent/ransca_table}
check_error "table garbled value" {measure::read_table [write_table garbled "time v(a)\n0 1\n1e-9 x1\n2e-9 3\n"]}
check_error "table ragged row" {measure::read_table [write_table ragged "time v(a)\n0 1\n1e-9\n2e-9 3\n"]}
check_error "table without header" {measure::read_table [write_table headless "0 1\n1e-9 2\n2e-9 3\n"]}
check_error "table time backwards" {measure::read_table [write_table backwards "time v(a)\n0 1\n2e-9 2\n1e-9 3\n"]}
check_error "table empty" {measure::read_table [write_table empty ""]}
# Safe-operating warnings
# Two warnings on one device and limit count once, a second limit counts again.
set log [write_table soa "OSDI(debug) n.x1.nsg13_lv_nmos: PSP103VA: Vgd=-2 has exceeded Vgd_max=1.6\nOSDI(debug) n.x1.nsg13_lv_nmos: PSP103VA: Vgd=-2.1 has exceeded Vgd_max=1.6\nOSDI(debug) n.x1.nsg13_lv_nmos: PSP103VA: Vds=2 has exceeded Vds_max=1.6\nnothing here\n"]
check "soa warning pairs" [expr {[measure::soa_warnings $log] == 2}]
check "soa clean log" [expr {[measure::soa_warnings [write_table clean "Circuit: x\n"]] == 0}]
check_error "soa missing log" {measure::soa_warnings /nonexistent/ransca_log}
file delete {*}[glob -nocomplain /tmp/ransca_measure_test_[pid]_*]

puts "measure: $passed passed, $failed failed"
exit [expr {$failed > 0}]
