#!/usr/bin/env tclsh
# Logic script tests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts logic.tcl]
source [file join $root tests check.tcl]
set script [file join $root scripts logic.tcl]
set scratch [file join [file normalize /tmp] ransca_logic_test_[pid]]
file mkdir $scratch

# Read a test case
proc read_case {name} {
    global root
    set handle [open [file join $root tests cases $name] r]
    set text [read $handle]
    close $handle
    return $text
}

# Write a scratch file
proc write_scratch {name text} {
    global scratch
    set path [file join $scratch $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Run the script
# Returns the exit status and the output. path, when given, goes first on PATH, so
# that a fake vvp or iverilog stands in for the real one.
proc run_script {folder {path ""}} {
    global script env
    set saved_path $env(PATH)
    set env(SIGNOFF_DIR) $folder
    if {$path ne ""} {
        set env(PATH) $path:$saved_path
    }
    lassign [run_command $script {}] status output
    set env(PATH) $saved_path
    unset env(SIGNOFF_DIR)
    return [list $status $output]
}

# Find the lines that signoff reads as figures
proc figure_lines {output} {
    return [regexp -all -inline -line {^\s*[A-Za-z_]\w*\s*=.*$} $output]
}

# Make a fake vvp
# The fake vvp prints the file named by FAKE_LOGIC_OUTPUT or FAKE_RESET_OUTPUT,
# after the program it is given, and exits with FAKE_STATUS.
proc fake_tools {} {
    global scratch
    set folder [file join $scratch tools]
    file mkdir $folder
    set vvp [file join $folder vvp]
    set handle [open $vvp w]
    puts $handle "#!/bin/sh"
    puts $handle {case "$*" in}
    puts $handle {    *logic_bench.vvp*) cat "$FAKE_LOGIC_OUTPUT" ;;}
    puts $handle {    *) cat "$FAKE_RESET_OUTPUT" ;;}
    puts $handle "esac"
    puts $handle {exit "${FAKE_STATUS:-0}"}
    close $handle
    file attributes $vvp -permissions 0755
    return $folder
}

# Known-good outputs
puts "logic_test: summary lines of known-good outputs"
set logic_good [read_case logic_bench_output.txt]
set reset_good [read_case reset_test_output.txt]
check "logic bench figure" [expr {[logic::figure logic_bench $logic_good failures] == 0}]
check "reset test figure" [expr {[logic::figure reset_test $reset_good reset_unknowns] == 0}]
set counted [string map {"failures = 0" "failures = 12"} $logic_good]
check "logic bench figure of 12" [expr {[logic::figure logic_bench $counted failures] == 12}]

# Missing and garbled summary lines
puts "logic_test: missing and garbled summary lines"
set without [string map {"failures = 0\n" ""} $logic_good]
check_error "missing figure" "no 'failures' line" {logic::figure logic_bench $without failures}
check_error "empty output" "no 'reset_unknowns' line" {logic::figure reset_test "" reset_unknowns}
foreach {name garbled} {
    "letters after the number" "failures = 3x"
    "no number" "failures = "
    "no spaces" "failures=0"
    "negative number" "failures = -1"
    "decimal number" "failures = 1.0"
    "leading zero" "failures = 007"
    "two numbers" "failures = 0 0"
    "trailing text" "failures = 0 of 1333"
    "capital letter" "Failures = 0"
    "indented" "  failures = 0"
} {
    set text [string map [list "failures = 0" $garbled] $logic_good]
    check_error "garbled figure, $name" "garbled" {logic::figure logic_bench $text failures}
}
set truncated [string map {"failures = 0\n" "failur"} $logic_good]
check_error "truncated figure" "no 'failures' line" {logic::figure logic_bench $truncated failures}
set doubled [string map {"failures = 0" "failures = 0\nfailures = 0"} $logic_good]
check_error "figure printed twice" "2 'failures' lines" {logic::figure logic_bench $doubled failures}
set mixed [string map {"failures = 0" "failures = 0\nFailures = 1"} $logic_good]
check_error "figure printed twice in two cases" "2 'failures' lines" {logic::figure logic_bench $mixed failures}
set crossed [string map {"reset_unknowns = 0" "reset_unknowns = 0\nfailures = 0"} $reset_good]
check_error "other figure in the reset test" "not its figure" \
    {logic::figure reset_test $crossed reset_unknowns}

