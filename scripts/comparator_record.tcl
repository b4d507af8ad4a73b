#!/usr/bin/env tclsh
# Comparator offset record

namespace eval comparator_record {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}
source [file join $comparator_record::root scripts runs.tcl]

# Read one figure of a sample's log
# The bench prints each figure once, at its end, so a second copy means a garbled log.
proc comparator_record::sample_figure {text name path} {
    set found [regexp -all -inline -line "^$name = (\\S+)\\s*$" $text]
    if {[llength $found] != 2} {
        error "[expr {[llength $found] / 2}] lines of $name in $path, one expected"
    }
    set value [lindex $found 1]
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        error "$name in $path is '$value', not a number"
    }
    return $value
}

# Read signoff's values table
# Returns a dict of where to value for one row.
proc comparator_record::table_values {path row} {
    set values [dict create]
    foreach line [split [runs::read_file $path] \n] {
        if {[regexp {^([^,]+),("[^"]*"|[^,]*),([^,]+),} $line -> name where value] && $name eq $row} {
            dict set values [string trim $where \"] $value
        }
    }
    return $values
}

# Summarise the samples
# Returns the mean and sigma of the offsets and the worst decision time with its sample
# number. sigma is about the mean with n - 1, as signoff computes its sigma statistic.
proc comparator_record::summary {offsets times} {
    set count [llength $offsets]
    if {$count < 2 || [llength $times] != $count} {
        error "$count offsets and [llength $times] decision times, two or more of each expected"
    }
    set sum 0.0
    foreach offset $offsets {
        set sum [expr {$sum + $offset}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach offset $offsets {
        set squares [expr {$squares + ($offset - $mean) ** 2}]
    }
    set worst [tcl::mathfunc::max {*}$times]
    return [dict create mean $mean sigma [expr {sqrt($squares / ($count - 1))}] \
        worst $worst worst_sample [expr {[lsearch -exact $times $worst] + 1}]]
}

# Run from the command line
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    cd $comparator_record::root
    fconfigure stdout -buffering line
    if {$argc > 1} {
        puts stderr "usage: tclsh scripts/comparator_record.tcl ?corner?"
        exit 2
    }
    set corner ss_1v08_m20
    if {$argc == 1} {
        set corner [lindex $argv 0]
    }
    if {$corner ni {tt ss_1v08_m20 ff_1v32_85}} {
        puts stderr "comparator_record: no corner '$corner', expected tt, ss_1v08_m20 or ff_1v32_85"
        exit 2
    }
    set samples 30
    set jobs 4
    set out build/comparator/$corner
    set log $out.log
    set layout build/layout/comparator.gds
    set record runs/comparator_$corner.txt
    set command [list signoff sim signoff/comparator.toml comparator --corner $corner \
        --samples $samples -j $jobs --out $out]

    # Check the drawn comparator
    # signoff extracts the comparator from this GDS, so a stale one would give old figures.
    if {![file exists $layout]} {
        puts stderr "comparator_record: no $layout, run make layout first"
        exit 1
    }
    if {[file mtime $layout] < [file mtime layout/comparator.tcl]} {
        puts stderr "comparator_record: $layout is older than layout/comparator.tcl, run make layout first"
        exit 1
    }

    # Run the mismatch samples
    # bash's time adds up signoff and the ngspice runs that it waits for.
    file mkdir [file dirname $out]
    puts "comparator_record: running [join $command], log in $log"
    set shell "TIMEFORMAT='cpu_seconds %U %S'; { time [join $command]; } > $log 2>&1"
    set pipe [open |[list bash -c $shell] r]
    fconfigure $pipe -blocking 0
    set start [clock seconds]
    set next [expr {$start + 30}]
    while 1 {
        read $pipe
        if {[eof $pipe]} {
            break
        }
        if {[clock seconds] >= $next} {
            set done 0
            foreach sample_log [glob -nocomplain [file join $out spec comparator * run.log]] {
                if {[regexp -line {^decision_ns = } [runs::read_file $sample_log]]} {
                    incr done
                }
            }
            puts "comparator_record: [expr {[clock seconds] - $start}] s, $done of $samples samples done"
            set next [expr {[clock seconds] + 30}]
        }
        after 2000
    }
    fconfigure $pipe -blocking 1
    if {[catch {close $pipe} message]} {
        puts stderr "comparator_record: signoff sim failed, see $log: $message"
        exit 1
    }
    puts "comparator_record: signoff sim finished after [expr {[clock seconds] - $start}] s"

    # Collect each sample
    set table [file join $out spec values.csv]
    if {[catch {
        set decisions [comparator_record::table_values $table comparator_decision]
        set sigmas [comparator_record::table_values $table comparator_offset]
        set offsets {}
        set times {}
        for {set k 1} {$k <= $samples} {incr k} {
            set sample_log [file join $out spec comparator ${corner}_sample_$k run.log]
            set text [runs::read_file $sample_log]
            set offset [comparator_record::sample_figure $text offset_mv $sample_log]
            set decision [comparator_record::sample_figure $text decision_ns $sample_log]

            # Compare with signoff's table
            set where "$corner sample $k"
            if {![dict exists $decisions $where]} {
                error "no comparator_decision of $where in $table"
            }
            set listed [dict get $decisions $where]
            if {abs($listed - $decision) > 1e-6 * abs($decision)} {
                error "$where: decision_ns $decision in $sample_log, $listed in $table"
            }
            lappend offsets $offset
            lappend times $decision
        }
        if {[dict size $decisions] != $samples} {
            error "$table lists [dict size $decisions] decision times, $samples expected"
        }
    } message]} {
        puts stderr "comparator_record: $message"
        exit 1
    }

    # Summarise
    set summary [comparator_record::summary $offsets $times]
    dict with summary {}

    # Check the sigma against signoff's
    set where "$corner, sigma of $samples samples"
    if {![dict exists $sigmas $where]} {
        puts stderr "comparator_record: no comparator_offset sigma '$where' in $table"
        exit 1
    }
    set listed_sigma [dict get $sigmas $where]
    if {abs($listed_sigma - $sigma) > 1e-4 * $sigma} {
        puts stderr "comparator_record: offset sigma $sigma from the logs, $listed_sigma in $table"
        exit 1
    }
    set cpu [runs::cpu_seconds $log]

    # Write the record
    set lines [list \
        "# Comparator offset and decision time at $corner, $samples fixed-seed mismatch samples." \
        "# Extracted comparator: signoff extracts it (C only) from $layout, which make layout draws." \
        "# Command: [join $command]" \
        "# Written by scripts/comparator_record.tcl from each sample's run.log, checked against spec/values.csv." \
        "# Decision time is from the clock edge to the latch output at 1 mV beyond the sample's own offset." \
        "# sample offset_mv decision_ns"]
    for {set k 0} {$k < $samples} {incr k} {
        lappend lines [format "%d %.4f %.4f" [expr {$k + 1}] [lindex $offsets $k] [lindex $times $k]]
    }
    lappend lines \
        [format "mean_offset_mv = %.4f" $mean] \
        [format "sigma_offset_mv = %.4f" $sigma] \
        [format "worst_decision_ns = %.4f" $worst] \
        "worst_decision_sample = $worst_sample" \
        [format "# CPU time of the run: %.0f s" $cpu]
    runs::write_record $record $lines
    puts [join [lrange $lines end-4 end] \n]
}
