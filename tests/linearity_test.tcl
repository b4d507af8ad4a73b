#!/usr/bin/env tclsh
# Linearity tests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts linearity.tcl]
source [file join $root tests check.tcl]
set script [file join $root scripts linearity.tcl]

# Sample a sine into a converter
# The record is coherent, 4099 cycles in 2^18 samples, so the phases fill a uniform
# grid. Positions are in LSB above code 0's lower edge. moved maps a code to its moved
# lower transition, and every other transition lies at the ideal k.
proc sine_record {amplitude offset {moved {}} {count 262144}} {
    set pi [expr {acos(-1.0)}]

    # Place the transitions
    set levels {}
    for {set k 0} {$k < 1024} {incr k} {
        lappend levels [expr {double($k)}]
    }
    dict for {code level} $moved {
        lset levels $code $level
    }

    # Quantise each sample
    # Start at the ideal code and walk to the moved transitions.
    set codes {}
    for {set n 0} {$n < $count} {incr n} {
        set position [expr {$offset + $amplitude * sin(2.0 * $pi * 4099 * $n / $count + 0.2)}]
        set code [expr {min(1023, max(0, int(floor($position))))}]
        while {$code < 1023 && $position >= [lindex $levels $code+1]} {
            incr code
        }
        while {$code > 0 && $position < [lindex $levels $code]} {
            incr code -1
        }
        lappend codes $code
    }
    return $codes
}

# Write a scratch code file
proc write_codes {name codes} {
    set path [file join [file normalize /tmp] ransca_linearity_test_[pid]_$name]
    set handle [open $path w]
    puts $handle [join $codes \n]
    close $handle
    return $path
}

# Run the command line
proc run_script {arguments} {
    global script
    return [run_command $script $arguments]
}

# Ideal quantiser, overranging
# A sine 8 LSB past each end must give DNL and INL within 0.05 LSB and no missing code.
puts "linearity: ideal quantiser, 2^18 samples, 8 LSB overrange"
set ideal [sine_record 520.0 512.3]
set start [clock microseconds]
set figures [linearity::figures $ideal]
set elapsed [expr {([clock microseconds] - $start) / 1e6}]
puts [format "linearity: 2^18 codes in %.2f s" $elapsed]
check_near "ideal dnl max" [dict get $figures dnl_max_lsb] 0.0 0.05
check_near "ideal dnl min" [dict get $figures dnl_min_lsb] 0.0 0.05
check_near "ideal inl" [dict get $figures inl_max_lsb] 0.0 0.05
check "ideal missing codes" [expr {[dict get $figures missing_codes] == 0}] [dict get $figures missing_codes]
check "ideal time" [expr {$elapsed < 10.0}] "($elapsed s)"

# Ideal quantiser, just fitting
# A sine 0.3 LSB past each end hits codes 0 and 1023 a few times only.
puts "linearity: ideal quantiser, sine just fitting"
set figures [linearity::figures [sine_record 512.3 512.0]]
check_near "just fitting dnl max" [dict get $figures dnl_max_lsb] 0.0 0.05
check_near "just fitting dnl min" [dict get $figures dnl_min_lsb] 0.0 0.05
check_near "just fitting inl" [dict get $figures inl_max_lsb] 0.0 0.05

# Code 300 twice as wide, code 301 missing
# Moving transition 301 onto 302 gives DNL +1 at 300, -1 at 301, and INL +1 at 300.
puts "linearity: one wide code with a missing neighbour"
set wide [sine_record 520.0 512.3 {301 302.0}]
set profile [linearity::profile $wide]
set dnl [dict get $profile dnl]
set inl [dict get $profile inl]
check "profile starts at code 1" [expr {[lindex [dict get $profile codes] 0] == 1 && [llength $dnl] == 1022}]
check_near "wide code dnl at 300" [lindex $dnl 299] 1.0 0.05
check_near "missing code dnl at 301" [lindex $dnl 300] -1.0 0.05
check_near "wide code dnl at 299" [lindex $dnl 298] 0.0 0.05
check_near "wide code dnl at 302" [lindex $dnl 301] 0.0 0.05
check_near "wide code inl at 300" [lindex $inl 299] 1.0 0.05
check_near "wide code inl at 301" [lindex $inl 300] 0.0 0.05
set figures [linearity::figures $wide]
check "one missing code" [expr {[dict get $figures missing_codes] == 1}] [dict get $figures missing_codes]
check_near "wide code dnl max" [dict get $figures dnl_max_lsb] 1.0 0.05
check_near "missing code dnl min" [dict get $figures dnl_min_lsb] -1.0 0.05
check_near "wide code inl max" [dict get $figures inl_max_lsb] 1.0 0.05

# Code 700 twice as wide, both neighbours half
# Transitions 700 and 701 move out by 0.5 LSB: DNL -0.5, +1, -0.5 at 699, 700, 701.
puts "linearity: one wide code between two half codes"
set profile [linearity::profile [sine_record 520.0 512.3 {700 699.5 701 701.5}]]
set dnl [dict get $profile dnl]
set inl [dict get $profile inl]
check_near "half code dnl at 699" [lindex $dnl 698] -0.5 0.05
check_near "wide code dnl at 700" [lindex $dnl 699] 1.0 0.05
check_near "half code dnl at 701" [lindex $dnl 700] -0.5 0.05
check_near "half code inl at 699" [lindex $inl 698] -0.5 0.05
check_near "wide code inl at 700" [lindex $inl 699] 0.5 0.05
check_near "half code inl at 701" [lindex $inl 700] 0.0 0.05
check "no missing code" [expr {[lsearch -exact [dict get $profile hits] 0] < 0}]

