# Box-method TC of the whole macro: the temperature grid in one ngspice session, with the
# logic's outputs held.
source [file join [file dirname [info script]] session.tcl]
source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] counts.tcl]
source [file join [file dirname [info script]] tc_points.tcl]

set temperatures {-40 -25 -10 5 20 27 35 50 65 80 95 105}

# R1/R3 as drawn, from the count list
set r1_r3 [counts::r1_r3 [counts::read]]

measure::post {
    set log [session::run [session::deck tc benches/tc.sp]]
    set points [tc::points $log $temperatures]

    set rows {}
    set figures [dict create]
    set ratios {}
    set ptat [dict create]
    set plain [dict create]
    foreach temperature $temperatures {
        lassign [dict get $points $temperature] vbg vbe ratio stage offset mirror clamp
        set tag [string map {- m} $temperature]
        lappend rows [list $temperature $vbg $vbe]
        dict set ptat $temperature [expr {$vbg - (1 + $r1_r3) * $vbe}]
        dict set plain $temperature [expr {$vbg - $vbe}]
        lappend ratios $ratio
        dict set figures src_load_$tag $ratio
        dict set figures i2_ua_$tag $stage
        dict set figures va_vb_uv_$tag $offset
        dict set figures d1_d2_mv_$tag $mirror
        dict set figures clamp_na_$tag $clamp
    }

    # data for the record and for box_tc
    set text "temp vbg vbe1\n"
    foreach row $rows {
        append text [format "%g %.9e %.9e\n" {*}$row]
    }
    session::spit [measure::run_file tc.dat] $text
    set data [measure::read_data [measure::run_file tc.dat]]
    set box [measure::box_tc [measure::column $data temp] [measure::column $data vbg]]

    dict set figures tc_ppm [dict get $box tc_ppm]
    dict set figures vbg_min_v [dict get $box min]
    dict set figures vbg_max_v [dict get $box max]
    dict set figures vbg_27_v [lindex [dict get $points 27] 0]
    dict set figures src_load_min [tcl::mathfunc::min {*}$ratios]

    # The tester reads PTAT as VBG - (1 + R1/R3) Vbe1 and scales it from 27 C.
    dict set figures ptat_27_v [dict get $ptat 27]
    dict set figures ptat_error_c [tc::ptat_error $ptat]
    # VBG - Vbe1 read the same way, for comparison
    dict set figures ptat_plain_error_c [tc::ptat_error $plain]
    set figures
}
