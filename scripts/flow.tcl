#!/usr/bin/env tclsh
# SAR logic flow bench

package require Tcl 8.6
package require json

namespace eval flow {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable platform ihp-sg13g2
    variable design sar_logic
    variable period_ns 7.692

    # Liberty of each analysis corner
    # Slow and fast match SLOW_LIB_FILES and FAST_LIB_FILES in flow/config.mk.
    variable liberty {
        slow    sg13g2_stdcell_slow_1p08V_125C.lib
        fast    sg13g2_stdcell_fast_1p32V_m40C.lib
        typical sg13g2_stdcell_typ_1p20V_25C.lib
    }
    variable power_corner "typical Liberty (1.20 V, 25 C)"

    # Ports and registers of sar_logic
    # A VCD scope that holds all of these is the logic's instance.
    variable logic_names {clk rst_n comp_p comp_n sample dac_down dac_up code valid state reset_sync armed}
    variable switch_budget_ns 1.0
}

# Report progress
proc flow::say {text} {
    puts "flow: $text"
    flush stdout
}

# Check a number
proc flow::number {value what} {
    if {![string is double -strict $value] || [string match -nocase *inf* $value]
            || [string match -nocase *nan* $value]} {
        error "$what is not a number: \"$value\""
    }
    return [expr {double($value)}]
}

# Report parsing

# Read one flow metric
proc flow::metric {text key} {
    if {[catch {json::json2dict $text} metrics] || [catch {dict size $metrics}]} {
        error "the metrics file is not JSON"
    }
    if {![dict exists $metrics $key]} {
        error "the metrics file has no $key"
    }
    return [number [dict get $metrics $key] $key]
}

# Read the detailed-route violations
proc flow::route_violations {text} {
    set count [metric $text detailedroute__route__drc_errors]
    if {$count < 0 || $count != round($count)} {
        error "the violation count is not a count: $count"
    }
    return [expr {int($count)}]
}

# Read a worst slack
# kind is max for setup or min for hold. The line must appear exactly once.
proc flow::worst_slack {text kind} {
    set values {}
    foreach {line found value} [regexp -all -inline -line {^worst slack (\S+) (\S+)\s*$} $text] {
        if {$found eq $kind} {
            lappend values $value
        }
    }
    if {[llength $values] != 1} {
        error "expected one \"worst slack $kind\" line, found [llength $values]"
    }
    return [number [lindex $values 0] "worst $kind slack"]
}

