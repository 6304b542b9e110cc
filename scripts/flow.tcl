set root [file dirname [file dirname [file normalize [info script]]]]
set work_dir [file join $root build flow]
set config [file join $root flow config.mk]

proc fail {message} {
    puts stderr "error: flow: $message"
    exit 1
}

proc read_file_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# One number from the single line "NAME = N" of a session log
proc read_number {text name} {
    set values [regexp -all -inline -line "^\\s*${name}\\s*=\\s*(\\S*)\\s*\$" $text]
    if {[llength $values] == 0} {
        error "no line '$name = N'"
    }
    if {[llength $values] > 2} {
        error "[expr {[llength $values] / 2}] lines '$name = N'"
    }
    set value [lindex $values 1]
    if {![string is double -strict $value] || [string match -nocase *n* $value]} {
        error "garbled '$name = $value'"
    }
    return $value
}

# ROUTER VIOLATIONS
# The last count of the detailed router, which must have finished, and the same count of
# entries in its report.
proc route_violations {log_text report_text} {
    if {![regexp {DRT-0198\] Complete detail routing} $log_text]} {
        error "the detailed router did not finish"
    }
    set counts [regexp -all -inline -line {Number of violations = (\S*)$} $log_text]
    if {[llength $counts] == 0} {
        error "no violation count in the router's log"
    }
    if {![regexp {^([0-9]+)\.$} [lindex $counts end] -> count]} {
        error "garbled violation count '[lindex $counts end]'"
    }
    set entries [regexp -all -line {^\s*violation type:} $report_text]
    if {$entries != $count} {
        error "the router's log counts $count violations, its report lists $entries"
    }
    return [scan $count %d]
}

# TIMING SESSION FIGURES
# {setup hold} in ns from one corner's log, which must be clean: every driver annotated,
# the 5 % derate in force, no warning or error.
proc session_figures {text} {
    if {![regexp -line {^timing session done$} $text]} {
        error "the session did not finish"
    }
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(\[?warning|\[?error)} $line]} {
            error "session reported '[string trim $line]'"
        }
    }
    foreach kind {unannotated "partially unannotated"} {
        if {![regexp -line "^Found (\\d+) $kind drivers\\.\$" $text -> count]} {
            error "no count of $kind drivers"
        }
        if {$count != 0} {
            error "$count $kind drivers: the extraction does not cover the netlist"
        }
    }
    foreach {name expected} {derate_early 0.95 derate_late 1.05} {
        set value [read_number $text $name]
        if {abs($value - $expected) > 1e-6} {
            error "$name is $value, not $expected"
        }
    }
    set figures {}
    foreach name {worst_setup_ns worst_hold_ns} {
        set value [read_number $text $name]
        if {abs($value) > 1e6} {
            error "$name = $value: no timed path"
        }
        lappend figures $value
    }
    return $figures
}

# Worst of each figure over the corners: {corner {setup hold} ...}
proc worst_figures {corners} {
    if {[dict size $corners] == 0} {
        error "no corner timed"
    }
    set setup {}
    set hold {}
    dict for {corner figures} $corners {
        lassign $figures corner_setup corner_hold
        lappend setup $corner_setup
        lappend hold $corner_hold
    }
    return [list [tcl::mathfunc::min {*}$setup] [tcl::mathfunc::min {*}$hold]]
}

# TIMING SESSION
# Its own Liberty only, the committed SDC, propagated clocks and the flow's extraction.
# The derate is read back from the constraints as the timer holds them.
proc session_script {liberty netlist sdc spef written_sdc} {
    return [string map [list @LIBERTY@ $liberty @NETLIST@ $netlist @SDC@ $sdc \
        @SPEF@ $spef @WRITTEN@ $written_sdc] {
if {[catch {
    read_liberty {@LIBERTY@}
    read_verilog {@NETLIST@}
    link_design fieref_test
    read_sdc {@SDC@}
    set_propagated_clock [all_clocks]
    read_spef {@SPEF@}
    check_setup -verbose
    report_parasitic_annotation

    write_sdc -no_timestamp {@WRITTEN@}
    set channel [open {@WRITTEN@} r]
    set written [read $channel]
    close $channel
    foreach side {early late} {
        set lines [regexp -all -inline -line "^set_timing_derate .*\$" $written]
        set factors [regexp -all -inline -line "^set_timing_derate -$side (\\S+)\$" $written]
        if {[llength $lines] == 2 && [llength $factors] == 2} {
            puts "derate_$side = [lindex $factors 1]"
        }
    }

    report_checks -path_delay max -group_path_count 3 -digits 3
    report_checks -path_delay min -group_path_count 3 -digits 3
    puts "worst_setup_ns = [format %.4f [worst_slack -max]]"
    puts "worst_hold_ns = [format %.4f [worst_slack -min]]"
} message]} {
    puts "Error: $message"
    exit 1
}
puts "timing session done"
}]
}

