#!/usr/bin/env tclsh
# Settling margin of the converter

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root scripts runs.tcl]
if {$argc < 1 || $argc > 2 || ($argc == 2 && [lindex $argv 1] ne "report")} {
    puts stderr "usage: tclsh scripts/margin.tcl CORNER ?report?"
    exit 2
}
set corner [lindex $argv 0]
set report_only [expr {$argc == 2}]
set out build/margin/$corner
set record runs/margin_$corner.txt

# Logic delays
# 1.0 ns is the delay that every converter bench assumes. Each later step takes the same
# time from the DAC's settling.
set delays {1.0 1.25 1.5 1.75 2.0}

# Write a deck and a bench for each delay
# Each deck is the converter deck with logic_delay defined again before its end, and the
# last definition wins.
file mkdir $out
set deck_text [runs::read_file bench/converter.sp]
set benches {}
set specs {}
foreach delay $delays {
    set name converter_[string map {. p} $delay]
    set deck [file join $out $name.sp]
    set index [string last ".end" $deck_text]
    set text "[string range $deck_text 0 [expr {$index - 1}]].param logic_delay=${delay}n\n.end\n"
    set handle [open $deck w]
    puts -nonewline $handle $text
    close $handle
    lappend specs [list $name $deck "tclsh scripts/converter_post.tcl"]
    lappend benches $name
}
set config [runs::bench_config [file join $out margin.toml] $specs]

# Run the converter at each delay
# With report the runs already in the folder are read again and nothing is simulated.
if {$report_only} {
    puts "margin: reading the runs in $out/run again"
    set failed 0
} else {
    runs::start margin $config $benches $corner $out/run "-j [llength $delays]"
    set failed [runs::wait margin]
}

# Read each run's codes and figures
# Only the DC steps are compared. The tone's sample instants follow the logic, so its
# inputs and codes move with the delay, and the tone row judges them instead.
proc read_run {out corner delay} {
    set post [file join $out run spec converter_[string map {. p} $delay] $corner post.log]
    set codes {}
    foreach line [split [runs::read_file $post] \n] {
        if {[regexp {^conversion +(\d+): step,.* code +(\d+),} $line -> index code]} {
            lappend codes $code
        }
    }
    return [list [runs::figures $post] $codes]
}

set lines [list "Settling margin at $corner: the converter with the co-simulated logic delayed in 0.25 ns steps." \
    "Written by scripts/margin.tcl (make margin CORNER=$corner) from signoff sim of the converter bench." ""]
set reference {}
set largest_same ""
set largest_row ""
set broken 0
foreach delay $delays {
    if {[catch {read_run $out $corner $delay} result]} {
        lappend lines "$delay ns: no result ($result)"
        set failed 1
        set broken 1
        continue
    }
    lassign $result figures codes
    if {$delay == 1.0} {
        set reference $codes
    }
    set changed 0
    foreach code $codes expected $reference {
        if {$code ne $expected} {
            incr changed
        }
    }
    set code_error [dict get $figures code_error_lsb]
    set tone_error [expr {[dict exists $figures tone_error_lsb] ? [dict get $figures tone_error_lsb] : "missing"}]
    lappend lines [format "%.2f ns: code_error_lsb %.4f, tone_error_lsb %s, %d of %d DC codes differ from the 1.0 ns run" \
        $delay $code_error $tone_error $changed [llength $codes]]
    if {!$broken && $changed == 0} {
        set largest_same $delay
    }
    if {!$broken && $code_error <= 1.0 && $tone_error ne "missing" && $tone_error <= 1.0} {
        set largest_row $delay
    } else {
        set broken 1
    }
}
lappend lines ""
lappend lines "Largest delay with every DC code as at 1.0 ns: $largest_same ns"
lappend lines "Largest delay that still meets the 1 LSB code and tone rows: $largest_row ns"
if {$largest_row ne ""} {
    set bound [expr {$largest_row == [lindex $delays end] ? "at least " : ""}]
    lappend lines [format "Margin over the 1.0 ns that the benches assume: %s%.2f ns" $bound [expr {$largest_row - 1.0}]]
}
lappend lines [format "CPU time of the whole run: %.0f s" [runs::cpu_seconds $out/run.log]]
runs::write_record $record $lines
puts [join $lines \n]
exit $failed
