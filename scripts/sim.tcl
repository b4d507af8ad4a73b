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
set benches {converter tone}
file mkdir runs build/sim
set record [file join runs sim_$corner.txt]

# Start both benches
# Each runs in its own output folder, one ngspice thread each. bash's time adds up the
# user and system time of signoff and the ngspice run that it waits for.
foreach bench $benches {
    set out build/sim/$bench.$corner
    set log build/sim/$bench.$corner.log
    set command "TIMEFORMAT='cpu_seconds %U %S'; { time signoff sim $config $bench --corner $corner --out $out; } > $log 2>&1"
    puts "sim: starting $bench at $corner, log in $log"
    set pipe($bench) [open |[list bash -c $command] r]
}

# Wait for both
set failed 0
foreach bench $benches {
    if {[catch {close $pipe($bench)} message]} {
        puts "sim: $bench at $corner failed: $message"
        set failed 1
    } else {
        puts "sim: $bench at $corner finished"
    }
}

# Collect figures and CPU time
set lines [list "Converter runs at $corner, schematic netlists with estimated wire loads." \
    "Written by scripts/sim.tcl (make sim CORNER=$corner)." ""]
foreach bench $benches {
    set handle [open build/sim/$bench.$corner.log r]
    set output [read $handle]
    close $handle
    puts $output
    if {![regexp "$bench $corner: (\[^\n\]*)" $output -> figures]} {
        puts stderr "sim: $bench printed no figures"
        exit 1
    }
    if {![regexp {cpu_seconds (\S+) (\S+)} $output -> user system]} {
        puts stderr "sim: no CPU time for $bench"
        exit 1
    }
    lappend lines "$bench: $figures"
    lappend lines [format "$bench CPU time: %.0f s" [expr {$user + $system}]]

    # Keep the post script's lines
    set post [file join build sim $bench.$corner spec $bench $corner post.log]
    if {[file readable $post]} {
        set handle [open $post r]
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
exit $failed
