# Power-down and its release: the all-off state, then the settling of VBG.
source [file join [file dirname [info script]] session.tcl]
source [file join [file dirname [info script]] measure.tcl]

# all-off window under PD, and the end of the record
set off_window {80e-6 99e-6}
set final_window {230e-6 250e-6}

measure::post {
    file delete [measure::run_file settle.dat]
    session::run [session::deck pd_release benches/pd_release.sp]
    set data [measure::read_data [measure::run_file settle.dat]]
    set times [measure::scale $data time]
    set vbg [measure::column $data vbg]
    set idda [measure::column $data idda]

    # The windows are averaged from the record, so one outside it fails instead of
    # reading zero. The all-off window must close before PD is released.
    set release [measure::crossing $times [measure::column $data pd] fall 0.5]
    if {$release < [lindex $off_window 1]} {
        error "PD is released at [format %.4g $release] s, inside the all-off window"
    }
    set figures [dict create]
    dict set figures pd_vbg_mv [expr {1e3 * [measure::window_mean $times $vbg {*}$off_window]}]
    dict set figures pd_idda_ua [expr {1e6 * [measure::window_mean $times $idda {*}$off_window]}]
    dict set figures final_vbg_v [measure::window_mean $times $vbg {*}$final_window]
    dict set figures vbg_peak_v [measure::peak $times $vbg]

    # A VBG parked below its operating point has no settling time: settle_us is then left
    # out, so its row is not measured and fails, while final_vbg_v fails its own row.
    set final [dict get $figures final_vbg_v]
    if {$final < 1.0} {
        puts stderr "VBG ends at [format %.4g $final] V: no settling time"
    } else {
        set settle [exec tclsh [file join [file dirname [info script]] post_settle.tcl] \
            -min_final 1.0 settle.dat vbg pd fall 0.5]
        if {![regexp -line {^settle_us = (\S+)$} $settle -> value]} {
            error "unread output of post_settle: $settle"
        }
        dict set figures settle_us $value
    }
    set figures
}
