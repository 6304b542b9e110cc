# The real-number model, fitted to block simulations at the corner, against the whole macro.
source [file join [file dirname [info script]] session.tcl]
source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] counts.tcl]
source [file join [file dirname [info script]] model_fit.tcl]
source [file join [file dirname [info script]] tc_points.tcl]

set temperatures {-40 -25 -10 5 20 27 35 50 65 80 95 105}
set currents {2e-6 3e-6 4e-6 5e-6 6e-6 7e-6 8e-6 9e-6 10e-6 11e-6 12e-6}
set dvbe_checks {-40 27 105}
# Q2 is the eight outer clusters of the centroid
set pair_ratio 8.0

# DECKS
# A block deck: title, the corner's header, the cells, then the deck less its title. Its
# own subcircuits and points come from files that the bench writes beside it.
proc block_deck {name body_path} {
    set dir [session::env_path SIGNOFF_DIR]
    set lines [lrange [split [session::slurp $body_path] \n] 1 end]
    set text "* $name\n[session::header {}]\n.include [session::env_path SIGNOFF_NETLIST]\n[join $lines \n]\n"
    set path [file join $dir $name.sp]
    session::spit $path $text
    return $path
}

# CORE BLOCKS
# one cluster over current and temperature, the pair at equal currents, one rppd unit
proc core_blocks {temperatures currents ratio count} {
    foreach pattern {model_cluster_* model_pair_* model_unit_*} {
        file delete {*}[glob -nocomplain -directory [session::env_path SIGNOFF_DIR] $pattern.dat]
    }
    session::run [block_deck model_core benches/model_core.sp]
    set rows [llength $currents]
    set cluster {}
    set pair {}
    set unit {}
    foreach temperature $temperatures {
        lassign [modelfit::record [measure::run_file model_cluster_$temperature.dat] i-sweep v(va) $rows] sweep vbes
        modelfit::within $sweep $currents "model_cluster_$temperature.dat"
        foreach current $currents vbe $vbes {
            lappend cluster [list $temperature $current $vbe]
        }
        lassign [modelfit::record [measure::run_file model_pair_$temperature.dat] i-sweep dvbe $rows] sweep dvbes
        modelfit::within $sweep $currents "model_pair_$temperature.dat"
        foreach current $currents dvbe $dvbes {
            lappend pair [list $temperature $current $dvbe]
        }
        lassign [modelfit::record [measure::run_file model_unit_$temperature.dat] i-sweep drop $rows] sweep drops
        modelfit::within $sweep $currents "model_unit_$temperature.dat"
        set resistances [lmap current $currents drop $drops {expr {$drop / $current}}]
        lappend unit [list $temperature [measure::mean $resistances]]
    }
    set fits [dict create]
    dict set fits cluster [modelfit::gummel_fit [lmap point $cluster {lindex $point 0}] \
        [lmap point $cluster {lindex $point 1}] [lmap point $cluster {lindex $point 2}] $count]
    dict set fits pair [modelfit::pair_fit [lmap point $pair {lindex $point 0}] \
        [lmap point $pair {lindex $point 2}] $ratio]
    dict set fits unit [modelfit::unit_fit [lmap point $unit {lindex $point 0}] \
        [lmap point $unit {lindex $point 1}]]
    dict set fits pair_points $pair
    return $fits
}

# THE MODEL IN ICARUS
# The parameters go to the sweep bench as an override list in the run folder.
proc run_model {name parameters temperatures} {
    set dir [session::env_path SIGNOFF_DIR]
    set declared [regexp -all -inline -line {^\s*parameter real (\w+) =} [session::slurp model/fieref_model.sv]]
    set names [lsort [lmap {line parameter} $declared {set parameter}]]
    set given [lsort [concat [dict keys $parameters] STEP_NS]]
    if {$names ne $given} {
        error "the model declares $names; the bench gives $given"
    }
    set lines {}
    dict for {parameter value} $parameters {
        if {![string is double -strict $value] || $value != $value} {
            error "model parameter $parameter is $value"
        }
        lappend lines [format "    .%s(%.10g)" $parameter $value]
    }
    session::spit [file join $dir fieref_model_fits.svh] "[join $lines ,\n]\n"
    set vvp [file join $dir $name.vvp]
    set log [file join $dir $name.log]
    file delete $vvp $log
    if {[catch {exec iverilog -g2012 -Wall -I $dir -s fieref_model_sweep -o $vvp \
            model/fieref_model.sv tb/fieref_model_sweep.sv >& [file join $dir $name.compile.log]}]} {
        error "iverilog failed on the model; see [file join $dir $name.compile.log]"
    }
    set compile [session::slurp [file join $dir $name.compile.log]]
    if {[string trim $compile] ne ""} {
        error "iverilog warned on the model; see [file join $dir $name.compile.log]"
    }
    if {[catch {exec vvp -n $vvp >& $log}]} {
        error "vvp failed on the model; see $log"
    }
    modelfit::model_output [session::slurp $log] $temperatures
}

