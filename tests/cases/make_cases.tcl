# tian_run1.dat and tian_run2.dat are ngspice's output of tian_probe.sp, not written here

set folder [file dirname [info script]]

proc write_case {name header rows} {
    set channel [open [file join $::folder $name] w]
    set line ""
    foreach column $header {
        append line [format " %-15s" $column]
    }
    puts $channel $line
    foreach row $rows {
        set line ""
        foreach value $row {
            append line [format "% .8e " $value]
        }
        puts $channel $line
    }
    close $channel
}

# grid with a dense and a coarse part
proc time_grid {dense_step dense_end coarse_step end} {
    set times {}
    for {set index 0} {$index * $dense_step < $dense_end - 1e-12} {incr index} {
        lappend times [expr {$index * $dense_step}]
    }
    for {set index 0} {$dense_end + $index * $coarse_step <= $end + 1e-12} {incr index} {
        lappend times [expr {$dense_end + $index * $coarse_step}]
    }
    return $times
}

proc ramp {time start stop from to} {
    if {$time <= $start} {
        return $from
    }
    if {$time >= $stop} {
        return $to
    }
    expr {$from + ($to - $from) * ($time - $start) / ($stop - $start)}
}

proc first_order {time delay tau final} {
    if {$time <= $delay} {
        return 0.0
    }
    expr {$final * (1.0 - exp(-($time - $delay) / $tau))}
}

proc triangle {time centre half height} {
    set distance [expr {abs($time - $centre)}]
    if {$distance >= $half} {
        return 0.0
    }
    expr {$height * (1.0 - $distance / $half)}
}

# SETTLING
# startup_ramp: VDDA 0 to 3.3 V in 10 us (3.0 V at 9.0909 us), VBG first order from 5 us,
# tau 4 us: inside 1 % from 5 + 4 ln 100 = 23.4207 us, so 14.3298 us.
set rows {}
foreach time [time_grid 0.2e-6 40e-6 2e-6 200e-6] {
    lappend rows [list $time [first_order $time 5e-6 4e-6 1.2] [ramp $time 0 10e-6 0 3.3]]
}
write_case startup_ramp.dat {time vbg vdda} $rows

# startup_pd: PD falls through 0.6 V at 2.1 us and rises again at 101 us (an edge the
# fall measurement must skip). VBG first order from 3 us, tau 2 us, then a 2 % bump at
# 60 us that leaves the band at 60.5 us: 58.4 us.
set rows {}
foreach time [time_grid 0.2e-6 70e-6 2e-6 200e-6] {
    set pd [expr {[ramp $time 2e-6 2.2e-6 1.2 0] + [ramp $time 100e-6 102e-6 0 1.2]}]
    set vbg [expr {[first_order $time 3e-6 2e-6 1.2] + [triangle $time 60e-6 1e-6 0.024]}]
    lappend rows [list $time $vbg $pd]
}
write_case startup_pd.dat {time vbg pd} $rows

# startup_early: VBG settled (tau 1 us) long before VDDA passes 3.0 V at 24.09 us: 0
set rows {}
foreach time [time_grid 0.2e-6 40e-6 2e-6 200e-6] {
    lappend rows [list $time [first_order $time 0 1e-6 1.2] [ramp $time 15e-6 25e-6 0 3.3]]
}
write_case startup_early.dat {time vbg vdda} $rows

# startup_slow: tau 100 us in a 200 us record, still moving at the end
set rows {}
foreach time [time_grid 0.2e-6 40e-6 2e-6 200e-6] {
    lappend rows [list $time [first_order $time 0 100e-6 1.2] [ramp $time 0 10e-6 0 3.3]]
}
write_case startup_slow.dat {time vbg vdda} $rows

# GLITCH
# Start-up before 10 us, a slope from 1.199 to 1.201 V over the settling window 20 to
# 40 us (mean 1.2 V), then a dip and a bump. The larger is 6 mV: 0.5 %.
proc glitch_case {name dip bump} {
    set rows {}
    for {set index 0} {$index <= 200} {incr index} {
        set time [expr {$index * 0.5e-6}]
        if {$time < 10e-6} {
            set vbg [ramp $time 0 10e-6 0 1.199]
        } elseif {$time < 40e-6} {
            set vbg [ramp $time 20e-6 40e-6 1.199 1.201]
        } else {
            set vbg [ramp $time 40e-6 41e-6 1.201 1.2]
        }
        set vbg [expr {$vbg - [triangle $time 60e-6 0.5e-6 $dip] + [triangle $time 80e-6 0.5e-6 $bump]}]
        lappend rows [list $time $vbg]
    }
    write_case $name {time vbg} $rows
}
glitch_case glitch_dip.dat 0.006 0.003
glitch_case glitch_bump.dat 0.003 0.006

