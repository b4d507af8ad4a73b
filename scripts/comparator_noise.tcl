#!/usr/bin/env tclsh
# Comparator noise estimate

namespace eval comparator_noise {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    variable log_names {noise_clock_edge noise_scan_step noise_observe noise_window
        noise_first_fraction noise_last_fraction noise_hold_drain noise_hold_regen noise_runs_done}
    variable probed_nets {drain_a drain_b regen_a regen_b}
    variable gain_file comparator_noise_gain.txt
    variable output_file comparator_noise_output.txt
}
source [file join [file dirname [file normalize [info script]]] model_blocks.tcl]

# Read one number
# Tcl takes nan, inf and hexadecimal as doubles, so the text is matched first.
proc comparator_noise::number {text where} {
    variable number_pattern
    if {![regexp $number_pattern $text]} {
        error "comparator_noise: $where holds '$text', not a number"
    }
    set value [expr {double($text)}]
    if {abs($value) > 1e300} {
        error "comparator_noise: $where holds '$text', out of range"
    }
    return $value
}

# Read a spectrum file
# The file is ngspice wrdata output with wr_singlescale and wr_vecnames set: a header
# "frequency NAME", then a frequency and a value a row, frequencies rising.
proc comparator_noise::read_spectrum {path name} {
    if {![file readable $path]} {
        error "comparator_noise: no readable spectrum at $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set lines [split [string trim $text] \n]
    if {[llength $lines] < 3} {
        error "comparator_noise: $path holds fewer than two rows"
    }

    # Check the header
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$header ne [list frequency $name]} {
        error "comparator_noise: $path starts with '[lindex $lines 0]', expected 'frequency $name'"
    }

    # Read the rows
    set frequencies {}
    set values {}
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2} {
            error "comparator_noise: $path row $row has [llength $fields] fields, expected 2"
        }
        set frequency [number [lindex $fields 0] "$path row $row"]
        set value [number [lindex $fields 1] "$path row $row"]
        if {$frequency <= 0} {
            error "comparator_noise: $path row $row has frequency $frequency"
        }
        if {[llength $frequencies] > 0 && $frequency <= [lindex $frequencies end]} {
            error "comparator_noise: $path row $row does not rise in frequency"
        }
        if {$value < 0} {
            error "comparator_noise: $path row $row holds a negative magnitude $value"
        }
        lappend frequencies $frequency
        lappend values $value
    }
    return [dict create frequencies $frequencies values $values]
}

# Refer the output noise to the input
proc comparator_noise::referred_density {output gain} {
    set output_frequencies [dict get $output frequencies]
    set gain_frequencies [dict get $gain frequencies]
    if {[llength $output_frequencies] != [llength $gain_frequencies]} {
        error "comparator_noise: the noise and gain runs have [llength $output_frequencies] and [llength $gain_frequencies] points"
    }
    set density {}
    foreach f_output $output_frequencies f_gain $gain_frequencies \
            noise [dict get $output values] magnitude [dict get $gain values] {
        if {abs($f_output - $f_gain) > 1e-6 * $f_output} {
            error "comparator_noise: the noise and gain runs differ in frequency at $f_output Hz"
        }
        if {$magnitude <= 0} {
            error "comparator_noise: the gain is $magnitude at $f_gain Hz"
        }
        lappend density [expr {$noise / $magnitude}]
    }
    return $density
}

# Weight of an integrator
proc comparator_noise::integrator_weight {frequency window} {
    set x [expr {acos(-1.0) * $frequency * $window}]
    if {abs($x) < 1e-8} {
        return 1.0
    }
    return [expr {pow(sin($x) / $x, 2)}]
}

