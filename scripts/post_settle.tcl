source [file join [file dirname [info script]] measure.tcl]

measure::post {
    if {[lindex $argv 0] ne "-min_final" || [llength $argv] < 7 || ([llength $argv] - 2) % 5} {
        error "usage: post_settle.tcl -min_final VOLTS FILE SIGNAL EVENT EDGE LEVEL \[FILE SIGNAL EVENT EDGE LEVEL ...\]"
    }
    set minimum [measure::number [lindex $argv 1] "-min_final"]

    set figures [dict create settle_us 0.0]
    set groups [expr {([llength $argv] - 2) / 5}]
    foreach {name signal event edge level} [lrange $argv 2 end] {
        set data [measure::read_data [measure::run_file $name]]
        set times [measure::scale $data time]
        set values [measure::column $data $signal]

        # A core held at zero settles at once, so a low final value fails.
        set final [measure::final_value $times $values]
        if {$final < $minimum} {
            error "$name: final $signal [format %.4g $final] is below $minimum"
        }

        set settle [expr {1e6 * [measure::settle_time $times $values \
            [measure::column $data $event] $edge [measure::number $level LEVEL]]}]
        dict set figures settle_us [expr {max([dict get $figures settle_us], $settle)}]

        # highest over the whole record, and over every event
        if {![regexp {^[A-Za-z0-9_]+$} $signal]} {
            error "signal $signal does not make a figure name"
        }
        set peak [measure::peak $times $values]
        if {[dict exists $figures ${signal}_peak_v]} {
            set peak_all [expr {max([dict get $figures ${signal}_peak_v], $peak)}]
        } else {
            set peak_all $peak
        }
        dict set figures ${signal}_peak_v $peak_all

        # each of several events as settle_<file root>_us and <signal>_peak_<file root>_v
        if {$groups > 1} {
            set root [file rootname [file tail $name]]
            if {![regexp {^[A-Za-z0-9_]+$} $root]} {
                error "file name $name does not make a figure name"
            }
            if {[dict exists $figures settle_${root}_us]} {
                error "two events read $root"
            }
            dict set figures settle_${root}_us $settle
            dict set figures ${signal}_peak_${root}_v $peak
        }
    }
    set figures
}
