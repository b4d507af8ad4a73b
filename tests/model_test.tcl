#!/usr/bin/env tclsh
# Model tests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model_blocks.tcl]
source [file join $root scripts model_run.tcl]
source [file join $root tests check.tcl]
set scratch [file join $root build tests model]
file delete -force $scratch
file mkdir $scratch

# Write a file in the scratch folder
proc write_case {name text} {
    global scratch
    set path [file join $scratch $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Ideal parameters with some lines changed
proc parameters {changes} {
    global root
    set text [model_blocks::read_file [file join $root tests cases model_ideal.txt]]
    set lines {}
    foreach line [split [string trim $text] \n] {
        set name [lindex $line 0]
        if {[dict exists $changes $name]} {
            set value [dict get $changes $name]
            if {$value ne "drop"} {
                lappend lines "$name $value"
            }
        } else {
            lappend lines $line
        }
    }
    return "[join $lines \n]\n"
}

puts "model: figures of a log"
set log "hold_top_p_0        =  4.999e-01 at=  2.6e-08\ncdac_total_capacitance = 2.29E-12\nnote: a = b\noffset_mv = 0.5\noffset_mv = -0.25\n"
set found [model_blocks::figures $log]
check_near "measure line with at" [model_blocks::figure $found hold_top_p_0] 0.4999 1e-9
check_near "echo line" [model_blocks::figure $found cdac_total_capacitance] 2.29e-12 1e-18
check_near "search keeps the last value" [model_blocks::figure $found offset_mv] -0.25 1e-12
check_error "missing figure" "no hold_top_n_0" {model_blocks::figure $found hold_top_n_0}
check_error "nan figure" "not a number" {model_blocks::figures "offset_mv = nan\n"}
check_error "text figure" "not a number" {model_blocks::figures "offset_mv = 1.2.3\n"}

puts "model: weights from charge steps"
set steps {}
foreach weight $model_blocks::weights {
    set move [expr {$weight / 1040.0}]
    dict set steps before_b${weight}r 0.5
    dict set steps after_b${weight}r [expr {0.5 - $move}]
    dict set steps before_b${weight}g [expr {0.5 - $move}]
    dict set steps after_b${weight}g [expr {0.5 - $move + 1.01 * $move}]
}
set weights [model_blocks::cdac_weights $steps 1.0]
check_near "weight 256r" [dict get $weights weight_256r] [expr {256 / 1040.0}] 1e-12
check_near "weight 256g a percent larger" [dict get $weights weight_256g] [expr {1.01 * 256 / 1040.0}] 1e-12
check_near "weight 1r" [dict get $weights weight_1r] [expr {1 / 1040.0}] 1e-12
check_near "weight over vref 0.5" [dict get [model_blocks::cdac_weights $steps 0.5] weight_64r] [expr {2 * 64 / 1040.0}] 1e-12
dict unset steps after_b16g
check_error "missing step" "no after_b16g" {model_blocks::cdac_weights $steps 1.0}

puts "model: cubic fits"
set inputs {-0.05 0.1 0.3 0.5 0.7 0.9 1.05}
set outputs {}
foreach input $inputs {
    set x [expr {$input - 0.5}]
    lappend outputs [expr {0.49 + 0.93 * $x + 0.002 * $x * $x - 0.004 * $x * $x * $x}]
}
lassign [model_blocks::fit_cubic $inputs $outputs] c0 c1 c2 c3
check_near "offset" $c0 0.49 1e-9
check_near "gain" $c1 0.93 1e-9
check_near "square term" $c2 0.002 1e-9
check_near "cubic term" $c3 -0.004 1e-9
check_error "three points" "four points" {model_blocks::fit_cubic {0 0.5 1} {0 0.5 1}}
check_error "repeated points" "singular" {model_blocks::fit_cubic {0.5 0.5 0.5 0.5} {0 0 0 0}}

puts "model: held transfer of both sides"
# The P side holds 0.48 + 0.93 x and the N side 0.49 + 0.92 x.
set holds {}
set index 0
foreach level $model_blocks::hold_levels {
    set xp [expr {$level / 2.0}]
    dict set holds hold_top_p_$index [expr {0.48 + 0.93 * $xp}]
    dict set holds hold_top_n_$index [expr {0.49 - 0.92 * $xp}]
    incr index
}
set fits [model_blocks::hold_fits $holds]
check_near "p offset" [dict get $fits hold_p_0] 0.48 1e-9
check_near "p gain" [dict get $fits hold_p_1] 0.93 1e-9
check_near "n offset" [dict get $fits hold_n_0] 0.49 1e-9
check_near "n gain keeps its sign" [dict get $fits hold_n_1] 0.92 1e-9
foreach {label first} {"bad point first" 0 "bad point last" 6} {
    set bent $holds
    dict set bent hold_top_p_$first [expr {[dict get $holds hold_top_p_$first] + 0.001}]
    dict set bent hold_top_n_[expr {6 - $first}] [expr {[dict get $holds hold_top_n_[expr {6 - $first}]] + 0.0001}]
    set fits [model_blocks::hold_fits $bent]
    check "$label: p residual the larger" [expr {[dict get $fits hold_p_residual] > 5 * [dict get $fits hold_n_residual]
        && [dict get $fits hold_p_residual] > 1e-4 && [dict get $fits hold_p_residual] < 1e-3}] $fits
}
dict unset holds hold_top_n_3
check_error "missing level" "no hold_top_n_3" {model_blocks::hold_fits $holds}

puts "model: front end left out"
set ideal_parameters [dict create vref 1.0 weight_32r 0.03 weight_32g 0.031 hold_p_0 0.4 hold_p_1 0.9 hold_p_2 0.1 hold_p_3 0.2 hold_n_0 0.4 hold_n_1 0.9 hold_n_2 0.1 hold_n_3 0.2]
set front [model_blocks::ideal_front_end $ideal_parameters]
check_near "ideal gain" [dict get $front hold_p_1] 0.939 1e-12
check_near "ideal offset" [dict get $front hold_n_0] [expr {0.5 * 0.939 + 0.03}] 1e-12
check_near "no cubic term" [dict get $front hold_p_3] 0.0 0.0

puts "model: decks"
set template [write_case template.sp "Title line\n.include \"\$ROOT/tests/cases/model_ideal.txt\"\nv1 a 0 @LEVEL@\n.end\n"]
set deck [model_blocks::deck $template /h.spice /n.spice {@LEVEL@ 0.5}]
check "title stays first" [string match "Title line\n.include \"/h.spice\"\n.include \"/n.spice\"\n*" $deck] $deck
check "include inlined" [string match "*\nvref 1.0\n*" $deck] $deck
check "placeholder filled" [string match "*v1 a 0 0.5*" $deck] $deck
check_error "placeholder left" "leaves @LEVEL@" {model_blocks::deck $template /h.spice /n.spice {}}
set broken [write_case broken.sp "Title\n.include \"\$ROOT/tests/cases/no_such_file.sp\"\n"]
check_error "missing include" "no readable file" {model_blocks::deck $broken /h.spice /n.spice {}}

puts "model: code comparison"
set post "conversion  0: step, input -0.9 V, held -0.8 V, lsb 1.9 mV, code   61, error 0.1 LSB, common mode 1 mV\nconversion  1: step, input 0.9 V, held 0.8 V, lsb 1.9 mV, code  962, error 0.1 LSB, common mode 1 mV\nconversion  2: tone, input 0.1 V, held 0.1 V, lsb 1.9 mV, code  560, error 0.1 LSB, common mode 1 mV\n"
check "step codes" [expr {[model_blocks::step_codes $post 2] eq {61 962}}]
check_error "step count" "gave 2 step codes" {model_blocks::step_codes $post 3}
check "worst difference" [expr {[model_blocks::worst_difference {61 964} {61 962}] == 2}]
check "worst difference other order" [expr {[model_blocks::worst_difference {64 962} {61 962}] == 3}]
check "worst difference of a negative" [expr {[model_blocks::worst_difference {58 962} {61 962}] == 3}]
check_error "code counts differ" "16 codes against 15" {model_blocks::worst_difference [lrepeat 16 1] [lrepeat 15 1]}
check_error "no codes" "0 codes" {model_blocks::worst_difference {} {}}
check_error "code out of range" "not a 10-bit code" {model_blocks::read_codes [write_case big.txt "# header\n1024\n"]}

puts "model: real-number model on known inputs"
set program [model_run::compile $scratch]
set levels [write_case levels.txt "# levels\n-0.93820\n-0.30104\n0.00104\n0.50104\n0.93820\n1.2\n-1.2\n"]
set expected {}
foreach level {-0.93820 -0.30104 0.00104 0.50104 0.93820 1.2 -1.2} {
    lappend expected [expr {min(1023, max(0, int(floor(480.0 * $level)) + 512))}]
}
set ideal [write_case ideal.txt [parameters {}]]
set codes_file [file join $scratch codes.txt]
proc steps {parameter_file} {
    global program levels codes_file
    model_run::run $program $parameter_file $codes_file [list +mode=steps +levels=$levels +mismatch=0 +noise=0]
    return [model_blocks::read_codes $codes_file]
}
set codes [steps $ideal]
check "ideal codes" [expr {$codes eq $expected}] "(got $codes, expected $expected)"

# Move the P side's held offset by 10 LSB of 1.953 mV
set codes [steps [write_case offset.txt [parameters {hold_p_0 0.5195}]]]
check "held offset moves codes up 10" [expr {[lindex $codes 2] == [lindex $expected 2] + 10}] "(got $codes)"
set codes [steps [write_case comparator.txt [parameters {comparator_offset 0.0195}]]]
check "comparator offset moves codes down 10" [expr {[lindex $codes 2] == [lindex $expected 2] - 10}] "(got $codes)"

# Swap the weights of 64 and 32
set codes [steps [write_case swapped.txt [parameters {weight_64r 0.03125 weight_64g 0.03125 weight_32r 0.0625 weight_32g 0.0625}]]]
check "swapped weights move a code" [expr {$codes ne $expected}] "(got $codes)"

# Refuse bad parameter files
check_error "parameter missing" "parameters in" {steps [write_case missing.txt [parameters {weight_8g drop}]]}
check_error "parameter repeated" "missing" {steps [write_case repeated.txt "[parameters {weight_8g drop}]weight_8r 0.0078125\n"]}
check_error "parameter unknown" "unknown" {steps [write_case unknown.txt "[parameters {weight_8g drop}]weight_8x 0.0078125\n"]}
check_error "parameter garbled" "unreadable" {steps [write_case garbled.txt [parameters {vref one}]]}
check_error "no parameter file" "cannot open" {steps [file join $scratch no_such_file.txt]}

puts "model: $passed passed, $failed failed"
exit [expr {$failed > 0}]
