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

# a command's result {code stdout stderr} that must fail with this exit code, print nothing
# on stdout and give one error line matching the pattern
proc exits_with {name result expected pattern} {
    lassign $result code output stderr
    if {$code != $expected} {
        report $name 0 "exit $code, output '[string trim $output]'"
    } elseif {[string trim $output] ne ""} {
        report $name 0 "printed '[string trim $output]'"
    } elseif {![string match "error: *" $stderr] || ![string match -nocase $pattern $stderr]} {
        report $name 0 "stderr '[string trim $stderr]'"
    } else {
        report $name 1
    }
}

# runs a Tcl script in a child tclsh; returns its exit code, stdout and stderr
proc run_script {path args} {
    close [file tempfile outputs]
    close [file tempfile errors]
    set code 0
    if {[catch {exec [info nameofexecutable] $path {*}$args > $outputs 2> $errors} message options]} {
        set status [dict get $options -errorcode]
        set code [expr {[lindex $status 0] eq "CHILDSTATUS" ? [lindex $status 2] : -1}]
    }
    set result [list $code]
    foreach file [list $outputs $errors] {
        set channel [open $file]
        lappend result [read $channel]
        close $channel
        file delete $file
    }
    return $result
}
