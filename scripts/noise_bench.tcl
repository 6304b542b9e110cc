# Output noise at VBG, with the three largest contributors at 10 kHz by device group.
source [file join [file dirname [info script]] session.tcl]
source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] model_fit.tcl]

measure::post {
    set text [exec tclsh [file join [file dirname [info script]] op_bench.tcl] \
        benches/settle.sp benches/noise.sp vbg_op_v vn_10k_nv vn_1k_nv \
        -agree vbg_op_v vbg gf_op_v xdut.xamp.gf pb_op_v xdut.pb d1_op_v xdut.d1]
    set figures [dict create]
    foreach line [split $text \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]} {
            error "unread line from op_bench: $line"
        }
        dict set figures $name $value
    }
    # an extraction numbers the core's devices: its pair fingers and HBTs are grouped by
    # what they connect to
    set aliases [dict create]
    dict for {group lines} [modelfit::core_devices [session::slurp [session::env_path SIGNOFF_NETLIST]]] {
        if {$group ne "unit"} {
            foreach line $lines {
                dict set aliases xdut.xcore.[string tolower [lindex $line 0]] xdut.xcore.$group
            }
        }
    }
    set groups [measure::noise_groups [measure::run_file noise_summary.txt] 1e4 $aliases]
    set rank 0
    foreach {group density} [measure::largest $groups 3] {
        incr rank
        dict set figures noise_top${rank}_[string map {xdut. "" . _} $group]_nv [expr {1e9 * $density}]
    }
    set figures
}
