# Model block runs

namespace eval model_blocks {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable period [expr {100e-9 / 13.0}]
    variable hold_levels {-1.1 -0.7333 -0.3667 0.0 0.3667 0.7333 1.1}
    variable hold_read_delay 3.5e-9
    variable weights {256 128 64 32 16 8 4 2 1}
    variable cdac_first_step 25e-9
    variable cdac_step_spacing 5e-9
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}
source [file join [file dirname [file normalize [info script]]] records.tcl]

# Read a whole file
proc model_blocks::read_file {path} {
    if {![file readable $path]} {
        error "model_blocks: no readable file at $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Inline the project's own includes
# Every $ROOT becomes the project root, and each .include of a file under the root is
# replaced by that file's text, as signoff does for its decks. The d_cosim model path of
# the logic needs the first, and ngspice would not expand it there.
proc model_blocks::inline {text {depth 0}} {
    variable root
    if {$depth > 8} {
        error "model_blocks: includes nest deeper than 8 files"
    }
    set lines {}
    foreach line [split [string map [list {$ROOT} $root] $text] \n] {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?\s*$} $line -> path]
                && [string first "$root/" $path] == 0} {
            lappend lines "* $line" [inline [read_file $path] [expr {$depth + 1}]]
        } else {
            lappend lines $line
        }
    }
    return [join $lines \n]
}

# Build a run deck from a template
# The template's first line stays the title. The header and the netlist follow it, and
# every @NAME@ takes its value from the map.
proc model_blocks::deck {template header netlist map} {
    set text [read_file $template]
    set lines [split $text \n]
    set title [lindex $lines 0]
    set body [string map $map [inline [join [lrange $lines 1 end] \n]]]
    if {[regexp {@[A-Z_]+@} $body placeholder]} {
        error "model_blocks: $template leaves $placeholder unfilled"
    }
    return "$title\n.include \"$header\"\n.include \"$netlist\"\n$body"
}

# Write a run folder's .spiceinit
# It loads the kit's compiled device models and sets one thread. The kit's own
# .spiceinit names the kit by $PDK, which may name another kit here, so the model files
# are listed from PDK_ROOT.
proc model_blocks::write_spiceinit {folder {init {}}} {
    global env
    set kit_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
    set models [lsort [glob -nocomplain [file join $kit_root ihp-sg13g2 libs.tech ngspice osdi *.osdi]]]
    if {[llength $models] == 0} {
        error "model_blocks: no compiled device models under $kit_root/ihp-sg13g2"
    }
    set handle [open [file join $folder .spiceinit] w]
    foreach model $models {
        puts $handle "osdi '$model'"
    }
    puts $handle "set num_threads=1"
    foreach line $init {
        puts $handle $line
    }
    close $handle
}

# Start one ngspice run
# Returns a channel that gives the run's exit status when the run ends.
proc model_blocks::start {folder deck_text {init {}}} {
    file mkdir $folder
    set handle [open [file join $folder run.sp] w]
    puts $handle $deck_text
    close $handle
    write_spiceinit $folder $init
    set script "cd '$folder' && ngspice -b run.sp > run.log 2>&1; echo \$?"
    return [open |[list sh -c $script] r]
}

# Wait for one run
# A run fails on a non-zero exit or on an error line in its log.
proc model_blocks::finish {channel folder} {
    set status [string trim [read $channel]]
    close $channel
    set log [read_file [file join $folder run.log]]
    if {$status ne "0"} {
        error "model_blocks: ngspice in $folder exited with '$status', see its run.log"
    }
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*(error|fatal)\y} $line] || [string match "*simulation(s) aborted*" $line]} {
            error "model_blocks: $folder/run.log holds '[string trim $line]'"
        }
    }
    return $log
}

# Read the named figures of a log
# Every line of the form "name = number" counts, and a measure's line may go on with
# its from, to or at values. A search prints its measures on every pass, so a name
# printed again takes its last value.
proc model_blocks::figures {log} {
    variable number_pattern
    set found [dict create]
    foreach line [split $log \n] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)(\s+(from|to|at)=.*)?\s*$} $line -> name value]} {
            continue
        }
        if {![regexp $number_pattern $value]} {
            error "model_blocks: $name is '$value', not a number"
        }
        dict set found $name [scan $value %g]
    }
    return $found
}

# Take one figure
proc model_blocks::figure {figures name} {
    if {![dict exists $figures $name]} {
        error "model_blocks: the run printed no $name"
    }
    return [dict get $figures $name]
}

