#!/usr/bin/env tclsh
# Comparator noise tests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts comparator_noise.tcl]
source [file join $root tests check.tcl]
set pi [expr {acos(-1.0)}]

# Check a value against its known answer
proc check_relative {name value expected tolerance} {
    check $name [expr {abs($value - $expected) <= $tolerance * abs($expected)}] \
        [format "(got %.6g, expected %.6g within %.2g)" $value $expected $tolerance]
}

# Write a scratch file
proc write_file {name text} {
    set path [file join [file normalize /tmp] ransca_noise_test_[pid]_$name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Build a logarithmic grid
# 50 points a decade, as the deck's analyses use
proc grid {first last} {
    set frequencies {}
    set count [expr {int(round(50 * log10($last / $first)))}]
    for {set i 0} {$i <= $count} {incr i} {
        lappend frequencies [expr {$first * pow(10.0, $i / 50.0)}]
    }
    return $frequencies
}

# Build a spectrum
proc spectrum {frequencies value} {
    set values [lrepeat [llength $frequencies] $value]
    return [dict create frequencies $frequencies values $values]
}

# Write a spectrum in the deck's format
proc spectrum_text {name frequencies value} {
    set text " frequency       $name\n"
    foreach f $frequencies {
        append text [format " %.8e  %.8e \n" $f $value]
    }
    return $text
}

puts "comparator_noise_test: weight of the integrator"
set window 100e-12
check_relative "weight at zero frequency" [comparator_noise::integrator_weight 0 $window] 1.0 1e-12
check "weight at the first null" [expr {[comparator_noise::integrator_weight 1e10 $window] < 1e-20}]
check_relative "weight at half the null" [comparator_noise::integrator_weight 5e9 $window] [expr {pow(2.0 / $pi, 2)}] 1e-9

# Flat output spectrum with a known answer
# A white input density D averaged over T gives D / sqrt(2 T): 10 nV/sqrt(Hz) over 100 ps
# is 707.1 uV. The band from 1 Hz to 10 THz leaves out 0.1% of the power.
puts "comparator_noise_test: flat spectrum"
set frequencies [grid 1.0 1e13]
set flat [spectrum $frequencies 10e-9]
set unity [spectrum $frequencies 1.0]
set rms [comparator_noise::input_rms $flat $unity $window]
check_relative "flat spectrum known answer" $rms [expr {10e-9 / sqrt(2 * $window)}] 2e-3

# Gain of 2 against 1
# The output noise is referred through the gain, so twice the gain halves the figure.
puts "comparator_noise_test: gain of 2 against 1"
set double_gain [spectrum $frequencies 2.0]
set rms_double_gain [comparator_noise::input_rms $flat $double_gain $window]
check_relative "gain of 2 halves the noise" [expr {$rms_double_gain / $rms}] 0.5 1e-9
check "gain of 2 moves the figure" [expr {abs($rms_double_gain - $rms) > 0.4 * $rms}]

# Window of twice the length
# White noise averaged over 2 T falls by sqrt(2).
puts "comparator_noise_test: window of twice the length"
set rms_long [comparator_noise::input_rms $flat $unity [expr {2 * $window}]]
check_relative "longer window lowers white noise by sqrt 2" [expr {$rms / $rms_long}] [expr {sqrt(2.0)}] 3e-3
check_relative "longer window known answer" $rms_long [expr {10e-9 / sqrt(4 * $window)}] 2e-3

# Flicker spectrum
# A density of D^2 f0 / f below the window's first null integrates to nearly
# D^2 f0 ln(f2 / f1), so the band 1 kHz to 1 MHz at 100 ps gives D sqrt(f0 ln 1000).
puts "comparator_noise_test: flicker spectrum"
set low [grid 1e3 1e6]
set values {}
foreach f $low {
    lappend values [expr {10e-9 * sqrt(1e6 / $f)}]
}
set flicker [dict create frequencies $low values $values]
set rms_flicker [comparator_noise::input_rms $flicker [spectrum $low 1.0] $window]
check_relative "flicker known answer" $rms_flicker [expr {10e-9 * sqrt(1e6 * log(1000.0))}] 1e-3

# Read files in the deck's format
puts "comparator_noise_test: spectrum files"
set output_path [write_file output [spectrum_text onoise_spectrum $frequencies 20e-9]]
set gain_path [write_file gain [spectrum_text gain $frequencies 2.0]]
set output [comparator_noise::read_spectrum $output_path onoise_spectrum]
set gain [comparator_noise::read_spectrum $gain_path gain]
check "spectrum file length" [expr {[llength [dict get $output values]] == [llength $frequencies]}]
check_relative "spectrum files known answer" [comparator_noise::input_rms $output $gain $window] $rms 2e-3

# Missing or garbled data files
puts "comparator_noise_test: missing and garbled files"
check_error "missing spectrum file" "no readable" {
    comparator_noise::read_spectrum /nonexistent/ransca_noise_output.txt onoise_spectrum
}
check_error "empty spectrum file" "fewer than two" {
    comparator_noise::read_spectrum [write_file empty ""] onoise_spectrum
}
check_error "garbled value" "not a number" {
    comparator_noise::read_spectrum [write_file garbled " frequency onoise_spectrum\n 1e3 2e-8\n 2e3 2e-8x\n 3e3 2e-8\n"] onoise_spectrum
}
check_error "nan value" "not a number" {
    comparator_noise::read_spectrum [write_file nan " frequency gain\n 1e3 2\n 2e3 nan\n 3e3 2\n"] gain
}
check_error "infinite value" "not a number" {
    comparator_noise::read_spectrum [write_file infinite " frequency gain\n 1e3 2\n 2e3 inf\n 3e3 2\n"] gain
}
check_error "ragged row" "fields" {
    comparator_noise::read_spectrum [write_file ragged " frequency gain\n 1e3 2\n 2e3\n 3e3 2\n"] gain
}
check_error "wrong header" "expected 'frequency gain'" {
    comparator_noise::read_spectrum [write_file header " frequency onoise_spectrum\n 1e3 2\n 2e3 2\n"] gain
}
check_error "no header" "expected 'frequency gain'" {
    comparator_noise::read_spectrum [write_file headless " 1e3 2\n 2e3 2\n 3e3 2\n"] gain
}
check_error "frequency not rising" "rise" {
    comparator_noise::read_spectrum [write_file falling " frequency gain\n 1e3 2\n 3e3 2\n 2e3 2\n"] gain
}
check_error "negative magnitude" "negative" {
    comparator_noise::read_spectrum [write_file negative " frequency gain\n 1e3 2\n 2e3 -2\n 3e3 2\n"] gain
}

# Spectra that do not fit together
puts "comparator_noise_test: mismatched runs"
check_error "grids of unequal length" "points" {
    comparator_noise::input_rms $flat [spectrum [lrange $frequencies 0 end-1] 1.0] $window
}
check_error "grids at other frequencies" "differ in frequency" {
    comparator_noise::input_rms $flat [spectrum [grid 2.0 2e13] 1.0] $window
}
check_error "zero gain" "gain is" {
    comparator_noise::input_rms $flat [spectrum $frequencies 0.0] $window
}
check_error "zero window" "window" {
    comparator_noise::input_rms $flat $unity 0.0
}

# ngspice log
puts "comparator_noise_test: ngspice log"
set good_log "Circuit: comparator noise estimate\nnoise_clock_edge = 3.5E-10\nnoise_scan_step = 1.35E-11\nnoise_observe = 6.85E-10\nnoise_tile_0 = -1.0E+09\nnoise_window = 1.77E-10\nnoise_first_fraction = 0.019\nnoise_last_fraction = 0.11\nnoise_hold_drain = 0.398\nnoise_hold_regen = 0.0397\nnoise_runs_done = 1\n"
set figures [comparator_noise::read_log $good_log]
check_relative "log window" [dict get $figures noise_window] 1.77e-10 1e-12
check_error "log error line" "ngspice log line" {
    comparator_noise::read_log "$good_log Reference value :  1.4e+10Error: no such plot\n"
}
check_error "log missing window" "no noise_window" {
    comparator_noise::read_log [string map {"noise_window = 1.77E-10\n" ""} $good_log]
}
check_error "log nan figure" "not a number" {
    comparator_noise::read_log [string map {"noise_window = 1.77E-10" "noise_window = nan"} $good_log]
}
check_error "log garbled tile" "not a number" {
    comparator_noise::read_log [string map {"noise_tile_0 = -1.0E+09" "noise_tile_0 = -1.0E+0x9"} $good_log]
}

# Probed nets in the netlist
puts "comparator_noise_test: probed nets"
set cell ".subckt comparator inp inn clk outp outn vdd vss\nX0 regen_b regen_a drain_b vdd sg13_lv_pmos w=1u l=0.13u\nX1 regen_a regen_b drain_a vdd sg13_lv_pmos w=1u l=0.13u\n.ends comparator\n"
set note [comparator_noise::check_netlist [write_file netlist "* comparator, extracted\n$cell"]]
check "netlist extraction note" [expr {$note eq "comparator, extracted"}] "('$note')"
set note [comparator_noise::check_netlist [write_file schematic "* Comparator notes\n\n$cell"]]
check "netlist without a note" [expr {$note eq ""}] "('$note')"
check_error "netlist without a probed net" "no net drain_a" {
    comparator_noise::check_netlist [write_file renamed "* comparator\n[string map {drain_a a_120_44#} $cell]"]
}
check_error "netlist without the comparator" "no whole comparator" {
    comparator_noise::check_netlist [write_file other ".subckt cdac top\n.ends cdac\n"]
}
check_error "missing netlist" "no readable netlist" {
    comparator_noise::check_netlist /nonexistent/ransca_cells.spice
}

# Missing environment
puts "comparator_noise_test: missing environment"
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    unset -nocomplain env($name)
}
check_error "run without signoff's environment" "is not set" {comparator_noise::main}

file delete {*}[glob -nocomplain /tmp/ransca_noise_test_[pid]_*]
puts "comparator_noise_test: $passed passed, $failed failed"
exit [expr {$failed > 0}]