# Read the clock-to-output delay
# Take the first path of a report_checks report, which must end at a switch
# output. The delay runs from the launching clock edge at the clk port to the
# data arrival, and the clock source latency of the port is zero.
proc flow::clock_to_output {text} {
    set end [string first "slack (" $text]
    if {$end < 0} {
        error "the path report has no slack line"
    }
    set path [string range $text 0 $end]
    if {![regexp -line {^Endpoint: (?:dac_down\[\d+\]|dac_up\[\d+\]|sample) \(output port} $path]} {
        error "the path report does not end at a switch output"
    }
    if {![regexp -line {^Path Type: max\s*$} $path]} {
        error "the path report is not a max path"
    }
    if {![regexp -line {^\s+(\S+)\s+(\S+)\s+clock \S+ \((?:rise|fall) edge\)\s*$} $path -> delay edge]} {
        error "the path report has no launching clock edge"
    }
    if {![regexp -line {^\s+(\S+)\s+data arrival time\s*$} $path -> arrival]} {
        error "the path report has no data arrival time"
    }
    set edge [number $edge "launching clock edge"]
    set arrival [number $arrival "data arrival time"]
    set delay [expr {$arrival - $edge}]
    if {$delay <= 0} {
        error "the clock-to-output delay is not positive: $delay"
    }
    return $delay
}

# Read the total power in uW
proc flow::total_power_uw {text} {
    set rows [regexp -all -inline -line {^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%\s*$} $text]
    if {[llength $rows] != 5} {
        error "expected one Total row in the power report, found [expr {[llength $rows] / 5}]"
    }
    lassign $rows line internal switching leakage total
    foreach part {internal switching leakage total} {
        set $part [number [set $part] "$part power"]
    }
    if {$total <= 0 || abs($internal + $switching + $leakage - $total) > 0.01 * $total} {
        error "the total power $total W does not add up"
    }
    return [expr {$total * 1e6}]
}

# Check the activity annotation
# The power session prints the port count, OpenSTA's annotation summary and
# the registers that took their activity from the VCD. Every port and every
# register must be annotated, and the VCD clock must match the SDC.
proc flow::check_annotation {text} {
    if {![regexp -line {^ports (\d+)\s*$} $text -> ports]} {
        error "the power report has no port count"
    }
    if {![regexp -line {^vcd\s+(\d+)\s*$} $text -> annotated]} {
        error "the power report has no VCD annotation count"
    }
    if {![regexp -line {^registers annotated (\d+) of (\d+)\s*$} $text -> registers total]} {
        error "the power report has no register annotation"
    }
    if {$annotated < $ports} {
        error "the VCD annotated $annotated pins, fewer than the $ports ports"
    }
    if {$total == 0 || $registers != $total} {
        error "the VCD annotated $registers of $total registers"
    }
    if {[regexp -line {^.*(?:differs from SDC clock period|has no vcd transitions).*$} $text line]} {
        error "the VCD clock does not match the SDC: $line"
    }
    return [list $annotated $registers]
}

# VCD reading

# Read a VCD header
# Scopes are joined by / and each variable is {code name width msb lsb}.
proc flow::vcd_header {channel} {
    set scopes [dict create]
    set stack {}
    set timescale ""
    set declaration {}
    while {[gets $channel line] >= 0} {
        foreach word [regexp -all -inline {\S+} $line] {
            if {$word ne {$end}} {
                lappend declaration $word
                continue
            }
            set words $declaration
            set declaration {}
            switch -- [lindex $words 0] {
                {$scope} {
                    lappend stack [lindex $words 2]
                    dict lappend scopes [join $stack /]
                }
                {$upscope} {
                    set stack [lrange $stack 0 end-1]
                }
                {$timescale} {
                    set timescale [join [lrange $words 1 end] ""]
                }
                {$var} {
                    lassign $words - type width code name range
                    if {$type ni {wire reg logic bit}} {
                        continue
                    }
                    # Split a range written onto the name
                    if {[regexp {^(.+?)(\[.*\])$} $name -> base attached]} {
                        set name $base
                        set range $attached
                    }
                    if {[regexp {^\[(-?\d+):(-?\d+)\]$} $range -> msb lsb]} {
                    } elseif {[regexp {^\[(-?\d+)\]$} $range -> msb]} {
                        set lsb $msb
                    } elseif {$width == 1} {
                        set msb ""
                        set lsb ""
                    } else {
                        set msb [expr {$width - 1}]
                        set lsb 0
                    }
                    dict lappend scopes [join $stack /] [list $code $name $width $msb $lsb]
                }
                {$enddefinitions} {
                    if {![regexp {^(\d+)(s|ms|us|ns|ps|fs)$} $timescale -> count unit]} {
                        error "the VCD timescale \"$timescale\" is not understood"
                    }
                    set unit_seconds [dict get {s 1 ms 1e-3 us 1e-6 ns 1e-9 ps 1e-12 fs 1e-15} $unit]
                    return [dict create scopes $scopes timescale [expr {$count * $unit_seconds}]]
                }
            }
        }
    }
    error "the VCD has no \$enddefinitions"
}

# List the logic's names missing from a scope
proc flow::vcd_missing {variables} {
    variable logic_names
    set names {}
    foreach variable $variables {
        lappend names [lindex $variable 1]
    }
    set missing {}
    foreach name $logic_names {
        if {$name ni $names} {
            lappend missing $name
        }
    }
    return $missing
}

# Find the logic's scope
proc flow::vcd_scope {scopes} {
    set found {}
    dict for {scope variables} $scopes {
        if {[llength [vcd_missing $variables]] == 0} {
            lappend found $scope
        }
    }
    if {[llength $found] != 1} {
        error "expected one VCD scope with sar_logic's ports and registers, found [llength $found]: $found"
    }
    return [lindex $found 0]
}

# Count one change of a variable
proc flow::count_bits {names values time} {
    upvar 1 value value since since high high transitions transitions
    set width [llength $names]
    # Extend a short vector with 0, or with its x or z
    set pad [string index $values 0]
    if {$pad ni {x z}} {
        set pad 0
    }
    while {[string length $values] < $width} {
        set values $pad$values
    }
    set values [string range $values end-[expr {$width - 1}] end]
    for {set index 0} {$index < $width} {incr index} {
        set bit [lindex $names $index]
        set new [string index $values $index]
        if {![info exists value($bit)]} {
            set value($bit) $new
            set since($bit) $time
            set high($bit) 0.0
            set transitions($bit) 0.0
            continue
        }
        set old $value($bit)
        if {$old eq "1"} {
            set high($bit) [expr {$high($bit) + $time - $since($bit)}]
        }
        if {$new ne $old} {
            if {$new in {x z} || $old in {x z}} {
                set transitions($bit) [expr {$transitions($bit) + 0.5}]
            } else {
                set transitions($bit) [expr {$transitions($bit) + 1.0}]
            }
        }
        set value($bit) $new
        set since($bit) $time
    }
}

# Count the activity of one scope
# Bits are counted as OpenSTA's read_vcd counts them. The first value counts
# nothing, and a change to or from x or z counts a half.
proc flow::vcd_activity {path {scope ""}} {
    set channel [open $path r]
    try {
        set header [vcd_header $channel]
        set scopes [dict get $header scopes]
        if {$scope eq ""} {
            set scope [vcd_scope $scopes]
        } elseif {![dict exists $scopes $scope]} {
            error "the VCD has no scope $scope"
        } elseif {[llength [vcd_missing [dict get $scopes $scope]]] > 0} {
            error "the VCD scope $scope lacks [vcd_missing [dict get $scopes $scope]]"
        }

        # Map codes to bits
        set bits [dict create]
        foreach variable [dict get $scopes $scope] {
            lassign $variable code name width msb lsb
            set names {}
            for {set index 0} {$index < $width} {incr index} {
                if {$msb eq ""} {
                    lappend names $name
                } elseif {$msb >= $lsb} {
                    lappend names "$name\[[expr {$msb - $index}]\]"
                } else {
                    lappend names "$name\[[expr {$msb + $index}]\]"
                }
            }
            dict lappend bits $code $names
        }

        # Count changes
        set time ""
        set first_time ""
        array set value {}
        array set since {}
        array set high {}
        array set transitions {}
        set vector ""
        set in_comment 0
        while {[gets $channel line] >= 0} {
            foreach word [regexp -all -inline {\S+} $line] {
                if {$in_comment} {
                    if {$word eq {$end}} {
                        set in_comment 0
                    }
                    continue
                }
                if {$vector ne ""} {
                    set code $word
                    set values $vector
                    set vector ""
                } else {
                    set head [string index $word 0]
                    switch -- $head {
                        "#" {
                            set next [number [string range $word 1 end] "VCD time"]
                            if {$time ne "" && $next < $time} {
                                error "the VCD time goes back to $next"
                            }
                            set time $next
                            if {$first_time eq ""} {
                                set first_time $time
                            }
                            continue
                        }
                        "$" {
                            if {$word eq {$comment}} {
                                set in_comment 1
                            }
                            continue
                        }
                        b - B {
                            set vector [string tolower [string range $word 1 end]]
                            continue
                        }
                        r - R {
                            set vector skip
                            continue
                        }
                        default {
                            set values [string tolower $head]
                            set code [string range $word 1 end]
                        }
                    }
                }
                if {$values eq "skip" || ![dict exists $bits $code]} {
                    continue
                }
                if {![regexp {^[01xz]+$} $values]} {
                    error "the VCD value \"$values\" of $code is garbled"
                }
                if {$time eq ""} {
                    error "the VCD changes a value before its first time"
                }
                foreach names [dict get $bits $code] {
                    count_bits $names $values $time
                }
            }
        }
    } finally {
        close $channel
    }

    # Close the counts at the last time
    if {$first_time eq "" || $time <= $first_time} {
        error "the VCD spans no time"
    }
    set span [expr {$time - $first_time}]
    set activity [dict create]
    foreach bit [array names value] {
        if {$value($bit) eq "1"} {
            set high($bit) [expr {$high($bit) + $time - $since($bit)}]
        }
        dict set activity $bit [list $transitions($bit) [expr {$high($bit) / $span}]]
    }
    return [dict create scope $scope \
        duration [expr {$span * [dict get $header timescale]}] bits $activity]
}

# Run folder

# Name the flow's folders
proc flow::folder {run kind} {
    variable platform
    variable design
    return [file join $run $kind $platform $design base]
}

# Write the routing tracks
# The cells' pins lie on a 0.48 um grid across and 0.42 um up, and the rows
# start on both grids, so every layer up to Metal5 takes those pitches.
proc flow::write_tracks {path} {
    set handle [open $path w]
    foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
        puts $handle "make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42"
    }
    puts $handle "make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28"
    puts $handle "make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0"
    close $handle
}

