# Output noise at VBG, with the three largest contributors at 10 kHz by device group.
source [file join [file dirname [info script]] measure.tcl]

measure::post {
    set text [exec tclsh [file join [file dirname [info script]] op_bench.tcl] \
        benches/settle.sp benches/noise.sp vbg_op_v vn_10k_nv vn_1k_nv]
    set figures [dict create]
    foreach line [split $text \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]} {
            error "unread line from op_bench: $line"
        }
        dict set figures $name $value
    }
    set groups [measure::noise_groups [measure::run_file noise_summary.txt] 1e4]
    set rank 0
    foreach {group density} [measure::largest $groups 3] {
        incr rank
        dict set figures noise_top${rank}_[string map {xdut. "" . _} $group]_nv [expr {1e9 * $density}]
    }
    set figures
}
