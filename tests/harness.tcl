#==============================================================================
# harness.tcl  Counters and checks shared by the script tests
#==============================================================================

set passed 0
set failed 0

# The condition is an expression, evaluated in the caller's frame.
proc check {name condition detail} {
    if {[uplevel 1 [list expr $condition]]} {
        incr ::passed
        puts "ok   $name"
    } else {
        incr ::failed
        puts "FAIL $name: $detail"
    }
}

proc near {value expected tolerance} {
    expr {[string is double -strict $value] && abs($value - $expected) <= $tolerance}
}

proc finish {name} {
    puts "$name: $::passed passed, $::failed failed"
    exit [expr {$::failed > 0}]
}