# Fill the hold sweep
# Conversion 0 charges the boost capacitors and is not read. Level j is read in
# conversion j + 1 and moves to its value in the middle of the hold phase before it.
proc model_blocks::hold_map {} {
    variable period
    variable hold_levels
    variable hold_read_delay
    set conversion [expr {13.0 * $period}]
    set first [lindex $hold_levels 0]
    set pwl_p [list 0 [expr {0.5 + $first / 2.0}]]
    set pwl_n [list 0 [expr {0.5 - $first / 2.0}]]
    set measures {}
    set index 0
    foreach level $hold_levels {
        if {$index > 0} {
            set move [expr {$index * $conversion + 8.0 * $period}]
            set previous [lindex $hold_levels [expr {$index - 1}]]
            lappend pwl_p [format %.4e $move] [expr {0.5 + $previous / 2.0}] \
                [format %.4e [expr {$move + 1e-9}]] [expr {0.5 + $level / 2.0}]
            lappend pwl_n [format %.4e $move] [expr {0.5 - $previous / 2.0}] \
                [format %.4e [expr {$move + 1e-9}]] [expr {0.5 - $level / 2.0}]
        }
        set read [expr {($index + 1) * $conversion + 3.0 * $period + $hold_read_delay}]
        lappend measures "meas tran hold_top_p_$index find v(xcore.topp) at=[format %.5e $read]"
        lappend measures "meas tran hold_top_n_$index find v(xcore.topn) at=[format %.5e $read]"
        incr index
    }
    set run_end [expr {$index * $conversion + 3.0 * $period + $hold_read_delay + 1e-9}]
    return [list @LEVELS_P@ [join $pwl_p] @LEVELS_N@ [join $pwl_n] \
        @RUN_END@ [format %.5e $run_end] @MEASURES@ [join $measures \n]]
}

# Fill the charge steps
# Half r of each weight falls from vref to ground and half g rises from ground to vref,
# in the order 256r, 256g, 128r and so on.
proc model_blocks::cdac_map {} {
    variable weights
    variable cdac_first_step
    variable cdac_step_spacing
    set sources {}
    set measures {}
    set time $cdac_first_step
    foreach weight $weights {
        foreach half {r g} {
            set name b$weight$half
            set edge [format %.4e $time]
            set end [format %.4e [expr {$time + 0.1e-9}]]
            if {$half eq "r"} {
                lappend sources "v$name $name 0 pwl(0 {vref} $edge {vref} $end 0)"
            } else {
                lappend sources "v$name $name 0 pwl(0 0 $edge 0 $end {vref})"
            }
            set before [format %.5e [expr {$time - 0.5e-9}]]
            set after [format %.5e [expr {$time + $cdac_step_spacing - 0.5e-9}]]
            lappend measures "meas tran before_$name find v(top) at=$before"
            lappend measures "meas tran after_$name find v(top) at=$after"
            set time [expr {$time + $cdac_step_spacing}]
        }
    }
    return [list @SOURCES@ [join $sources \n] @RUN_END@ [format %.5e $time] \
        @MEASURES@ [join $measures \n]]
}

# Weights from the charge steps
# A weight is the top plate's move over its bottom plate's move, vref down for half r and
# up for half g, so both come out positive.
proc model_blocks::cdac_weights {figures vref} {
    variable weights
    set result [dict create]
    foreach weight $weights {
        set down [expr {[figure $figures after_b${weight}r] - [figure $figures before_b${weight}r]}]
        set up [expr {[figure $figures after_b${weight}g] - [figure $figures before_b${weight}g]}]
        dict set result weight_${weight}r [expr {-$down / $vref}]
        dict set result weight_${weight}g [expr {$up / $vref}]
    }
    return $result
}

# Solve a small linear system
# Gaussian elimination with partial pivoting; matrix is a list of rows.
proc model_blocks::solve {matrix vector} {
    set size [llength $vector]
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-300} {
            error "model_blocks: singular fit, the levels do not span the cubic"
        }
        set swap [lindex $matrix $column]
        lset matrix $column [lindex $matrix $pivot]
        lset matrix $pivot $swap
        set swap [lindex $vector $column]
        lset vector $column [lindex $vector $pivot]
        lset vector $pivot $swap
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            for {set k $column} {$k < $size} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $column $k]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $column]}]
        }
    }
    set solution [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set k [expr {$row + 1}]} {$k < $size} {incr k} {
            set sum [expr {$sum - [lindex $matrix $row $k] * [lindex $solution $k]}]
        }
        lset solution $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $solution
}

