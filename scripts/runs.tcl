# Run helpers for the long make targets

namespace eval runs {
    variable started {}
}

# Start one signoff sim in the background
# bash's time adds up the user and system time of signoff and of the ngspice runs that it
# waits for, so the log ends with the CPU time of the whole call.
proc runs::start {name config benches corner out arguments} {
    variable started
    file mkdir [file dirname $out]
    set log $out.log
    set command "TIMEFORMAT='cpu_seconds %U %S'; { time signoff sim $config $benches --corner $corner --out $out $arguments; } > $log 2>&1"
    puts "$name: starting [join $benches {, }] at $corner, log in $log"
    set pipe [open |[list bash -c $command] r]
    fconfigure $pipe -blocking 0
    lappend started [dict create name $name pipe $pipe out $out log $log done 0 failed 0]
}

# Print how far each ngspice run is
# The converter and track decks print a progress line every 100 ns of simulated time.
proc runs::progress {name elapsed} {
    variable started
    foreach run $started {
        if {[dict get $run done]} {
            continue
        }
        foreach log [lsort [glob -nocomplain [file join [dict get $run out] spec * * run.log]]] {
            set last "no progress line yet"
            set handle [open $log r]
            foreach line [split [read $handle] \n] {
                if {[regexp {^progress: (.*)$} $line -> text]} {
                    set last $text
                }
            }
            close $handle
            set folder [file tail [file dirname $log]]
            set bench [file tail [file dirname [file dirname $log]]]
            puts "$name: [format %5.0f $elapsed] s, $bench $folder: $last"
        }
    }
}

# Wait for every started run
# Returns 1 if any failed. Progress is printed once a minute.
proc runs::wait {name} {
    variable started
    set start [clock seconds]
    set next [expr {$start + 60}]
    while 1 {
        set running 0
        set updated {}
        foreach run $started {
            if {![dict get $run done]} {
                set pipe [dict get $run pipe]
                read $pipe
                if {[eof $pipe]} {
                    fconfigure $pipe -blocking 1
                    if {[catch {close $pipe} message]} {
                        puts "$name: [dict get $run log] ended with an error: $message"
                        dict set run failed 1
                    } else {
                        puts "$name: [dict get $run log] finished"
                    }
                    dict set run done 1
                } else {
                    incr running
                }
            }
            lappend updated $run
        }
        set started $updated
        if {$running == 0} {
            break
        }
        if {[clock seconds] >= $next} {
            runs::progress $name [expr {[clock seconds] - $start}]
            set next [expr {[clock seconds] + 60}]
        }
        after 2000
    }
    set failed 0
    foreach run $started {
        if {[dict get $run failed]} {
            set failed 1
        }
    }
    return $failed
}

# Read a whole file
proc runs::read_file {path} {
    if {![file readable $path]} {
        error "runs: no readable file at $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Read the CPU time at the end of a log
proc runs::cpu_seconds {log} {
    if {![regexp {cpu_seconds (\S+) (\S+)} [runs::read_file $log] -> user system]} {
        error "runs: no CPU time in $log"
    }
    return [expr {$user + $system}]
}

# Read the figures that a post script printed
# Returns a dict of name to value. A missing file is an error, and so is one with no figure.
proc runs::figures {post_log} {
    set figures [dict create]
    foreach line [split [runs::read_file $post_log] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> figure value] && [string is double -strict $value]} {
            dict set figures $figure $value
        }
    }
    if {[dict size $figures] == 0} {
        error "runs: no figure in $post_log"
    }
    return $figures
}

# Write a record under runs/
proc runs::write_record {path lines} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    puts "runs: wrote $path"
}

# Write a configuration with other benches
# It keeps the part of signoff/ransca.toml before its first bench, so that the cells are
# simulated as sign-off simulates them. Each bench is a list of name, deck and post.
proc runs::bench_config {path benches} {
    set text [runs::read_file signoff/ransca.toml]
    set library [string range $text 0 [expr {[string first {[[bench]]} $text] - 1}]]
    foreach bench $benches {
        lassign $bench name deck post
        append library "\n\[\[bench\]\]\nname = \"$name\"\ndeck = \"$deck\"\npost = \"$post\"\nminutes = 120\n"
    }
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $library
    close $handle
    return $path
}

# Close a record with its misses and CPU time
# Writes the record, prints it and exits with failed.
proc runs::finish {record lines misses met_text cpu_log failed} {
    if {[llength $misses] == 0} {
        lappend lines $met_text
    } else {
        foreach miss $misses {
            lappend lines "miss: $miss"
        }
    }
    lappend lines [format "CPU time of the whole run: %.0f s" [runs::cpu_seconds $cpu_log]]
    runs::write_record $record $lines
    puts [join $lines \n]
    exit $failed
}
