# Drops the shorted dummies from an extracted netlist, for simulation. A device whose
# every terminal sits on one net carries no current and LVS drops it too, but ngspice
# starts each of its junctions at the critical voltage, and fifty of them defeat the
# operating point of the whole macro. The layout keeps every dummy.

namespace eval dummies {}

# NETLIST LINES: continuations joined, comments and blank lines kept as they are
proc dummies::lines {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match +* $line]} {
            if {![llength $lines]} {
                error "a continuation line opens the netlist"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# TERMINALS of one element line: a subcircuit instance's nets run up to its model name,
# the last word with no '='; resistors and capacitors have two
proc dummies::terminals {line} {
    set words [regexp -all -inline {\S+} $line]
    set name [lindex $words 0]
    switch -glob -nocase -- $name {
        X* {
            set nets {}
            set model ""
            foreach word [lrange $words 1 end] {
                if {[string first = $word] >= 0} {
                    break
                }
                if {$model ne ""} {
                    lappend nets $model
                }
                set model $word
            }
            if {$model eq "" || [llength $nets] < 2} {
                error "unread instance: $line"
            }
            return [list [string tolower $model] $nets]
        }
        [RC]* {
            if {[llength $words] < 4} {
                error "unread element: $line"
            }
            return [list [string tolower [string index $name 0]] [lrange $words 1 2]]
        }
        default {
            error "unread element: $line"
        }
    }
}

# DROP: the netlist without its shorted devices, and how many of each model went
proc dummies::drop {text} {
    set kept {}
    set dropped [dict create]
    set inside 0
    set subcircuits 0
    foreach line [lines $text] {
        set trimmed [string trim $line]
        if {$trimmed eq "" || [string match {\**} $trimmed]} {
            lappend kept $line
            continue
        }
        if {[regexp -nocase {^\.subckt\M} $trimmed]} {
            if {$inside} {
                error "nested .subckt: $trimmed"
            }
            set inside 1
            incr subcircuits
            lappend kept $line
            continue
        }
        if {[regexp -nocase {^\.ends\M} $trimmed]} {
            if {!$inside} {
                error ".ends without .subckt"
            }
            set inside 0
            lappend kept $line
            continue
        }
        if {[string match .* $trimmed]} {
            lappend kept $line
            continue
        }
        if {!$inside} {
            error "element outside a subcircuit: $trimmed"
        }
        lassign [terminals $trimmed] model nets
        if {[llength [lsort -unique [string tolower $nets]]] == 1} {
            dict incr dropped $model
        } else {
            lappend kept $line
        }
    }
    if {$inside} {
        error "the last .subckt has no .ends"
    }
    if {!$subcircuits} {
        error "no .subckt in the netlist"
    }
    list [join $kept \n] $dropped
}

# EXPECTED: the layout's own tally, lines "dummy_MODEL = N" in its report
proc dummies::expected {text} {
    set expected [dict create]
    foreach {- model count} [regexp -all -inline -line {^dummy_(\w+) = (\S+)\s*$} $text] {
        if {![string is integer -strict $count] || $count < 0} {
            error "dummy_$model is not a count: $count"
        }
        if {[dict exists $expected $model]} {
            error "dummy_$model is given twice"
        }
        dict set expected [string tolower $model] $count
    }
    if {![dict size $expected]} {
        error "the layout report gives no dummy_MODEL count"
    }
    return $expected
}

# every model either side must agree, a missing one counting zero
proc dummies::compare {dropped expected} {
    set problems {}
    foreach model [lsort -unique [concat [dict keys $dropped] [dict keys $expected]]] {
        set got [expr {[dict exists $dropped $model] ? [dict get $dropped $model] : 0}]
        set want [expr {[dict exists $expected $model] ? [dict get $expected $model] : 0}]
        if {$got != $want} {
            lappend problems "$model: $got shorted in the netlist, $want drawn as dummies"
        }
    }
    if {[llength $problems]} {
        error [join $problems "; "]
    }
}

proc dummies::slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc dummies::main {arguments} {
    if {[llength $arguments] != 3} {
        error "usage: dummies.tcl EXTRACTED OUT LAYOUT_REPORT"
    }
    lassign $arguments source target report
    lassign [drop [slurp $source]] text dropped
    compare $dropped [expected [slurp $report]]
    set channel [open $target w]
    puts $channel "* Written by scripts/dummies.tcl from $source: its shorted dummies dropped"
    puts -nonewline $channel $text
    close $channel
    dict for {model count} $dropped {
        puts "dropped_$model = $count"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {dummies::main $argv} message]} {
        puts stderr "error: $message"
        exit 2
    }
}
