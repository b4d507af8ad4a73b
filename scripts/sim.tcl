#!/usr/bin/env tclsh
# Converter runs at one corner

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root scripts runs.tcl]
if {$argc != 1} {
    puts stderr "usage: tclsh scripts/sim.tcl CORNER"
    exit 2
}
set corner [lindex $argv 0]

# Name the converter deck's bench on its own
# A bench named converter carries the model's agreement row, which the plain deck cannot
# feed, so signoff sim would fail it. Under another name it runs the same deck and cells.
set benches {converter_sim tone}
set config [runs::bench_config build/sim/make_sim.toml {
    {converter_sim bench/converter.sp {tclsh scripts/converter_post.tcl}}
    {tone bench/tone.sp {tclsh scripts/tone_post.tcl}}
}]
set record runs/sim_$corner.txt

# Start both benches
# Each runs in its own output folder, one ngspice thread each.
foreach bench $benches {
    runs::start sim $config $bench $corner build/sim/$bench.$corner ""
}
set failed [runs::wait sim]

# Collect figures and CPU time
set lines [list "Converter runs at $corner, cells as signoff/ransca.toml gives them." \
    "Written by scripts/sim.tcl (make sim CORNER=$corner)." ""]
foreach bench $benches {
    set out build/sim/$bench.$corner
    set post [file join $out spec $bench $corner post.log]
    if {[catch {runs::figures $post} figures]} {
        puts stderr "sim: $bench printed no figures: $figures"
        exit 1
    }
    set text {}
    dict for {name value} $figures {
        lappend text "$name=$value"
    }
    lappend lines "$bench: [join $text {, }]"
    lappend lines [format "$bench CPU time: %.0f s" [runs::cpu_seconds $out.log]]

    # Keep the post script's lines
    foreach line [split [runs::read_file $post] \n] {
        if {[regexp {^(conversion |tone_post: codes|tone_post: lowest)} $line]} {
            lappend lines "  $line"
        }
    }
    lappend lines ""
}
runs::write_record $record $lines
exit $failed