# TEST-PATH SETTLING
# A 1 us TCK (1.2 V, 0.1 us edges), ten pulses a frame: the last rising edge of a frame
# at F crosses 0.6 V at F + 9.55 us. VBG frame at 10 us, off frame at 50 us, Vbe1 frame at
# 60 us. TEST_OUT rises from 20 us as 1.2 (1 - exp(-t/2 us)), inside 0.5 mV from
# 20 + 2 ln 2400 = 35.566 us: 16.016 us. After the off frame it decays (tau 3 us); from
# 70 us it goes to 0.6 V (tau 1 us, or 8 us in testmode_slow, still moving at the end),
# with a 1 mV bump at 80 us that leaves the band until 80.25 us: 10.70 us. VBG dips by
# 1.2 mV at 30 us: 0.1 %.
proc tck_wave {time frames} {
    set value 0.0
    foreach frame $frames {
        for {set pulse 0} {$pulse < 10} {incr pulse} {
            set rise [expr {$frame + (0.5 + $pulse) * 1e-6}]
            set value [expr {$value + [ramp $time $rise [expr {$rise + 0.1e-6}] 0 1.2]
                - [ramp $time [expr {$rise + 0.5e-6}] [expr {$rise + 0.6e-6}] 0 1.2]}]
        }
    }
    return $value
}

proc test_out {time tau} {
    if {$time < 20e-6} {
        return 0.0
    }
    set high [expr {1.2 * (1 - exp(-($time - 20e-6) / 2e-6))}]
    if {$time < 50.5e-6} {
        return $high
    }
    set start [expr {1.2 * (1 - exp(-30.5 / 2.0))}]
    set low [expr {$start * exp(-($time - 50.5e-6) / 3e-6)}]
    if {$time < 70e-6} {
        return $low
    }
    set start [expr {$start * exp(-19.5 / 3.0)}]
    expr {0.6 + ($start - 0.6) * exp(-($time - 70e-6) / $tau) + [triangle $time 80e-6 0.5e-6 1e-3]}
}

proc testmode_case {name tau} {
    set rows {}
    for {set index 0} {$index <= 1000} {incr index} {
        set time [expr {$index * 0.1e-6}]
        set vbg [expr {1.2 - [triangle $time 30e-6 0.5e-6 1.2e-3]}]
        lappend rows [list $time $vbg [test_out $time $tau] [tck_wave $time {10e-6 50e-6 60e-6}]]
    }
    write_case $name {time vbg test_out tck} $rows
}
testmode_case testmode_select.dat 1e-6
testmode_case testmode_slow.dat 8e-6

# TEST_OUT PEAK
# Same frames. After the VBG select TEST_OUT rises to 1.2 V (tau 0.5 us from 20 us) with a
# 0.2 V bump at 23 us: 0.2 - 1.2 exp(-6) V above its settled value. After the Vbe1 select
# it goes to 0.6 V (tau 0.5 us from 70 us) with a 80 mV dip at 72 us and a 30 mV bump at
# 75 us: the bump only, 30 mV less the first order's tail there. A dip in the VBG frame
# at 30 us, 0.3 V, lies below the settled value and does not count.
proc test_out_peak {time} {
    if {$time < 20e-6} {
        return 0.0
    }
    if {$time < 50.5e-6} {
        return [expr {1.2 * (1 - exp(-($time - 20e-6) / 0.5e-6)) + [triangle $time 23e-6 1e-6 0.2]
            - [triangle $time 30e-6 0.5e-6 0.3]}]
    }
    set start [expr {1.2 * (1 - exp(-30.5 / 0.5))}]
    set low [expr {$start * exp(-($time - 50.5e-6) / 3e-6)}]
    if {$time < 70e-6} {
        return $low
    }
    set start [expr {$start * exp(-19.5 / 3.0)}]
    expr {0.6 + ($start - 0.6) * exp(-($time - 70e-6) / 0.5e-6)
        - [triangle $time 72e-6 0.5e-6 0.08] + [triangle $time 75e-6 0.5e-6 0.03]}
}

set rows {}
for {set index 0} {$index <= 1000} {incr index} {
    set time [expr {$index * 0.1e-6}]
    lappend rows [list $time 1.2 [test_out_peak $time] [tck_wave $time {10e-6 50e-6 60e-6}]]
}
write_case testmode_peak.dat {time vbg test_out tck} $rows

# BOX TC
# tc_cap: 1.2 - 2e-6 (T - 40)^2, lowest at -40 C. tc_cup: 1.19 + 1.5e-6 (T - 10)^2,
# highest at 105 C. tc_short stops at 100 C.
proc tc_case {name last function} {
    set rows {}
    for {set temperature -40} {$temperature <= $last} {incr temperature 5} {
        lappend rows [list $temperature [apply [list T $function] $temperature]]
    }
    write_case $name {temp-sweep vbg} $rows
}
tc_case tc_cap.dat 105 {expr {1.2 - 2e-6 * ($T - 40) ** 2}}
tc_case tc_cup.dat 105 {expr {1.19 + 1.5e-6 * ($T - 10) ** 2}}
tc_case tc_short.dat 100 {expr {1.2 - 2e-6 * ($T - 40) ** 2}}