# Integrate the weighted noise power
# The density is taken as a power law between the analysed points, and each interval is
# cut into pieces of at most 1/16 of the window's first null, so the lobes of the weight
# are followed on a coarse logarithmic grid. Nothing is added outside the analysed band.
# Returns the input-referred variance in V^2.
proc comparator_noise::window_variance {frequencies density window} {
    if {[llength $frequencies] < 2 || [llength $frequencies] != [llength $density]} {
        error "comparator_noise: the spectrum needs two or more points with one density each"
    }
    if {!($window > 0) || $window > 1e-3} {
        error "comparator_noise: the window is '$window' s"
    }
    set resolution [expr {1.0 / (16.0 * $window)}]
    set variance 0.0
    for {set i 0} {$i < [llength $frequencies] - 1} {incr i} {
        set f1 [lindex $frequencies $i]
        set f2 [lindex $frequencies $i+1]
        set p1 [expr {pow([lindex $density $i], 2)}]
        set p2 [expr {pow([lindex $density $i+1], 2)}]
        set pieces [expr {max(1, int(ceil(($f2 - $f1) / $resolution)))}]

        # Choose the interpolation
        # A power law needs both ends above zero, otherwise the power is taken as linear.
        set slope ""
        if {$p1 > 0 && $p2 > 0} {
            set slope [expr {log($p2 / $p1) / log($f2 / $f1)}]
        }

        # Sum the trapezoids
        set previous [expr {$p1 * [integrator_weight $f1 $window]}]
        for {set k 1} {$k <= $pieces} {incr k} {
            set f [expr {$f1 + ($f2 - $f1) * $k / double($pieces)}]
            if {$slope ne ""} {
                set p [expr {$p1 * pow($f / $f1, $slope)}]
            } else {
                set p [expr {$p1 + ($p2 - $p1) * ($f - $f1) / ($f2 - $f1)}]
            }
            set current [expr {$p * [integrator_weight $f $window]}]
            set variance [expr {$variance + 0.5 * ($previous + $current) * ($f2 - $f1) / $pieces}]
            set previous $current
        }
    }
    if {!($variance >= 0) || $variance > 1e300} {
        error "comparator_noise: the weighted noise power came out as $variance"
    }
    return $variance
}

# Input-referred rms noise
proc comparator_noise::input_rms {output gain window} {
    set density [referred_density $output $gain]
    return [expr {sqrt([window_variance [dict get $output frequencies] $density $window])}]
}

