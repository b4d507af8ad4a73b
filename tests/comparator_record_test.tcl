#!/usr/bin/env tclsh
# Comparator record tests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts comparator_record.tcl]
source [file join $root tests check.tcl]
set scratch [file join /tmp ransca_comparator_record_test_[pid]]
file mkdir $scratch

puts "comparator_record: summary of known samples"
set summary [comparator_record::summary {1.0 2.0 3.0 4.0} {2.1 2.3 2.2 2.0}]
check_near "mean" [dict get $summary mean] 2.5 1e-12
check_near "sigma with n - 1" [dict get $summary sigma] [expr {sqrt(5.0 / 3.0)}] 1e-12
check_near "worst decision" [dict get $summary worst] 2.3 1e-12
check "worst sample" [expr {[dict get $summary worst_sample] == 2}] $summary
set doubled [comparator_record::summary {2.0 4.0 6.0 8.0} {2.1 2.3 2.2 2.0}]
check_near "sigma doubles with the offsets" [dict get $doubled sigma] [expr {2.0 * sqrt(5.0 / 3.0)}] 1e-12
set negated [comparator_record::summary {-1.0 -2.0 -3.0 -4.0} {2.1 2.3 2.2 2.0}]
check_near "mean keeps its sign" [dict get $negated mean] -2.5 1e-12
check_near "sigma has none" [dict get $negated sigma] [expr {sqrt(5.0 / 3.0)}] 1e-12
set first [comparator_record::summary {1.0 2.0} {2.4 2.0}]
set last [comparator_record::summary {1.0 2.0} {2.0 2.4}]
check "worst sample first" [expr {[dict get $first worst_sample] == 1}] $first
check "worst sample last" [expr {[dict get $last worst_sample] == 2}] $last
check_error "one sample" "two or more" {comparator_record::summary {1.0} {2.0}}
check_error "counts differ" "two or more" {comparator_record::summary {1.0 2.0} {2.0}}

puts "comparator_record: sample logs"
set log "run 3: input 0.001 V, decision 1\noffset_mv = -2.4170\ndecision_ns = 2.0997\n"
check_near "offset read" [comparator_record::sample_figure $log offset_mv run.log] -2.417 1e-12
check_near "decision read" [comparator_record::sample_figure $log decision_ns run.log] 2.0997 1e-12
check_error "figure missing" "0 lines of offset_mv" {comparator_record::sample_figure "decision_ns = 2.0\n" offset_mv run.log}
check_error "figure twice" "2 lines of offset_mv" {comparator_record::sample_figure "offset_mv = 1\noffset_mv = 2\n" offset_mv run.log}
check_error "figure garbled" "not a number" {comparator_record::sample_figure "offset_mv = nan\n" offset_mv run.log}

puts "comparator_record: signoff's table"
set table [file join $scratch values.csv]
set handle [open $table w]
puts $handle "row,where,value,unit,netlist"
puts $handle "comparator_decision,ss_1v08_m20 sample 1,2.09973,ns,configured"
puts $handle "comparator_decision,ss_1v08_m20 sample 2,2.14579,ns,configured"
puts $handle "comparator_offset,\"ss_1v08_m20, sigma of 30 samples\",1.9337,mV,configured"
close $handle
set decisions [comparator_record::table_values $table comparator_decision]
check "decisions of each sample" [expr {[dict size $decisions] == 2 && [dict get $decisions "ss_1v08_m20 sample 2"] == 2.14579}] $decisions
set sigmas [comparator_record::table_values $table comparator_offset]
check "quoted place" [expr {[dict get $sigmas "ss_1v08_m20, sigma of 30 samples"] == 1.9337}] $sigmas
check_error "table missing" "no readable" {comparator_record::table_values [file join $scratch none.csv] comparator_offset}

puts "comparator_record: corner argument"
# Run the script with arguments that it must refuse before it starts any simulation.
proc refused {arguments} {
    global root
    set status [catch {exec tclsh [file join $root scripts comparator_record.tcl] {*}$arguments} message options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
    }
    return [list $code $message]
}
lassign [refused {ff_9v99_85}] code message
check "unknown corner exits 2" [expr {$code == 2}] $message
check "unknown corner named" [string match "*no corner 'ff_9v99_85'*" $message] $message
lassign [refused {tt ff_1v32_85}] code message
check "two corners exit 2" [expr {$code == 2}] $message
check "two corners give the usage" [string match "*usage:*" $message] $message

file delete -force $scratch
puts "comparator_record: $passed passed, $failed failed"
exit [expr {$failed > 0}]
