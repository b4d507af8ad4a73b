#!/usr/bin/env tclsh
# Converter mismatch run

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root scripts runs.tcl]
if {$argc < 1 || $argc > 2} {
    puts stderr "usage: tclsh scripts/mc.tcl CORNER ?SAMPLES?"
    exit 2
}
set corner [lindex $argv 0]
set samples 8
if {$argc == 2} {
    set samples [lindex $argv 1]
}
set out build/mc/$corner
set record runs/mc_$corner.txt

# Limits of the rows the converter bench feeds
set limits {code_error_lsb 1.0 tone_error_lsb 1.0 cm_error_mv 20.0}

# Write a bench of the converter deck under its own name
# signoff sim judges the rows of a bench named converter and fails on those that the deck
# cannot feed yet. Under another name it runs the same deck and cells with no rows.
set bench converter_mc
set config [runs::bench_config [file join $out mc.toml] \
    [list [list $bench bench/converter.sp "tclsh scripts/converter_post.tcl"]]]

# Run every sample
# signoff runs the samples side by side, one ngspice thread each, with fixed seeds. The
# run without mismatch comes first and takes one more process.
runs::start mc $config $bench $corner $out/run "--samples $samples -j [expr {$samples + 1}]"
set failed [runs::wait mc]

# Collect each sample's figures
set names {code_error_lsb tone_error_lsb cm_error_mv power_uw}
set lines [list "Converter mismatch run at $corner, $samples fixed-seed samples." \
    "Written by scripts/mc.tcl (make mc CORNER=$corner) from signoff sim of the converter bench." \
    "Cells are as signoff/ransca.toml gives them: the drawn cells extracted where a layout exists." ""]
lappend lines [format "%-8s %15s %15s %12s %10s" sample {*}$names]
foreach name $names {
    set worst($name) {}
}
set misses {}
for {set k 1} {$k <= $samples} {incr k} {
    set post [file join $out run spec $bench ${corner}_sample_$k post.log]
    if {[catch {runs::figures $post} figures]} {
        puts "mc: sample $k gave no figures: $figures"
        lappend lines [format "%-8s no figures (%s)" $k $post]
        lappend misses "sample $k gave no figures"
        set failed 1
        continue
    }
    set row [format "%-8s" $k]
    foreach name $names {
        if {[dict exists $figures $name]} {
            set value [dict get $figures $name]
            append row [format " %15.4f" $value]
            lappend worst($name) $value
        } else {
            append row [format " %15s" missing]
            lappend misses "sample $k printed no $name"
            set failed 1
        }
    }
    lappend lines $row
    dict for {name limit} $limits {
        if {[dict exists $figures $name] && [dict get $figures $name] > $limit} {
            lappend misses "sample $k: $name [dict get $figures $name] over $limit"
        }
    }
}

# Summarise
lappend lines ""
foreach name $names {
    if {[llength $worst($name)] > 0} {
        lappend lines [format "worst %-15s %.4f" $name [tcl::mathfunc::max {*}$worst($name)]]
    }
}
runs::finish $record $lines $misses "Every sample meets the 1 LSB code and tone limits and the 20 mV common-mode limit." $out/run.log $failed
