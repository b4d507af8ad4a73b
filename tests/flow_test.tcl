#!/usr/bin/env tclsh
# Flow report tests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts flow.tcl]
source [file join $root tests check.tcl]
set cases [file join $root tests cases]
set scratch [file join /tmp ransca_flow_test_[pid]]
file mkdir $scratch

# Known-answer activity
# A small hand-written VCD, written to the scratch folder when the tests run. It holds
# clk, a vector that passes through x, a range written onto its name, a real variable, a
# comment and two changes on one line.
set activity_text {$date
	Known-answer activity for the flow tests
$end
$timescale
	1ps
$end
$scope module bench $end
$var reg 1 ! clk $end
$scope module model $end
$scope module logic_core $end
$var wire 1 ! clk $end
$var wire 1 " rst_n $end
$var wire 1 # comp_p $end
$var wire 1 $ comp_n $end
$var reg 1 % sample $end
$var reg 9 & dac_down [8:0] $end
$var reg 9 ' dac_up [8:0] $end
$var reg 10 ( code [9:0] $end
$var reg 1 ) valid $end
$var reg 4 * state [3:0] $end
$var reg 2 + reset_sync[1:0] $end
$var reg 1 , armed $end $var real 1 - level $end
$upscope $end
$upscope $end
$upscope $end
$enddefinitions $end
$comment
	A comment with a b1 ! inside it
$end
#0
$dumpvars
0!
0"
x#
1$
0%
b0 &
b0 '
b0 (
0)
b0 *
bx +
0,
r0.5 -
$end
#5
1!
b1 *
r0.75 -
#10
0!
b10 *
b1 +
#15
1! bx *
#20
0!
b11 *
}
set activity_file [file join $scratch activity.vcd]
set handle [open $activity_file w]
puts -nonewline $handle $activity_text
close $handle

# Read a case file
proc case {name} {
    global cases
    return [flow::slurp [file join $cases $name]]
}

# Expect an error
proc check_error {name script} {
    set code [catch {uplevel 1 $script} message]
    check $name [expr {$code == 1}] "(no error raised)"
}

# Compare two numbers
proc near {value expected {tolerance 1e-6}} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# Known answers
puts "flow: known answers"
check "route violations" [expr {[flow::route_violations [case flow_route.json]] == 3}]
check "cell area" [near [flow::metric [case flow_final.json] finish__design__instance__area__stdcell] 3846.53]
check "die area" [near [flow::metric [case flow_final.json] finish__design__die__area] 16266.5]
check "setup slack" [near [flow::worst_slack [case flow_setup.rpt] max] 0.1303]
check "hold slack" [near [flow::worst_slack [case flow_hold.rpt] min] 0.1199]
set delay [flow::clock_to_output [case flow_setup.rpt]]
check "clock to output" [near $delay [expr {4.7157 - 3.846}]] $delay
set power [flow::total_power_uw [case flow_power.rpt]]
check "total power" [near $power 519.494 0.001] $power
check "annotation complete" [expr {[flow::check_annotation [case flow_power.rpt]] eq {34 37}}]

# Swapped signs
puts "flow: swapped signs"
check "negative setup slack" [near [flow::worst_slack [case flow_setup_late.rpt] max] -0.2170]
check "negative hold slack" [near [flow::worst_slack [case flow_hold_negative.rpt] min] -0.0420]
set delay [flow::clock_to_output [case flow_setup_late.rpt]]
check "late clock to output" [near $delay 1.2170] $delay
check_error "setup read as hold" {flow::worst_slack [case flow_setup.rpt] min}

# Missing and garbled reports
puts "flow: missing and garbled reports"
check_error "missing report" {flow::slurp [file join $cases flow_nothing.rpt]}
check_error "garbled slack" {flow::worst_slack [case flow_setup_garbled.rpt] max}
check_error "path without arrival" {flow::clock_to_output [case flow_setup_garbled.rpt]}
check_error "path to a register" {flow::clock_to_output [case flow_hold.rpt]}
check_error "two slack lines" {flow::worst_slack "[case flow_setup.rpt]\n[case flow_setup.rpt]" max}
check_error "infinite slack" {flow::worst_slack "worst slack max INF\n" max}
check_error "power without total" {flow::total_power_uw [case flow_power_truncated.rpt]}
check_error "power columns garbled" {flow::total_power_uw [string map {5.194940e-04 5.19x4940e-04} [case flow_power.rpt]]}
check_error "power not adding up" {flow::total_power_uw [string map {5.194940e-04 9.194940e-04} [case flow_power.rpt]]}
check_error "registers unannotated" {flow::check_annotation [string map {"annotated 37 of" "annotated 0 of"} [case flow_power.rpt]]}
check_error "ports unannotated" {flow::check_annotation [regsub -line {^vcd\s+34} [case flow_power.rpt] "vcd 0"]}
check_error "annotation missing" {flow::check_annotation [case flow_setup.rpt]}
check_error "vcd clock differs" {flow::check_annotation "[case flow_power.rpt]\n\[WARNING STA-1452\] clock clk vcd period 10.000 differs from SDC clock period 7.692"}
check_error "route count missing" {flow::route_violations [case flow_final.json]}
check_error "route json garbled" {flow::route_violations [string range [case flow_route.json] 0 40]}
check_error "route count negative" {flow::route_violations {{"detailedroute__route__drc_errors": -1}}}

