# Points of the whole-macro temperature sweep (benches/tc.sp) and the PTAT reading.

namespace eval tc {}

# largest error of a temperature read as value / value at 27 C x 300.15 K
proc tc::ptat_error {readings} {
    set error 0.0
    dict for {temperature value} $readings {
        set estimate [expr {($value / [dict get $readings 27]) * (27 + 273.15) - 273.15}]
        set error [expr {max($error, abs($estimate - $temperature))}]
    }
    return $error
}

# a line "point T" for each temperature of the grid, then its figures: VBG, Vbe1, source over
# load, second-stage current, VA - VB, D1 - D2 and the gate clamp's current
proc tc::points {log temperatures} {
    set points [dict create]
    set pattern {^point (\S+)\n}
    foreach name {m_vbg m_vbe src_load i2_ua va_vb_uv d1_d2_mv clamp_na} {
        append pattern "$name = (\\S+)\\n"
    }
    set found [regexp -all -inline -line -- $pattern $log]
    foreach {line temperature vbg vbe ratio stage offset mirror clamp} $found {
        if {[dict exists $points $temperature]} {
            error "temperature $temperature reported twice"
        }
        dict set points $temperature [lmap value [list $vbg $vbe $ratio $stage $offset $mirror $clamp] {
            measure::number $value "point $temperature"
        }]
    }
    if {[llength [regexp -all -inline -line {^point } $log]] != [dict size $points]} {
        error "a point without its seven figures"
    }
    foreach temperature $temperatures {
        if {![dict exists $points $temperature]} {
            error "no point at $temperature C"
        }
    }
    if {[dict size $points] != [llength $temperatures]} {
        error "points at [dict keys $points], expected $temperatures"
    }
    return $points
}
