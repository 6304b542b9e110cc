namespace eval measure {}

# NUMBERS

proc measure::number {text {what value}} {
    if {![is_number $text]} {
        error "$what is not a number: '$text'"
    }
    set value [scan $text %g]
    if {abs($value) > 1e300} {
        error "$what is out of range: '$text'"
    }
    return $value
}

proc measure::is_number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

# WRDATA FILES

# ngspice's wrdata with wr_singlescale and wr_vecnames writes one header line of vector
# names, then one row per point. A complex vector fills two adjacent columns under the
# same name; they are read as real(NAME) and imag(NAME).
proc measure::read_data {path} {
    if {![file isfile $path]} {
        error "no data file $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    while {[llength $lines] && [string trim [lindex $lines end]] eq ""} {
        set lines [lrange $lines 0 end-1]
    }
    if {![llength $lines]} {
        error "$path is empty"
    }

    # header
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {![llength $header]} {
        error "$path: no header line"
    }
    foreach name $header {
        if {[is_number $name]} {
            error "$path: no header line (the first line holds numbers)"
        }
        dict incr seen $name
    }
    set names {}
    set count [llength $header]
    for {set index 0} {$index < $count} {incr index} {
        set name [lindex $header $index]
        set repeats [dict get $seen $name]
        if {$repeats == 1} {
            lappend names $name
        } elseif {$repeats == 2 && [lindex $header $index+1] eq $name} {
            foreach part [list "real($name)" "imag($name)"] {
                if {[dict exists $seen $part]} {
                    error "$path: column $part is given twice"
                }
                lappend names $part
            }
            incr index
        } else {
            error "$path: column name $name repeats"
        }
    }

    # rows
    set values [lrepeat $count {}]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $count} {
            error "$path line $number: [llength $fields] fields where the header names $count"
        }
        set column 0
        foreach field $fields {
            lset values $column end+1 [number $field "$path line $number field [expr {$column + 1}]"]
            incr column
        }
    }
    set rows [expr {[llength $lines] - 1}]
    if {$rows < 2} {
        error "$path: $rows data rows, at least 2 needed"
    }

    set columns [dict create]
    foreach name $names column $values {
        dict set columns $name $column
    }
    return [dict create path $path names $names rows $rows columns $columns]
}

proc measure::column {data name} {
    if {![dict exists $data columns $name]} {
        error "[dict get $data path]: no column $name (has [join [dict get $data names] {, }])"
    }
    return [dict get $data columns $name]
}

# complex vector NAME, or its real and imaginary parts as two named columns
proc measure::complex {data names} {
    if {[llength $names] == 1} {
        set names [list "real($names)" "imag($names)"]
    }
    if {[llength $names] != 2} {
        error "a complex vector is one name or two columns, not '$names'"
    }
    lmap name $names {column $data $name}
}

proc measure::scale {data expected} {
    set name [lindex [dict get $data names] 0]
    if {$name ne $expected} {
        error "[dict get $data path]: first column is $name, not $expected"
    }
    return [dict get $data columns $name]
}

# data file in the run folder
proc measure::run_file {name} {
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        error "SIGNOFF_DIR is not set"
    }
    if {![file isdirectory $::env(SIGNOFF_DIR)]} {
        error "run folder $::env(SIGNOFF_DIR) does not exist"
    }
    return [file join $::env(SIGNOFF_DIR) $name]
}

# Runs the body of a post script, which returns its figures as a dictionary. Nothing is
# printed unless every figure is a finite number; any failure prints one error line and
# exits 1.
proc measure::post {script} {
    if {[catch {
        set lines {}
        dict for {name value} [uplevel 1 $script] {
            if {![string is double -strict $value] || $value != $value || abs($value) > 1e300} {
                error "figure $name is $value"
            }
            lappend lines [format "%s = %.6g" $name $value]
        }
        set lines
    } lines]} {
        puts stderr "error: [string map {\n { }} $lines]"
        exit 1
    }
    puts [join $lines \n]
}

# NOISE CONTRIBUTORS

