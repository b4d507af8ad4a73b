# Test reporting

set passed 0
set failed 0

# Report one case
proc check {name condition {detail ""}} {
    global passed failed
    if {$condition} {
        incr passed
        puts "PASS $name"
    } else {
        incr failed
        puts "FAIL $name $detail"
    }
}

# Expect an error naming its cause
proc check_error {name pattern script} {
    set code [catch {uplevel 1 $script} message]
    check $name [expr {$code == 1 && [string match -nocase *$pattern* $message]}] \
        "(code $code, message '$message')"
}

# Check a figure against its known value
proc check_near {name value expected tolerance} {
    check $name [expr {abs($value - $expected) <= $tolerance}] \
        [format "(got %.6g, expected %.6g within %.3g)" $value $expected $tolerance]
}

# Run a script from the command line
# Returns the exit status and the combined output.
proc run_command {script arguments} {
    set status 0
    if {[catch {exec [info nameofexecutable] $script {*}$arguments 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] end]
        if {![string is integer -strict $status]} {
            set status -1
        }
    }
    return [list $status $output]
}