# VCD activity
puts "flow: VCD activity"
set activity [flow::vcd_activity $activity_file]
set bits [dict get $activity bits]
check "vcd scope found" [expr {[dict get $activity scope] eq "bench/model/logic_core"}] [dict get $activity scope]
check "vcd duration" [near [dict get $activity duration] 20e-12 1e-18]
check "vcd clock" [expr {[dict get $bits clk] eq {4.0 0.5}}] [dict get $bits clk]
check "vcd bit 0 through x" [expr {[dict get $bits {state[0]}] eq {3.0 0.25}}] [dict get $bits {state[0]}]
check "vcd bit 1 through x" [expr {[dict get $bits {state[1]}] eq {2.0 0.25}}] [dict get $bits {state[1]}]
check "vcd padded x" [expr {[dict get $bits {state[3]}] eq {1.0 0.0}}] [dict get $bits {state[3]}]
check "vcd attached range" [expr {[dict get $bits {reset_sync[0]}] eq {0.5 0.5}}] [dict get $bits {reset_sync[0]}]
check "vcd constant" [expr {[lindex [dict get $bits comp_p] 0] == 0}]
check "vcd real skipped" [expr {![dict exists $bits level]}]
check_error "vcd wrong scope" {flow::vcd_activity $activity_file bench/model}
check_error "vcd clock period" {flow::write_activity [file join $scratch activity.tcl] $activity}
set copy [file join $scratch two_scopes.vcd]
set handle [open $copy w]
puts -nonewline $handle [string map {"$scope module bench $end" "$scope module bench $end\n$scope module spare $end\n$var wire 1 ! clk $end\n$var wire 1 \" rst_n $end\n$var wire 1 # comp_p $end\n$var wire 1 $ comp_n $end\n$var reg 1 % sample $end\n$var reg 9 & dac_down \[8:0\] $end\n$var reg 9 ' dac_up \[8:0\] $end\n$var reg 10 ( code \[9:0\] $end\n$var reg 1 ) valid $end\n$var reg 4 * state \[3:0\] $end\n$var reg 2 + reset_sync \[1:0\] $end\n$var reg 1 , armed $end\n$upscope $end"} $activity_text]
close $handle
check_error "vcd two scopes" {flow::vcd_activity $copy}
set garbled [file join $scratch garbled.vcd]
set handle [open $garbled w]
puts -nonewline $handle [string map {"b10 *" "b1q *"} $activity_text]
close $handle
check_error "vcd garbled value" {flow::vcd_activity $garbled}
set handle [open $garbled w]
puts -nonewline $handle [string map {"#15" "#8"} $activity_text]
close $handle
check_error "vcd time backwards" {flow::vcd_activity $garbled}
set handle [open $garbled w]
puts -nonewline $handle [string range $activity_text 0 300]
close $handle
check_error "vcd cut in its header" {flow::vcd_activity $garbled}
check "vcd scope given" [expr {[dict get [flow::vcd_activity $copy bench/model/logic_core] scope] eq "bench/model/logic_core"}]

# Whole report reading
# Build run folders from the cases and read them as flow.tcl --report-only.
puts "flow: run folders"
proc make_run {name {skip ""} {replace {}}} {
    global scratch
    set run [file join $scratch $name]
    set logs [flow::folder $run logs]
    file mkdir $logs [file join $run analysis]
    set files [dict create \
        [file join $logs 5_2_route.json] flow_route.json \
        [file join $logs 6_report.json] flow_final.json \
        [file join $run analysis setup_slow.rpt] flow_setup.rpt \
        [file join $run analysis hold_fast.rpt] flow_hold.rpt \
        [file join $run analysis power_typical.rpt] flow_power.rpt]
    dict for {path source} $files {
        if {$source eq $skip} {
            continue
        }
        if {[dict exists $replace $source]} {
            set source [dict get $replace $source]
        }
        file copy -force [file join $::cases $source] $path
    }
    close [open [file join $run analysis power_typical.log] w]
    return $run
}

# Run flow.tcl on a run folder
proc read_run {run} {
    global root
    set code [catch {exec tclsh [file join $root scripts flow.tcl] --report-only --run $run 2>@1} output]
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return [list $code $figures $output]
}

lassign [read_run [make_run good]] code figures output
check "good run exits 0" [expr {$code == 0}] $output
set expected [dict create route_violations 3 setup_slack_ns 0.1303 hold_slack_ns 0.1199 \
    clock_to_output_ns 0.8697 area_um2 3846.5 die_area_um2 16266.5 power_uw 519.5]
check "good run figures" [expr {$figures eq $expected}] $figures

lassign [read_run [make_run late "" {flow_setup.rpt flow_setup_late.rpt}]] code figures output
check "late run exits 0" [expr {$code == 0}] $output
check "late run negative slack" [expr {[dict get $figures setup_slack_ns] eq "-0.2170"}]
check "late run over budget" [string match "*exceeds the 1.0 ns budget*" $output] $output

lassign [read_run [make_run no_power flow_power.rpt]] code figures output
check "missing power fails" [expr {$code != 0}] $output
check "missing power unprinted" [expr {![dict exists $figures power_uw]}]
check "missing power keeps others" [dict exists $figures setup_slack_ns]

lassign [read_run [make_run garbled "" {flow_setup.rpt flow_setup_garbled.rpt}]] code figures output
check "garbled setup fails" [expr {$code != 0}] $output
check "garbled setup unprinted" [expr {![dict exists $figures setup_slack_ns] && ![dict exists $figures clock_to_output_ns]}]

lassign [read_run [make_run no_route flow_route.json]] code figures output
check "missing route fails" [expr {$code != 0 && ![dict exists $figures route_violations]}] $output

lassign [read_run [file join $scratch empty]] code figures output
check "empty folder fails" [expr {$code != 0 && [dict size $figures] == 0}] $output

file delete -force $scratch
puts "flow: $passed passed, $failed failed"
exit [expr {$failed > 0}]