# Read the CPU time of this process and its children
# Linux counts it in ticks of 10 ms. Children count once they have been waited for.
proc flow::cpu_seconds {} {
    set handle [open /proc/self/stat r]
    set stat [read $handle]
    close $handle
    set fields [split [string trim [string range $stat [string last ")" $stat]+2 end]]]
    lassign [lrange $fields 11 14] user system children_user children_system
    return [expr {($user + $system + $children_user + $children_system) / 100.0}]
}

# Run a script with a changed environment
# changes maps each name to its value, or to {} to remove it. The names are put
# back one by one, because unsetting the whole env array cuts Tcl's link to
# the environment of later children.
proc flow::with_environment {changes body} {
    set saved [dict create]
    dict for {name value} $changes {
        if {[info exists ::env($name)]} {
            dict set saved $name [list 1 $::env($name)]
        } else {
            dict set saved $name [list 0 {}]
        }
        if {$value eq ""} {
            unset -nocomplain ::env($name)
        } else {
            set ::env($name) $value
        }
    }
    try {
        uplevel 1 $body
    } finally {
        dict for {name old} $saved {
            lassign $old existed value
            if {$existed} {
                set ::env($name) $value
            } else {
                unset -nocomplain ::env($name)
            }
        }
    }
}

# Run the stock flow
proc flow::run_flow {run flow_home} {
    variable root
    set command [list make -C $flow_home DESIGN_CONFIG=[file join $root flow config.mk] \
        WORK_HOME=$run NUM_CORES=1]
    # Keep the caller's make options out of the flow, and give Yosys's abc a
    # short TMPDIR, without which it can hang.
    set changes [dict create MAKEFLAGS {} MFLAGS {} MAKELEVEL {} TMPDIR /tmp FLOW_HOME $flow_home]
    set log [open [file join $run flow.log] w]
    try {
        with_environment $changes {
            set pipe [open |[concat $command [list 2>@1]] r]
        }
        while {[gets $pipe line] >= 0} {
            puts $log $line
            if {[regexp {scripts/flow\.sh (\S+)} $line -> step]
                    || [regexp {scripts/synth\.sh \S+/(\S+)\.tcl} $line -> step]} {
                say "step $step"
            } elseif {[regexp {def2stream} $line] && ![info exists merged]} {
                set merged 1
                say "step 6_1_merge"
            }
        }
        if {[catch {close $pipe}]} {
            error "the stock flow failed, see [file join $run flow.log]"
        }
    } finally {
        close $log
    }
}

