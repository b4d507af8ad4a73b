#!/usr/bin/env tclsh
# Logic bench and reset test

namespace eval logic {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable names {failures reset_unknowns}
}

# Read one bench's figure
# The output must hold exactly one line that starts with the figure's name, reading
# "name = N" with N a whole number, and no line that starts with another figure's name.
# Names are matched in any case, because signoff reads them in any case.
proc logic::figure {bench output name} {
    variable names
    set found {}
    foreach line [split $output \n] {
        foreach other $names {
            if {[regexp -nocase "^\\s*$other\\M" $line]} {
                if {$other ne $name} {
                    error "logic: $bench printed '$line', which is not its figure"
                }
                lappend found $line
            }
        }
    }
    if {[llength $found] == 0} {
        error "logic: $bench printed no '$name' line"
    }
    if {[llength $found] > 1} {
        error "logic: $bench printed [llength $found] '$name' lines"
    }
    set line [lindex $found 0]
    if {![regexp "^$name = (0|\[1-9\]\[0-9\]*)\$" $line -> value]} {
        error "logic: $bench printed a garbled summary line '$line'"
    }
    return $value
}

# Compile one bench
proc logic::compile {folder bench sources} {
    variable root
    set program [file join $folder $bench.vvp]
    file delete -force $program
    set paths {}
    foreach source $sources {
        lappend paths [file join $root $source]
    }
    puts "logic: compiling $bench from [join $sources {, }]"
    if {[catch {exec iverilog -g2012 -o $program {*}$paths 2>@1} message]} {
        error "logic: $bench does not compile: $message"
    }
    return $program
}

# Run one bench
# Its lines are printed as they come, each behind the bench's name, except any line
# that starts with a figure's name, which is only kept. The whole output goes to its log.
proc logic::run {folder bench program arguments} {
    variable names
    set log [open [file join $folder $bench.log] w]
    set pipe [open |[list vvp -n $program {*}$arguments 2>@1] r]
    set output ""
    while {[gets $pipe line] >= 0} {
        puts $log $line
        append output $line\n
        set summary 0
        foreach name $names {
            if {[regexp -nocase "^\\s*$name\\M" $line]} {
                set summary 1
            }
        }
        if {!$summary} {
            if {![string match "$bench: *" $line]} {
                set line "$bench: $line"
            }
            puts $line
            flush stdout
        }
    }
    close $log
    if {[catch {close $pipe} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            error "logic: $bench exited with status [lindex $code 2]"
        }
        error "logic: $bench failed: $message"
    }
    return $output
}

# Check the activity dump
proc logic::check_vcd {path} {
    if {![file isfile $path] || [file size $path] == 0} {
        error "logic: the activity dump $path was not written"
    }
    set handle [open $path r]
    set header [read $handle 65536]
    close $handle
    if {![regexp {\$scope module logic_core \$end} $header]
        || ![string match {*$enddefinitions*} $header]} {
        error "logic: the activity dump $path holds no logic_core scope"
    }
}

# Run both benches
# Returns the two figures as a dict.
proc logic::main {folder vcd} {
    variable root
    file mkdir $folder
    puts "logic: run folder $folder"

    # Compile both benches
    set bench_program [logic::compile $folder logic_bench \
        {bench/logic_bench.sv model/ransca_model.sv rtl/sar_logic.sv}]
    set reset_program [logic::compile $folder reset_test {bench/reset_test.sv rtl/sar_logic.sv}]

    # Run the bench around the model
    set arguments [list +parameters=[file join $root tests cases model_ideal.txt] +mismatch=0 +noise=0]
    if {$vcd ne ""} {
        file delete -force $vcd
        lappend arguments +vcd=$vcd
    }
    puts "logic: running logic_bench"
    set output [logic::run $folder logic_bench $bench_program $arguments]
    set failures [logic::figure logic_bench $output failures]
    if {$vcd ne ""} {
        logic::check_vcd $vcd
        puts "logic: activity of logic_bench.converter.logic_core written to $vcd"
    }
    puts "logic: logic_bench found $failures failures"

    # Run the reset test
    puts "logic: running reset_test"
    set output [logic::run $folder reset_test $reset_program {}]
    set unknowns [logic::figure reset_test $output reset_unknowns]
    puts "logic: reset_test saw $unknowns unknown outputs"
    return [dict create failures $failures reset_unknowns $unknowns]
}

# Run from the command line
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set vcd ""
    if {[llength $argv] == 2 && [lindex $argv 0] eq "--vcd"} {
        set vcd [file normalize [lindex $argv 1]]
    } elseif {[llength $argv] != 0} {
        puts stderr "usage: tclsh scripts/logic.tcl ?--vcd FILE?"
        exit 2
    }
    cd $logic::root
    if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
        set folder [file normalize $env(SIGNOFF_DIR)]
    } else {
        set folder [file join $logic::root build logic]
    }
    if {[catch {logic::main $folder $vcd} figures]} {
        puts stderr $figures
        exit 1
    }
    puts "failures = [dict get $figures failures]"
    puts "reset_unknowns = [dict get $figures reset_unknowns]"
    source [file join $logic::root scripts cpu.tcl]
    cpu::report logic
}
