#!/usr/bin/env tclsh
# Block benches at the crossings

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root scripts runs.tcl]
set config bench/crossings.toml
set out build/crossings/run
set record runs/crossings.txt
set crossings {ss_1v32_m20 ff_1v08_85 ss_1v08_85 ss_bcs_1v08_m20 ff_wcs_1v32_85}
set benches {comparator switch_track drivers clock_buffer}

# Figures and their bounds
# Each bound is a row of the specification or a budget of the plan, as its label says.
set checks {
    comparator decision_ns max 3.0 {decision time row}
    switch_track sfdr_db min 68.0 {switch-alone budget, 3 dB over the 65 dB row}
    drivers driver_fall_ns max 0.3 {driver delay budget}
    drivers driver_rise_ns max 0.3 {driver delay budget}
    drivers settle_lsb max 0.25 {settling budget at the next comparison}
    drivers cm_high_mv max 20.0 {common-mode row}
    drivers cm_low_mv max 20.0 {common-mode row}
    drivers superposition_lsb max 0.25 {array superposition, with the residual feedthrough of a 1.8 V input step inside the conversion}
    clock_buffer gate_leak_mv max 100.0 {comparator clock stays off while sampling}
}

# Run every bench at every crossing
# With the argument collect, the record is written again from the last run's folders.
if {[lindex $argv 0] eq "collect"} {
    puts "crossings: collecting the run in $out"
    set failed 0
} else {
    runs::start crossings $config $benches [join $crossings ,] $out "-j 5"
    set failed [runs::wait crossings]
}

# Collect the figures
set lines [list "Block benches at the crossings of the specification's ranges, comparator and switch extracted." \
    "Written by scripts/crossings.tcl (make crossings) from signoff sim of bench/crossings.toml." ""]
set misses {}
foreach bench $benches {
    lappend lines "$bench:"
    foreach corner $crossings {
        set folder [file join $out spec $bench $corner]
        set source [file join $folder post.log]
        if {![file exists $source]} {
            set source [file join $folder run.log]
        }
        if {[catch {runs::figures $source} figures]} {
            lappend lines "  $corner: no figures ($figures)"
            lappend misses "$bench at $corner gave no figures"
            set failed 1
            continue
        }
        set text {}
        dict for {name value} $figures {
            lappend text "$name=$value"
        }
        lappend lines "  $corner: [join $text {, }]"
        foreach {check_bench name bound limit label} $checks {
            if {$check_bench ne $bench} {
                continue
            }
            if {![dict exists $figures $name]} {
                lappend misses "$bench at $corner printed no $name"
                continue
            }
            set value [dict get $figures $name]
            if {($bound eq "max" && abs($value) > $limit) || ($bound eq "min" && $value < $limit)} {
                lappend misses "$bench at $corner: $name $value against $bound $limit ($label)"
            }
        }
    }
}
lappend lines ""
runs::finish $record $lines $misses "Every figure is within its bound at every crossing." $out.log $failed
