source [file join [file dirname [info script]] measure.tcl]

# TEST_OUT after a select: settling band, and the hold whose mean is the settled value for
# both the settling time and the peak above it
set band 0.5e-3
set hold 10e-6

measure::post {
    if {[llength $argv] < 5 || [llength $argv] % 3 != 2} {
        error "usage: post_testmode.tcl FILE SIGNAL TA TB TEND \[NAME FROM TO\]... (VBG settling window TA to TB, observed TB to TEND; each selection's frame from FROM to the next frame at TO; in s)"
    }
    set selections [lassign $argv name signal ta tb tend]
    set data [measure::read_data [measure::run_file $name]]
    set times [measure::scale $data time]
    set figures [dict create]
    dict set figures vbg_glitch_pct [measure::glitch_pct $times [measure::column $data $signal] \
        [measure::number $ta TA] [measure::number $tb TB] [measure::number $tend TEND]]

    # A select takes effect on the last rising TCK of its frame.
    if {[llength $selections]} {
        set output [measure::column $data test_out]
        set clock [measure::column $data tck]
        set level [expr {0.5 * [measure::peak $times $clock]}]
    }
    foreach {selection from to} $selections {
        if {![regexp {^[a-z0-9]+$} $selection]} {
            error "selection name '$selection'"
        }
        if {[dict exists $figures settle_${selection}_us]} {
            error "selection $selection given twice"
        }
        set from [measure::number $from FROM]
        set to [measure::number $to TO]
        set edge [measure::last_crossing $times $clock rise $level $from $to]
        set settle [measure::band_settle $times $output $edge $to $band $hold]
        dict set figures settle_${selection}_us [expr {1e6 * $settle}]

        # TEST_OUT above its settled value, each select and the worst of them
        set peak [expr {1e3 * [measure::overshoot $times $output $edge $to $hold]}]
        dict set figures peak_${selection}_mv $peak
        if {![dict exists $figures test_out_peak_mv] || $peak > [dict get $figures test_out_peak_mv]} {
            dict set figures test_out_peak_mv $peak
        }
    }
    set figures
}
