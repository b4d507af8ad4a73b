# Measurement library
package require math::fourier

namespace eval measure {}

# Read a table
# The file is ngspice wrdata output with wr_singlescale and wr_vecnames set: one header
# line of vector names, then one row of numbers a time point. Anything else is an error.
proc measure::read_table {path} {
    if {![file readable $path]} {
        error "measure: no readable table at $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set lines [split [string trim $text] \n]
    if {[llength $lines] < 3} {
        error "measure: table $path has fewer than two rows"
    }

    # Parse the header
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set width [llength $names]
    if {$width < 2} {
        error "measure: table $path has no header of vector names"
    }
    foreach name $names {
        if {[string is double -strict $name]} {
            error "measure: table $path header holds a number ($name), not a name"
        }
    }

    # Parse the rows
    for {set i 0} {$i < $width} {incr i} {
        set column($i) {}
    }
    set row_number 1
    foreach line [lrange $lines 1 end] {
        incr row_number
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != $width} {
            error "measure: table $path row $row_number has [llength $values] values, expected $width"
        }
        set i 0
        foreach value $values {
            if {![string is double -strict $value]} {
                error "measure: table $path row $row_number holds '$value', not a number"
            }
            lappend column($i) $value
            incr i
        }
    }
    set columns {}
    for {set i 0} {$i < $width} {incr i} {
        lappend columns $column($i)
    }

    # Check time order
    set previous -Inf
    foreach t [lindex $columns 0] {
        if {$t < $previous} {
            error "measure: table $path time runs backwards at $t"
        }
        set previous $t
    }
    return [dict create names $names columns $columns]
}

# Fetch one column by name
proc measure::column {table name} {
    set index [lsearch -exact [dict get $table names] $name]
    if {$index < 0} {
        error "measure: column '$name' is missing (have: [dict get $table names])"
    }
    return [lindex [dict get $table columns] $index]
}

