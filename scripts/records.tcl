# Record reader

namespace eval records {}

# Read one value a line
# Blank lines and lines that start with # are skipped. Every other line must match the
# pattern, and the error names the file, the line and what it should have held.
proc records::values {path pattern kind who} {
    if {![file readable $path]} {
        error "$who: no readable code file at $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set values {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp $pattern $line]} {
            error "$who: $path line $line_number holds '$line', not $kind"
        }
        lappend values $line
    }
    return $values
}
