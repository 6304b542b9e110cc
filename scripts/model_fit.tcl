# Fits of the real-number model to block simulations; temperatures in C, T0 = 27 C.

source [file join [file dirname [info script]] dummies.tcl]

namespace eval modelfit {
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19
    variable kelvin 273.15
    variable t0 27.0
}

proc modelfit::thermal_voltage {temperature} {
    variable boltzmann
    variable charge
    variable kelvin
    expr {$boltzmann * ($temperature + $kelvin) / $charge}
}

# BLOCKS FROM THE NETLIST

# The devices of bgr_core that the block decks simulate, taken from the netlist that the
# bench simulates, schematic or extraction, by what they connect to: Q1's instances
# (collector and base on VA), Q2's (on VC), the unit of R2 at VC, and the input pair's
# fingers (gates on VA and VB). An extraction renumbers its devices, so names can't serve.
proc modelfit::core_devices {text} {
    if {![regexp -nocase -line {^\.subckt\s+bgr_core\s.*$} $text header]} {
        error "the netlist has no bgr_core subcircuit"
    }
    set start [string first $header $text]
    set end [regexp -nocase -line -start $start -indices {^\.ends\M} $text span]
    if {!$end} {
        error "bgr_core has no .ends"
    }
    set body [string range $text $start [expr {[lindex $span 0] - 1}]]
    set devices [dict create q1 {} q2 {} unit {} mp1 {} mp2 {}]
    foreach line [lrange [dummies::lines $body] 1 end] {
        set line [string trim $line]
        if {![string match -nocase x* $line]} {
            continue
        }
        lassign [dummies::terminals $line] model nets
        set nets [string toupper $nets]
        switch -- $model {
            npn13g2 {
                if {$nets eq {VA VA VSSA VSSA}} {
                    dict lappend devices q1 $line
                } elseif {$nets eq {VC VC VSSA VSSA}} {
                    dict lappend devices q2 $line
                } else {
                    error "an npn13G2 connects $nets, neither Q1 (VA) nor Q2 (VC): [lindex $line 0]"
                }
            }
            rppd {
                if {"VC" in [lrange $nets 0 1]} {
                    # one unit of R2, its ends renamed to the block deck's
                    set words [regexp -all -inline {\S+} $line]
                    dict lappend devices unit [join [lreplace $words 1 2 VB r2_1] " "]
                }
            }
            sg13_hv_pmos {
                switch -- [lindex $nets 1] {
                    VA {dict lappend devices mp1 $line}
                    VB {dict lappend devices mp2 $line}
                }
            }
        }
    }
    dict for {name lines} $devices {
        if {![llength $lines]} {
            error "bgr_core has no [string toupper $name] device"
        }
    }
    if {[llength [dict get $devices unit]] != 1} {
        error "bgr_core has [llength [dict get $devices unit]] rppd units at VC, not one"
    }
    if {[llength [dict get $devices mp1]] != [llength [dict get $devices mp2]]} {
        error "the input pair has [llength [dict get $devices mp1]] MP1 and [llength [dict get $devices mp2]] MP2 lines"
    }
    return $devices
}

# subcircuits of the block decks
proc modelfit::blocks_include {devices} {
    set text "* bgr_core's own devices, as netlisted\n"
    append text ".subckt model_cluster VA VSSA\n" [join [dict get $devices q1] \n] "\n.ends model_cluster\n"
    append text ".subckt model_pair VA VC VSSA\n" [join [concat [dict get $devices q1] [dict get $devices q2]] \n] \
        "\n.ends model_pair\n"
    append text ".subckt model_unit VB r2_1 VSSA\n" [lindex [dict get $devices unit] 0] "\n.ends model_unit\n"
    append text ".subckt model_input VA VB TAIL D1 D2\n" [join [concat [dict get $devices mp1] \
        [dict get $devices mp2]] \n] "\n.ends model_input\n"
}

# RPPD UNIT