# Known-good run of both benches
puts "logic_test: known-good run of both benches"
set start [clock microseconds]
lassign [run_script [file join $scratch good]] status output
set elapsed [expr {([clock microseconds] - $start) / 1e6}]
puts [format "logic_test: known-good run in %.1f s" $elapsed]
check "known-good run status" [expr {$status == 0}] "(status $status: [string range $output end-400 end])"
check "known-good run prints two figures" \
    [expr {[figure_lines $output] eq [list "failures = 0" "reset_unknowns = 0"]}] \
    "(figure lines: [figure_lines $output])"
check "known-good run keeps both logs" [expr {[file isfile [file join $scratch good logic_bench.log]]
    && [file isfile [file join $scratch good reset_test.log]]}]

# Bad runs through a fake vvp
# Each must exit non-zero and print no figure at all.
puts "logic_test: bad bench outputs through a fake vvp"
set tools [fake_tools]
set env(FAKE_LOGIC_OUTPUT) [write_scratch logic_good.txt $logic_good]
set env(FAKE_RESET_OUTPUT) [write_scratch reset_good.txt $reset_good]
lassign [run_script [file join $scratch fake_good] $tools] status output
check "fake good run status" [expr {$status == 0}] "(status $status: $output)"
check "fake good run prints two figures" \
    [expr {[figure_lines $output] eq [list "failures = 0" "reset_unknowns = 0"]}] $output

foreach {name variable text fake_status} [list \
    "garbled logic figure" FAKE_LOGIC_OUTPUT [string map {"failures = 0" "failures = 0x"} $logic_good] 0 \
    "missing logic figure" FAKE_LOGIC_OUTPUT $without 0 \
    "missing reset figure" FAKE_RESET_OUTPUT [string map {"reset_unknowns = 0\n" ""} $reset_good] 0 \
    "garbled reset figure" FAKE_RESET_OUTPUT [string map {"reset_unknowns = 0" "reset_unknowns = nan"} $reset_good] 0 \
    "crashed logic bench" FAKE_LOGIC_OUTPUT "$logic_good\nFATAL: bench/logic_bench.sv:1: crash\n" 1 \
    "crashed reset test" FAKE_RESET_OUTPUT $reset_good 2 \
] {
    set saved $env($variable)
    set env($variable) [write_scratch bad.txt $text]
    set env(FAKE_STATUS) $fake_status
    lassign [run_script [file join $scratch fake_bad] $tools] status output
    check "$name fails" [expr {$status == 1}] "(status $status: $output)"
    check "$name prints no figure" [expr {[llength [figure_lines $output]] == 0}] $output
    set env($variable) $saved
    unset env(FAKE_STATUS)
}

# Compile error through a fake iverilog
puts "logic_test: compile error through a fake iverilog"
set iverilog [file join $tools iverilog]
set handle [open $iverilog w]
puts $handle "#!/bin/sh"
puts $handle {echo "bench/logic_bench.sv:1: syntax error"}
puts $handle "exit 1"
close $handle
file attributes $iverilog -permissions 0755
lassign [run_script [file join $scratch fake_compile] $tools] status output
check "compile error fails" [expr {$status == 1 && [string match "*does not compile*" $output]}] \
    "(status $status: $output)"
check "compile error prints no figure" [expr {[llength [figure_lines $output]] == 0}] $output

# Command line
lassign [list 0 ""] status output
if {[catch {exec [info nameofexecutable] $script --bad 2>@1} output options]} {
    set status [lindex [dict get $options -errorcode] end]
}
check "unknown option" [expr {$status == 2 && [string match *usage* $output]}] "(status $status: $output)"

file delete -force $scratch
puts "logic_test: $passed passed, $failed failed"
exit [expr {$failed > 0}]