# A noise summary written by wrdata from ngspice's noise1 plot: frequency, then per device
# its total (onoise_PREFIX.PATH.DEVICE) followed by its sources, whose names may hold
# spaces ("nr1_body thermal noise"). Returns the output density of each group of devices
# at the given frequency: units of a chain (xr3a_12) and instances of an array (xq2[7]) add
# in power under one name (xcore.xr3a, xcore.xq2), and so do instances that the optional
# dict of aliases gives one group (an extraction's fingers of one transistor).
proc measure::noise_groups {path frequency {aliases {}}} {
    if {![file isfile $path]} {
        error "no noise summary $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set names {}
    foreach token [regexp -all -inline {\S+} [lindex $lines 0]] {
        if {[regexp {^(onoise|inoise)_|^frequency$} $token]} {
            lappend names $token
        } elseif {![llength $names]} {
            error "$path: header starts with '$token'"
        } else {
            lset names end "[lindex $names end] $token"
        }
    }
    if {[lindex $names 0] ne "frequency" || [llength $names] < 3} {
        error "$path: no noise summary header"
    }
    set row {}
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} {
            continue
        }
        if {[llength $fields] != [llength $names]} {
            error "$path: [llength $fields] fields where the header names [llength $names]"
        }
        foreach field $fields name $names {
            number $field "$path $name"
        }
        set point [lindex $fields 0]
        if {abs($point / $frequency - 1) < 1e-6} {
            set row $fields
        }
    }
    if {![llength $row]} {
        error "$path: no point at $frequency Hz"
    }
    set groups [dict create]
    set seen [dict create]
    foreach name $names field $row {
        if {![regexp {^onoise_[a-z]\.(.*)\.([^.]*)$} $name -> instance source] || [string match {* *} $instance]} {
            continue
        }
        # the first name of a device is its total
        if {[dict exists $seen $instance]} {
            continue
        }
        dict set seen $instance 1
        set value [number $field "$path $name"]
        if {[dict exists $aliases $instance]} {
            set group [dict get $aliases $instance]
        } else {
            set group [regsub {(_[0-9]+|\[[0-9]+\])$} $instance {}]
        }
        if {![dict exists $groups $group]} {
            dict set groups $group 0.0
        }
        dict set groups $group [expr {[dict get $groups $group] + $value * $value}]
    }
    if {![dict size $groups]} {
        error "$path: no device totals"
    }
    dict map {group power} $groups {expr {sqrt($power)}}
}

# the n largest groups, largest first, as a list of group and density
proc measure::largest {groups count} {
    lrange [lsort -real -decreasing -stride 2 -index 1 $groups] 0 [expr {2 * $count - 1}]
}

# STATISTICS

proc measure::mean {values} {
    if {[llength $values] < 2} {
        error "fewer than 2 values"
    }
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

# sample standard deviation
proc measure::sigma {values} {
    set mean [mean $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    expr {sqrt($sum / ([llength $values] - 1))}
}

# Least squares of y on the columns xs (a list of lists) with an intercept; returns the
# intercept, one coefficient per column, and the residuals' standard deviation.
proc measure::regress {y xs} {
    set count [llength $y]
    set columns [concat [list [lrepeat $count 1.0]] $xs]
    set size [llength $columns]
    if {$count <= $size} {
        error "$count samples for $size coefficients"
    }
    foreach column $columns {
        if {[llength $column] != $count} {
            error "columns differ in length"
        }
    }
    # normal equations, solved by Gaussian elimination with partial pivoting
    set matrix {}
    for {set row 0} {$row < $size} {incr row} {
        set line {}
        for {set col 0} {$col < $size} {incr col} {
            lappend line [tcl::mathop::+ 0.0 {*}[lmap a [lindex $columns $row] b [lindex $columns $col] {expr {$a * $b}}]]
        }
        lappend line [tcl::mathop::+ 0.0 {*}[lmap a [lindex $columns $row] b $y {expr {$a * $b}}]]
        lappend matrix $line
    }
    for {set pivot 0} {$pivot < $size} {incr pivot} {
        set best $pivot
        for {set row $pivot} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $pivot]) > abs([lindex $matrix $best $pivot])} {
                set best $row
            }
        }
        if {abs([lindex $matrix $best $pivot]) < 1e-300} {
            error "the columns are not independent"
        }
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $best]
        lset matrix $best $swap
        for {set row 0} {$row < $size} {incr row} {
            if {$row == $pivot} {
                continue
            }
            set factor [expr {[lindex $matrix $row $pivot] / [lindex $matrix $pivot $pivot]}]
            lset matrix $row [lmap a [lindex $matrix $row] b [lindex $matrix $pivot] {expr {$a - $factor * $b}}]
        }
    }
    set coefficients {}
    for {set row 0} {$row < $size} {incr row} {
        lappend coefficients [expr {[lindex $matrix $row end] / [lindex $matrix $row $row]}]
    }
    set residuals {}
    for {set index 0} {$index < $count} {incr index} {
        set fit 0.0
        foreach coefficient $coefficients column $columns {
            set fit [expr {$fit + $coefficient * [lindex $column $index]}]
        }
        lappend residuals [expr {[lindex $y $index] - $fit}]
    }
    list {*}$coefficients [sigma $residuals]
}

