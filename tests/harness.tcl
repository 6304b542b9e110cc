# Case counting shared by the Tcl test scripts.
set passed 0
set failed 0

proc report {name ok {detail ""}} {
    if {$ok} {
        incr ::passed
        puts "pass $name"
    } else {
        incr ::failed
        puts "FAIL $name: $detail"
    }
}

proc near {name script expected tolerance} {
    if {[catch {uplevel 1 $script} value]} {
        report $name 0 "error: $value"
    } elseif {![string is double -strict $value] || !(abs($value - $expected) <= $tolerance)} {
        report $name 0 "got $value, expected $expected within $tolerance"
    } else {
        report $name 1
    }
}

proc fails {name script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        report $name 0 "no error, gave $message"
    } elseif {![string match -nocase $pattern $message]} {
        report $name 0 "wrong error: $message"
    } else {
        report $name 1
    }
}