# Read the figures of the ngspice log
# Any line that speaks of an error fails the run, wherever it stands, because ngspice can
# print its error after a progress value on the same line. Every name of log_names must
# appear with a number.
proc comparator_noise::read_log {text} {
    variable log_names
    set figures [dict create]
    set row 0
    foreach line [split $text \n] {
        incr row
        if {[regexp -nocase {error|fatal|aborted|singular matrix|timestep too small} $line]} {
            error "comparator_noise: ngspice log line $row reads '[string trim $line]'"
        }
        if {[regexp {^\s*(noise_[a-z_0-9]+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set figures $name [number $value "ngspice log line $row ($name)"]
        }
    }
    foreach name $log_names {
        if {![dict exists $figures $name]} {
            error "comparator_noise: the ngspice log has no $name"
        }
    }
    return $figures
}

# Check the probed nets
# The deck reaches into the comparator by net name. An extracted netlist keeps the
# schematic's names only where signoff matched them, and ngspice would take a missing
# name as a new floating node, so each name must be a net of the subcircuit. Returns the
# comment line right above the subcircuit, where signoff notes an extraction.
proc comparator_noise::check_netlist {path} {
    variable probed_nets
    if {![file readable $path]} {
        error "comparator_noise: no readable netlist at $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set inside 0
    set nets [dict create]
    set note ""
    set previous ""
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} [string tolower $line]]
        if {[lrange $fields 0 1] eq {.subckt comparator}} {
            set inside 1
            if {[string match {\**} $previous]} {
                set note [string trim [string range $previous 1 end]]
            }
            continue
        }
        set previous [string trim $line]
        if {!$inside} {
            continue
        }
        if {[lindex $fields 0] eq ".ends"} {
            set inside 2
            break
        }
        foreach field [lrange $fields 1 end] {
            dict set nets $field 1
        }
    }
    if {$inside != 2} {
        error "comparator_noise: $path holds no whole comparator subcircuit"
    }
    foreach net $probed_nets {
        if {![dict exists $nets $net]} {
            error "comparator_noise: the comparator in $path has no net $net"
        }
    }
    return $note
}

# Fill the deck
proc comparator_noise::deck {header netlist} {
    variable root
    set handle [open [file join $root bench comparator_noise.sp] r]
    set text [read $handle]
    close $handle
    set text [string map [list @HEADER@ $header @NETLIST@ $netlist] $text]
    if {[regexp {@[A-Z_]+@} $text placeholder]} {
        error "comparator_noise: the deck leaves $placeholder unfilled"
    }
    return $text
}

# Write the run folder
proc comparator_noise::prepare {folder deck_text} {
    variable gain_file
    variable output_file
    model_blocks::write_spiceinit $folder
    set handle [open [file join $folder comparator_noise.sp] w]
    puts -nonewline $handle $deck_text
    close $handle

    # Remove old results
    # A data file left by an earlier run must not pass for this one.
    foreach name [list $gain_file $output_file comparator_noise.log] {
        file delete -force [file join $folder $name]
    }
}

# Run ngspice
proc comparator_noise::simulate {folder} {
    set log_path [file join $folder comparator_noise.log]
    set log [open $log_path w]
    set command [list sh -c {cd "$1" && exec ngspice -b comparator_noise.sp 2>&1} sh $folder]
    set pipe [open |$command r]
    while {[gets $pipe line] >= 0} {
        puts $log $line
        if {[regexp {^noise_tile_([0-9]+) = (\S+)} $line -> tile value]} {
            puts "comparator_noise: tile $tile sensitivity $value V/(V s)"
        } elseif {[regexp {^noise_(window|hold_drain|hold_regen|first_fraction|last_fraction) = (\S+)} $line -> name value]} {
            puts "comparator_noise: [string map {_ " "} $name] $value"
        }
    }
    close $log
    if {[catch {close $pipe} message]} {
        error "comparator_noise: ngspice failed in $folder ($message), see comparator_noise.log"
    }
    set handle [open $log_path r]
    set text [read $handle]
    close $handle
    return $text
}

# Run the estimate
proc comparator_noise::main {} {
    global env
    variable gain_file
    variable output_file

    # Read the environment
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "comparator_noise: $name is not set"
        }
    }
    set header [file normalize $env(SIGNOFF_HEADER)]
    set netlist [file normalize $env(SIGNOFF_NETLIST)]
    set folder [file normalize $env(SIGNOFF_DIR)]
    if {![file readable $header]} {
        error "comparator_noise: no readable header at $header"
    }
    if {![file isdirectory $folder]} {
        error "comparator_noise: no run folder at $folder"
    }
    set corner [expr {[info exists env(SIGNOFF_CORNER)] ? $env(SIGNOFF_CORNER) : "unnamed"}]
    puts "comparator_noise: corner $corner, run folder $folder"

    # Check the netlist
    set note [check_netlist $netlist]
    if {[string match -nocase *extracted* $note]} {
        puts "comparator_noise: the comparator netlist is extracted ($note) and has the probed nets"
    } else {
        puts "comparator_noise: the comparator netlist has no extraction note, so it is taken as the schematic, and has the probed nets"
    }

    # Simulate
    prepare $folder [deck $header $netlist]
    puts "comparator_noise: scanning the window, then the gain and noise runs"
    set started [clock milliseconds]
    set figures [read_log [simulate $folder]]
    puts [format "comparator_noise: ngspice done in %.1f s" [expr {([clock milliseconds] - $started) / 1000.0}]]

    # Check the ends of the scan
    foreach {name end} {noise_first_fraction start noise_last_fraction end} {
        set fraction [dict get $figures $name]
        if {$fraction > 0.3} {
            puts [format "comparator_noise: note: the sensitivity at the %s of the scan is still %.2f of its peak, so the window may be short" $end $fraction]
        }
    }

    # Integrate over the window
    set window [dict get $figures noise_window]
    set output [read_spectrum [file join $folder $output_file] onoise_spectrum]
    set gain [read_spectrum [file join $folder $gain_file] gain]
    set rms [input_rms $output $gain $window]
    set frequencies [dict get $output frequencies]
    puts [format "comparator_noise: window %.1f ps, band %.3g to %.3g Hz" \
        [expr {$window * 1e12}] [lindex $frequencies 0] [lindex $frequencies end]]
    puts [format "comparator_noise: gain to the integrating nodes %.2f at %.3g Hz" \
        [lindex [dict get $gain values] 0] [lindex [dict get $gain frequencies] 0]]
    puts "comparator_noise: this is an estimate from .noise at a held operating point, weighted by an integrator over the measured window, not a noise simulation of the clocked comparator"
    puts [format "comparator_noise_uv = %.1f" [expr {$rms * 1e6}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {comparator_noise::main} message]} {
        puts stderr $message
        puts stderr "comparator_noise: failed, no figure printed"
        exit 1
    }
    exit 0
}