# CHECKS AND INTERPOLATION

proc measure::same_length {args} {
    set length [llength [lindex $args 0]]
    foreach list $args {
        if {[llength $list] != $length} {
            error "columns differ in length"
        }
    }
    if {$length < 2} {
        error "fewer than 2 points"
    }
}

proc measure::rising {values what {strict 1}} {
    set previous [lindex $values 0]
    foreach value [lrange $values 1 end] {
        if {$value < $previous || ($strict && $value == $previous)} {
            error "$what does not increase ($previous then $value)"
        }
        set previous $value
    }
}

proc measure::interpolate {xs ys x} {
    if {$x < [lindex $xs 0] || $x > [lindex $xs end]} {
        error "$x lies outside [lindex $xs 0] to [lindex $xs end]"
    }
    set last [expr {[llength $xs] - 1}]
    for {set index 1} {$index <= $last} {incr index} {
        set x1 [lindex $xs $index]
        if {$x1 >= $x} {
            break
        }
    }
    set x0 [lindex $xs $index-1]
    set y0 [lindex $ys $index-1]
    set y1 [lindex $ys $index]
    if {$x1 == $x0} {
        return $y1
    }
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
}

# time-weighted mean over [ta, tb], ends interpolated
proc measure::window_mean {times values ta tb} {
    if {$ta >= $tb} {
        error "empty window $ta to $tb"
    }
    set points [list $ta [interpolate $times $values $ta]]
    foreach time $times value $values {
        if {$time > $ta && $time < $tb} {
            lappend points $time $value
        }
    }
    lappend points $tb [interpolate $times $values $tb]
    set area 0.0
    lassign $points previous_time previous_value
    foreach {time value} [lrange $points 2 end] {
        set area [expr {$area + 0.5 * ($value + $previous_value) * ($time - $previous_time)}]
        set previous_time $time
        set previous_value $value
    }
    return [expr {$area / ($tb - $ta)}]
}

# BOX-METHOD TC

proc measure::box_tc {temperatures values} {
    same_length $temperatures $values
    rising $temperatures "temperature"
    set cold [lindex $temperatures 0]
    set hot [lindex $temperatures end]
    if {abs($cold + 40.0) > 0.5 || abs($hot - 105.0) > 0.5} {
        error "temperatures run $cold to $hot C, not -40 to 105 C"
    }
    set sorted [lsort -real $values]
    set low [lindex $sorted 0]
    set high [lindex $sorted end]
    set room [interpolate $temperatures $values 27.0]
    if {$room <= 0} {
        error "value at 27 C is $room"
    }
    set tc [expr {($high - $low) / ($room * ($hot - $cold)) * 1e6}]
    return [dict create tc_ppm $tc min $low max $high room $room]
}

# SETTLING

proc measure::crossing {times values edge level} {
    if {$edge ni {rise fall}} {
        error "edge is $edge, not rise or fall"
    }
    set previous_time [lindex $times 0]
    set previous [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {($edge eq "rise" && $previous < $level && $value >= $level)
                || ($edge eq "fall" && $previous > $level && $value <= $level)} {
            return [expr {$previous_time
                + ($time - $previous_time) * ($level - $previous) / ($value - $previous)}]
        }
        set previous_time $time
        set previous $value
    }
    error "the event never crosses $level going $edge"
}