proc time_corner {work_dir corner liberty netlist sdc spef} {
    set script [file join $work_dir sta_$corner.tcl]
    set log [file join $work_dir sta_$corner.log]
    write_file_text $script [session_script $liberty $netlist $sdc $spef \
        [file join $work_dir sta_$corner.sdc]]
    if {[catch {exec sta -no_init -no_splash -exit $script >& $log} message]} {
        error "timing session at $corner failed (see $log): $message"
    }
    if {[catch {session_figures [read_file_text $log]} figures]} {
        error "$corner corner (see $log): $figures"
    }
    return $figures
}

# FLOW
# The stock flow's own make, with this design's configuration; nothing of a make that
# called this script leaks into it.
proc flow_make {work_dir config log args} {
    set command [list env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL -u MAKEOVERRIDES \
        make -C $work_dir -f [file join $::env(FLOW_HOME) Makefile] DESIGN_CONFIG=$config {*}$args]
    if {[catch {exec {*}$command >& $log} message]} {
        error "'make $args' of the stock flow failed (see $log): $message"
    }
    return [read_file_text $log]
}

# Values of the flow's own variables, from its print- targets
proc flow_variables {work_dir config names} {
    set text [flow_make $work_dir $config [file join $work_dir print.log] \
        {*}[lmap name $names {string cat print- $name}]]
    set values {}
    foreach name $names {
        if {![regexp -line "^$name: (.+)\$" $text -> value]} {
            error "the flow gives no $name"
        }
        dict set values $name [string trim $value]
    }
    return $values
}

proc main {root work_dir config} {
    if {![info exists ::env(FLOW_HOME)] || ![file readable [file join $::env(FLOW_HOME) Makefile]]} {
        fail "FLOW_HOME does not name the stock flow"
    }
    foreach tool {make openroad yosys klayout sta} {
        if {[auto_execok $tool] eq ""} {
            fail "$tool not found"
        }
    }
    file delete -force $work_dir
    file mkdir $work_dir

    if {[catch {
        set start [clock milliseconds]
        flow_make $work_dir $config [file join $work_dir make.log] finish
        set variables [flow_variables $work_dir $config \
            {RESULTS_DIR LOG_DIR REPORTS_DIR SDC_FILE SLOW_LIB_FILES FAST_LIB_FILES}]
        dict with variables {}
        set violations [route_violations \
            [read_file_text [file join $LOG_DIR 5_2_route.log]] \
            [read_file_text [file join $REPORTS_DIR 5_route_drc.rpt]]]

        set corners {}
        foreach corner {slow fast} liberty [list $SLOW_LIB_FILES $FAST_LIB_FILES] {
            if {[llength $liberty] != 1} {
                error "the $corner corner has [llength $liberty] Liberty files, not one"
            }
            dict set corners $corner [time_corner $work_dir $corner $liberty \
                [file join $RESULTS_DIR 6_final.v] $SDC_FILE [file join $RESULTS_DIR 6_final.spef]]
        }
        lassign [worst_figures $corners] setup hold
        set seconds [expr {([clock milliseconds] - $start) / 1000}]
    } message]} {
        fail $message
    }

    dict for {corner figures} $corners {
        puts "$corner corner: setup [lindex $figures 0] ns, hold [lindex $figures 1] ns"
    }
    puts "flow and timing took $seconds s"
    puts "route_violations = $violations"
    puts "setup_slack_ns = $setup"
    puts "hold_slack_ns = $hold"
}

if {[info exists argv0] && [file tail [info script]] eq [file tail $argv0]} {
    main $root $work_dir $config
}