# Fit a cubic by least squares
# x is the input's distance from 0.5 V; returns c0 to c3 of c0 + c1 x + c2 x^2 + c3 x^3.
proc model_blocks::fit_cubic {inputs outputs} {
    if {[llength $inputs] != [llength $outputs] || [llength $inputs] < 4} {
        error "model_blocks: a cubic needs four points or more, got [llength $inputs]"
    }
    set normal [lrepeat 4 [lrepeat 4 0.0]]
    set right [lrepeat 4 0.0]
    foreach input $inputs output $outputs {
        set x [expr {$input - 0.5}]
        for {set i 0} {$i < 4} {incr i} {
            lset right $i [expr {[lindex $right $i] + pow($x, $i) * $output}]
            for {set j 0} {$j < 4} {incr j} {
                lset normal $i $j [expr {[lindex $normal $i $j] + pow($x, $i + $j)}]
            }
        }
    }
    return [solve $normal $right]
}

# Held transfer of each side
# The P side sees 0.5 + vd/2 and the N side 0.5 - vd/2 at every level.
proc model_blocks::hold_fits {figures} {
    variable hold_levels
    set inputs_p {}
    set inputs_n {}
    set held_p {}
    set held_n {}
    set index 0
    foreach level $hold_levels {
        lappend inputs_p [expr {0.5 + $level / 2.0}]
        lappend inputs_n [expr {0.5 - $level / 2.0}]
        lappend held_p [figure $figures hold_top_p_$index]
        lappend held_n [figure $figures hold_top_n_$index]
        incr index
    }
    set result [dict create]
    foreach side {p n} inputs [list $inputs_p $inputs_n] held [list $held_p $held_n] {
        set coefficients [fit_cubic $inputs $held]
        for {set i 0} {$i < 4} {incr i} {
            dict set result hold_${side}_$i [lindex $coefficients $i]
        }
        set worst 0.0
        foreach input $inputs output $held {
            set x [expr {$input - 0.5}]
            lassign $coefficients c0 c1 c2 c3
            set fitted [expr {$c0 + $x * ($c1 + $x * ($c2 + $x * $c3))}]
            set worst [expr {max($worst, abs($fitted - $output))}]
        }
        dict set result hold_${side}_residual $worst
    }
    return $result
}

# Unit capacitor area
# Read from the first unit of netlist/cdac.sp, so that the mismatch follows the array.
proc model_blocks::unit_area_um2 {} {
    variable root
    set text [read_file [file join $root netlist cdac.sp]]
    if {![regexp {cap_cmim w=([0-9.]+)u l=([0-9.]+)u} $text -> width length]} {
        error "model_blocks: no cap_cmim unit in netlist/cdac.sp"
    }
    return [expr {$width * $length}]
}

# Write the model's parameter file
# names lists the parameters in the order the file takes them.
proc model_blocks::write_parameters {path parameters} {
    variable weights
    set names {vref temperature_c total_capacitance comparator_offset comparator_noise
        unit_area_um2 aperture_ps}
    foreach side {p n} {
        for {set i 0} {$i < 4} {incr i} {
            lappend names hold_${side}_$i
        }
    }
    foreach weight $weights {
        lappend names weight_${weight}r weight_${weight}g
    }
    set handle [open $path w]
    foreach name $names {
        if {![dict exists $parameters $name]} {
            close $handle
            error "model_blocks: parameter $name has no value"
        }
        puts $handle [format "%s %.10g" $name [dict get $parameters $name]]
    }
    close $handle
}

# Read the corner from the command's environment
# signoff sets these for every command bench. A missing one is an error, never a default.
proc model_blocks::corner {} {
    global env
    set corner [dict create]
    foreach {key name} {header SIGNOFF_HEADER netlist SIGNOFF_NETLIST folder SIGNOFF_DIR
            temperature_c SIGNOFF_TEMP vref SIGNOFF_VREF name SIGNOFF_CORNER} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "model_blocks: $name is not set, run this through signoff"
        }
        dict set corner $key $env($name)
    }
    foreach key {header netlist} {
        if {![file readable [dict get $corner $key]]} {
            error "model_blocks: [dict get $corner $key] is not readable"
        }
    }
    return $corner
}

