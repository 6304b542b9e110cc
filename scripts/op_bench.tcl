# Small-signal bench at the macro's DC operating point.
# Usage: tclsh scripts/op_bench.tcl SETTLE_DECK DECK FIGURE... [-pm POST_PM_ARGS...]
#
# The DC solver alone may park the bandgap or fail (the HBTs' self-heating nodes stall at
# zero current). Then a session settles the circuit from a VDDA ramp and writes every node
# at the end, and the bench runs again with those values as node sets. Node sets are not
# the first try: with the resistor string in units, the units' internal nodes take none,
# and the solver then took minutes. The co-simulated logic allows one analysis per session.

source [file join [file dirname [info script]] session.tcl]
source [file join [file dirname [info script]] measure.tcl]

# the bandgap at its operating point, not parked near zero
proc operating {log} {
    expr {![catch {session::figure $log vbg_op_v} vbg] && $vbg > 1.0 && $vbg < 1.4}
}

measure::post {
    set split [lsearch -exact $argv -pm]
    if {$split < 0} {
        set pm {}
        set args $argv
    } else {
        set pm [lrange $argv $split+1 end]
        set args [lrange $argv 0 $split-1]
    }
    if {[llength $args] < 3} {
        error "usage: op_bench.tcl SETTLE_DECK DECK FIGURE... \[-pm POST_PM_ARGS...\]"
    }
    set names [lassign $args settle_deck deck]

    # plain DC operating point first; a parked or failed one retries from a settled
    # transient's node sets
    set name [file rootname [file tail $deck]]
    if {[catch {session::run [session::deck $name $deck]} log] || ![operating $log]} {
        file delete [measure::run_file settled.dat]
        session::run [session::deck settle $settle_deck]
        set nodeset [session::settled_nodeset [measure::run_file settled.dat]]
        set log [session::run [session::deck $name $deck "" $nodeset]]
    }
    set figures [dict create]
    foreach figure $names {
        dict set figures $figure [session::figure $log $figure]
    }

    if {[llength $pm]} {
        set text [exec tclsh [file join [file dirname [info script]] post_pm.tcl] {*}$pm]
        foreach line [split $text \n] {
            if {![regexp {^(\w+) = (\S+)$} $line -> figure value]} {
                error "unread line from post_pm: $line"
            }
            dict set figures $figure $value
        }
    }
    set figures
}
