#!/usr/bin/env tclsh
# CPU time of each sign-off bench

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set configs {ransca comparator bootstrap_switch}
set output build/ci_time.txt
if {$argc == 1} {
    set output [lindex $argv 0]
}

# Read the CPU time of one run
# Every bench deck ends with rusage, whose analysis time is the run's CPU time. A command
# bench prints its own CPU time and that of all it started (scripts/cpu.tcl) in its
# command.log, which then stands for the whole folder.
proc analysis_seconds {log} {
    set handle [open $log r]
    set text [read $handle]
    close $handle
    set seconds ""
    if {[file tail $log] eq "command.log"} {
        regexp {cpu: \S+ took (\S+) CPU-seconds} $text -> seconds
        return $seconds
    }
    foreach {match value} [regexp -all -inline {Total analysis time \(seconds\) = (\S+)} $text] {
        set seconds $value
    }
    return $seconds
}

# List the logs of the runs
# A folder with a command.log is one command run, whatever its deck left beside it.
proc run_logs {pattern} {
    set logs {}
    foreach folder [lsort [glob -nocomplain -type d $pattern]] {
        if {[file exists [file join $folder command.log]]} {
            lappend logs [file join $folder command.log]
        } elseif {[file exists [file join $folder run.log]]} {
            lappend logs [file join $folder run.log]
        }
    }
    return $logs
}

# Add up each bench at each corner
# Samples of one corner are added together. Fault reruns are listed apart.
set lines [list "CPU time of each sign-off bench, from the rusage line of every ngspice run or a command bench's own CPU line." ""]
set missing {}
foreach config $configs {
    foreach {kind pattern} [list run [file join build signoff $config spec * *] \
            fault [file join build signoff $config faults * run spec * *]] {
        array unset total
        array unset count
        foreach log [run_logs $pattern] {
            set parts [file split $log]
            set bench [lindex $parts end-2]
            set corner [regsub {_sample_\d+$} [lindex $parts end-1] ""]
            if {$kind eq "fault"} {
                set bench "[lindex $parts end-5] $bench"
            }
            set seconds [analysis_seconds $log]
            if {$seconds eq ""} {
                lappend missing $log
                continue
            }
            set key "$bench $corner"
            if {![info exists total($key)]} {
                set total($key) 0.0
                set count($key) 0
            }
            set total($key) [expr {$total($key) + $seconds}]
            incr count($key)
        }
        foreach key [lsort [array names total]] {
            lappend lines [format "%-16s %-6s %-40s %3d runs %8.0f s" $config $kind $key $count($key) $total($key)]
        }
    }
}
if {[llength $missing] > 0} {
    lappend lines "" "Runs without a CPU figure:"
    foreach log $missing {
        lappend lines "  $log"
    }
}
set handle [open $output w]
puts $handle [join $lines \n]
close $handle
puts [join $lines \n]
puts "ci_time: wrote $output"