# y(T) = C0 + C1 dT + C2 dT^2 by least squares; returns c0 c1 c2 and the fitted values
proc modelfit::quadratic {temperatures values} {
    variable t0
    measure::same_length $temperatures $values
    set d1 [lmap temperature $temperatures {expr {$temperature - $t0}}]
    set d2 [lmap delta $d1 {expr {$delta * $delta}}]
    lassign [measure::regress $values [list $d1 $d2]] c0 c1 c2
    set fitted [lmap delta $d1 {expr {$c0 + $c1 * $delta + $c2 * $delta * $delta}}]
    list $c0 $c1 $c2 $fitted
}

# R(T) = R0 (1 + TC1 dT + TC2 dT^2); returns r0 tc1 tc2 and the largest relative residual
proc modelfit::unit_fit {temperatures resistances} {
    lassign [quadratic $temperatures $resistances] r0 b1 b2 fitted
    if {$r0 <= 0} {
        error "unit resistance fits to $r0"
    }
    set worst 0.0
    foreach fit $fitted resistance $resistances {
        set worst [expr {max($worst, abs($fit / $resistance - 1))}]
    }
    dict create r0 $r0 tc1 [expr {$b1 / $r0}] tc2 [expr {$b2 / $r0}] residual $worst
}

proc modelfit::unit_resistance {fit temperature} {
    variable t0
    set delta [expr {$temperature - $t0}]
    expr {[dict get $fit r0] * (1 + [dict get $fit tc1] * $delta + [dict get $fit tc2] * $delta * $delta)}
}

# PAIR

# dVbe = nf(T) VT ln(ratio), nf(T) = nf0 (1 + TNF dT); returns nf0 tnf and the largest
# residual in V
proc modelfit::pair_fit {temperatures dvbes ratio} {
    variable t0
    measure::same_length $temperatures $dvbes
    if {$ratio <= 1} {
        error "area ratio $ratio is not above 1"
    }
    set deltas {}
    set factors {}
    foreach temperature $temperatures dvbe $dvbes {
        lappend deltas [expr {$temperature - $t0}]
        lappend factors [expr {$dvbe / ([thermal_voltage $temperature] * log($ratio))}]
    }
    lassign [measure::regress $factors [list $deltas]] nf0 slope
    if {$nf0 <= 0} {
        error "emission coefficient fits to $nf0"
    }
    set fit [dict create nf0 $nf0 tnf [expr {$slope / $nf0}] ratio $ratio]
    set worst 0.0
    foreach temperature $temperatures dvbe $dvbes {
        set worst [expr {max($worst, abs([pair_dvbe $fit $temperature] - $dvbe))}]
    }
    dict set fit residual $worst
}

proc modelfit::pair_dvbe {fit temperature} {
    variable t0
    expr {[dict get $fit nf0] * (1 + [dict get $fit tnf] * ($temperature - $t0))
        * [thermal_voltage $temperature] * log([dict get $fit ratio])}
}

# CLUSTER: THE GUMMEL LAW

