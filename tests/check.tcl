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
