#!/usr/bin/env tclsh
# Flow record

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts runs.tcl]
if {$argc != 2} {
    puts stderr "usage: tclsh scripts/flow_record.tcl FLOW_LOG RECORD"
    exit 2
}
lassign $argv log record

# Collect the figures
# A figure missing from the log fails the record, as it fails the flow bench.
set text [runs::read_file $log]
set lines [list "SAR logic through the stock OpenROAD flow on sg13g2_stdcell." \
    "Written by make flow (scripts/flow.tcl, then scripts/flow_record.tcl)." ""]
foreach name {route_violations setup_slack_ns hold_slack_ns clock_to_output_ns area_um2 die_area_um2 power_uw} {
    if {![regexp -line "^$name = (\\S+)\$" $text -> value]} {
        puts stderr "flow_record: $log has no $name"
        exit 1
    }
    lappend lines "$name = $value"
}
foreach line [split $text \n] {
    if {[regexp {^flow: (power|setup|hold|worst|clock)} $line]} {
        lappend lines "  $line"
    }
}
lappend lines "" [format "CPU time of the flow: %.0f s" [runs::cpu_seconds $log]]
runs::write_record $record $lines