# Vbe = n(T) VT ln(I / (count Is(T))), n(T) = n0 (1 + TN dT),
# Is(T) = Is0 (T/T0)^XTI exp(-(EG/VT) (1 - T/T0)), per instance.
# The emission coefficient comes from the slope of Vbe on ln I at each temperature; with
# n(T) known, ln Is(T) is linear in ln Is0, XTI and EG. Returns n0 tn is0 xti eg and the
# largest residual in V.
proc modelfit::gummel_fit {temperatures currents vbes count} {
    variable t0
    variable kelvin
    variable boltzmann
    variable charge
    measure::same_length $temperatures $currents $vbes

    # emission coefficient at each temperature
    set groups [dict create]
    foreach temperature $temperatures current $currents vbe $vbes {
        if {$current <= 0} {
            error "current $current is not positive"
        }
        dict lappend groups $temperature [list [expr {log($current)}] $vbe]
    }
    if {[dict size $groups] < 3} {
        error "[dict size $groups] temperatures, at least 3 needed"
    }
    set deltas {}
    set factors {}
    dict for {temperature points} $groups {
        if {[llength $points] < 3} {
            error "[llength $points] currents at $temperature C, at least 3 needed"
        }
        lassign [measure::regress [lmap point $points {lindex $point 1}] \
            [list [lmap point $points {lindex $point 0}]]] intercept slope
        lappend deltas [expr {$temperature - $t0}]
        lappend factors [expr {$slope / [thermal_voltage $temperature]}]
    }
    lassign [measure::regress $factors [list $deltas]] n0 n_slope
    if {$n0 <= 0} {
        error "emission coefficient fits to $n0"
    }
    set tn [expr {$n_slope / $n0}]

    # saturation current
    set electronvolt [expr {$boltzmann / $charge}]
    set ys {}
    set x1 {}
    set x2 {}
    set kelvin0 [expr {$t0 + $kelvin}]
    foreach temperature $temperatures current $currents vbe $vbes {
        set absolute [expr {$temperature + $kelvin}]
        set n [expr {$n0 * (1 + $tn * ($temperature - $t0))}]
        lappend ys [expr {log($current / $count) - $vbe / ($n * [thermal_voltage $temperature])}]
        lappend x1 [expr {log($absolute / $kelvin0)}]
        lappend x2 [expr {-(1.0 / $absolute - 1.0 / $kelvin0) / $electronvolt}]
    }
    lassign [measure::regress $ys [list $x1 $x2]] log_is0 xti eg
    set fit [dict create n0 $n0 tn $tn is0 [expr {exp($log_is0)}] xti $xti eg $eg]
    set worst 0.0
    foreach temperature $temperatures current $currents vbe $vbes {
        set worst [expr {max($worst, abs([gummel_vbe $fit $current $temperature $count] - $vbe))}]
    }
    dict set fit residual $worst
}

proc modelfit::gummel_vbe {fit current temperature count} {
    variable t0
    variable kelvin
    set vt [thermal_voltage $temperature]
    set ratio [expr {($temperature + $kelvin) / ($t0 + $kelvin)}]
    set is [expr {[dict get $fit is0] * $ratio ** [dict get $fit xti]
        * exp(-([dict get $fit eg] / $vt) * (1 - $ratio))}]
    set n [expr {[dict get $fit n0] * (1 + [dict get $fit tn] * ($temperature - $t0))}]
    expr {$n * $vt * log($current / ($count * $is))}
}

# AMPLIFIER OFFSET

# the input at which an open-loop sweep's output passes the target; exactly one passage
proc modelfit::offset {inputs outputs target} {
    measure::same_length $inputs $outputs
    measure::rising $inputs "the swept input"
    set found {}
    set previous_input [lindex $inputs 0]
    set previous [expr {[lindex $outputs 0] - $target}]
    foreach input [lrange $inputs 1 end] output [lrange $outputs 1 end] {
        set difference [expr {$output - $target}]
        if {($previous < 0 && $difference >= 0) || ($previous > 0 && $difference <= 0)} {
            lappend found [expr {$previous_input
                + ($input - $previous_input) * $previous / ($previous - $difference)}]
        }
        set previous_input $input
        set previous $difference
    }
    if {[llength $found] != 1} {
        error "the output passes [format %.6g $target] V [llength $found] times over the sweep, not once"
    }
    lindex $found 0
}

# Vos(T) = VOS0 + VOS1 dT + VOS2 dT^2; returns vos0 vos1 vos2 and the largest residual
proc modelfit::offset_fit {temperatures offsets} {
    lassign [quadratic $temperatures $offsets] vos0 vos1 vos2 fitted
    set worst 0.0
    foreach fit $fitted offset $offsets {
        set worst [expr {max($worst, abs($fit - $offset))}]
    }
    dict create vos0 $vos0 vos1 $vos1 vos2 $vos2 residual $worst
}