# Start every block run of the model
# Each is its own ngspice process with one thread, so the runs go side by side. Returns a
# list of name, folder and channel triples. A run of the model without noise leaves out
# the noise estimate.
proc model_blocks::start_all {corner {noise 1}} {
    variable root
    set header [dict get $corner header]
    set netlist [dict get $corner netlist]
    set folder [file normalize [dict get $corner folder]]
    set runs {}
    foreach {name template map} [list \
            cdac [file join $root bench model_cdac.sp] [cdac_map] \
            hold [file join $root bench model_hold.sp] [hold_map] \
            comparator [file join $root bench comparator.sp] {}] {
        set run_folder [file join $folder $name]
        puts "model_blocks: starting the $name run in $run_folder"
        lappend runs $name $run_folder [start $run_folder [deck $template $header $netlist $map]]
    }

    # Start the noise estimate
    # It runs its own ngspice in a folder of its own.
    if {!$noise} {
        puts "model_blocks: the model runs without noise, so the noise estimate is left out"
        return $runs
    }
    set run_folder [file join $folder noise]
    file mkdir $run_folder
    puts "model_blocks: starting the noise estimate in $run_folder"
    set script "cd '$root' && SIGNOFF_DIR='$run_folder' tclsh scripts/comparator_noise.tcl > '$run_folder/noise.log' 2>&1; echo \$?"
    lappend runs noise $run_folder [open |[list sh -c $script] r]
    return $runs
}

# Collect the model's parameters
# Waits for every run of start_all and returns the parameter dictionary.
proc model_blocks::collect {corner runs} {
    set vref [dict get $corner vref]
    set parameters [dict create vref $vref temperature_c [dict get $corner temperature_c] \
        unit_area_um2 [unit_area_um2] aperture_ps 1200]
    foreach {name run_folder channel} $runs {
        if {$name eq "noise"} {
            set status [string trim [read $channel]]
            close $channel
            set log [read_file [file join $run_folder noise.log]]
            if {$status ne "0"} {
                error "model_blocks: the noise estimate exited with '$status', see $run_folder/noise.log"
            }
        } else {
            set log [finish $channel $run_folder]
        }
        set figures [figures $log]
        puts "model_blocks: the $name run is done"
        switch $name {
            cdac {
                dict set parameters total_capacitance [figure $figures cdac_total_capacitance]
                set parameters [dict merge $parameters [cdac_weights $figures $vref]]
            }
            hold {
                set fits [hold_fits $figures]
                foreach side {p n} {
                    puts [format "model_blocks: %s side holds %.5f + %.5f x, cubic fit within %.1f uV" \
                        $side [dict get $fits hold_${side}_0] [dict get $fits hold_${side}_1] \
                        [expr {1e6 * [dict get $fits hold_${side}_residual]}]]
                }
                set parameters [dict merge $parameters $fits]
            }
            comparator {
                dict set parameters comparator_offset [expr {1e-3 * [figure $figures offset_mv]}]
            }
            noise {
                dict set parameters comparator_noise [expr {1e-6 * [figure $figures comparator_noise_uv]}]
            }
        }
    }
    return $parameters
}

# Read a code file
# One code a line; lines that start with # are the writer's header.
proc model_blocks::read_codes {path} {
    set codes {}
    foreach line [records::values $path {^(0|[1-9][0-9]{0,2}|10[01][0-9]|102[0-3])$} "a 10-bit code" model_blocks] {
        lappend codes [scan $line %d]
    }
    return $codes
}

# Transistor codes of the DC steps
# converter_post prints one line a conversion, the steps before the tone.
proc model_blocks::step_codes {output steps} {
    set codes {}
    foreach line [split $output \n] {
        if {[regexp {^conversion\s+\d+: step, .* code\s+(\d+),} $line -> code]} {
            lappend codes [scan $code %d]
        }
    }
    if {[llength $codes] != $steps} {
        error "model_blocks: converter_post gave [llength $codes] step codes, $steps expected"
    }
    return $codes
}

# Largest code difference
proc model_blocks::worst_difference {first second} {
    if {[llength $first] == 0 || [llength $first] != [llength $second]} {
        error "model_blocks: [llength $first] codes against [llength $second]"
    }
    set worst 0
    foreach a $first b $second {
        set worst [expr {max($worst, abs($a - $b))}]
    }
    return $worst
}

# Parameters without the sampling front end
# The held transfer becomes the ideal charge sharing of the range halves,
#   F(v) = (1 - c32r - c32g) v + c32r vref,
# so the model converts the input itself. The converter bench prints the agreement of
# this model too, which shows what the measured held transfer adds.
proc model_blocks::ideal_front_end {parameters} {
    set range [expr {[dict get $parameters weight_32r] + [dict get $parameters weight_32g]}]
    set gain [expr {1.0 - $range}]
    set offset [expr {0.5 * $gain + [dict get $parameters weight_32r] * [dict get $parameters vref]}]
    foreach side {p n} {
        dict set parameters hold_${side}_0 $offset
        dict set parameters hold_${side}_1 $gain
        dict set parameters hold_${side}_2 0.0
        dict set parameters hold_${side}_3 0.0
    }
    return $parameters
}