# The model's parameters from the fits, every one given. Before the offset and the supply
# and test paths are fitted, the first run takes them as none: no offset, no ripple, a
# plain wire.
set neutral [dict create vos0 0.0 vos1 0.0 vos2 0.0 a0 0.0 fz 1.0 fp 1.0 gain 1.0 offset 0.0]

proc model_parameters {fits counts vdd {offset ""} {psrr ""} {test ""}} {
    set cluster [dict get $fits cluster]
    set pair [dict get $fits pair]
    set unit [dict get $fits unit]
    set size [dict get $counts cluster]
    foreach name {offset psrr test} {
        if {[set $name] eq ""} {
            set $name $::neutral
        }
    }
    dict create \
        IS0 [dict get $cluster is0] XTI [dict get $cluster xti] EG [dict get $cluster eg] \
        N0 [dict get $cluster n0] TN [dict get $cluster tn] \
        N1 [expr {$size * $size}] N2 [expr {$::pair_ratio * $size * $size}] \
        NF0 [dict get $pair nf0] TNF [dict get $pair tnf] \
        R_UNIT [dict get $unit r0] TC1 [dict get $unit tc1] TC2 [dict get $unit tc2] \
        R1_UNITS [dict get $counts r1b] R2_UNITS [dict get $counts r2] R3_UNITS [dict get $counts r3b] \
        VOS0 [dict get $offset vos0] VOS1 [dict get $offset vos1] VOS2 [dict get $offset vos2] \
        VDDA_NOM $vdd PSRR_A0 [dict get $psrr a0] PSRR_FZ [dict get $psrr fz] PSRR_FP [dict get $psrr fp] \
        TEST_GAIN [dict get $test gain] TEST_OFFSET [dict get $test offset]
}

# AMPLIFIER OFFSET
# The amplifier's inputs sit at the model's VA through the core's source resistances, its
# output drives the core's load (both R1 branches, as a conductance at the model's VBG);
# the offset is VB - VA where the open-loop output passes the model's VBG.
proc amp_offset {model fits counts temperatures} {
    set unit [dict get $fits unit]
    set cluster [dict get $fits cluster]
    set points [dict get $model points]
    set va_table {}
    set load_table {}
    foreach temperature $temperatures {
        set point [dict get $points $temperature]
        set r1 [expr {[dict get $counts r1b] * [modelfit::unit_resistance $unit $temperature]}]
        set vbg [dict get $point vbg]
        set load [expr {2 * ($vbg - [dict get $point vbe1]) / $r1 / $vbg}]
        lappend va_table $temperature [format %.10g [dict get $point vbe1]]
        lappend load_table $temperature [format %.10g $load]
    }
    set point [dict get $points 27]
    set r2 [expr {[dict get $counts r2] * [modelfit::unit_resistance $unit 27]}]
    set r3 [expr {[dict get $counts r3b] * [modelfit::unit_resistance $unit 27]}]
    set diode [expr {[dict get $cluster n0] * [modelfit::thermal_voltage 27] / [dict get $point i_branch]}]
    set source_a [expr {$r3 * $diode / ($r3 + $diode)}]
    set source_b [expr {$r3 * ($r2 + $diode) / ($r3 + $r2 + $diode)}]
    set text ".param rsource_a=[format %.6g $source_a] rsource_b=[format %.6g $source_b]\n"
    append text "bva va_s 0 v = pwl(temper, [join $va_table {, }])\n"
    append text "bload vbg 0 i = v(vbg) * pwl(temper, [join $load_table {, }])\n"
    session::spit [measure::run_file model_amp_points.inc] $text

    file delete {*}[glob -nocomplain -directory [session::env_path SIGNOFF_DIR] model_amp_*.dat]
    session::run [block_deck model_amp benches/model_amp.sp]
    set offsets {}
    foreach temperature $temperatures {
        set data [measure::read_data [measure::run_file model_amp_$temperature.dat]]
        set sweep [measure::scale $data v-sweep]
        if {[llength $sweep] != 2001} {
            error "model_amp_$temperature.dat: [llength $sweep] points, 2001 swept"
        }
        lappend offsets [modelfit::offset $sweep [measure::column $data v(vbg)] \
            [dict get $points $temperature vbg]]
    }
    return $offsets
}

