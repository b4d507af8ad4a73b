#!/usr/bin/env tclsh
# Spectrum tests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts spectrum.tcl]
source [file join $root tests check.tcl]
set script [file join $root scripts spectrum.tcl]

# Build a tone with harmonics
# harmonics lists order and level in dBc pairs. Samples are not quantised.
proc tone {count bin amplitude {harmonics {}} {phase 0.3}} {
    set pi [expr {acos(-1.0)}]
    set samples {}
    for {set n 0} {$n < $count} {incr n} {
        set angle [expr {2.0 * $pi * $bin * $n / $count + $phase}]
        set x [expr {512.0 + $amplitude * sin($angle)}]
        foreach {order level} $harmonics {
            set x [expr {$x + $amplitude * pow(10.0, $level / 20.0) * sin($order * $angle)}]
        }
        lappend samples $x
    }
    return $samples
}

# Quantise to 10-bit codes
proc quantise {samples} {
    set codes {}
    foreach x $samples {
        lappend codes [expr {min(1023, max(0, int(round($x))))}]
    }
    return $codes
}

# Add seeded white noise
# Box-Muller with a fixed seed, so every run draws the same noise.
proc add_noise {samples rms seed} {
    set pi [expr {acos(-1.0)}]
    expr {srand($seed)}
    set noisy {}
    foreach x $samples {
        set u [expr {1.0 - rand()}]
        set v [expr {rand()}]
        lappend noisy [expr {$x + $rms * sqrt(-2.0 * log($u)) * cos(2.0 * $pi * $v)}]
    }
    return $noisy
}