# Interpolate a value at one time
proc measure::value_at {times values t} {
    set count [llength $times]
    if {$t < [lindex $times 0] || $t > [lindex $times end]} {
        error "measure: time $t lies outside the record"
    }

    # Bisect for the interval
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# Find threshold crossings
# direction is rise or fall. Times are interpolated between points.
proc measure::crossings {times values level direction} {
    if {$direction ni {rise fall}} {
        error "measure: direction must be rise or fall, not '$direction'"
    }
    set found {}
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        set rising [expr {$v0 < $level && $v1 >= $level}]
        set falling [expr {$v0 > $level && $v1 <= $level}]
        if {($direction eq "rise" && $rising) || ($direction eq "fall" && $falling)} {
            lappend found [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return $found
}

# First element above a time
proc measure::first_after {list t} {
    foreach item $list {
        if {$item > $t} {
            return $item
        }
    }
    return {}
}

# Power spectrum of a coherent record
# Returns the power of bins 0 to N/2, one-sided, for a record whose length is a power of two.
proc measure::spectrum {samples} {
    set count [llength $samples]
    if {$count < 8 || ($count & ($count - 1)) != 0} {
        error "measure: record length $count is not a power of two of at least 8"
    }
    foreach value $samples {
        if {![string is double -strict $value]} {
            error "measure: record holds '$value', not a number"
        }
    }
    set bins [math::fourier::dft $samples]
    set half [expr {$count / 2}]
    set power {}
    for {set k 0} {$k <= $half} {incr k} {
        lassign [lindex $bins $k] re im
        set magnitude2 [expr {($re * $re + $im * $im) / double($count * $count)}]
        if {$k != 0 && $k != $half} {
            set magnitude2 [expr {2.0 * $magnitude2}]
        }
        lappend power $magnitude2
    }
    return $power
}

# Tone figures of a coherent record
# Returns a dict of sndr_db and sfdr_db. DC is left out of both. The tone must sit in
# one bin, so the record must be coherent.
proc measure::tone_figures {samples bin} {
    set power [measure::spectrum $samples]
    set last [expr {[llength $power] - 1}]
    if {$bin < 1 || $bin >= $last} {
        error "measure: tone bin $bin lies outside 1 to [expr {$last - 1}]"
    }
    set signal [lindex $power $bin]
    if {$signal <= 0.0} {
        error "measure: no power in tone bin $bin"
    }

    # Sum noise and find the largest spur
    set noise 0.0
    set spur 0.0
    for {set k 1} {$k <= $last} {incr k} {
        if {$k == $bin} {
            continue
        }
        set p [lindex $power $k]
        set noise [expr {$noise + $p}]
        if {$p > $spur} {
            set spur $p
        }
    }
    set floor [expr {$signal * 1e-30}]
    set sndr [expr {10.0 * log10($signal / max($noise, $floor))}]
    set sfdr [expr {10.0 * log10($signal / max($spur, $floor))}]
    return [dict create sndr_db $sndr sfdr_db $sfdr signal_power $signal]
}

# Code error of one conversion
# held is the held top-plate difference, first_step the magnitude of the difference's
# move at the first DAC step (256 of the converter's own LSB). Code 512 lies just above
# a zero held difference, so the ideal code is floor(512 + held / lsb).
proc measure::code_error {held first_step code} {
    if {$first_step <= 0.0} {
        error "measure: first DAC step $first_step is not positive"
    }
    if {$code < 0 || $code > 1023 || $code != int($code)} {
        error "measure: code $code is not a 10-bit code"
    }
    set lsb [expr {$first_step / 256.0}]
    set position [expr {512.0 + $held / $lsb}]
    return [expr {abs($code + 0.5 - $position)}]
}

# Largest of a list
proc measure::worst {values} {
    if {[llength $values] == 0} {
        error "measure: nothing to take the worst of"
    }
    set worst [lindex $values 0]
    foreach value $values {
        if {$value > $worst} {
            set worst $value
        }
    }
    return $worst
}

# Largest excursion from a start value within a window
proc measure::excursion {times values start stop} {
    if {$stop <= $start} {
        error "measure: window $start to $stop is empty"
    }
    set reference [measure::value_at $times $values $start]
    set largest [expr {abs([measure::value_at $times $values $stop] - $reference)}]
    foreach t $times v $values {
        if {$t > $start && $t < $stop} {
            set move [expr {abs($v - $reference)}]
            if {$move > $largest} {
                set largest $move
            }
        }
    }
    return $largest
}

# Mean of a waveform over a window
# Trapezoids between the record's points, with the window's ends interpolated.
proc measure::mean_between {times values start stop} {
    if {$stop <= $start} {
        error "measure: window $start to $stop is empty"
    }
    set previous_t $start
    set previous_v [measure::value_at $times $values $start]
    set area 0.0
    foreach t $times v $values {
        if {$t > $start && $t < $stop} {
            set area [expr {$area + 0.5 * ($v + $previous_v) * ($t - $previous_t)}]
            set previous_t $t
            set previous_v $v
        }
    }
    set end_v [measure::value_at $times $values $stop]
    set area [expr {$area + 0.5 * ($end_v + $previous_v) * ($stop - $previous_t)}]
    return [expr {$area / ($stop - $start)}]
}

# Read a bus as an integer
# bits lists the column values of one time point, most significant first.
proc measure::bus_value {bits threshold} {
    set value 0
    foreach bit $bits {
        set value [expr {2 * $value + ($bit > $threshold ? 1 : 0)}]
    }
    return $value
}

# Count safe-operating warnings in an ngspice log
# Returns the number of distinct device and limit pairs that the kit's SWSOA checks
# reported. A missing log is an error, not a zero.
proc measure::soa_warnings {log} {
    if {![file readable $log]} {
        error "measure: no readable log at $log"
    }
    set handle [open $log r]
    set pairs [dict create]
    while {[gets $handle line] >= 0} {
        if {[regexp {(\S+): PSP103VA: (V[a-z]+)=\S+ has exceeded} $line -> device limit]} {
            dict incr pairs "$device $limit"
        }
    }
    close $handle
    return [dict size $pairs]
}

# Locate a testbench record
# The first argument names the record, else it lies in signoff's run folder.
proc measure::record_path {name arguments} {
    global env
    if {[llength $arguments] >= 1} {
        return [lindex $arguments 0]
    }
    if {[info exists env(SIGNOFF_DIR)]} {
        return [file join $env(SIGNOFF_DIR) $name]
    }
    error "measure: give the record path or set SIGNOFF_DIR"
}
