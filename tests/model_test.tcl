set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts measure.tcl]
source [file join $root scripts model_fit.tcl]
set cases [file join $root tests cases]
source [file join $root tests harness.tcl]

proc section {name body} {
    if {[catch {uplevel 1 $body} message]} {
        report "$name: setup" 0 $message
    }
}

proc case_text {name} {
    set channel [open [file join $::cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

set temperatures {-40 -25 -10 5 20 27 35 50 65 80 95 105}
set currents {2e-6 4e-6 6e-6 8e-6 10e-6 12e-6}

# GUMMEL LAW

# a cluster of 16 instances made from known parameters
set known [dict create n0 1.02 tn 1.5e-4 is0 2.0e-17 xti 2.3 eg 1.056]
set cluster_t {}
set cluster_i {}
set cluster_v {}
foreach temperature $temperatures {
    foreach current $currents {
        lappend cluster_t $temperature
        lappend cluster_i $current
        lappend cluster_v [modelfit::gummel_vbe $known $current $temperature 16]
    }
}

section "gummel" {
    near "gummel: Vbe of 16 at 5 uA, 27 C" {modelfit::gummel_vbe $known 5e-6 27 16} \
        [expr {1.02 * 1.380649e-23 * 300.15 / 1.602176634e-19 * log(5e-6 / (16 * 2.0e-17))}] 1e-12
    near "gummel: Vbe falls about 2 mV/K" {expr {[modelfit::gummel_vbe $known 5e-6 28 16] - [modelfit::gummel_vbe $known 5e-6 27 16]}} -0.0019 0.0004
    set fit [modelfit::gummel_fit $cluster_t $cluster_i $cluster_v 16]
    dict for {name value} $known {
        near "gummel fit: $name" {dict get $fit $name} $value [expr {abs($value) * 1e-6}]
    }
    near "gummel fit: residual" {dict get $fit residual} 0 1e-9
    # the same data read as 32 instances: twice the area, half the current density
    near "gummel fit: instance count halves Is0" {dict get [modelfit::gummel_fit $cluster_t $cluster_i $cluster_v 32] is0} 1.0e-17 1e-23
    set noisy [lmap vbe $cluster_v index [lsearch -all $cluster_v *] {expr {$vbe + ($index % 2 ? 1e-4 : -1e-4)}}]
    near "gummel fit: residual of 0.1 mV alternating" {dict get [modelfit::gummel_fit $cluster_t $cluster_i $noisy 16] residual} 1e-4 3e-5
    fails "gummel fit: two temperatures" {modelfit::gummel_fit {27 27 27 105 105 105} {1e-6 2e-6 3e-6 1e-6 2e-6 3e-6} {0.6 0.62 0.63 0.5 0.52 0.53} 16} "*2 temperatures*"
    fails "gummel fit: negative current" {modelfit::gummel_fit {-40 27 105} {-1e-6 1e-6 1e-6} {0.7 0.6 0.5} 16} "*not positive*"
    fails "gummel fit: ragged columns" {modelfit::gummel_fit $cluster_t [lrange $cluster_i 1 end] $cluster_v 16} "*differ in length*"
}

# PAIR

section "pair" {
    set fit [dict create nf0 1.02 tnf 1.5e-4 ratio 8.0]
    set dvbes [lmap temperature $temperatures {modelfit::pair_dvbe $fit $temperature}]
    near "pair: dVbe at 27 C" {modelfit::pair_dvbe $fit 27} [expr {1.02 * 0.025865 * log(8)}] 2e-6
    set back [modelfit::pair_fit $temperatures $dvbes 8.0]
    near "pair fit: nf0" {dict get $back nf0} 1.02 1e-9
    near "pair fit: tnf" {dict get $back tnf} 1.5e-4 1e-12
    # a 7:1 pair read as 1:8 shows as a lower emission coefficient
    set seven [lmap temperature $temperatures {modelfit::pair_dvbe [dict create nf0 1.02 tnf 1.5e-4 ratio 7.0] $temperature}]
    near "pair fit: 7:1 read as 1:8" {dict get [modelfit::pair_fit $temperatures $seven 8.0] nf0} [expr {1.02 * log(7) / log(8)}] 1e-9
    fails "pair fit: ratio of 1" {modelfit::pair_fit $temperatures $dvbes 1.0} "*not above 1*"
}

# RPPD UNIT

section "unit" {
    set resistances [lmap temperature $temperatures {
        expr {3650.0 * (1 + 160e-6 * ($temperature - 27) + 0.4e-6 * ($temperature - 27) ** 2)}
    }]
    set fit [modelfit::unit_fit $temperatures $resistances]
    near "unit fit: R0" {dict get $fit r0} 3650.0 1e-6
    near "unit fit: TC1" {dict get $fit tc1} 160e-6 1e-12
    near "unit fit: TC2" {dict get $fit tc2} 0.4e-6 1e-13
    near "unit: R at 105 C" {modelfit::unit_resistance $fit 105} [lindex $resistances end] 1e-6
    fails "unit fit: negative resistance" {modelfit::unit_fit {-40 27 105 50} {-1 -1 -1 -1}} "*fits to*"
}

# AMPLIFIER OFFSET

section "offset" {
    set inputs {}
    for {set index -50} {$index <= 50} {incr index} {
        lappend inputs [expr {$index * 1e-5}]
    }
    # a gain of -1000 around 1.2 V with an offset of 123 uV, clipped at the rails
    set falling [lmap input $inputs {expr {min(3.3, max(0.0, 1.2 - 1000 * ($input - 1.23e-4)))}}]
    near "offset: falling output" {modelfit::offset $inputs $falling 1.2} 1.23e-4 1e-10
    set rising [lmap input $inputs {expr {min(3.3, max(0.0, 1.2 + 1000 * ($input + 2.5e-4)))}}]
    near "offset: rising output" {modelfit::offset $inputs $rising 1.2} -2.5e-4 1e-10
    near "offset: other target" {modelfit::offset $inputs $rising 1.3} -1.5e-4 1e-10
    fails "offset: never passes" {modelfit::offset $inputs $rising 3.5} "*0 times*"
    set twice [lmap input $inputs {expr {abs($input) * 1e4}}]
    fails "offset: passes twice" {modelfit::offset $inputs $twice 1.0} "*2 times*"
    fails "offset: falling sweep" {modelfit::offset [lreverse $inputs] $rising 1.2} "*does not increase*"
    set quadratic [lmap temperature $temperatures {expr {-2e-5 + 3e-8 * ($temperature - 27) - 1e-10 * ($temperature - 27) ** 2}}]
    set fit [modelfit::offset_fit $temperatures $quadratic]
    near "offset fit: at 27 C" {dict get $fit vos0} -2e-5 1e-15
    near "offset fit: slope" {dict get $fit vos1} 3e-8 1e-17
    near "offset fit: curvature" {dict get $fit vos2} -1e-10 1e-18
}

# SUPPLY REJECTION

# H = A0 (1 + j f/fz) / (1 + j f/fp)
proc shelf {a0 fz fp frequencies} {
    set reals {}
    set imaginaries {}
    foreach frequency $frequencies {
        lassign [measure::cdiv [list $a0 [expr {$a0 * $frequency / $fz}]] [list 1.0 [expr {$frequency / $fp}]]] re im
        lappend reals $re
        lappend imaginaries $im
    }
    list $reals $imaginaries
}

section "psrr" {
    set frequencies {}
    for {set index 0} {$index <= 50} {incr index} {
        lappend frequencies [expr {10.0 * 10 ** ($index / 10.0)}]
    }
    lassign [shelf 1e-4 1e3 2e5 $frequencies] reals imaginaries
    set fit [modelfit::psrr_fit $frequencies $reals $imaginaries]
    near "psrr fit: A0" {dict get $fit a0} 1e-4 1e-9
    near "psrr fit: zero" {dict get $fit fz} 1e3 0.1
    near "psrr fit: pole" {dict get $fit fp} 2e5 50
    near "psrr fit: residual" {dict get $fit residual_db} 0 1e-3
    near "psrr: 40 dB at 10 kHz before the pole" {expr {-20 * log10([modelfit::psrr_magnitude $fit 1e4])}} \
        [expr {-20 * log10(1e-4 * sqrt(1 + 100.0) / sqrt(1 + (1e4 / 2e5) ** 2))}] 1e-3
    lassign [shelf -3e-4 5e2 1e6 $frequencies] reals imaginaries
    near "psrr fit: negative A0" {dict get [modelfit::psrr_fit $frequencies $reals $imaginaries] a0} -3e-4 1e-8
    fails "psrr fit: zero point" {modelfit::psrr_fit {10 100 1000 10000} {0 1 1 1} {0 0 0 0}} "*zero*"
    fails "psrr fit: three points" {modelfit::psrr_fit {10 100 1000} {1 1 1} {0 0 0}} "*at least 4*"
}

# TEST PATH

section "line" {
    set inputs {0.5 0.7 0.9 1.1 1.3}
    set fit [modelfit::line_fit $inputs [lmap input $inputs {expr {0.998 * $input - 4e-4}}]]
    near "line fit: gain" {dict get $fit gain} 0.998 1e-12
    near "line fit: offset" {dict get $fit offset} -4e-4 1e-12
}

# NETLIST

# a small bgr_core: Q1 of 4 instances, Q2 of 32, R2 of two units
proc core_netlist {{q1_node VA} {r2_line "XR2_1 VB r2_1 VSSA rppd w=2e-6 l=28e-6 m=1 b=0"} {extra ""}} {
    set lines [list ".subckt bgr_core VBG VA VB TAIL D1 D2 VSSA"]
    lappend lines "XMP1 D1 VA TAIL TAIL sg13_hv_pmos w=96u l=5u ng=8 m=1"
    lappend lines "XMP2 D2 VB TAIL TAIL sg13_hv_pmos w=96u l=5u ng=8 m=1"
    lappend lines $r2_line "XR2_2 r2_1 VC VSSA rppd w=2e-6 l=28e-6 m=1 b=0"
    for {set index 3} {$index >= 0} {incr index -1} {
        lappend lines "XQ1\[$index\] $q1_node $q1_node VSSA VSSA npn13G2 Nx=1"
    }
    for {set index 31} {$index >= 0} {incr index -1} {
        lappend lines "XQ2\[$index\] VC VC VSSA VSSA npn13G2 Nx=1"
    }
    if {$extra ne ""} {
        lappend lines $extra
    }
    lappend lines ".ends" ".subckt bgr_amp D1 D2" "XQ1\[0\] D1 D1 D2 D2 npn13G2" ".ends"
    join $lines \n
}

section "netlist" {
    set devices [modelfit::core_devices [core_netlist]]
    near "netlist: Q1 instances" {llength [dict get $devices q1]} 4 0
    near "netlist: Q2 instances" {llength [dict get $devices q2]} 32 0
    set include [modelfit::blocks_include $devices]
    report "netlist: the pair holds Q1 and Q2" [expr {[regexp -all -line {^XQ[12]\[} $include] == 4 + 4 + 32}]
    report "netlist: one unit of R2" [expr {[regexp -all -line {^XR2_} $include] == 1}]
    fails "netlist: no bgr_core" {modelfit::core_devices ".subckt bgr_amp a b\n.ends\n"} "*no bgr_core*"
    fails "netlist: Q1 on the wrong node" {modelfit::core_devices [core_netlist VB]} "*connects VB VB VSSA VSSA*"
    fails "netlist: no unit of R2 at VC" {modelfit::core_devices [regsub -line {^XR2_2 .*$} [core_netlist] ""]} "*no UNIT*"
    set devices [modelfit::core_devices [core_netlist VA "XR2_1 VB r2_1 VSSA rppd" "+ w=2e-6"]]
    report "netlist: continued line joined" [expr {[llength [dict get $devices q2]] == 32}]
    fails "netlist: two units at VC" {modelfit::core_devices [core_netlist VA "XR2_1 VB VC VSSA rppd w=2e-6"]} "*2 rppd units at VC*"
    fails "netlist: half a pair" {modelfit::core_devices [core_netlist VA "XR2_1 VB r2_1 VSSA rppd w=2e-6" \
        "XMP1B D1 VA TAIL TAIL sg13_hv_pmos w=12u l=5u"]} "*2 MP1 and 1 MP2*"

    # an extraction: devices renumbered, the pair in fingers, nets named by the extractor
    set lines [list "* extracted" ".subckt bgr_core VBG VA VB TAIL D1 D2 VSSA"]
    foreach finger {0 1} {
        lappend lines "X1$finger D1 VA TAIL TAIL sg13_hv_pmos ad=4.08p pd=24.68u as=4.08p ps=24.68u w=12u l=5u"
        lappend lines "X2$finger D2 VB TAIL TAIL sg13_hv_pmos ad=4.08p pd=24.68u as=4.08p ps=24.68u w=12u l=5u"
    }
    lappend lines "X30 net_7_2 vc VSSA rppd l=28u w=2u b=0" "X31 VB net_5 VSSA rppd l=28u w=2u b=0" \
        "X32 net_5 net_7_2 VSSA rppd l=28u w=2u b=0" "X40 VA VA VSSA VSSA npn13g2 nx=1"
    foreach index {1 2 3 4 5 6 7 8} {
        lappend lines "X5$index vc vc VSSA VSSA npn13g2 nx=1"
    }
    lappend lines "Cw0 VA VSSA 1.5e-15" "Rfloat0 net_5 0 1e15" ".ends bgr_core"
    set devices [modelfit::core_devices [join $lines \n]]
    near "extraction: Q1" {llength [dict get $devices q1]} 1 0
    near "extraction: Q2" {llength [dict get $devices q2]} 8 0
    near "extraction: MP1 fingers" {llength [dict get $devices mp1]} 2 0
    report "extraction: the unit at VC, renamed" [expr {[dict get $devices unit] eq [list "X30 VB r2_1 VSSA rppd l=28u w=2u b=0"]}] \
        [dict get $devices unit]
    set include [modelfit::blocks_include $devices]
    report "extraction: the input block holds every finger" [expr {[regexp -all -line {^X[12][01] } $include] == 4}]
    fails "extraction: a shorted dummy left in" {modelfit::core_devices [join [linsert $lines 2 "X60 VSSA VSSA VSSA VSSA npn13g2 nx=1"] \n]} \
        "*connects VSSA VSSA VSSA VSSA*"
}

# RECORDS AND THE MODEL'S OUTPUT

section "records" {
    lassign [modelfit::record [file join $cases model_cluster_good.dat] i-sweep v(va) 3] sweep vbes
    near "record: second current" {lindex $sweep 1} 3e-6 1e-15
    near "record: last Vbe" {lindex $vbes 2} 0.6482 1e-9
    fails "record: short" {modelfit::record [file join $cases model_cluster_good.dat] i-sweep v(va) 11} "*3 rows, 11 expected*"
    fails "record: garbled value" {modelfit::record [file join $cases model_cluster_garbled.dat] i-sweep v(va) 3} "*not a number*"
    fails "record: wrong sweep" {modelfit::record [file join $cases model_cluster_good.dat] v-sweep v(va) 3} "*not v-sweep*"
    fails "record: other currents" {modelfit::within {2e-6 3e-6 4e-6} {2e-6 3e-6 5e-6} cluster} "*5e-6 was swept*"

    set grid {-40 27 105}
    set output [modelfit::model_output [case_text model_sweep_good.log] $grid]
    near "model output: VBG at 105 C" {dict get $output points 105 vbg} 1.2185 1e-12
    near "model output: ripple gain" {lindex [dict get $output ripple] 1} 1.1e-3 1e-15
    fails "model output: unread line" {modelfit::model_output [case_text model_sweep_garbled.log] $grid} "*unread line*"
    fails "model output: point missing" {modelfit::model_output [case_text model_sweep_good.log] {-40 27 95 105}} "*not -40 27 95 105*"
    fails "model output: stopped early" {modelfit::model_output [case_text model_sweep_short.log] $grid} "*did not run to its end*"
    fails "model output: empty" {modelfit::model_output "" $grid} "*did not run to its end*"
}

# THE MODEL IN ICARUS, AT ITS DEFAULTS

# the defaults of model/fieref_model.sv
proc model_defaults {} {
    set channel [open [file join $::root model fieref_model.sv] r]
    set text [read $channel]
    close $channel
    set defaults [dict create]
    foreach {line name value} [regexp -all -inline -line {^\s*parameter real (\w+) = ([-+0-9.eE]+)} $text] {
        dict set defaults $name $value
    }
    return $defaults
}

section "model" {
    set folder [file join $root build model_test]
    file mkdir $folder
    set channel [open [file join $folder fieref_model_fits.svh] w]
    close $channel
    exec iverilog -g2012 -Wall -I $folder -s fieref_model_sweep -o [file join $folder sweep.vvp] \
        [file join $root model fieref_model.sv] [file join $root tb fieref_model_sweep.sv]
    set output [modelfit::model_output [exec vvp -n [file join $folder sweep.vvp]] $temperatures]
    set p [model_defaults]

    # the equations by hand at 105 C, from the same defaults
    set cluster [dict create n0 [dict get $p N0] tn [dict get $p TN] is0 [dict get $p IS0] \
        xti [dict get $p XTI] eg [dict get $p EG]]
    set dvbe [modelfit::pair_dvbe [dict create nf0 [dict get $p NF0] tnf [dict get $p TNF] \
        ratio [expr {[dict get $p N2] / [dict get $p N1]}]] 105]
    set unit [modelfit::unit_resistance [dict create r0 [dict get $p R_UNIT] tc1 [dict get $p TC1] \
        tc2 [dict get $p TC2]] 105]
    set current [expr {$dvbe / ([dict get $p R2_UNITS] * $unit)}]
    set vbe [modelfit::gummel_vbe $cluster $current 105 [dict get $p N1]]
    set point [dict get $output points 105]
    near "model: dVbe at 105 C" {dict get $point dvbe} $dvbe 1e-9
    near "model: branch current at 105 C" {dict get $point i_branch} $current 1e-13
    near "model: Vbe1 at 105 C" {dict get $point vbe1} $vbe 1e-8
    set vos [expr {[dict get $p VOS0] + [dict get $p VOS1] * 78 + [dict get $p VOS2] * 78 * 78}]
    near "model: VBG at 105 C" {dict get $point vbg} [expr {(1 + [dict get $p R1_UNITS] / [dict get $p R3_UNITS]) * $vbe
        + [dict get $p R1_UNITS] / [dict get $p R2_UNITS] * $dvbe + [dict get $point gain] * $vos}] 1e-8
    near "model: offset gain near 10.7" {dict get $point gain} 10.7 0.6
    near "model: VBG under power-down" {lindex [dict get $output pd] 0} 0 0
    near "model: test path off" {lindex [dict get $output test_off] 0} 0 0
    near "model: VBG at the pad" {lindex [dict get $output test_vbg] 0} \
        [expr {[dict get $p TEST_GAIN] * [lindex [dict get $output test_vbg] 1] + [dict get $p TEST_OFFSET]}] 1e-8
    set expected [modelfit::psrr_magnitude [dict create a0 [dict get $p PSRR_A0] fz [dict get $p PSRR_FZ] \
        fp [dict get $p PSRR_FP]] 1e4]
    near "model: 10 kHz ripple in time against the fit" {lindex [dict get $output ripple] 1} $expected [expr {0.03 * $expected}]
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