# Make the activity VCD
# The logic bench's own figures stay in its log, so that they are not read as
# this bench's.
proc flow::make_vcd {run} {
    variable root
    set script [file join $root scripts logic.tcl]
    if {![file exists $script]} {
        error "no VCD was given and scripts/logic.tcl does not exist"
    }
    set folder [file join $run activity]
    file mkdir $folder
    set vcd [file join $folder sar_logic.vcd]
    say "activity from scripts/logic.tcl --vcd"
    with_environment [dict create SIGNOFF_DIR $folder] {
        set failed [catch {exec tclsh $script --vcd $vcd > [file join $folder logic.log] 2>@1}]
    }
    if {$failed} {
        error "scripts/logic.tcl failed, see [file join $folder logic.log]"
    }
    if {![file exists $vcd] || [file size $vcd] == 0} {
        error "scripts/logic.tcl wrote no VCD"
    }
    return $vcd
}

# Write the activity of every bit
# Write a Tcl dict of RTL bit name to density (transitions per ns) and duty.
# OpenSTA's read_vcd annotates the ports only, because the RTL names of the
# registers are not pins of the routed netlist, so the power session gives each
# register's output pin the activity of its RTL name.
proc flow::write_activity {path activity} {
    variable period_ns
    set duration_ns [expr {[dict get $activity duration] * 1e9}]
    set bits [dict get $activity bits]
    if {![dict exists $bits clk]} {
        error "the VCD scope has no clk"
    }
    set clock_transitions [lindex [dict get $bits clk] 0]
    if {$clock_transitions < 4} {
        error "the VCD clock barely moves"
    }
    set vcd_period [expr {2.0 * $duration_ns / $clock_transitions}]
    if {abs($vcd_period - $period_ns) > 0.01 * $period_ns} {
        error "the VCD clock period [format %.4f $vcd_period] ns is not the SDC's $period_ns ns"
    }
    say "activity of [dict get $activity scope] over [expr {round($clock_transitions / 2.0)}] clock cycles"
    set lines {}
    dict for {bit counts} $bits {
        lassign $counts transitions duty
        lappend lines [list $bit [list [expr {$transitions / $duration_ns}] $duty]]
    }
    set handle [open $path w]
    puts $handle "set bit_activity \[dict create \\"
    foreach line [lsort $lines] {
        puts $handle "    $line \\"
    }
    puts $handle "\]"
    close $handle
}