# SUPPLY REJECTION

# H(f) = A0 (1 + j f/fz) / (1 + j f/fp), the transfer from VDDA to VBG. For a fixed fp,
# |H|^2 (1 + (f/fp)^2) = A0^2 + (A0/fz)^2 f^2 is linear; fp is searched in log, weighing
# each point by its relative error. The sign of A0 is that of the lowest point's real part.
# Returns a0 fz fp and the largest error in dB.
proc modelfit::psrr_fit {frequencies reals imaginaries} {
    measure::same_length $frequencies $reals $imaginaries
    measure::rising $frequencies "frequency"
    if {[lindex $frequencies 0] <= 0} {
        error "frequencies must be positive"
    }
    if {[llength $frequencies] < 4} {
        error "[llength $frequencies] frequencies, at least 4 needed"
    }
    set squares [lmap re $reals im $imaginaries {expr {$re * $re + $im * $im}}]
    foreach square $squares {
        if {$square <= 0} {
            error "a point of the transfer is zero"
        }
    }
    set low [expr {log([lindex $frequencies 0])}]
    set high [expr {log([lindex $frequencies end]) + log(100.0)}]
    set golden [expr {(sqrt(5.0) - 1) / 2}]
    set a [expr {$high - $golden * ($high - $low)}]
    set b [expr {$low + $golden * ($high - $low)}]
    set fa [psrr_error $frequencies $squares [expr {exp($a)}]]
    set fb [psrr_error $frequencies $squares [expr {exp($b)}]]
    for {set step 0} {$step < 80} {incr step} {
        if {[dict get $fa error] < [dict get $fb error]} {
            set high $b
            set b $a
            set fb $fa
            set a [expr {$high - $golden * ($high - $low)}]
            set fa [psrr_error $frequencies $squares [expr {exp($a)}]]
        } else {
            set low $a
            set a $b
            set fa $fb
            set b [expr {$low + $golden * ($high - $low)}]
            set fb [psrr_error $frequencies $squares [expr {exp($b)}]]
        }
    }
    set best [expr {[dict get $fa error] < [dict get $fb error] ? $fa : $fb}]
    if {[lindex $reals 0] < 0} {
        dict set best a0 [expr {-[dict get $best a0]}]
    }
    set worst 0.0
    foreach frequency $frequencies square $squares {
        set fit [psrr_magnitude $best $frequency]
        set worst [expr {max($worst, abs(20 * log10($fit) - 10 * log10($square)))}]
    }
    dict create a0 [dict get $best a0] fz [dict get $best fz] fp [dict get $best fp] residual_db $worst
}

proc modelfit::psrr_error {frequencies squares fp} {
    set targets {}
    set columns {}
    set weights {}
    foreach frequency $frequencies square $squares {
        set shelf [expr {1 + ($frequency / $fp) ** 2}]
        lappend targets [expr {$square * $shelf}]
        lappend weights [expr {1.0 / ($square * $shelf)}]
    }
    # weighted least squares of a + b f^2, by hand: two unknowns
    set saa 0.0
    set sab 0.0
    set sbb 0.0
    set say 0.0
    set sby 0.0
    foreach frequency $frequencies target $targets weight $weights {
        set w2 [expr {$weight * $weight}]
        set f2 [expr {$frequency * $frequency}]
        set saa [expr {$saa + $w2}]
        set sab [expr {$sab + $w2 * $f2}]
        set sbb [expr {$sbb + $w2 * $f2 * $f2}]
        set say [expr {$say + $w2 * $target}]
        set sby [expr {$sby + $w2 * $f2 * $target}]
    }
    set determinant [expr {$saa * $sbb - $sab * $sab}]
    if {$determinant == 0} {
        error "the frequencies do not separate the two terms"
    }
    set a [expr {max(($say * $sbb - $sby * $sab) / $determinant, 1e-300)}]
    set b [expr {max(($saa * $sby - $sab * $say) / $determinant, 1e-300)}]
    set fit [dict create a0 [expr {sqrt($a)}] fz [expr {sqrt($a / $b)}] fp $fp]
    set error 0.0
    foreach frequency $frequencies square $squares {
        set error [expr {$error + (log([psrr_magnitude $fit $frequency] ** 2 / $square)) ** 2}]
    }
    dict set fit error $error
}

