# Forced-VBG sweep of the start-up from the node sets of the same circuit settled from a VDDA
# ramp: on the extracted core a plain operating point at 1.3 V was lost at tt. Its crossing
# must agree with the settled VBG.
source [file join [file dirname [info script]] session.tcl]
source [file join [file dirname [info script]] measure.tcl]

set names {release_v inj_max_ua equilibrium_v crossings drive_min_ua inj_off_ua}
# printed only when the second sweep really had the injector off; left out otherwise, so
# that their rows fail as not measured
set margins {false_state_v margin_low_v margin_high_v}

measure::post {
    file delete [measure::run_file settled.dat]
    session::run [session::deck startup_settle benches/startup_settle.sp]
    set settled [measure::run_file settled.dat]
    set log [session::run [session::deck startup_dc benches/startup_dc.sp "" \
        [session::settled_nodeset $settled]]]

    set figures [dict create]
    foreach name $names {
        dict set figures $name [session::figure $log $name]
    }
    foreach name $margins {
        if {![catch {session::figure $log $name} value]} {
            dict set figures $name $value
        }
    }
    dict set figures settled_vbg_v [dict get [session::settled_row $settled] vbg]
    dict set figures crossing_err_mv [session::agreement $log $settled {vbg_op_v vbg}]
    set figures
}