# Write a scratch code file
proc write_codes {name text} {
    set path [file join [file normalize /tmp] ransca_spectrum_test_[pid]_$name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Run the command line
proc run_script {arguments} {
    global script
    return [run_command $script $arguments]
}

# Ideal 10-bit quantiser
# A full-scale tone rounded to codes 0 to 1023 must give 6.02 * 10 + 1.76 = 61.96 dB.
puts "spectrum: ideal quantiser, 1024 points at bin 441"
set ideal [quantise [tone 1024 441 511.5]]
set start [clock microseconds]
set figures [spectrum::tone_figures $ideal 441]
set elapsed [expr {([clock microseconds] - $start) / 1e6}]
check_near "ideal 10-bit sndr" [dict get $figures sndr_db] 61.96 0.5
check_near "ideal 10-bit signal level" [dict get $figures signal_dbfs] 0.0 0.02
check "ideal 10-bit sfdr above sndr" [expr {[dict get $figures sfdr_db] > [dict get $figures sndr_db] + 5}]
check "transform time" [expr {$elapsed < 1.0}] "($elapsed s)"
puts [format "spectrum: 1024 points in %.3f s" $elapsed]

# Half amplitude
# Halving the tone must cost 6.02 dB of level and, with the same quantiser, about 6 dB of SNDR.
set half [quantise [tone 1024 441 255.75]]
set figures [spectrum::tone_figures $half 441]
check_near "half amplitude signal level" [dict get $figures signal_dbfs] -6.02 0.02
check_near "half amplitude sndr" [dict get $figures sndr_db] 55.94 0.5

# Two unequal harmonics, larger first
# A 3rd at -60 dBc and a 5th at -66 dBc give SFDR 60 dB and SNDR 59.03 dB.
puts "spectrum: harmonic spurs in both orders"
set figures [spectrum::tone_figures [tone 1024 441 500.0 {3 -60 5 -66}] 441]
check_near "larger spur first sfdr" [dict get $figures sfdr_db] 60.0 0.1
check_near "larger spur first sndr" [dict get $figures sndr_db] 59.03 0.05
check "larger spur first bin" [expr {[dict get $figures spur_bin] == 299}] [dict get $figures spur_bin]

# Two unequal harmonics, larger second
set figures [spectrum::tone_figures [tone 1024 441 500.0 {3 -66 5 -60}] 441]
check_near "larger spur second sfdr" [dict get $figures sfdr_db] 60.0 0.1
check_near "larger spur second sndr" [dict get $figures sndr_db] 59.03 0.05
check "larger spur second bin" [expr {[dict get $figures spur_bin] == 157}] [dict get $figures spur_bin]

# Spur at the Nyquist bin
# Bin N/2 counts as distortion and is not doubled: a -50 dBc square wave at N/2 gives 50 dB.
set samples {}
set n 0
foreach x [tone 1024 441 500.0] {
    lappend samples [expr {$x + ($n % 2 ? -1.0 : 1.0) * 500.0 * pow(10.0, -50 / 20.0) / sqrt(2.0)}]
    incr n
}
set figures [spectrum::tone_figures $samples 441]
check_near "nyquist spur sfdr" [dict get $figures sfdr_db] 50.0 0.05

# Known white noise
# A 500-code tone with 2 codes rms of noise gives 10 log10(500^2 / 2 / 4) = 44.95 dB.
# The tolerance is 0.5 dB, so noise power off by two (3 dB) fails.
puts "spectrum: seeded white noise"
set clean [tone 1024 441 500.0]
set figures [spectrum::tone_figures [add_noise $clean 2.0 17] 441]
check_near "noise 2 codes rms sndr" [dict get $figures sndr_db] 44.95 0.5
set figures [spectrum::tone_figures [add_noise $clean [expr {2.0 * sqrt(2.0)}] 17] 441]
check_near "noise power doubled sndr" [dict get $figures sndr_db] 41.94 0.5
set figures [spectrum::tone_figures [add_noise $clean 0.5 23] 441]
check_near "noise 0.5 codes rms sndr" [dict get $figures sndr_db] 56.99 0.5

# Tone in the wrong bin
puts "spectrum: wrong bins and garbled records"
check_error "tone named at a neighbour bin" "not the largest" {spectrum::tone_figures $ideal 440}
check_error "tone named at its alias" "not the largest" {spectrum::tone_figures $ideal 71}

# Bus wired backwards
# Reversing the ten bits of each code scatters the tone over the spectrum.
set reversed {}
foreach code $ideal {
    set flipped 0
    for {set i 0} {$i < 10} {incr i} {
        set flipped [expr {($flipped << 1) | (($code >> $i) & 1)}]
    }
    lappend reversed $flipped
}
check_error "bits reversed" "not the largest" {spectrum::tone_figures $reversed 441}

# Samples out of order
expr {srand(5)}
set shuffled $ideal
for {set i 1023} {$i > 0} {incr i -1} {
    set j [expr {int(rand() * ($i + 1))}]
    set keep [lindex $shuffled $i]
    lset shuffled $i [lindex $shuffled $j]
    lset shuffled $j $keep
}
check_error "samples shuffled" "not the largest" {spectrum::tone_figures $shuffled 441}
check_error "constant record" "not the largest" {spectrum::tone_figures [lrepeat 1024 512] 441}

# Bad records and bins
check_error "length not a power of two" "power of two" {spectrum::tone_figures [lrange $ideal 0 999] 441}
check_error "fewer than 64 points" "at least 64" {spectrum::tone_figures [quantise [tone 32 5 500.0]] 5}
check_error "bin zero" "outside" {spectrum::tone_figures $ideal 0}
check_error "bin at nyquist" "outside" {spectrum::tone_figures $ideal 512}
check_error "bin not an integer" "outside" {spectrum::tone_figures $ideal 441.5}
check_error "text in the record" "not a decimal" {spectrum::tone_figures [lreplace $ideal 7 7 x12] 441}
check_error "hex in the record" "not a decimal" {spectrum::tone_figures [lreplace $ideal 7 7 0x1F] 441}
check "64 points accepted" [expr {![catch {spectrum::tone_figures [quantise [tone 64 7 500.0]] 7}]}]

# Command line, good file
# Comments and blank lines between codes are allowed.
puts "spectrum: command line"
set text "# ideal 10-bit tone, bin 441\n\n[join [lrange $ideal 0 99] \n]\n  # comment\n\n[join [lrange $ideal 100 end] \n]\n"
lassign [run_script [list [write_codes good $text] 441]] status output
check "command line status" [expr {$status == 0}] "(status $status: $output)"
set printed [regexp -line {^sndr_db = ([-0-9.]+)$} $output -> sndr]
check "command line prints sndr" [expr {$printed && abs($sndr - 61.96) < 0.5}] $output
set printed [regexp -line {^sfdr_db = ([-0-9.]+)$} $output -> sfdr]
check "command line prints sfdr" [expr {$printed && $sfdr > 65}] $output

# Command line, bad input
lassign [run_script [list /nonexistent/ransca_codes 441]] status output
check "command line missing file" [expr {$status == 1 && [string match *readable* $output]}] $output
set garbled "[join [lrange $ideal 0 499] \n]\n511 512\n[join [lrange $ideal 501 end] \n]\n"
lassign [run_script [list [write_codes garbled $garbled] 441]] status output
check "command line two values a line" [expr {$status == 1 && [string match {*line 501*} $output]}] $output
lassign [run_script [list [write_codes good2 $text] 440]] status output
check "command line wrong bin" [expr {$status == 1 && [string match *largest* $output]}] $output
lassign [run_script [list [write_codes good3 $text]]] status output
check "command line without bin" [expr {$status != 0 && [string match *usage* $output]}] $output
file delete {*}[glob -nocomplain /tmp/ransca_spectrum_test_[pid]_*]

puts "spectrum: $passed passed, $failed failed"
exit [expr {$failed > 0}]