# mean over the last 2 % of the record
proc measure::final_value {times values} {
    set end [lindex $times end]
    window_mean $times $values [expr {$end - 0.02 * ($end - [lindex $times 0])}] $end
}

proc measure::settle_time {times signal event edge level} {
    same_length $times $signal $event
    rising $times "time" 0
    set start [lindex $times 0]
    set end [lindex $times end]
    set span [expr {$end - $start}]
    if {$span <= 0} {
        error "record has no length"
    }
    set t0 [crossing $times $event $edge $level]

    # final value and band
    set final [final_value $times $signal]
    if {$final == 0} {
        error "final value is zero"
    }
    set band [expr {0.01 * abs($final)}]

    # last excursion
    set last -1
    set index 0
    foreach value $signal {
        if {abs($value - $final) > $band} {
            set last $index
        }
        incr index
    }
    if {$last < 0} {
        return 0.0
    }
    if {$last == [llength $times] - 1} {
        error "signal is outside the 1 % band at the end of the record"
    }
    set v0 [lindex $signal $last]
    set v1 [lindex $signal $last+1]
    set time0 [lindex $times $last]
    set time1 [lindex $times $last+1]
    set edge_value [expr {$v0 > $final ? $final + $band : $final - $band}]
    set exit [expr {$time0 + ($time1 - $time0) * ($edge_value - $v0) / ($v1 - $v0)}]
    if {$end - $exit < 0.05 * $span} {
        error "not settled: the last excursion ends [format %.3g [expr {$end - $exit}]] s before the end of a [format %.3g $span] s record"
    }
    return [expr {max(0.0, $exit - $t0)}]
}

# SETTLING INTO A BAND

# last crossing of a level within [from, to]
proc measure::last_crossing {times values edge level from to} {
    same_length $times $values
    if {$edge ni {rise fall}} {
        error "edge is $edge, not rise or fall"
    }
    set found {}
    set previous_time [lindex $times 0]
    set previous [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {($edge eq "rise" && $previous < $level && $value >= $level)
                || ($edge eq "fall" && $previous > $level && $value <= $level)} {
            set at [expr {$previous_time
                + ($time - $previous_time) * ($level - $previous) / ($value - $previous)}]
            if {$at >= $from && $at <= $to} {
                set found $at
            }
        }
        set previous_time $time
        set previous $value
    }
    if {$found eq ""} {
        error "no $edge crossing of $level between $from and $to"
    }
    return $found
}

# Settled value of a window [start, end]: the mean over its last hold, which must hold at
# least 3 points.
proc measure::held_value {times signal start end hold} {
    same_length $times $signal
    rising $times "time" 0
    if {!($hold > 0 && $start < $end - $hold)} {
        error "hold $hold and window $start to $end do not fit"
    }
    if {$start < [lindex $times 0] || $end > [lindex $times end]} {
        error "window $start to $end reaches outside the record [lindex $times 0] to [lindex $times end]"
    }
    set from [expr {$end - $hold}]
    set held 0
    foreach time $times {
        if {$time >= $from && $time <= $end} {
            incr held
        }
    }
    if {$held < 3} {
        error "the hold $from to $end holds $held points, fewer than 3"
    }
    window_mean $times $signal $from $end
}

# Time from start after which the signal stays within band of its settled value, the mean
# over the last hold of [start, end]. A signal that leaves the band inside that hold has
# not settled, and fails.
proc measure::band_settle {times signal start end band hold} {
    if {!($band > 0)} {
        error "band $band, hold $hold and window $start to $end do not fit"
    }
    set settled [held_value $times $signal $start $end $hold]
    set from [expr {$end - $hold}]

    # last excursion inside the window
    set last -1
    set index 0
    foreach time $times value $signal {
        if {$time >= $start && $time <= $end && abs($value - $settled) > $band} {
            set last $index
        }
        incr index
    }
    if {$last < 0} {
        return 0.0
    }
    set time0 [lindex $times $last]
    if {$time0 >= $from} {
        error "not settled: outside the band at [format %.4g $time0] s, inside the last [format %.3g $hold] s before [format %.4g $end] s"
    }
    set v0 [lindex $signal $last]
    set time1 [lindex $times $last+1]
    set v1 [lindex $signal $last+1]
    set edge_value [expr {$v0 > $settled ? $settled + $band : $settled - $band}]
    set exit [expr {$time0 + ($time1 - $time0) * ($edge_value - $v0) / ($v1 - $v0)}]
    if {$exit > $from} {
        error "not settled: outside the band until [format %.4g $exit] s, inside the last [format %.3g $hold] s before [format %.4g $end] s"
    }
    return [expr {$exit - $start}]
}

