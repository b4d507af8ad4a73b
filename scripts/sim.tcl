#!/usr/bin/env tclsh
# Converter runs at one corner

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
if {$argc != 1} {
    puts stderr "usage: tclsh scripts/sim.tcl CORNER"
    exit 2
}
set corner [lindex $argv 0]
set config bench/make_sim.toml
file mkdir runs
set record [file join runs sim_$corner.txt]
set lines [list "Converter runs at $corner, schematic netlists with estimated wire loads." \
    "Written by scripts/sim.tcl (make sim CORNER=$corner)." ""]

# Run one bench and time it
# bash's time adds up user and system time of signoff and the ngspice run it waits for.
proc run_bench {config bench corner} {
    puts "sim: running $bench at $corner"
    set command "TIMEFORMAT='cpu_seconds %U %S'; time signoff sim $config $bench --corner $corner"
    if {[catch {exec bash -c $command 2>@1} output]} {
        puts $output
        puts stderr "sim: $bench at $corner failed"
        exit 1
    }
    puts $output
    return $output
}

foreach bench {converter tone} {
    set output [run_bench $config $bench $corner]
    if {![regexp {cpu_seconds (\S+) (\S+)} $output -> user system]} {
        puts stderr "sim: no CPU time for $bench"
        exit 1
    }
    if {![regexp "$bench $corner: (\[^\n\]*)" $output -> figures]} {
        puts stderr "sim: $bench printed no figures"
        exit 1
    }
    lappend lines "$bench: $figures"
    lappend lines [format "$bench CPU time: %.0f s" [expr {$user + $system}]]

    # Keep the per-conversion lines of the post script
    set log [file join build signoff make_sim.sim.$bench spec $bench $corner post.log]
    if {[file readable $log]} {
        set handle [open $log r]
        foreach line [split [read $handle] \n] {
            if {[regexp {^(conversion |tone_post: codes|tone_post: lowest)} $line]} {
                lappend lines "  $line"
            }
        }
        close $handle
    }
    lappend lines ""
}

set handle [open $record w]
puts -nonewline $handle [join $lines \n]
close $handle
puts "sim: wrote $record"