# LOOP GAIN
# loop_2pole: T = 100 / ((1 + jf/1 kHz) (1 + jf/150 kHz)), written as a complex vector.
# follower_2pole: the follower's closed loop H = T / (1 + T) of the same T.
# loop_3pole: T = 4 / (1 + jf/100 kHz)^3 as separate real and imaginary columns.
proc poles {frequency gain corners} {
    set value [list $gain 0.0]
    foreach corner $corners {
        lassign $value re im
        set ratio [expr {$frequency / $corner}]
        set norm [expr {1.0 + $ratio * $ratio}]
        set value [list [expr {($re + $im * $ratio) / $norm}] [expr {($im - $re * $ratio) / $norm}]]
    }
    return $value
}

proc log_grid {start stop per_decade} {
    set frequencies {}
    set decades [expr {round(log10($stop / $start) * $per_decade)}]
    for {set index 0} {$index <= $decades} {incr index} {
        lappend frequencies [expr {$start * 10 ** (double($index) / $per_decade)}]
    }
    return $frequencies
}

set loop {}
set follower {}
foreach frequency [log_grid 10 10e6 20] {
    lassign [poles $frequency 100.0 {1e3 150e3}] re im
    lappend loop [list $frequency $re $im]
    set norm [expr {(1 + $re) ** 2 + $im ** 2}]
    lappend follower [list $frequency [expr {($re * (1 + $re) + $im * $im) / $norm}] [expr {$im / $norm}]]
}
write_case loop_2pole.dat {frequency t t} $loop
write_case follower_2pole.dat {frequency h h} $follower

set rows {}
foreach frequency [log_grid 1e3 10e6 20] {
    lappend rows [list $frequency {*}[poles $frequency 4.0 {100e3 100e3 100e3}]]
}
write_case loop_3pole.dat {frequency tre tim} $rows

# GARBLED FILES
proc write_text {name text} {
    set channel [open [file join $::folder $name] w]
    puts -nonewline $channel $text
    close $channel
}
set good " 0.00000000e+00  1.20000000e+00 \n 1.00000000e-06  1.20000000e+00 \n"
write_text bad_empty.dat ""
write_text bad_noheader.dat $good
write_text bad_text.dat " time            vbg            \n 0.00000000e+00  1.20000000e+00 \n 1.00000000e-06  nan            \n"
write_text bad_ragged.dat " time            vbg            \n 0.00000000e+00  1.20000000e+00 \n 1.00000000e-06 \n"
write_text bad_long.dat " time            vbg            \n 0.00000000e+00  1.20000000e+00 \n 1.00000000e-06  1.20000000e+00  1.20000000e+00 \n"
write_text bad_onerow.dat " time            vbg            \n 0.00000000e+00  1.20000000e+00 \n"
write_text bad_repeat.dat " time            vbg             vdda            vbg            \n 0.00000000e+00  1.20000000e+00  3.30000000e+00  1.20000000e+00 \n 1.00000000e-06  1.20000000e+00  3.30000000e+00  1.20000000e+00 \n"
write_text bad_blank.dat " time            vbg            \n 0.00000000e+00  1.20000000e+00 \n\n 1.00000000e-06  1.20000000e+00 \n 2.00000000e-06  1.20000000e+00 \n"

# SETTLED RECORDS: every vector at two time points, as a settle deck writes them
set names {time a.xdut.xlogic.aout#branch_1_0 n.xdut.xamp.xmn3.nsg13_hv_nmos#DI vbg vdda vdda_s
    vddd xdut.va xdut.vb xdut.pb xdut.pc xdut.nb xdut.d1 xdut.d2 xdut.tail vdda#branch}
set first [list 1.49e-4]
set last [list 1.5e-4]
for {set index 1} {$index < [llength $names]} {incr index} {
    lappend first [expr {0.1 * $index}]
    lappend last [expr {1.0 + 0.01 * $index}]
}
write_case settled_ok.dat $names [list $first $last]
write_case settled_short.dat $names [list $first [lrange $last 0 end-1]]
write_case settled_notime.dat [lreplace $names 0 0 frequency] [list $first $last]
write_case settled_few.dat [lrange $names 0 5] [list [lrange $first 0 5] [lrange $last 0 5]]
set text [format " %-15s" time]
foreach name [lrange $names 1 end] {
    append text [format " %-15s" $name]
}
append text "\n [join $first { }]\n [join [lreplace $last 5 5 nan] { }]\n"
write_text settled_nan.dat $text