# SUPPLY REJECTION
# An AC run of the bandgap blocks at the corner's temperature. Its operating point and the
# test path's start from the node sets of the same blocks settled from a VDDA ramp: the
# extracted core's resistor units defeat a plain operating point.
proc supply_rejection {model temperature} {
    set vbg [dict get $model points $temperature vbg]
    file delete [measure::run_file settled.dat]
    session::run [block_deck model_settle benches/model_settle.sp]
    session::spit [measure::run_file model_psrr_points.inc] \
        [session::settled_nodeset [measure::run_file settled.dat]]\n
    file delete [measure::run_file model_psrr.dat]
    set log [session::run [block_deck model_psrr benches/model_psrr.sp]]
    set operating [session::figure $log vbg_op_v]
    if {abs($operating - $vbg) > 0.05} {
        error "the bandgap blocks settled at VBG = $operating V, not near the model's $vbg V"
    }
    # the AC operating point is the settled one, node by node, or the fit describes another
    # circuit
    set agreement [session::agreement $log [measure::run_file settled.dat] \
        {vbg_op_v vbg gf_op_v xamp.gf pb_op_v pb d1_op_v d1}]
    if {$agreement > 0.1} {
        error "the supply-rejection block's operating point is [format %.3g $agreement] mV from the settled blocks"
    }
    set data [measure::read_data [measure::run_file model_psrr.dat]]
    lassign [measure::complex $data v(vbg)] reals imaginaries
    set frequencies [measure::scale $data frequency]
    # first order up to 1 MHz: above it the loop's second pole rolls the ripple off again
    set kept_frequencies {}
    set kept_reals {}
    set kept_imaginaries {}
    foreach frequency $frequencies re $reals im $imaginaries {
        if {$frequency <= 1.0001e6} {
            lappend kept_frequencies $frequency
            lappend kept_reals $re
            lappend kept_imaginaries $im
        }
    }
    set fit [modelfit::psrr_fit $kept_frequencies $kept_reals $kept_imaginaries]
    dict set fit vbg_op_v $operating
    dict set fit op_err_mv $agreement
    dict set fit db_10k [expr {-20 * log10([modelfit::psrr_magnitude $fit 1e4])}]
    dict set fit db_10k_blocks [expr {-20 * log10(hypot([measure::interpolate $frequencies $reals 1e4], \
        [measure::interpolate $frequencies $imaginaries 1e4]))}]
    return $fit
}

# TEST PATH
# DC sweeps of the selected input with the bandgap blocks biasing the buffer, from the node
# sets of the same blocks settled; returns the line through both selections
proc test_path {} {
    file delete [measure::run_file model_test_vbg.dat] [measure::run_file model_test_vbe.dat] \
        [measure::run_file settled.dat]
    session::run [block_deck model_test_settle benches/model_test_settle.sp]
    session::spit [measure::run_file model_test_points.inc] \
        [session::settled_nodeset [measure::run_file settled.dat]]\n
    session::run [block_deck model_test benches/model_test.sp]
    set inputs {}
    set outputs {}
    foreach selection {vbg vbe} {
        set data [measure::read_data [measure::run_file model_test_$selection.dat]]
        set sweep [measure::scale $data v-sweep]
        if {[llength $sweep] != 81} {
            error "model_test_$selection.dat: [llength $sweep] points, 81 swept"
        }
        foreach vbg [measure::column $data v(vbg)] {
            if {$vbg < 1.0 || $vbg > 1.4} {
                error "the bandgap blocks left their operating point in the test path's sweep (VBG $vbg V)"
            }
        }
        lappend inputs {*}$sweep
        lappend outputs {*}[measure::column $data v(test_out)]
    }
    modelfit::line_fit $inputs $outputs
}