# Largest excursion above the settled value (held_value) over [start, end], the window's
# ends interpolated. The hold lies inside the window, so only rounding can take it below
# zero, and it is floored there.
proc measure::overshoot {times signal start end hold} {
    foreach value $signal {
        if {![string is double -strict $value] || $value != $value} {
            error "value is not a number: '$value'"
        }
    }
    set settled [held_value $times $signal $start $end $hold]
    set highest [interpolate $times $signal $start]
    foreach time $times value $signal {
        if {$time > $start && $time < $end} {
            set highest [expr {max($highest, $value)}]
        }
    }
    set highest [expr {max($highest, [interpolate $times $signal $end])}]
    return [expr {max(0.0, $highest - $settled)}]
}

# PEAK

# highest sample of a record
proc measure::peak {times values} {
    same_length $times $values
    rising $times "time" 0
    set highest [lindex $values 0]
    foreach value $values {
        if {![string is double -strict $value] || $value != $value} {
            error "value is not a number: '$value'"
        }
        set highest [expr {max($highest, $value)}]
    }
    return $highest
}

# GLITCH

proc measure::glitch_pct {times signal ta tb tend} {
    same_length $times $signal
    rising $times "time" 0
    if {!($ta < $tb && $tb < $tend)} {
        error "windows $ta to $tb to $tend are out of order"
    }
    if {$ta < [lindex $times 0] || $tend > [lindex $times end]} {
        error "windows $ta to $tend reach outside the record [lindex $times 0] to [lindex $times end]"
    }
    set settling 0
    set observed {}
    foreach time $times value $signal {
        if {$time >= $ta && $time <= $tb} {
            incr settling
        }
        if {$time >= $tb && $time <= $tend} {
            lappend observed $value
        }
    }
    if {$settling < 3 || [llength $observed] < 3} {
        error "a window holds fewer than 3 points ($settling settling, [llength $observed] observed)"
    }
    set settled [window_mean $times $signal $ta $tb]
    if {$settled == 0} {
        error "settled value is zero"
    }
    set worst 0.0
    foreach value $observed {
        set worst [expr {max($worst, abs($value - $settled))}]
    }
    return [expr {100.0 * $worst / abs($settled)}]
}

# COMPLEX ARITHMETIC

proc measure::cadd {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar + $br}] [expr {$ai + $bi}]
}

proc measure::csub {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar - $br}] [expr {$ai - $bi}]
}

proc measure::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc measure::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    if {$norm == 0} {
        error "division by zero"
    }
    list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]
}

# LOOP GAIN

# T = H / (1 - H) for a unity-gain follower whose closed loop is H = T / (1 + T)
proc measure::follower_loop {hre him} {
    same_length $hre $him
    set tre {}
    set tim {}
    foreach re $hre im $him {
        lassign [cdiv [list $re $im] [csub {1.0 0.0} [list $re $im]]] r i
        lappend tre $r
        lappend tim $i
    }
    list $tre $tim
}

