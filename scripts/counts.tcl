# Reader of cells/bgr_core.counts, the one list of bgr_core's unit counts.

namespace eval counts {
    variable keys {unit_w unit_l r1a r1b r2 r3a r3b cluster pair_w pair_l pair_fingers}
    variable integers {r1a r1b r2 r3a r3b cluster pair_fingers}
}

proc counts::read {{path ""}} {
    variable keys
    variable integers
    if {$path eq ""} {
        set path [file join [file dirname [file dirname [file normalize [info script]]]] cells bgr_core.counts]
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    set result [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [regsub {#.*$} $line {}]]
        if {$line eq ""} {
            continue
        }
        if {[llength $line] != 2} {
            error "$path:$number: 'name value' expected: $line"
        }
        lassign $line name value
        if {$name ni $keys} {
            error "$path:$number: unknown count $name"
        }
        if {[dict exists $result $name]} {
            error "$path:$number: $name given twice"
        }
        if {$name in $integers} {
            if {![string is integer -strict $value] || $value < 1} {
                error "$path:$number: $name must be a whole number of at least 1: $value"
            }
        } elseif {![string is double -strict $value] || $value <= 0} {
            error "$path:$number: $name must be a positive number: $value"
        }
        dict set result $name $value
    }
    foreach name $keys {
        if {![dict exists $result $name]} {
            error "$path: $name is missing"
        }
    }
    return $result
}

# R1/R3 and R1/R2 as drawn: ratios of unit counts
proc counts::r1_r3 {counts} {
    expr {double([dict get $counts r1a]) / [dict get $counts r3a]}
}

proc counts::r1_r2 {counts} {
    expr {double([dict get $counts r1b]) / [dict get $counts r2]}
}
