#!/usr/bin/env tclsh
# Kickback bench tests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests check.tcl]
cd $root

# Run the bench on one stand-in
# Returns the exit status, the figures the bench printed and its whole log.
proc run_stand_in {fake} {
    set out [file join build tests kickback $fake]
    set status 0
    if {[catch {exec signoff sim tests/cases/kickback_test.toml kickback -D fake=$fake \
            --corner tt -j 1 --out $out 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] end]
        if {![string is integer -strict $status]} {
            set status -1
        }
    }
    set log_path [file join $out spec kickback tt run.log]
    set log ""
    if {[file readable $log_path]} {
        set handle [open $log_path r]
        set log [read $handle]
        close $handle
    }
    set figures [dict create]
    foreach {line name value} [regexp -all -inline -line {^(kick\w*) = (\S+)$} $log] {
        dict set figures $name $value
    }
    return [list $status $figures $log]
}

# Expected drift of a leaking plate
# 100 nA per volt into a plate of the bench's 38.7 um cap_cmim (1.5 fF/um^2 and 40 aF/um
# at tt) and 10 fF of wire, over one 130 MHz period, in mV
proc leak_mv {level} {
    set plate_f [expr {(1.5 * 38.7 * 38.7 + 0.04 * 4 * 38.7 + 10) * 1e-15}]
    return [expr {1e3 * 100e-9 * $level * (100e-9 / 13) / $plate_f}]
}
set full_level 0.9716
set zero_level 0.5018

# Leak into inp
# The positive full-scale case drifts most, so the worst comes from the first case.
puts "kickback_test: stand-in leaking into inp"
lassign [run_stand_in leak_p] status figures log
check "leak into inp runs" [expr {$status == 0}] "(exit $status)"
if {$status == 0} {
    check_near "leak into inp, full scale" [dict get $figures kick_full_mv] [leak_mv $full_level] 0.007
    check_near "leak into inp, near zero" [dict get $figures kick_zero_mv] [leak_mv $zero_level] 0.004
    check_near "leak into inp, worst" [dict get $figures kick_mv] [leak_mv $full_level] 0.007
    check_near "leak into inp, common mode is half" [dict get $figures kick_cm_mv] \
        [expr {[leak_mv $full_level] / 2}] 0.004
    check_near "known kick read with its sign" [dict get $figures kick_reference_measured_uv] \
        [dict get $figures kick_reference_expected_uv] 5
}

# Leak into inn
# Now the negative full-scale case drifts most, so the worst comes from the last case.
puts "kickback_test: stand-in leaking into inn"
lassign [run_stand_in leak_n] status figures log
check "leak into inn runs" [expr {$status == 0}] "(exit $status)"
if {$status == 0} {
    check_near "leak into inn, full scale" [dict get $figures kick_full_mv] [leak_mv $full_level] 0.007
    check_near "leak into inn, worst" [dict get $figures kick_mv] [leak_mv $full_level] 0.007
    check "leak into inn, negative change read as a size" \
        [expr {[dict get $figures kick_mv] > 0}]
}

# Missing clock
puts "kickback_test: stand-in with its clock pin shorted"
lassign [run_stand_in stuck_clock] status figures log
check "missing clock fails" [expr {$status != 0}] "(exit $status)"
check "missing clock prints no figure" [expr {![dict exists $figures kick_mv]}]
check "missing clock names its cause" [string match "*has no clock edge*" $log]

# Plate that does not hold
puts "kickback_test: stand-in draining inp"
lassign [run_stand_in drained] status figures log
check "drained plate fails" [expr {$status != 0}] "(exit $status)"
check "drained plate prints no figure" [expr {![dict exists $figures kick_mv]}]
check "drained plate names its cause" [string match "*does not hold its level*" $log]

puts "kickback_test: $passed passed, $failed failed"
exit [expr {$failed > 0}]
