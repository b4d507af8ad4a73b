#!/usr/bin/env tclsh
# DC level placement

set root [file dirname [file dirname [file normalize [info script]]]]
set levels_path [file join $root tests cases dc_levels.txt]
if {$argc < 2 || $argc > 3} {
    puts stderr "usage: tclsh scripts/place_levels.tcl POST_LOG RUN_NAME ?LEVELS_FILE?"
    exit 2
}
lassign $argv post_log run_name
if {$argc == 3} {
    set levels_path [lindex $argv 2]
}

# Read the DC steps of a converter run
# Each line gives the input, the held difference and the own LSB of one conversion.
puts "place_levels: reading $post_log"
if {![file readable $post_log]} {
    puts stderr "place_levels: no readable post log at $post_log"
    exit 1
}
set handle [open $post_log r]
set inputs {}
set helds {}
set lsbs {}
foreach line [split [read $handle] \n] {
    if {[regexp {^conversion +\d+: step, input ([-+0-9.]+) V, held ([-+0-9.]+) V, lsb ([0-9.]+) mV} $line -> input held lsb]} {
        lappend inputs $input
        lappend helds $held
        lappend lsbs [expr {$lsb * 1e-3}]
    }
}
close $handle
if {[llength $inputs] < 4} {
    puts stderr "place_levels: only [llength $inputs] DC steps in $post_log, 4 or more needed"
    exit 1
}

# Fit the held difference against the input
# A straight line and a cubic term, by least squares on the odd and even parts.
proc solve3 {matrix vector} {
    # Gaussian elimination on a 3 by 3 system
    set n 3
    for {set i 0} {$i < $n} {incr i} {
        set pivot [lindex $matrix $i $i]
        if {abs($pivot) < 1e-30} {
            error "place_levels: the fit is singular"
        }
        for {set k [expr {$i + 1}]} {$k < $n} {incr k} {
            set factor [expr {[lindex $matrix $k $i] / $pivot}]
            for {set j $i} {$j < $n} {incr j} {
                lset matrix $k $j [expr {[lindex $matrix $k $j] - $factor * [lindex $matrix $i $j]}]
            }
            lset vector $k [expr {[lindex $vector $k] - $factor * [lindex $vector $i]}]
        }
    }
    set result {0 0 0}
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $vector $i]
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            set sum [expr {$sum - [lindex $matrix $i $j] * [lindex $result $j]}]
        }
        lset result $i [expr {$sum / [lindex $matrix $i $i]}]
    }
    return $result
}
set normal {{0 0 0} {0 0 0} {0 0 0}}
set right {0 0 0}
foreach x $inputs y $helds {
    set basis [list 1.0 $x [expr {$x * $x * $x}]]
    for {set i 0} {$i < 3} {incr i} {
        for {set j 0} {$j < 3} {incr j} {
            lset normal $i $j [expr {[lindex $normal $i $j] + [lindex $basis $i] * [lindex $basis $j]}]
        }
        lset right $i [expr {[lindex $right $i] + [lindex $basis $i] * $y}]
    }
}
lassign [solve3 $normal $right] offset gain cubic
set lsb [expr {[tcl::mathop::+ {*}$lsbs] / [llength $lsbs]}]
puts [format "place_levels: held = %.6f + %.6f x + %.6f x^3 V, own LSB %.5f mV" $offset $gain $cubic [expr {$lsb * 1e3}]]

# Place each level at the centre of its code
# The position of an input is 512 plus its held difference in own LSB. Each level moves
# to the nearest input whose position is a whole code plus one half, found by Newton steps.
proc held_of {x} {
    global offset gain cubic
    return [expr {$offset + $gain * $x + $cubic * $x * $x * $x}]
}
set placed {}
foreach x $inputs {
    set position [expr {512.0 + [held_of $x] / $lsb}]
    set target [expr {floor($position) + 0.5}]
    set level $x
    for {set step 0} {$step < 20} {incr step} {
        set error [expr {512.0 + [held_of $level] / $lsb - $target}]
        set slope [expr {($gain + 3.0 * $cubic * $level * $level) / $lsb}]
        set level [expr {$level - $error / $slope}]
    }
    puts [format "place_levels: %+.5f V at position %.3f moves to %+.5f V at %.3f" $x $position $level $target]
    lappend placed [format %.5f $level]
}

# Write the levels
set lines [list "# Differential DC levels of the converter testbench, in volts, one a conversion." \
    "# Written by scripts/place_levels.tcl from $run_name: each level sits at the centre" \
    "# of its code at the typical corner, half an own LSB from either transition." \
    "# scripts/dc_steps.tcl turns them into tests/cases/dc_steps.txt."]
set handle [open $levels_path w]
puts $handle [join [concat $lines $placed] \n]
close $handle
puts "place_levels: wrote [llength $placed] levels to $levels_path"
