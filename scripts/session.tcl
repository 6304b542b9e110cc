# Runs bench decks as separate ngspice sessions inside a signoff command bench.
# The co-simulated logic allows one analysis per ngspice session, so a sweep over
# temperature or over events takes one session for each point.

namespace eval session {}

proc session::env_path {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set: run this from a signoff command bench"
    }
    if {![file exists $::env($name)]} {
        error "$name names a missing file: $::env($name)"
    }
    return $::env($name)
}

proc session::slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc session::spit {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# HEADER: the corner's models and parameters, with .temp replaced where asked
proc session::header {temperature} {
    set lines {}
    foreach line [split [slurp [env_path SIGNOFF_HEADER]] \n] {
        if {$temperature ne "" && [regexp -nocase {^\s*\.temp\M} $line]} {
            continue
        }
        lappend lines $line
    }
    if {$temperature ne ""} {
        lappend lines ".temp $temperature"
    }
    join $lines \n
}

# TOP LEVEL: inlined, with the logic's .vvp linked into the run folder, because
# ngspice lowers the case of d_cosim paths
proc session::top {root dir} {
    set vvp [file join $root build logic fieref_test.vvp]
    if {![file exists $vvp]} {
        error "missing $vvp: run make first"
    }
    set link [file join $dir fieref_test.vvp]
    file delete $link
    file link -symbolic $link $vvp
    string map [list {$ROOT/build/logic/fieref_test.vvp} fieref_test.vvp] \
        [slurp [file join $root spice fieref.spice]]
}

# TOP LEVEL WITH THE LOGIC HELD: the co-simulated logic swapped for fieref_logic_held, which
# the bench defines
proc session::held {text} {
    set count [regsub -line {^(xlogic\s.*\s)fieref_logic\s*$} $text {\1fieref_logic_held} text]
    if {$count != 1} {
        error "the top level has $count logic instances, not one"
    }
    return $text
}

# DECK: title, header, cells, top level, then the bench body less its title and includes;
# extra text goes in just before the control section
proc session::deck {name body_path {temperature ""} {extra ""}} {
    set root [pwd]
    set dir [env_path SIGNOFF_DIR]
    set body {}
    set first 1
    foreach line [split [slurp [file join $root $body_path]] \n] {
        if {$first} {
            set first 0
            continue
        }
        if {[regexp -nocase {^\s*\.include\s+spice/fieref\.spice} $line]} {
            continue
        }
        if {$extra ne "" && [regexp -nocase {^\s*\.control\M} $line]} {
            lappend body $extra
            set extra ""
        }
        lappend body $line
    }
    if {$extra ne ""} {
        error "$body_path has no .control section for the extra text"
    }
    set text "* $name\n[header $temperature]\n.include [env_path SIGNOFF_NETLIST]\n"
    set top [top $root $dir]
    if {[lsearch -regexp $body {(?i)^\s*\.include\s+\S*logic_held\.inc}] >= 0} {
        set top [held $top]
    }
    append text $top \n [join $body \n] \n
    set path [file join $dir $name.sp]
    spit $path $text
    return $path
}

# RUN: ngspice in the run folder; any error voids the session
proc session::run {deck} {
    set dir [file dirname $deck]
    set log [file rootname $deck].log
    set here [pwd]
    cd $dir
    set failed [catch {exec ngspice -b [file tail $deck] >& $log}]
    cd $here
    set text [slurp $log]
    if {$failed} {
        error "ngspice failed on [file tail $deck]; see $log"
    }
    foreach pattern {{(?n)^Error\M} {(?n)^\s*Simulation interrupted} {(?n)^ERROR\M} {(?n)no simulations run}} {
        if {[regexp $pattern $text]} {
            error "ngspice reported an error on [file tail $deck]; see $log"
        }
    }
    return $text
}

# FIGURES: the single value printed as "name = number" in a session's log
proc session::figure {text name} {
    set values [regexp -all -inline -line "^[string map {. \\.} $name]\\s*=\\s*(\\S+)\\s*$" $text]
    if {[llength $values] != 2} {
        error "$name is printed [expr {[llength $values] / 2}] times, not once"
    }
    set value [lindex $values 1]
    if {![string is double -strict $value] || $value != $value} {
        error "$name is not a number: $value"
    }
    return $value
}

# SETTLED ROW: the last row of a record of every vector, node voltages only, as a dict
proc session::settled_row {path} {
    set channel [open $path r]
    set header [gets $channel]
    set last ""
    while {[gets $channel line] >= 0} {
        if {[string trim $line] ne ""} {
            set last $line
        }
    }
    close $channel
    set names [regexp -all -inline {\S+} $header]
    set values [regexp -all -inline {\S+} $last]
    if {[lindex $names 0] ne "time" || [llength $values] != [llength $names]} {
        error "$path: a header starting with time and a last row of [llength $names] values expected"
    }
    set row [dict create]
    foreach name $names value $values {
        if {![string is double -strict $value] || $value != $value} {
            error "$path: $name ends at $value"
        }
        # scale, branch currents and device-internal nodes take no node set
        if {$name eq "time" || [string match *#* $name]} {
            continue
        }
        dict set row $name $value
    }
    if {[dict size $row] < 10} {
        error "$path: only [dict size $row] nodes"
    }
    return $row
}

# NODE SETS: the settled row as .nodeset lines
proc session::settled_nodeset {path} {
    set lines {}
    dict for {name value} [settled_row $path] {
        lappend lines ".nodeset v($name)=$value"
    }
    join $lines \n
}

# AGREEMENT: the largest difference, in mV, between the operating point that a session
# printed (figure names) and the settled row (node names), over pairs {figure node ...}
proc session::agreement {log path pairs} {
    set row [settled_row $path]
    set largest 0.0
    foreach {figure node} $pairs {
        if {![dict exists $row $node]} {
            error "$path: no settled value of $node"
        }
        set difference [expr {abs([figure $log $figure] - [dict get $row $node])}]
        set largest [expr {max($largest, $difference)}]
    }
    if {![llength $pairs]} {
        error "no node to compare"
    }
    expr {1e3 * $largest}
}
