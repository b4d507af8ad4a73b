# Sine-histogram linearity

namespace eval linearity {}
source [file join [file dirname [file normalize [info script]]] records.tcl]

# Count each code
# A code must be a plain decimal integer, because Tcl's expr takes 010 for octal 8.
proc linearity::histogram {codes {bits 10}} {
    set size [expr {1 << $bits}]
    set top [expr {$size - 1}]
    set counts [lrepeat $size 0]
    set index 0
    foreach code $codes {
        if {![regexp {^-?(0|[1-9][0-9]*)$} $code]} {
            error "linearity: sample $index is '$code', not a decimal integer code"
        }
        if {$code < 0 || $code > $top} {
            error "linearity: sample $index is code $code, outside 0 to $top"
        }
        lset counts $code [expr {[lindex $counts $code] + 1}]
        incr index
    }
    return $counts
}

# Per-code DNL and INL
# Transition levels come from the cumulative histogram through the sine's cosine law
# (IEEE 1241 code density). Codes 0 and 2^bits-1 hold the overrange and are left out.
# INL is end-point: the INL of code k is the distance of its upper transition from the
# line through the first and last transitions, which is the sum of DNL over codes 1 to k.
# Returns lists codes, hits, dnl and inl over codes 1 to 2^bits-2, and the record's size.
proc linearity::profile {codes {bits 10}} {
    set size [expr {1 << $bits}]
    set top [expr {$size - 1}]

    # Check the record
    set total [llength $codes]
    set needed [expr {64 * $size}]
    if {$total < $needed} {
        error "linearity: record has $total samples, at least $needed needed"
    }
    set counts [linearity::histogram $codes $bits]
    if {[lindex $counts 0] == 0 || [lindex $counts $top] == 0} {
        error "linearity: code 0 hit [lindex $counts 0] times and code $top [lindex $counts $top] times, the sine must reach both ends"
    }

    # Place the transitions
    # Transition k lies between codes k-1 and k, in units of the sine's amplitude.
    set pi [expr {acos(-1.0)}]
    set below 0
    set levels {}
    for {set k 1} {$k <= $top} {incr k} {
        incr below [lindex $counts [expr {$k - 1}]]
        lappend levels [expr {-cos($pi * $below / double($total))}]
    }
    set mean_width [expr {([lindex $levels end] - [lindex $levels 0]) / double($top - 1)}]

    # Form DNL and INL
    set code_list {}
    set hits {}
    set dnl {}
    set inl {}
    set sum 0.0
    for {set k 1} {$k < $top} {incr k} {
        set width [expr {[lindex $levels $k] - [lindex $levels [expr {$k - 1}]]}]
        set step [expr {$width / $mean_width - 1.0}]
        set sum [expr {$sum + $step}]
        lappend code_list $k
        lappend hits [lindex $counts $k]
        lappend dnl $step
        lappend inl $sum
    }
    return [dict create codes $code_list hits $hits dnl $dnl inl $inl samples $total]
}

# Linearity figures
# inl_max_lsb is the largest INL magnitude. A missing code is an inner code never hit.
proc linearity::figures {codes {bits 10}} {
    set profile [linearity::profile $codes $bits]
    set dnl [dict get $profile dnl]
    set missing 0
    foreach count [dict get $profile hits] {
        if {$count == 0} {
            incr missing
        }
    }
    set inl_max 0.0
    foreach value [dict get $profile inl] {
        set inl_max [expr {max($inl_max, abs($value))}]
    }
    return [dict create \
        dnl_max_lsb [tcl::mathfunc::max {*}$dnl] \
        dnl_min_lsb [tcl::mathfunc::min {*}$dnl] \
        inl_max_lsb $inl_max \
        missing_codes $missing]
}

# Read a code file
# The file holds one code a line. Blank lines and lines that start with # are skipped.
proc linearity::read_codes {path} {
    set codes {}
    foreach line [records::values $path {^-?[0-9]+$} "an integer code" linearity] {
        lappend codes [scan $line %d]
    }
    return $codes
}

# Run from the command line
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh linearity.tcl FILE"
        exit 2
    }
    set path [lindex $argv 0]
    if {[catch {
        set codes [linearity::read_codes $path]
        puts "linearity: [llength $codes] codes read from $path"
        set figures [linearity::figures $codes]
    } message]} {
        puts stderr $message
        exit 1
    }
    puts [format "dnl_max_lsb = %.3f" [dict get $figures dnl_max_lsb]]
    puts [format "dnl_min_lsb = %.3f" [dict get $figures dnl_min_lsb]]
    puts [format "inl_max_lsb = %.3f" [dict get $figures inl_max_lsb]]
    puts "missing_codes = [dict get $figures missing_codes]"
}