# Analysis sessions

# Check setup at the slow corner
# The second report holds the worst path from the clk port to a switch output.
set flow::session_body(setup_slow) {
    report_worst_slack -max -digits 4 > @REPORT@
    report_checks -path_delay max -to [get_ports {dac_down[*] dac_up[*] sample}] \
        -format full_clock_expanded -digits 4 >> @REPORT@
    report_checks -path_delay max -group_path_count 5 -format full_clock_expanded \
        -digits 4 >> @REPORT@
    report_check_types -max_slew -max_capacitance -max_fanout -violators >> @REPORT@
}

# Check hold at the fast corner
set flow::session_body(hold_fast) {
    report_worst_slack -min -digits 4 > @REPORT@
    report_checks -path_delay min -group_path_count 5 -format full_clock_expanded \
        -digits 4 >> @REPORT@
}

# Report power at the typical corner
# Annotate the ports from the VCD, then give each register's output pin the
# activity of its RTL name, which yosys keeps ahead of a "$_" suffix.
set flow::session_body(power_typical) {
    set handle [open @REPORT@ w]
    puts $handle "ports [expr {[llength [all_inputs]] + [llength [all_outputs]]}]"
    close $handle
    read_vcd -scope @SCOPE@ @VCD@
    source @ACTIVITY@
    set annotated 0
    set registers [all_registers -cells]
    foreach cell $registers {
        set name [string map {\\ {}} [get_full_name $cell]]
        if {[regexp {^(.+)\$_\w+$} $name -> base]
                && [dict exists $bit_activity $base]} {
            lassign [dict get $bit_activity $base] density duty
            set_power_activity -pins [get_pins -of_objects $cell -filter "direction == output"] \
                -density $density -duty $duty
            incr annotated
        }
    }
    set handle [open @REPORT@ a]
    puts $handle "registers annotated $annotated of [llength $registers]"
    close $handle
    report_activity_annotation >> @REPORT@
    report_power -digits 6 >> @REPORT@
}

# Run one analysis session
# Load one Liberty corner with the routed design, the flow's extracted
# parasitics and the project's SDC with the propagated clock.
proc flow::run_session {run flow_home name corner {values {}}} {
    variable root
    variable platform
    variable liberty
    variable session_body
    set folder [file join $run analysis]
    file mkdir $folder
    set results [folder $run results]
    set script [file join $folder $name.tcl]
    set log [file join $folder $name.log]
    set report [file join $folder $name.rpt]
    file delete $report
    set handle [open $script w]
    puts $handle "read_liberty [list [file join $flow_home platforms $platform lib [dict get $liberty $corner]]]"
    puts $handle "read_db [list [file join $results 6_final.odb]]"
    puts $handle "read_spef [list [file join $results 6_final.spef]]"
    puts $handle "set ::clock_tree_built 1"
    puts $handle "read_sdc [list [file join $root flow constraint.sdc]]"
    set map [list @REPORT@ [list $report]]
    dict for {key value} $values {
        lappend map @$key@ [list $value]
    }
    puts $handle [string map $map $session_body($name)]
    close $handle
    say "analysis $name"
    # Keep a failed session's report from being read
    if {[catch {exec openroad -no_init -no_splash -threads 1 -exit $script > $log 2>@1}]} {
        if {[file exists $report]} {
            file rename -force $report $report.failed
        }
        error "the $name session failed, see $log"
    }
}

# Figures

