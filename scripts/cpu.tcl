# Process CPU time

namespace eval cpu {}

# CPU seconds of this process and of every child it has waited for
# Reads /proc/self/stat, whose fields 14 to 17 are utime, stime, cutime and cstime in
# clock ticks. A child's own waited-for children count in its cutime, so ngspice under
# sh counts too.
proc cpu::seconds {} {
    set handle [open /proc/self/stat r]
    set text [read $handle]
    close $handle
    set fields [split [string trim [string range $text [expr {[string last ")" $text] + 2}] end]]]
    set ticks 0
    foreach index {11 12 13 14} {
        incr ticks [lindex $fields $index]
    }
    set rate [exec getconf CLK_TCK]
    return [expr {double($ticks) / $rate}]
}

# Print the CPU time for scripts/ci_time.tcl
proc cpu::report {name} {
    puts [format "cpu: %s took %.1f CPU-seconds" $name [cpu::seconds]]
}
