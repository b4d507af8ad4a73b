# Model compile and run

namespace eval model_run {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# Compile the model with its run bench
# Returns the path of the compiled program in the folder.
proc model_run::compile {folder} {
    variable root
    set program [file join $folder model_run.vvp]
    set sources [list [file join $root bench model_run.sv] [file join $root model ransca_model.sv] \
        [file join $root rtl sar_logic.sv]]
    puts "model_run: compiling the model into $program"
    if {[catch {exec iverilog -g2012 -o $program {*}$sources 2>@1} message]} {
        error "model_run: iverilog failed: $message"
    }
    return $program
}

# Run the model once
# arguments lists the bench's plusargs. A run fails unless it wrote its codes.
proc model_run::run {program parameter_file codes_file arguments} {
    file delete $codes_file
    puts "model_run: running [join $arguments]"
    if {[catch {exec vvp -n $program +parameters=$parameter_file +out=$codes_file {*}$arguments} output]} {
        error "model_run: vvp failed: $output"
    }
    if {[regexp -line {^(FATAL|ERROR).*$} $output line]} {
        error "model_run: $line"
    }
    if {![regexp {(\d+) codes written} $output -> written] || ![file exists $codes_file]} {
        error "model_run: the model wrote no codes: $output"
    }
    puts "model_run: $written codes in $codes_file"
    return $codes_file
}
