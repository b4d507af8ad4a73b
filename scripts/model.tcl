# Model bench

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model_blocks.tcl]
source [file join $root scripts model_run.tcl]
source [file join $root scripts spectrum.tcl]
source [file join $root scripts cpu.tcl]

if {[catch {
    # Run the blocks
    set corner [model_blocks::corner]
    set folder [file normalize [dict get $corner folder]]
    puts "model: corner [dict get $corner name], runs in $folder"
    set runs [model_blocks::start_all $corner]
    set parameters [model_blocks::collect $corner $runs]
    set parameter_file [file join $folder model_parameters.txt]
    model_blocks::write_parameters $parameter_file $parameters
    puts "model: parameters written to $parameter_file"

    # Convert the tone
    # Mismatch and noise are on with the model's fixed seeds.
    set program [model_run::compile $folder]
    set codes_file [file join $folder tone_codes.txt]
    model_run::run $program $parameter_file $codes_file \
        {+mode=tone +count=1024 +bin=441 +amplitude=1.0}
    set codes [spectrum::read_codes $codes_file]
    set figures [spectrum::tone_figures $codes 441]
} message]} {
    puts stderr "model: $message"
    exit 1
}

puts [format "model: signal %.2f dBFS, largest spur in bin %d" \
    [dict get $figures signal_dbfs] [dict get $figures spur_bin]]
puts "model: the comparator noise in these figures is a .noise estimate"
puts [format "comparator_noise_uv = %.1f" [expr {1e6 * [dict get $parameters comparator_noise]}]]
puts [format "sndr_db = %.2f" [dict get $figures sndr_db]]
puts [format "sfdr_db = %.2f" [dict get $figures sfdr_db]]
cpu::report model
