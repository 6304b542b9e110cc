# Small-signal bench at the macro's DC operating point.
# Usage: tclsh scripts/op_bench.tcl SETTLE_DECK DECK FIGURE... [-agree FIGURE NODE...]
#   [-pm POST_PM_ARGS...]
# Each figure is read from the bench's log, or else from the settling session's. With
# -agree, op_err_mv is the largest difference between each printed operating-point figure
# and its node at the end of the settled transient.
#
# With the drawn core extracted, the DC solver alone finds no operating point: the rppd
# units' internal nodes defeat Newton, gmin and source stepping, and ngspice's transient
# operating point then takes minutes. So a session first settles the circuit from a VDDA
# ramp and writes every node at the end, and the bench runs with those values as node
# sets. A bandgap that the bench's own operating point parks fails the bench.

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
    set split [lsearch -exact $args -agree]
    if {$split < 0} {
        set agree {}
    } else {
        set agree [lrange $args $split+1 end]
        set args [lrange $args 0 $split-1]
        if {![llength $agree] || [llength $agree] % 2} {
            error "-agree takes pairs of a figure and a node"
        }
    }
    if {[llength $args] < 3} {
        error "usage: op_bench.tcl SETTLE_DECK DECK FIGURE... \[-agree FIGURE NODE...\] \[-pm POST_PM_ARGS...\]"
    }
    set names [lassign $args settle_deck deck]

    # settled transient first, then the bench from its node sets
    file delete [measure::run_file settled.dat]
    set settle_log [session::run [session::deck settle $settle_deck]]
    set nodeset [session::settled_nodeset [measure::run_file settled.dat]]
    set name [file rootname [file tail $deck]]
    set log [session::run [session::deck $name $deck "" $nodeset]]
    if {![operating $log]} {
        error "$name: the bandgap is not at its operating point (vbg_op_v outside 1.0 to 1.4 V or not printed)"
    }
    set figures [dict create]
    if {[llength $agree]} {
        dict set figures op_err_mv [session::agreement $log [measure::run_file settled.dat] $agree]
    }
    # each figure from the bench, or else from the settled transient
    foreach figure $names {
        if {[catch {session::figure $log $figure} value]} {
            set value [session::figure $settle_log $figure]
        }
        dict set figures $figure $value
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
