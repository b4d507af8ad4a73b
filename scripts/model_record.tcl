#!/usr/bin/env tclsh
# Model record at one corner

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root scripts runs.tcl]
source [file join $root scripts model_run.tcl]
source [file join $root scripts spectrum.tcl]
source [file join $root scripts linearity.tcl]
if {$argc != 1} {
    puts stderr "usage: tclsh scripts/model_record.tcl CORNER"
    exit 2
}
set corner [lindex $argv 0]
set out build/model/$corner
set histogram_count 262144
set histogram_amplitude 1.1

# Run the model bench
# signoff sim makes the block runs and the 1024-point tone at the corner.
file delete -force $out
runs::start model signoff/ransca.toml model $corner $out ""
if {[runs::wait model]} {
    puts stderr "model: the model bench failed at $corner, see $out.log"
    exit 1
}
set folder [file join $out spec model $corner]
set parameter_file [file join $folder model_parameters.txt]
set bench_log [runs::read_file [file join $folder command.log]]
if {![regexp -line {^sndr_db = (\S+)$} $bench_log -> sndr] || ![regexp -line {^sfdr_db = (\S+)$} $bench_log -> sfdr]} {
    puts stderr "model: no sndr_db or sfdr_db in $folder/command.log"
    exit 1
}

# Run the histogram
# The sine overdrives both ends by about 3%, as the code density method needs.
set started [clock milliseconds]
set program [model_run::compile $out]
set codes_file [file join $out histogram_codes.txt]
if {[catch {
    model_run::run $program $parameter_file $codes_file \
        [list +mode=histogram +count=$histogram_count +amplitude=$histogram_amplitude]
    set codes [linearity::read_codes $codes_file]
    set profile [linearity::profile $codes]
    set figures [linearity::figures $codes]
} message]} {
    puts stderr "model: $message"
    exit 1
}
set histogram_seconds [expr {([clock milliseconds] - $started) / 1000.0}]

# Write the tone and linearity records
file copy -force [file join $folder tone_codes.txt] runs/model_${corner}_tone.txt
set lines [list "# DNL and INL of each code, model at $corner, $histogram_count conversions." \
    "# Written by scripts/model_record.tcl (make model CORNER=$corner)." "# code hits dnl_lsb inl_lsb"]
foreach code [dict get $profile codes] hits [dict get $profile hits] dnl [dict get $profile dnl] \
        inl [dict get $profile inl] {
    lappend lines [format "%d %d %.4f %.4f" $code $hits $dnl $inl]
}
runs::write_record runs/model_${corner}_linearity.txt $lines

# Write the summary
set lines [list "Real-number model at $corner, parameters from block runs through signoff sim." \
    "Written by scripts/model_record.tcl (make model CORNER=$corner). The comparator noise is a .noise estimate." \
    "" \
    "Tone of 1024 coherent points at bin 441 (4.307 MHz), 2.0 Vpp, mismatch and noise on with the model's seeds:" \
    "  sndr_db = $sndr" \
    "  sfdr_db = $sfdr" \
    "" \
    "Sine histogram of $histogram_count conversions at $histogram_amplitude V differential peak:"]
foreach name {dnl_max_lsb dnl_min_lsb inl_max_lsb} {
    lappend lines "  $name = [format %.3f [dict get $figures $name]]"
}
lappend lines "  missing_codes = [dict get $figures missing_codes]"
lappend lines [format "  histogram run took %.0f s" $histogram_seconds] "" "Parameters:"
foreach line [split [string trim [runs::read_file $parameter_file]] \n] {
    lappend lines "  $line"
}
lappend lines "" "Block runs:"
foreach line [split $bench_log \n] {
    if {[regexp {^(model_blocks: [pn] side holds|model: signal)} $line]} {
        lappend lines "  $line"
    }
}
lappend lines [format "CPU time of the model bench: %.0f s" [runs::cpu_seconds $out.log]]
runs::write_record runs/model_$corner.txt $lines
puts [join $lines \n]