# Tian's two-run probe (M. Tian, V. Visvanathan, J. Hantgan, K. Kundert, "Striving for
# small-signal stability", IEEE Circuits and Devices Magazine, vol. 17, no. 1, 2001).
# The loop wire is cut into nodes x and a, with Vi from x (+) to a (-) and Ii injecting
# into x (Ii 0 x). Run 1: Vi ac 1, Ii ac 0. Run 2: Vi ac 0, Ii ac 1. Each run saves v(x)
# and i(Vi), both complex. With X = 2 (I1 V2 - V1 I2) + V1 + I2, T = -1 / (1 - 1/X).
# The probe may be turned round as a whole (Vi + and Ii both at the other node), never
# in part: Ii must inject into the node at the + terminal of Vi.
proc measure::tian_loop {v1re v1im i1re i1im v2re v2im i2re i2im} {
    same_length $v1re $v1im $i1re $i1im $v2re $v2im $i2re $i2im
    set tre {}
    set tim {}
    foreach a $v1re b $v1im c $i1re d $i1im e $v2re f $v2im g $i2re h $i2im {
        set v1 [list $a $b]
        set i1 [list $c $d]
        set v2 [list $e $f]
        set i2 [list $g $h]
        set x [cadd [cmul {2.0 0.0} [csub [cmul $i1 $v2] [cmul $v1 $i2]]] [cadd $v1 $i2]]
        lassign [cdiv $x [csub {1.0 0.0} $x]] r i
        lappend tre $r
        lappend tim $i
    }
    list $tre $tim
}

# PHASE MARGIN

# T is the loop gain with the closed loop A / (1 + T): positive real at low frequency
proc measure::phase_margin {frequencies tre tim} {
    same_length $frequencies $tre $tim
    if {[lindex $frequencies 0] <= 0} {
        error "frequencies must be positive"
    }
    rising $frequencies "frequency"

    # magnitude and unwrapped phase
    set degree [expr {180.0 / acos(-1.0)}]
    set magnitudes {}
    set phases {}
    foreach re $tre im $tim {
        set magnitude [expr {hypot($re, $im)}]
        if {$magnitude == 0} {
            error "loop gain is zero"
        }
        lappend magnitudes $magnitude
        set raw [expr {atan2($im, $re) * $degree}]
        if {![llength $phases]} {
            set phase $raw
        } else {
            set step [expr {$raw - $previous_raw}]
            set step [expr {$step - 360.0 * round($step / 360.0)}]
            set phase [expr {$phase + $step}]
        }
        lappend phases $phase
        set previous_raw $raw
    }
    if {[lindex $magnitudes 0] <= 1} {
        error "|T| is [format %.4g [lindex $magnitudes 0]] at the first point, not above 1"
    }
    if {abs([lindex $phases 0]) > 90} {
        error "T is not positive at the lowest frequency (phase [format %.1f [lindex $phases 0]] deg)"
    }

    # unity gain, log-interpolated
    set count [llength $frequencies]
    for {set index 1} {$index < $count} {incr index} {
        if {[lindex $magnitudes $index] <= 1} {
            break
        }
    }
    if {$index == $count} {
        error "|T| never falls to 1"
    }
    lassign [log_point $frequencies $magnitudes $phases $index \
        [expr {-log([lindex $magnitudes $index-1])}] [expr {-log([lindex $magnitudes $index])}]] \
        ugf magnitude phase
    set result [dict create ugf_hz $ugf pm_deg [expr {180.0 + $phase}]]

    # first -180 deg crossing
    for {set index 1} {$index < $count} {incr index} {
        if {[lindex $phases $index] <= -180} {
            lassign [log_point $frequencies $magnitudes $phases $index \
                [expr {-180.0 - [lindex $phases $index-1]}] [expr {-180.0 - [lindex $phases $index]}]] \
                frequency magnitude phase
            dict set result gm_db [expr {-20.0 * log10($magnitude)}]
            dict set result f180_hz $frequency
            break
        }
    }
    return $result
}

# point between index-1 and index where a quantity passes zero (from before to after),
# linear in log frequency; returns frequency, magnitude (log-interpolated) and phase
proc measure::log_point {frequencies magnitudes phases index before after} {
    set fraction [expr {$before / ($before - $after)}]
    set f0 [expr {log([lindex $frequencies $index-1])}]
    set f1 [expr {log([lindex $frequencies $index])}]
    set m0 [expr {log([lindex $magnitudes $index-1])}]
    set m1 [expr {log([lindex $magnitudes $index])}]
    set p0 [lindex $phases $index-1]
    set p1 [lindex $phases $index]
    list [expr {exp($f0 + $fraction * ($f1 - $f0))}] \
        [expr {exp($m0 + $fraction * ($m1 - $m0))}] \
        [expr {$p0 + $fraction * ($p1 - $p0)}]
}