proc modelfit::psrr_magnitude {fit frequency} {
    expr {abs([dict get $fit a0]) * sqrt((1 + ($frequency / [dict get $fit fz]) ** 2)
        / (1 + ($frequency / [dict get $fit fp]) ** 2))}
}

# TEST PATH

# out = gain in + offset; returns gain offset and the largest residual
proc modelfit::line_fit {inputs outputs} {
    measure::same_length $inputs $outputs
    lassign [measure::regress $outputs [list $inputs]] offset gain
    set worst 0.0
    foreach input $inputs output $outputs {
        set worst [expr {max($worst, abs($gain * $input + $offset - $output))}]
    }
    dict create gain $gain offset $offset residual $worst
}

# RECORDS

# a record that a deck wrote: its sweep as the first column and the named columns, with the
# number of rows expected
proc modelfit::record {path scale columns rows} {
    set data [measure::read_data $path]
    if {[dict get $data rows] != $rows} {
        error "[file tail $path]: [dict get $data rows] rows, $rows expected"
    }
    set result [list [measure::scale $data $scale]]
    foreach column $columns {
        lappend result [measure::column $data $column]
    }
    return $result
}

proc modelfit::within {values expected what} {
    foreach value $values want $expected {
        if {abs($value - $want) > 1e-12 * max(1.0, abs($want))} {
            error "$what: $value where $want was swept"
        }
    }
}

# every line of the sweep bench's output, each read once
proc modelfit::model_output {text temperatures} {
    set result [dict create points [dict create]]
    set number {([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)}
    set done 0
    foreach line [split [string trim $text] \n] {
        set line [string trim $line]
        if {[regexp "^point $number vbg $number vbe1 $number dvbe $number i_branch $number gain $number vos $number\$" \
                $line -> temperature vbg vbe1 dvbe current gain vos]} {
            set key [format %g $temperature]
            if {[dict exists $result points $key]} {
                error "the model printed $key C twice"
            }
            dict set result points $key [dict create vbg $vbg vbe1 $vbe1 dvbe $dvbe i_branch $current gain $gain vos $vos]
        } elseif {[regexp "^test off $number (\[01\])\$" $line -> out on]} {
            dict set result test_off [list $out $on]
        } elseif {[regexp "^test (vbg|vbe) $number $number (\[01\])\$" $line -> which out node on]} {
            dict set result test_$which [list $out $node $on]
        } elseif {[regexp "^pd $number $number\$" $line -> vbg vbe1]} {
            dict set result pd [list $vbg $vbe1]
        } elseif {[regexp "^ripple $number $number\$" $line -> settled gain]} {
            dict set result ripple [list $settled $gain]
        } elseif {$line eq "done"} {
            incr done
        } elseif {$line ne "" && ![string match "*: \$finish called at *" $line]} {
            error "unread line from the model: $line"
        }
    }
    if {$done != 1} {
        error "the model's sweep did not run to its end"
    }
    foreach key {test_off test_vbg test_vbe pd ripple} {
        if {![dict exists $result $key]} {
            error "the model printed no $key line"
        }
    }
    if {[lsort -real [dict keys [dict get $result points]]] ne [lsort -real $temperatures]} {
        error "the model printed points at [dict keys [dict get $result points]], not $temperatures"
    }
    dict for {temperature values} [dict get $result points] {
        dict for {what value} $values {
            measure::number $value "model $what at $temperature C"
        }
    }
    return $result
}