# Read a whole file
proc flow::slurp {path} {
    if {![file isfile $path]} {
        error "missing report [file tail $path]"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Print the figures of a run folder
proc flow::read_figures {run} {
    variable switch_budget_ns
    variable power_corner
    set logs [folder $run logs]
    set analysis [file join $run analysis]
    set failures {}
    set figures {
        route_violations {
            route_violations [slurp [file join $logs 5_2_route.json]]
        } %d
        setup_slack_ns {
            worst_slack [slurp [file join $analysis setup_slow.rpt]] max
        } %.4f
        hold_slack_ns {
            worst_slack [slurp [file join $analysis hold_fast.rpt]] min
        } %.4f
        clock_to_output_ns {
            set text [slurp [file join $analysis setup_slow.rpt]]
            set start [string first "Startpoint:" $text]
            if {$start < 0} {
                error "the setup report has no path"
            }
            clock_to_output [string range $text $start end]
        } %.4f
        area_um2 {
            metric [slurp [file join $logs 6_report.json]] finish__design__instance__area__stdcell
        } %.1f
        die_area_um2 {
            metric [slurp [file join $logs 6_report.json]] finish__design__die__area
        } %.1f
        power_uw {
            set text [slurp [file join $analysis power_typical.rpt]]
            check_annotation "$text\n[slurp [file join $analysis power_typical.log]]"
            total_power_uw $text
        } %.1f
    }
    foreach {name script format} $figures {
        if {[catch {apply [list {logs analysis} $script ::flow] $logs $analysis} value]} {
            lappend failures "$name: $value"
            continue
        }
        puts "$name = [format $format $value]"
        if {$name eq "clock_to_output_ns" && $value > $switch_budget_ns} {
            say "the routed clock-to-output delay [format %.4f $value] ns exceeds the $switch_budget_ns ns budget"
        }
        if {$name eq "power_uw"} {
            say "power_uw is at the $power_corner, 130 MHz"
        }
    }
    return $failures
}

# Main

proc flow::main {arguments} {
    variable root
    set vcd [expr {[info exists ::env(FLOW_VCD)] ? $::env(FLOW_VCD) : ""}]
    set scope [expr {[info exists ::env(FLOW_VCD_SCOPE)] ? $::env(FLOW_VCD_SCOPE) : ""}]
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set run $::env(SIGNOFF_DIR)
    } else {
        set run [file join $root build flow]
    }
    set report_only 0

    # Read the options
    # FLOW_VCD and FLOW_VCD_SCOPE stand in for --vcd and --scope. Without a VCD the
    # logic bench writes one, and without a scope the one that holds sar_logic is taken.
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments option]
        switch -- $option {
            --vcd { set arguments [lassign $arguments vcd] }
            --scope { set arguments [lassign $arguments scope] }
            --run { set arguments [lassign $arguments run] }
            --report-only { set report_only 1 }
            default {
                puts stderr "usage: tclsh scripts/flow.tcl ?--vcd FILE? ?--scope SCOPE? ?--run DIR? ?--report-only?"
                return 2
            }
        }
    }
    set run [file normalize $run]
    if {$vcd ne ""} {
        set vcd [file normalize $vcd]
    }
    cd $root
    set failures {}

    if {!$report_only} {
        set flow_home [expr {[info exists ::env(FLOW_HOME)] ? $::env(FLOW_HOME) : "/opt/orfs/flow"}]
        if {![file exists [file join $flow_home Makefile]]} {
            puts stderr "flow: no stock flow at $flow_home"
            return 1
        }

        # Clear the run folder
        # Stale results would let make skip steps of a changed design.
        file mkdir $run
        foreach kind {logs objects reports results analysis activity} {
            file delete -force [file join $run $kind]
        }
        write_tracks [file join $run make_tracks.tcl]

        # Run the flow
        say "stock flow in $run"
        if {[catch {run_flow $run $flow_home} message]} {
            puts stderr "flow: $message"
            say "CPU time [format %.1f [cpu_seconds]] s"
            return 1
        }

        # Check timing
        foreach {name corner} {setup_slow slow hold_fast fast} {
            if {[catch {run_session $run $flow_home $name $corner} message]} {
                lappend failures $message
            }
        }

        # Analyse power
        if {[catch {
            if {$vcd eq ""} {
                set vcd [make_vcd $run]
            }
            set activity [vcd_activity $vcd $scope]
            set activity_file [file join $run analysis activity.tcl]
            write_activity $activity_file $activity
            run_session $run $flow_home power_typical typical [dict create \
                SCOPE [dict get $activity scope] VCD $vcd ACTIVITY $activity_file]
        } message]} {
            lappend failures "power: $message"
        }
    }

    # Print the figures
    lappend failures {*}[read_figures $run]
    if {!$report_only} {
        say "CPU time [format %.1f [cpu_seconds]] s"
    }
    foreach failure $failures {
        puts stderr "flow: $failure"
    }
    if {[llength $failures] > 0} {
        say "FAILED, [llength $failures] problems"
        return 1
    }
    say "done"
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set status [flow::main $::argv]
    source [file join $flow::root scripts cpu.tcl]
    cpu::report flow
    exit $status
}