# dVbe of the pair's block simulation at a temperature of its grid and a current within it
proc pair_block_dvbe {points temperature current} {
    set currents {}
    set dvbes {}
    foreach point $points {
        lassign $point at sweep dvbe
        if {$at == $temperature} {
            lappend currents $sweep
            lappend dvbes $dvbe
        }
    }
    if {[llength $currents] < 2} {
        error "the pair was not simulated at $temperature C"
    }
    measure::interpolate $currents $dvbes $current
}

proc corner_value {name} {
    if {![info exists ::env($name)]} {
        error "$name is not set: run this from a signoff command bench"
    }
    measure::number $::env($name) $name
}

# PTAT reading VBG - (1 + R1/R3) Vbe1 by temperature
proc ptat_readings {vbgs vbes r1_r3} {
    set readings [dict create]
    dict for {temperature vbg} $vbgs {
        dict set readings $temperature [expr {$vbg - (1 + $r1_r3) * [dict get $vbes $temperature]}]
    }
    return $readings
}

# temperature read from PTAT readings, scaled from 27 C
proc ptat_temperatures {readings} {
    dict map {temperature value} $readings {
        expr {($value / [dict get $readings 27]) * (27 + 273.15) - 273.15}
    }
}

measure::post {
    set counts [counts::read]
    foreach {left right} {r1a r1b r3a r3b} {
        if {[dict get $counts $left] != [dict get $counts $right]} {
            error "the model takes equal branches: $left is [dict get $counts $left] units, $right [dict get $counts $right]"
        }
    }
    set size [dict get $counts cluster]
    set vdd [corner_value SIGNOFF_VDD]
    set corner_temperature [format %g [corner_value SIGNOFF_TEMP]]
    if {$corner_temperature ni $temperatures} {
        error "the corner's temperature $corner_temperature C is not on the grid"
    }

    # BLOCK SIMULATIONS OF THE CORE
    set devices [modelfit::core_devices [session::slurp [session::env_path SIGNOFF_NETLIST]]]
    session::spit [measure::run_file model_blocks.inc] [modelfit::blocks_include $devices]
    set fits [core_blocks $temperatures $currents $pair_ratio [expr {$size * $size}]]

    # MODEL WITHOUT OFFSET, FOR THE AMPLIFIER'S INPUTS AND THE NODE SETS
    set first [run_model model_first [model_parameters $fits $counts $vdd] $temperatures]
    set offsets [amp_offset $first $fits $counts $temperatures]
    set offset [modelfit::offset_fit $temperatures $offsets]
    set psrr [supply_rejection $first $corner_temperature]
    set test [test_path]

    # MODEL
    set parameters [model_parameters $fits $counts $vdd $offset $psrr $test]
    set model [run_model model $parameters $temperatures]

    # WHOLE MACRO ON TRANSISTORS
    set log [session::run [session::deck tc benches/tc.sp]]
    set points [tc::points $log $temperatures]

    # AGREEMENT
    set figures [dict create]
    set errors {}
    set model_vbgs [dict create]
    set model_vbes [dict create]
    set macro_vbgs [dict create]
    set macro_vbes [dict create]
    foreach temperature $temperatures {
        set point [dict get $model points $temperature]
        dict set model_vbgs $temperature [dict get $point vbg]
        dict set model_vbes $temperature [dict get $point vbe1]
        lassign [dict get $points $temperature] vbg vbe
        dict set macro_vbgs $temperature $vbg
        dict set macro_vbes $temperature $vbe
        lappend errors [expr {abs([dict get $point vbg] - $vbg)}]
    }
    dict set figures err_mv [expr {1e3 * [tcl::mathfunc::max {*}$errors]}]
    dict set figures vbe_err_mv [expr {1e3 * [tcl::mathfunc::max {*}[lmap temperature $temperatures {
        expr {abs([dict get $model_vbes $temperature] - [dict get $macro_vbes $temperature])}
    }]]}]

    # THE MODEL'S OWN FIGURES
    set text "temp vbg vbg_transistors vbe1 vbe1_transistors\n"
    foreach temperature $temperatures {
        append text [format "%g %.9e %.9e %.9e %.9e\n" $temperature [dict get $model_vbgs $temperature] \
            [dict get $macro_vbgs $temperature] [dict get $model_vbes $temperature] [dict get $macro_vbes $temperature]]
    }
    session::spit [measure::run_file model_vbg.dat] $text
    set data [measure::read_data [measure::run_file model_vbg.dat]]
    set box [measure::box_tc [measure::column $data temp] [measure::column $data vbg]]
    dict set figures tc_ppm [dict get $box tc_ppm]
    dict set figures vbg_27_v [dict get $model_vbgs 27]

    # dVbe against the pair's block simulation, at the model's branch current
    set worst 0.0
    foreach temperature $dvbe_checks {
        set point [dict get $model points $temperature]
        set block [pair_block_dvbe [dict get $fits pair_points] $temperature [dict get $point i_branch]]
        set worst [expr {max($worst, abs([dict get $point dvbe] - $block))}]
    }
    dict set figures dvbe_err_mv [expr {1e3 * $worst}]

    # PTAT reading, the model's against the transistors'
    set r1_r3 [counts::r1_r3 $counts]
    set model_read [ptat_temperatures [ptat_readings $model_vbgs $model_vbes $r1_r3]]
    set macro_read [ptat_temperatures [ptat_readings $macro_vbgs $macro_vbes $r1_r3]]
    dict set figures ptat_error_c [tcl::mathfunc::max {*}[lmap temperature $temperatures {
        expr {abs([dict get $model_read $temperature] - [dict get $macro_read $temperature])}
    }]]

    # the model's own modes: test path, power-down, ripple
    lassign [dict get $model test_off] out on
    if {$out != 0 || $on != 0} {
        error "the model's test path is not off with test mode off ($out V, on $on)"
    }
    foreach selection {vbg vbe} {
        lassign [dict get $model test_$selection] out node on
        set expected [expr {[dict get $test gain] * $node + [dict get $test offset]}]
        if {!$on || abs($out - $expected) > 1e-9} {
            error "the model's test path gives $out V for $selection at $node V, not $expected V"
        }
    }
    if {[lindex [dict get $model pd] 0] != 0 || [lindex [dict get $model pd] 1] != 0} {
        error "the model's VBG and Vbe1 under power-down are [dict get $model pd], not zero"
    }
    lassign [dict get $model ripple] settled ripple_gain
    if {$ripple_gain <= 0} {
        error "the model passes no ripple"
    }
    dict set figures model_psrr_10k_db [expr {-20 * log10($ripple_gain)}]
    dict set figures blocks_psrr_10k_db [dict get $psrr db_10k_blocks]
    dict set figures psrr_op_err_mv [dict get $psrr op_err_mv]

    # FITTED PARAMETERS
    set cluster [dict get $fits cluster]
    set pair [dict get $fits pair]
    set unit [dict get $fits unit]
    dict set figures q1_instances [llength [dict get $devices q1]]
    dict set figures q2_instances [llength [dict get $devices q2]]
    dict set figures cluster_n0 [dict get $cluster n0]
    dict set figures cluster_tn_ppm [expr {1e6 * [dict get $cluster tn]}]
    dict set figures cluster_xti [dict get $cluster xti]
    dict set figures cluster_eg_ev [dict get $cluster eg]
    dict set figures cluster_fit_uv [expr {1e6 * [dict get $cluster residual]}]
    dict set figures pair_nf0 [dict get $pair nf0]
    dict set figures pair_tnf_ppm [expr {1e6 * [dict get $pair tnf]}]
    dict set figures pair_fit_uv [expr {1e6 * [dict get $pair residual]}]
    dict set figures unit_ohm [dict get $unit r0]
    dict set figures unit_tc1_ppm [expr {1e6 * [dict get $unit tc1]}]
    dict set figures unit_tc2_ppm [expr {1e6 * [dict get $unit tc2]}]
    dict set figures vos_27_uv [expr {1e6 * [dict get $offset vos0]}]
    dict set figures vos_fit_uv [expr {1e6 * [dict get $offset residual]}]
    dict set figures offset_gain_27 [dict get $model points 27 gain]
    dict set figures psrr_fz_hz [dict get $psrr fz]
    dict set figures psrr_fp_hz [dict get $psrr fp]
    dict set figures psrr_fit_db [dict get $psrr residual_db]
    dict set figures test_gain [dict get $test gain]
    dict set figures test_offset_mv [expr {1e3 * [dict get $test offset]}]
    set figures
}
