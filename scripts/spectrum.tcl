# Tone spectrum figures
package require math::fourier
source [file join [file dirname [file normalize [info script]]] records.tcl]

namespace eval spectrum {
    variable number_pattern {^\s*[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?\s*$}
}

# Check and convert a record
# Every value is read as a decimal number, because Tcl's expr takes 010 for octal 8.
proc spectrum::decimal_values {values} {
    variable number_pattern
    set converted {}
    set index 0
    foreach value $values {
        if {![regexp $number_pattern $value]} {
            error "spectrum: sample $index is '$value', not a decimal number"
        }
        lappend converted [scan $value %g]
        incr index
    }
    return $converted
}

# One-sided power of bins 0 to N/2
proc spectrum::power {values} {
    set count [llength $values]
    set bins [math::fourier::dft $values]
    set half [expr {$count / 2}]
    set power {}
    for {set k 0} {$k <= $half} {incr k} {
        lassign [lindex $bins $k] re im
        set p [expr {($re * $re + $im * $im) / (double($count) * $count)}]
        if {$k != 0 && $k != $half} {
            set p [expr {2.0 * $p}]
        }
        lappend power $p
    }
    return $power
}

# Tone figures of a coherent record
# codes holds N samples, N a power of two of at least 64, and bin is the tone's bin.
# No window is applied. Returns sndr_db, sfdr_db and signal_dbfs, where full scale is a
# sine of 2^(bits-1) codes amplitude.
proc spectrum::tone_figures {codes bin {bits 10}} {
    set count [llength $codes]

    # Check the record
    if {$count < 64} {
        error "spectrum: record has $count samples, at least 64 needed"
    }
    if {($count & ($count - 1)) != 0} {
        error "spectrum: record length $count is not a power of two"
    }
    set half [expr {$count / 2}]
    if {![string is integer -strict $bin] || [scan $bin %d] < 1 || [scan $bin %d] >= $half} {
        error "spectrum: tone bin '$bin' lies outside 1 to [expr {$half - 1}]"
    }
    set bin [scan $bin %d]
    set values [spectrum::decimal_values $codes]

    # Transform
    set power [spectrum::power $values]
    set signal [lindex $power $bin]

    # Sum noise and distortion
    # Bin 0 is left out, bin N/2 is kept.
    set noise 0.0
    set spur 0.0
    set spur_bin 0
    for {set k 1} {$k <= $half} {incr k} {
        if {$k == $bin} {
            continue
        }
        set p [lindex $power $k]
        set noise [expr {$noise + $p}]
        if {$p > $spur} {
            set spur $p
            set spur_bin $k
        }
    }

    # Refuse a record whose tone is not the largest bin
    if {$spur >= $signal} {
        error "spectrum: tone bin $bin is not the largest bin (bin $spur_bin is), the record is garbled or the bin wrong"
    }

    # Form the figures
    # A record with no noise at all is held to 300 dB rather than failing on log(0).
    set floor [expr {$signal * 1e-30}]
    set full_scale [expr {pow(2.0, $bits - 1)}]
    return [dict create \
        sndr_db [expr {10.0 * log10($signal / max($noise, $floor))}] \
        sfdr_db [expr {10.0 * log10($signal / max($spur, $floor))}] \
        signal_dbfs [expr {10.0 * log10($signal / (0.5 * $full_scale * $full_scale))}] \
        spur_bin $spur_bin]
}

# Read a code file
# The file holds one number a line. Blank lines and lines that start with # are skipped.
proc spectrum::read_codes {path} {
    variable number_pattern
    set codes {}
    foreach line [records::values $path $number_pattern "a number" spectrum] {
        lappend codes [scan $line %g]
    }
    return $codes
}

# Run from the command line
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh spectrum.tcl FILE BIN"
        exit 2
    }
    lassign $argv path bin
    if {[catch {
        set codes [spectrum::read_codes $path]
        puts "spectrum: [llength $codes] codes read from $path, tone bin $bin"
        set figures [spectrum::tone_figures $codes $bin]
    } message]} {
        puts stderr $message
        exit 1
    }
    puts [format "spectrum: signal %.2f dBFS, largest spur in bin %d" \
        [dict get $figures signal_dbfs] [dict get $figures spur_bin]]
    puts [format "sndr_db = %.2f" [dict get $figures sndr_db]]
    puts [format "sfdr_db = %.2f" [dict get $figures sfdr_db]]
}
