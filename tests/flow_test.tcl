set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts flow.tcl]
source [file join $root tests harness.tcl]

proc case_text {name} {
    read_file_text [file join $::root tests cases $name]
}

proc swap {text old new} {
    if {[string first $old $text] < 0} {
        error "case text holds no '$old'"
    }
    string map [list $old $new] $text
}

proc same {name script expected} {
    if {[catch {uplevel 1 $script} value]} {
        report $name 0 "error: $value"
    } elseif {$value ne $expected} {
        report $name 0 "got {$value}, expected {$expected}"
    } else {
        report $name 1
    }
}

set route_clean [case_text flow_route_clean.log]
set route_three [case_text flow_route_three.log]
set drc_empty [case_text flow_drc_empty.rpt]
set drc_three [case_text flow_drc_three.rpt]
set sta_good [case_text flow_sta_good.log]

# ROUTER VIOLATIONS
# The last count is the router's result, not the first or the largest.
same "route: clean after 64 and 2" {route_violations $route_clean $drc_empty} 0
same "route: three left" {route_violations $route_three $drc_three} 3
fails "route: report lists fewer" {route_violations $route_three $drc_empty} "*counts 3 violations, its report lists 0*"
fails "route: report lists more" {route_violations $route_clean $drc_three} "*counts 0 violations, its report lists 3*"
fails "route: router did not finish" \
    {route_violations [swap $route_clean "\[INFO DRT-0198\] Complete detail routing." ""] $drc_empty} "*did not finish*"
fails "route: no count" \
    {route_violations [regsub -all -line {^.*Number of violations.*$} $route_clean ""] $drc_empty} "*no violation count*"
fails "route: garbled count" \
    {route_violations [swap $route_clean "violations = 0." "violations = O."] $drc_empty} "*garbled*"
fails "route: empty log" {route_violations "" $drc_empty} "*did not finish*"

# SESSION FIGURES
# A negative slack keeps its sign.
same "session: known figures" {session_figures $sta_good} {18.9766 -0.0125}
fails "session: unfinished" {session_figures [swap $sta_good "timing session done" ""]} "*did not finish*"
fails "session: warning" \
    {session_figures [swap $sta_good "derate_early" "Warning: There are 2 unconstrained endpoints.\nderate_early"]} \
    "*unconstrained endpoints*"
fails "session: tool error" \
    {session_figures [swap $sta_good "derate_early" "\[ERROR STA-0346\] read_spef failed\nderate_early"]} "*read_spef*"
fails "session: unannotated driver" \
    {session_figures [swap $sta_good "Found 0 unannotated" "Found 4 unannotated"]} "*4 unannotated drivers*"
fails "session: partly annotated driver" \
    {session_figures [swap $sta_good "Found 0 partially" "Found 1 partially"]} "*1 partially unannotated*"
fails "session: no annotation count" \
    {session_figures [swap $sta_good "Found 0 unannotated drivers." ""]} "*no count of unannotated*"
fails "session: derate missing" {session_figures [swap $sta_good "derate_late = 1.0500" ""]} "*no line 'derate_late*"
fails "session: derate of 10 %" \
    {session_figures [swap $sta_good "derate_early = 0.9500" "derate_early = 0.9000"]} "*derate_early is 0.9000*"
fails "session: early and late swapped" \
    {session_figures [swap [swap $sta_good "derate_early = 0.9500" "derate_early = 1.0500"] \
        "derate_late = 1.0500" "derate_late = 0.9500"]} "*derate_early is 1.0500*"
fails "session: setup missing" {session_figures [swap $sta_good "worst_setup_ns = 18.9766" ""]} "*no line 'worst_setup_ns*"
fails "session: hold twice" \
    {session_figures [swap $sta_good "worst_hold_ns = -0.0125" "worst_hold_ns = -0.0125\nworst_hold_ns = 0.5"]} "*2 lines*"
fails "session: hold garbled" {session_figures [swap $sta_good "= -0.0125" "= -0.01z5"]} "*garbled*"
fails "session: hold not a number" {session_figures [swap $sta_good "= -0.0125" "= nan"]} "*garbled*"
fails "session: no timed path" {session_figures [swap $sta_good "= 18.9766" "= 1e+30"]} "*no timed path*"

# WORST OVER THE CORNERS
# Unequal values in both orders, each figure on its own corner.
same "worst: slow worse" {worst_figures {slow {1.5 0.2} fast {2.5 0.4}}} {1.5 0.2}
same "worst: fast worse" {worst_figures {slow {2.5 0.4} fast {1.5 0.2}}} {1.5 0.2}
same "worst: split" {worst_figures {slow {-0.3 0.4} fast {1.5 -0.2}}} {-0.3 -0.2}
fails "worst: no corner" {worst_figures {}} "*no corner*"

# WHOLE SCRIPT
# It checks its tools and the flow before it touches build/flow, and prints no figure.
set script [file join $root scripts flow.tcl]
set saved [expr {[info exists env(FLOW_HOME)] ? $env(FLOW_HOME) : ""}]
unset -nocomplain env(FLOW_HOME)
exits_with "script: no FLOW_HOME" [run_script $script] 1 "*FLOW_HOME*"
set env(FLOW_HOME) /nonexistent
exits_with "script: FLOW_HOME wrong" [run_script $script] 1 "*FLOW_HOME*"
set env(FLOW_HOME) $saved
set path $env(PATH)
set env(PATH) /nonexistent
exits_with "script: tools missing" [run_script $script] 1 "*not found*"
set env(PATH) $path

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
