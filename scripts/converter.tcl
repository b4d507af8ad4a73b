# Converter bench

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model_blocks.tcl]
source [file join $root scripts model_run.tcl]
source [file join $root scripts cpu.tcl]

if {[catch {
    # Start the converter deck and the block runs
    # The deck is the plain bench/converter.sp that make sim runs, here with the corner's
    # header and cells, and the model's block runs go beside it.
    set corner [model_blocks::corner]
    set folder [file normalize [dict get $corner folder]]
    puts "converter: corner [dict get $corner name], runs in $folder"
    set deck [model_blocks::deck [file join $root bench converter.sp] \
        [dict get $corner header] [dict get $corner netlist] {}]
    set converter [model_blocks::start $folder $deck {"set xtrtol=7"}]
    puts "converter: converter deck started"
    set runs [model_blocks::start_all [dict replace $corner folder [file join $folder model]] 0]

    # Write the model's parameters
    # The agreement takes the model without noise, so its comparator noise is 0.
    set parameters [model_blocks::collect $corner $runs]
    dict set parameters comparator_noise 0.0
    set parameter_file [file join $folder model_parameters.txt]
    model_blocks::write_parameters $parameter_file $parameters
    puts "converter: model parameters written to $parameter_file"

    # Convert the steps with the model
    # The agreement row takes the model without mismatch or noise.
    set program [model_run::compile [file join $folder model]]
    set model_file [file join $folder model_step_codes.txt]
    model_run::run $program $parameter_file $model_file \
        [list +mode=steps +levels=[file join $root tests cases dc_levels.txt] +mismatch=0 +noise=0]
    set model_codes [model_blocks::read_codes $model_file]

    # Convert the steps without the front end
    set ideal_file [file join $folder model_parameters_ideal_front_end.txt]
    model_blocks::write_parameters $ideal_file [model_blocks::ideal_front_end $parameters]
    set ideal_codes_file [file join $folder model_step_codes_ideal_front_end.txt]
    model_run::run $program $ideal_file $ideal_codes_file \
        [list +mode=steps +levels=[file join $root tests cases dc_levels.txt] +mismatch=0 +noise=0]
    set ideal_codes [model_blocks::read_codes $ideal_codes_file]

    # Wait for the converter
    model_blocks::finish $converter $folder
    puts "converter: converter deck done"
    set post [exec tclsh [file join $root scripts converter_post.tcl] [file join $folder converter.data] 2>@1]
    set transistor_codes [model_blocks::step_codes $post [llength $model_codes]]
    set worst [model_blocks::worst_difference $model_codes $transistor_codes]
    set ideal_worst [model_blocks::worst_difference $ideal_codes $transistor_codes]
} message]} {
    puts stderr "converter: $message"
    exit 1
}

# Print the codes side by side
puts $post
set index 0
foreach model_code $model_codes transistor_code $transistor_codes ideal_code $ideal_codes {
    puts [format "step %2d: transistors %4d, model %4d (%+d), model without its front end %4d (%+d)" \
        $index $transistor_code $model_code [expr {$model_code - $transistor_code}] \
        $ideal_code [expr {$ideal_code - $transistor_code}]]
    incr index
}
puts "converter: model_error_ideal_front_end_lsb is the agreement of a model that converts the input itself"
puts "model_error_ideal_front_end_lsb = $ideal_worst"
puts "model_error_lsb = $worst"
cpu::report converter
