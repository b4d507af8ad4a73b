#!/usr/bin/env tclsh
# DC level placement tests

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join /tmp ransca_place_test_[pid]]
file mkdir $scratch
source [file join $root tests check.tcl]

# Write a post log of DC steps
# held = offset + gain x + cubic x^3, with the given own LSB in volts.
proc write_post {path inputs offset gain cubic lsb} {
    set handle [open $path w]
    puts $handle "converter_post: reading converter.data"
    set k 0
    foreach x $inputs {
        set held [expr {$offset + $gain * $x + $cubic * $x * $x * $x}]
        puts $handle [format "conversion %2d: step, input %+.6f V, held %+.6f V, lsb %.5f mV, code %4d, error 0.000 LSB, common mode 1.00 mV" \
            $k $x $held [expr {$lsb * 1e3}] 0]
        incr k
    }
    puts $handle [format "conversion %2d: tone, input +0.500000 V, held +0.100000 V, lsb %.5f mV, code 0, error 0.000 LSB, common mode 1.00 mV" $k [expr {$lsb * 1e3}]]
    close $handle
}

# Read placed levels
proc read_levels {path} {
    set levels {}
    set handle [open $path r]
    foreach line [split [read $handle] \n] {
        if {$line ne "" && [string index $line 0] ne "#"} {
            lappend levels $line
        }
    }
    close $handle
    return $levels
}

# Run the placement
proc place {post levels} {
    global root
    return [catch {exec tclsh [file join $root scripts place_levels.tcl] $post test $levels 2>@1} output]
}

# Known answer with an offset and a cubic term
# Each placed level must sit at a code centre of the same transfer, within 0.01 LSB.
set inputs {-0.9 -0.5 -0.1 0.2 0.6 0.93}
set offset 0.0007
set gain 0.93
set cubic -0.002
set lsb 0.0019
set post [file join $scratch known.log]
set out [file join $scratch levels.txt]
write_post $post $inputs $offset $gain $cubic $lsb
check "placement runs" [expr {[place $post $out] == 0}]
set placed [read_levels $out]
check "placement keeps the count" [expr {[llength $placed] == [llength $inputs]}] $placed
set worst 0.0
set moved 0.0
foreach x $inputs level $placed {
    set position [expr {512.0 + ($offset + $gain * $level + $cubic * $level * $level * $level) / $lsb}]
    set from_centre [expr {abs($position - floor($position) - 0.5)}]
    set worst [expr {max($worst, $from_centre)}]
    set moved [expr {max($moved, abs($level - $x) * $gain / $lsb)}]
}
check "placed levels at code centres" [expr {$worst < 0.01}] $worst
check "placed levels move less than one LSB" [expr {$moved <= 0.5 + 0.01}] $moved

# A doubled LSB moves the levels
# Placing with twice the LSB must put at least one level off the true centres.
write_post $post $inputs $offset $gain $cubic [expr {2 * $lsb}]
place $post $out
set worst 0.0
foreach level [read_levels $out] {
    set position [expr {512.0 + ($offset + $gain * $level + $cubic * $level * $level * $level) / $lsb}]
    set worst [expr {max($worst, abs($position - floor($position) - 0.5))}]
}
check "doubled LSB is noticed" [expr {$worst > 0.1}] $worst

# Bad inputs must fail
check "placement missing log" [expr {[place [file join $scratch none.log] $out] != 0}]
set handle [open $post w]
puts $handle "conversion  0: step, input garbled"
close $handle
check "placement garbled log" [expr {[place $post $out] != 0}]
write_post $post {-0.5 0.5} $offset $gain $cubic $lsb
check "placement too few steps" [expr {[place $post $out] != 0}]

file delete -force $scratch
puts "place: $passed passed, $failed failed"
exit [expr {$failed > 0}]