# Bow of one LSB
# Transitions 2 to 1022 pulled up by sin(pi (k - 1) / 1022) LSB give an end-point INL of 1.
puts "linearity: bowed transfer"
set pi [expr {acos(-1.0)}]
set moved {}
for {set k 2} {$k < 1023} {incr k} {
    dict set moved $k [expr {$k + sin($pi * ($k - 1) / 1022.0)}]
}
set profile [linearity::profile [sine_record 520.0 512.3 $moved 131072]]
set inl [dict get $profile inl]
check_near "bow inl at middle" [lindex $inl 510] 1.0 0.05
check_near "bow inl at code 100" [lindex $inl 99] [expr {sin($pi * 100 / 1022.0)}] 0.05
check "bow inl positive" [expr {[tcl::mathfunc::min {*}$inl] > -0.05}]

# Worst INL in both orders
# Transition 301 up 0.3 and 701 down 0.6 give INL +0.3 at code 300 and -0.6 at 700.
# Swapping the moves puts the larger magnitude first. Either way the worst is 0.6 LSB.
puts "linearity: unequal INL excursions in both orders"
set figures [linearity::figures [sine_record 520.0 512.3 {301 301.3 701 700.4} 131072]]
check_near "larger inl second" [dict get $figures inl_max_lsb] 0.6 0.05
check_near "larger inl second dnl max" [dict get $figures dnl_max_lsb] 0.6 0.05
check_near "larger inl second dnl min" [dict get $figures dnl_min_lsb] -0.6 0.05
set figures [linearity::figures [sine_record 520.0 512.3 {301 300.4 701 701.3} 131072]]
check_near "larger inl first" [dict get $figures inl_max_lsb] 0.6 0.05
check_near "larger inl first dnl max" [dict get $figures dnl_max_lsb] 0.6 0.05
check_near "larger inl first dnl min" [dict get $figures dnl_min_lsb] -0.6 0.05

# Bad records
puts "linearity: bad records"
check_error "code above range" "outside 0 to 1023" {linearity::figures [lreplace $ideal 1000 1000 1024]}
check_error "negative code" "outside 0 to 1023" {linearity::figures [lreplace $ideal 1000 1000 -1]}
check_error "text code" "not a decimal integer" {linearity::figures [lreplace $ideal 1000 1000 5x]}
check_error "octal-looking code" "not a decimal integer" {linearity::figures [lreplace $ideal 1000 1000 010]}
check_error "record too short" "at least 65536" {linearity::figures [lrange $ideal 0 65534]}
check "record of 2^16 accepted" [expr {![catch {linearity::figures [lrange $ideal 0 65535]}]}]
check_error "sine short of full scale" "both ends" {linearity::figures [sine_record 505.0 512.0 {} 65536]}
check_error "sine short of the top" "both ends" {linearity::figures [sine_record 515.0 508.0 {} 65536]}
check_error "sine short of the bottom" "both ends" {linearity::figures [sine_record 515.0 516.0 {} 65536]}

# Command line, good file
puts "linearity: command line"
set good [write_codes good [linsert $ideal 0 "# ideal quantiser" ""]]
set start [clock microseconds]
lassign [run_script [list $good]] status output
set elapsed [expr {([clock microseconds] - $start) / 1e6}]
puts [format "linearity: command line on 2^18 codes in %.2f s" $elapsed]
check "command line status" [expr {$status == 0}] "(status $status: $output)"
foreach name {dnl_max_lsb dnl_min_lsb inl_max_lsb} {
    set printed [regexp -line "^$name = (\[-0-9.\]+)\$" $output -> value]
    check "command line prints $name" [expr {$printed && abs($value) < 0.05}] $output
}
check "command line prints missing_codes" [regexp -line {^missing_codes = 0$} $output] $output
check "command line time" [expr {$elapsed < 10.0}] "($elapsed s)"

# Command line, bad input
lassign [run_script [list /nonexistent/ransca_codes]] status output
check "command line missing file" [expr {$status == 1 && [string match *readable* $output]}] $output
lassign [run_script [list [write_codes range [lreplace $ideal 5 5 1024]]]] status output
check "command line code out of range" [expr {$status == 1 && [string match *outside* $output]}] $output
lassign [run_script [list [write_codes short [lrange $ideal 0 999]]]] status output
check "command line record too short" [expr {$status == 1 && [string match {*at least*} $output]}] $output
lassign [run_script [list [write_codes garbled [lreplace $ideal 5 5 "511 512"]]]] status output
check "command line two codes a line" [expr {$status == 1 && [string match {*line 6*} $output]}] $output
lassign [run_script {}] status output
check "command line without file" [expr {$status != 0 && [string match *usage* $output]}] $output
file delete {*}[glob -nocomplain /tmp/ransca_linearity_test_[pid]_*]

puts "linearity: $passed passed, $failed failed"
exit [expr {$failed > 0}]
