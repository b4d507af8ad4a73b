#!/usr/bin/env tclsh
# Sign-off of every configuration

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

# Configurations and their commands
# Each argument is one whole sign-off command, as the Makefile gives it.
if {$argc == 0} {
    puts stderr "usage: tclsh scripts/signoff.tcl {signoff run signoff/NAME.toml -j N} ..."
    exit 2
}
set configs {}
foreach argument $argv {
    if {![regexp {^signoff run signoff/(\w+)\.toml( .*)?$} $argument -> name]} {
        puts stderr "signoff: not a sign-off command: $argument"
        exit 2
    }
    lappend configs $name $argument
}

# Start every configuration
# bash's time gives each call's wall time and the CPU time of all that it ran.
set start [clock seconds]
foreach {name signoff_command} $configs {
    set log build/signoff_$name.log
    file mkdir build
    set command "TIMEFORMAT='time_seconds %R %U %S'; { time $signoff_command; } > $log 2>&1"
    puts "signoff: starting $signoff_command, log in $log"
    set pipe($name) [open |[list bash -c $command] r]
    fconfigure $pipe($name) -blocking 0
    set done($name) 0
}

# Wait, printing what is still running once a minute
set next [expr {$start + 60}]
while 1 {
    set running {}
    foreach {name signoff_command} $configs {
        if {$done($name)} {
            continue
        }
        read $pipe($name)
        if {[eof $pipe($name)]} {
            fconfigure $pipe($name) -blocking 1
            set status($name) [catch {close $pipe($name)}]
            set done($name) 1
            puts "signoff: signoff/$name.toml finished after [expr {[clock seconds] - $start}] s"
        } else {
            lappend running $name
        }
    }
    if {[llength $running] == 0} {
        break
    }
    if {[clock seconds] >= $next} {
        puts "signoff: [expr {[clock seconds] - $start}] s, still running: [join $running {, }]"
        set next [expr {[clock seconds] + 60}]
    }
    after 2000
}

# Print each log and its verdict
set failed 0
set total_cpu 0.0
set timings {}
foreach {name signoff_command} $configs {
    set handle [open build/signoff_$name.log r]
    set text [read $handle]
    close $handle
    set timing ""
    regexp {time_seconds (\S+) (\S+) (\S+)} $text -> wall user system
    set body [regsub {time_seconds [^\n]*\n?} $text ""]
    puts "==== signoff/$name.toml"
    puts [string trimright $body]
    if {[info exists wall]} {
        set line [format "signoff/%s.toml took %.0f s wall and %.0f CPU-seconds" $name $wall [expr {$user + $system}]]
        puts "signoff: $line"
        lappend timings $line
        set total_cpu [expr {$total_cpu + $user + $system}]
        unset wall
    } else {
        lappend timings "signoff/$name.toml printed no time"
    }
    if {$status($name)} {
        set failed 1
    }
}
set line [format "all configurations took %d s wall and %.0f CPU-seconds" [expr {[clock seconds] - $start}] $total_cpu]
puts "signoff: $line"
lappend timings $line

# List the CPU time of each bench
# Add the wall and CPU time of each configuration below the list.
if {[catch {exec tclsh scripts/ci_time.tcl >@ stdout 2>@ stderr} message]} {
    puts "signoff: the CPU time list failed: $message"
} else {
    set handle [open build/ci_time.txt a]
    puts $handle ""
    puts $handle [join $timings \n]
    close $handle
}

# Repeat the verdicts last
foreach {name signoff_command} $configs {
    set lines [split [string trim [exec tail -n 3 build/signoff_$name.log]] \n]
    set verdict "no verdict"
    foreach line $lines {
        if {[string match SIGNOFF* $line]} {
            set verdict $line
        }
    }
    puts "signoff/$name.toml: $verdict"
}
exit $failed
