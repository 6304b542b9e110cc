set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts measure.tcl]
source [file join $root scripts session.tcl]
set cases [file join $root tests cases]
source [file join $root tests harness.tcl]

# HARNESS

# a setup step that fails counts as one failed case, and the rest of its section is skipped
proc section {name body} {
    if {[catch {uplevel 1 $body} message]} {
        report "$name: setup" 0 $message
    }
}

proc load {name} {
    measure::read_data [file join $::cases $name]
}

# runs a post script in a run folder ("" leaves SIGNOFF_DIR unset); returns exit code,
# stdout and stderr
proc post_in {folder script args} {
    if {$folder eq ""} {
        unset -nocomplain ::env(SIGNOFF_DIR)
    } else {
        set ::env(SIGNOFF_DIR) $folder
    }
    run_script [file join $::root scripts $script] {*}$args
}

proc post {script args} {
    post_in $::cases $script {*}$args
}

# exactly these figures, each within its tolerance
proc figures {name result expected} {
    lassign $result code output stderr
    if {$code != 0} {
        report $name 0 "exit $code: $stderr"
        return
    }
    set got [dict create]
    foreach line [split [string trim $output] \n] {
        if {![regexp {^([a-z0-9_]+) = (\S+)$} $line -> figure value] || ![string is double -strict $value]} {
            report $name 0 "unparsed line '$line'"
            return
        }
        dict set got $figure $value
    }
    if {[lsort [dict keys $got]] ne [lsort [dict keys $expected]]} {
        report $name 0 "figures [dict keys $got], expected [dict keys $expected]"
        return
    }
    dict for {figure want} $expected {
        lassign $want value tolerance
        if {!(abs([dict get $got $figure] - $value) <= $tolerance)} {
            report $name 0 "$figure = [dict get $got $figure], expected $value within $tolerance"
            return
        }
    }
    report $name 1
}

proc post_fails {name result pattern} {
    exits_with $name $result 1 $pattern
}

# KNOWN ANSWERS

# two poles: unity gain where (1 + (f/f1)^2) (1 + (f/f2)^2) = T0^2
proc two_pole {gain f1 f2} {
    set a [expr {$f1 * $f1}]
    set b [expr {$f2 * $f2}]
    set sum [expr {1 / $a + 1 / $b}]
    set square [expr {(-$sum + sqrt($sum * $sum + 4 * ($gain * $gain - 1) / ($a * $b))) * $a * $b / 2}]
    set ugf [expr {sqrt($square)}]
    list $ugf [expr {180 - (atan($ugf / $f1) + atan($ugf / $f2)) * 180 / acos(-1)}]
}
lassign [two_pole 100.0 1e3 150e3] ugf_2pole pm_2pole

# three equal poles at 100 kHz, T0 = 4: phase -180 deg at f sqrt(3), where |T| = 4/8
set ratio [expr {sqrt(4.0 ** (2.0 / 3) - 1)}]
set ugf_3pole [expr {100e3 * $ratio}]
set pm_3pole [expr {180 - 3 * atan($ratio) * 180 / acos(-1)}]
set gm_3pole [expr {20 * log10(2.0)}]

# Tian case: 2000 x 100k/110k x 10k/100k, poles at 1 kHz and 110k/(2 pi 100p 10k 100k)
lassign [two_pole [expr {2000 * 100.0 / 110 * 0.1}] 1e3 [expr {110e3 / (2 * acos(-1) * 0.1)}]] ugf_tian pm_tian

# box TC: V(27) interpolated between the 25 and 30 C points
proc box {high low at25 at30} {
    set room [expr {0.6 * $at25 + 0.4 * $at30}]
    expr {($high - $low) / ($room * 145) * 1e6}
}
set tc_cap [box 1.2 [expr {1.2 - 2e-6 * 80 ** 2}] [expr {1.2 - 2e-6 * 15 ** 2}] [expr {1.2 - 2e-6 * 10 ** 2}]]
set tc_cup [box [expr {1.19 + 1.5e-6 * 95 ** 2}] 1.19 [expr {1.19 + 1.5e-6 * 15 ** 2}] [expr {1.19 + 1.5e-6 * 20 ** 2}]]

# settling: first order leaves 1 % at delay + tau ln 100
set settle_ramp [expr {(5e-6 + 4e-6 * log(100) - 3.0 / 3.3 * 10e-6) * 1e6}]
set settle_pd [expr {60.5 - 2.1}]

# test path: first order from 20 us (tau 2 us) after the edge at 19.55 us, its settled
# value the mean over 40 to 50 us, which lies 1.2 x 2/10 (e^-10 - e^-15) below 1.2 V; a
# 1 mV bump at 80 us that leaves the 0.5 mV band at 80.25 us after the edge at 69.55 us
proc first_order_settle {band} {
    set tail [expr {1.2 * 0.2 * (exp(-10) - exp(-15))}]
    expr {20 + 2 * log(1.2 / ($band + $tail)) - 19.55}
}
set settle_select_vbg [first_order_settle 0.5e-3]
set settle_select_vbe [expr {80.25 - 69.55}]

# peak above the settled value: in testmode_select the VBG frame ends 1.2 (0.2 (e^-10 -
# e^-15) - e^-15) V above its mean over 40 to 50 us, and the Vbe1 frame's 1 mV bump sits on
# the first order's tail, (v70 - 0.6) e^-10, where v70 is the decayed VBG level at 70 us
set v70_select [expr {1.2 * (1 - exp(-30.5 / 2.0)) * exp(-19.5 / 3.0)}]
set peak_select_vbg [expr {1e3 * 1.2 * (0.2 * (exp(-10) - exp(-15)) - exp(-15))}]
set peak_select_vbe [expr {1e3 * (1e-3 + ($v70_select - 0.6) * exp(-10))}]
# testmode_peak: a 0.2 V bump 3 us after a 0.5 us first order to 1.2 V; after the Vbe1
# select a 80 mV dip, then a 30 mV bump 5 us after a 0.5 us first order to 0.6 V
set v70_peak [expr {1.2 * (1 - exp(-30.5 / 0.5)) * exp(-19.5 / 3.0)}]
set peak_big_vbg [expr {1e3 * (0.2 - 1.2 * exp(-6))}]
set peak_big_vbe [expr {1e3 * (0.03 + ($v70_peak - 0.6) * exp(-10))}]
# its settling: the 0.3 V dip at 30 us and the 30 mV bump at 75 us leave the 0.5 mV band
set settle_peak_vbg [expr {30 + 0.5 * (1 - 0.5 / 300) - 19.55}]
set settle_peak_vbe [expr {75 + 0.5 * (1 - 0.5 / 30) - 69.55}]

# peaks: the ramp case is highest at its last point, the PD case at the top of its bump
set peak_ramp [expr {1.2 * (1 - exp(-195.0 / 4))}]
set peak_pd [expr {1.2 * (1 - exp(-57.0 / 2)) + 0.024}]

# READER

section "reader" {
    fails "reader: missing file" {load nothere.dat} "no data file*"
    fails "reader: empty file" {load bad_empty.dat} "*empty*"
    fails "reader: no header" {load bad_noheader.dat} "*no header*"
    fails "reader: non-numeric field" {load bad_text.dat} "*not a number*nan*"
    fails "reader: ragged row" {load bad_ragged.dat} "*1 fields where the header names 2*"
    fails "reader: long row" {load bad_long.dat} "*3 fields where the header names 2*"
    fails "reader: one row" {load bad_onerow.dat} "*1 data rows*"
    fails "reader: repeated name" {load bad_repeat.dat} "*vbg repeats*"
    fails "reader: blank line inside" {load bad_blank.dat} "*line 3: 0 fields*"
    fails "reader: unknown column" {measure::column [load startup_ramp.dat] vout} "*no column vout*"
    fails "reader: wrong scale" {measure::scale [load startup_ramp.dat] frequency} "*first column is time*"
    near "reader: complex column, real part" {lindex [measure::column [load tian_run1.dat] real(x)] 0} 4.97265316e-03 1e-12
    near "reader: complex column, imaginary part" {lindex [measure::column [load tian_run1.dat] imag(vi#branch)] 0} -5.25773600e-10 1e-18
    near "reader: rows" {dict get [load startup_ramp.dat] rows} 281 0
}

# BOX TC

section "box_tc" {
    set data [load tc_cap.dat]
    near "box_tc: lowest at -40 C" {dict get [measure::box_tc [measure::column $data temp-sweep] [measure::column $data vbg]] tc_ppm} $tc_cap 0.01
    set data [load tc_cup.dat]
    near "box_tc: highest at 105 C" {dict get [measure::box_tc [measure::column $data temp-sweep] [measure::column $data vbg]] tc_ppm} $tc_cup 0.01
    near "box_tc: value at 27 C" {dict get [measure::box_tc [measure::column $data temp-sweep] [measure::column $data vbg]] room} [expr {0.6 * (1.19 + 1.5e-6 * 225) + 0.4 * (1.19 + 1.5e-6 * 400)}] 1e-9
    set data [load tc_short.dat]
    fails "box_tc: sweep short of 105 C" {measure::box_tc [measure::column $data temp-sweep] [measure::column $data vbg]} "*not -40 to 105*"
    set data [load tc_cap.dat]
    fails "box_tc: falling temperatures" {measure::box_tc [lreverse [measure::column $data temp-sweep]] [lreverse [measure::column $data vbg]]} "*does not increase*"
    near "box_tc: 0.4 C short of each end" {dict get [measure::box_tc {-39.6 27 104.6} {1.19 1.2 1.21}] tc_ppm} [expr {0.02 / (1.2 * 144.2) * 1e6}] 1e-6
    fails "box_tc: 0.6 C short" {measure::box_tc {-39.4 27 105} {1.19 1.2 1.21}} "*not -40 to 105*"
}

# SETTLING

section "settle_time" {
    set data [load startup_ramp.dat]
    set times [measure::scale $data time]
    near "settle_time: first order after a VDDA ramp (us)" {expr {1e6 * [measure::settle_time $times [measure::column $data vbg] [measure::column $data vdda] rise 3.0]}} $settle_ramp 0.02
    fails "settle_time: swapped edge, no falling VDDA" {measure::settle_time $times [measure::column $data vbg] [measure::column $data vdda] fall 3.0} "*never crosses*"
    fails "settle_time: unknown edge" {measure::settle_time $times [measure::column $data vbg] [measure::column $data vdda] up 3.0} "*not rise or fall*"
    set data [load startup_pd.dat]
    set times [measure::scale $data time]
    near "settle_time: PD release and a late bump (us)" {expr {1e6 * [measure::settle_time $times [measure::column $data vbg] [measure::column $data pd] fall 0.6]}} $settle_pd 0.02
    near "settle_time: PD rising edge instead (floored)" {measure::settle_time $times [measure::column $data vbg] [measure::column $data pd] rise 0.6} 0 0
    set data [load startup_early.dat]
    near "settle_time: settled before the event" {measure::settle_time [measure::scale $data time] [measure::column $data vbg] [measure::column $data vdda] rise 3.0} 0 0
    set data [load startup_slow.dat]
    fails "settle_time: still moving at the end" {measure::settle_time [measure::scale $data time] [measure::column $data vbg] [measure::column $data vdda] rise 3.0} "not settled*"
}

# TEST-PATH SETTLING

section "band_settle" {
    set data [load testmode_select.dat]
    set times [measure::scale $data time]
    set output [measure::column $data test_out]
    set clock [measure::column $data tck]
    near "last_crossing: last rising TCK of the VBG frame (us)" {expr {1e6 * [measure::last_crossing $times $clock rise 0.6 10e-6 50e-6]}} 19.55 1e-6
    near "last_crossing: falling edge instead (us)" {expr {1e6 * [measure::last_crossing $times $clock fall 0.6 10e-6 50e-6]}} 20.05 1e-6
    fails "last_crossing: no edge in the window" {measure::last_crossing $times $clock rise 0.6 21e-6 50e-6} "*no rise crossing*"
    near "band_settle: first order, tau 2 us (us)" {expr {1e6 * [measure::band_settle $times $output 19.55e-6 50e-6 0.5e-3 10e-6]}} $settle_select_vbg 0.02
    near "band_settle: late bump after a first order (us)" {expr {1e6 * [measure::band_settle $times $output 69.55e-6 100e-6 0.5e-3 10e-6]}} $settle_select_vbe 0.02
    near "band_settle: band twice as wide (us)" {expr {1e6 * [measure::band_settle $times $output 19.55e-6 50e-6 1e-3 10e-6]}} [first_order_settle 1e-3] 0.02
    near "band_settle: inside the band from the start" {measure::band_settle $times $output 40e-6 50e-6 0.5e-3 5e-6} 0 0
    set data [load testmode_slow.dat]
    fails "band_settle: still moving at the end" {measure::band_settle [measure::scale $data time] [measure::column $data test_out] 69.55e-6 100e-6 0.5e-3 10e-6} "not settled*"
    fails "band_settle: hold longer than the window" {measure::band_settle $times $output 19.55e-6 25e-6 0.5e-3 10e-6} "*do not fit*"
    fails "band_settle: window past the record" {measure::band_settle $times $output 19.55e-6 120e-6 0.5e-3 10e-6} "*outside the record*"
    fails "band_settle: zero band" {measure::band_settle $times $output 19.55e-6 50e-6 0 10e-6} "*do not fit*"
}

# OVERSHOOT

section "overshoot" {
    set data [load testmode_peak.dat]
    set times [measure::scale $data time]
    set output [measure::column $data test_out]
    near "overshoot: bump on a first order (mV)" {expr {1e3 * [measure::overshoot $times $output 19.55e-6 50e-6 10e-6]}} $peak_big_vbg 0.01
    near "overshoot: a larger dip does not count (mV)" {expr {1e3 * [measure::overshoot $times $output 69.55e-6 100e-6 10e-6]}} $peak_big_vbe 0.01
    near "overshoot: shorter hold, same settled value (mV)" {expr {1e3 * [measure::overshoot $times $output 19.55e-6 50e-6 5e-6]}} $peak_big_vbg 0.01
    near "overshoot: known points" {measure::overshoot {0 1 2 3 4 5} {0.0 1.5 1.1 1.0 1.0 1.0} 0 5 2} 0.5 1e-12
    near "overshoot: dip only" {measure::overshoot {0 1 2 3 4 5} {1.0 0.4 1.0 1.0 1.0 1.0} 0 5 2} 0.0 1e-12
    near "overshoot: flat record, not below zero" {measure::overshoot {0 0.1 0.2 0.3 0.4 0.5 0.6} {0.7 0.7 0.7 0.7 0.7 0.7 0.7} 0 0.6 0.3} 0.0 0
    near "overshoot: peak at the window's start, interpolated" {measure::overshoot {0 1 2 3 4 5} {2.0 1.0 1.0 1.0 1.0 1.0} 0.5 5 2} 0.5 1e-12
    near "overshoot: settled value from the hold, not the record's end" {measure::overshoot {0 1 2 3 4 5 6} {1.0 1.2 1.0 1.0 1.0 1.0 3.0} 0 5 2} 0.2 1e-12
    fails "overshoot: garbled value" {measure::overshoot {0 1 2 3} {1.0 1.1V 1.0 1.0} 0 3 2} "*not a number*"
    fails "overshoot: hold longer than the window" {measure::overshoot $times $output 19.55e-6 25e-6 10e-6} "*do not fit*"
    fails "overshoot: window past the record" {measure::overshoot $times $output 19.55e-6 120e-6 10e-6} "*outside the record*"
    fails "overshoot: hold of two points" {measure::overshoot {0 1 2 3} {1.0 1.1 1.0 1.0} 0 3 1.5} "*fewer than 3*"
    fails "overshoot: columns differ in length" {measure::overshoot {0 1 2 3} {1.0 1.1 1.0} 0 3 2} "*differ in length*"
}

# PEAK

section "peak" {
    set data [load startup_pd.dat]
    near "peak: bump after settling" {measure::peak [measure::scale $data time] [measure::column $data vbg]} $peak_pd 1e-6
    set data [load startup_ramp.dat]
    near "peak: highest at the end of the record" {measure::peak [measure::scale $data time] [measure::column $data vbg]} $peak_ramp 1e-6
    near "peak: highest first" {measure::peak {0 1 2} {1.3 1.2 1.25}} 1.3 0
    near "peak: highest last" {measure::peak {0 1 2} {1.25 1.2 1.3}} 1.3 0
    near "peak: negative record" {measure::peak {0 1 2} {-0.3 -0.1 -0.2}} -0.1 0
    fails "peak: garbled value" {measure::peak {0 1 2} {1.2 1.1V 1.0}} "*not a number*"
    fails "peak: nan" {measure::peak {0 1 2} {1.2 nan 1.0}} "*not a number*"
    fails "peak: lengths differ" {measure::peak {0 1 2} {1.2 1.1}} "*differ in length*"
    fails "peak: one point" {measure::peak {0} {1.2}} "*fewer than 2*"
    fails "peak: falling time" {measure::peak {2 1 0} {1.2 1.3 1.1}} "*does not increase*"
}

# GLITCH

section "glitch_pct" {
    set data [load glitch_dip.dat]
    near "glitch_pct: larger dip first" {measure::glitch_pct [measure::scale $data time] [measure::column $data vbg] 20e-6 40e-6 100e-6} 0.5 0.002
    set data [load glitch_bump.dat]
    set times [measure::scale $data time]
    near "glitch_pct: larger bump second" {measure::glitch_pct $times [measure::column $data vbg] 20e-6 40e-6 100e-6} 0.5 0.002
    fails "glitch_pct: 2 points in the settling window" {measure::glitch_pct $times [measure::column $data vbg] 20e-6 20.6e-6 100e-6} "*fewer than 3*"
    fails "glitch_pct: observed past the record" {measure::glitch_pct $times [measure::column $data vbg] 20e-6 40e-6 120e-6} "*outside the record*"
    fails "glitch_pct: windows out of order" {measure::glitch_pct $times [measure::column $data vbg] 40e-6 20e-6 100e-6} "*out of order*"
}

# PHASE MARGIN

section "phase_margin" {
    set data [load loop_2pole.dat]
    set frequencies [measure::scale $data frequency]
    set re [measure::column $data real(t)]
    set im [measure::column $data imag(t)]
    near "phase_margin: two poles, PM" {dict get [measure::phase_margin $frequencies $re $im] pm_deg} $pm_2pole 0.2
    near "phase_margin: two poles, UGF" {dict get [measure::phase_margin $frequencies $re $im] ugf_hz} $ugf_2pole [expr {0.005 * $ugf_2pole}]
    near "phase_margin: two poles, no gain margin" {dict exists [measure::phase_margin $frequencies $re $im] gm_db} 0 0
    fails "phase_margin: |T| below 1 at the first point" {measure::phase_margin $frequencies [lmap x $re {expr {$x * 1e-3}}] [lmap x $im {expr {$x * 1e-3}}]} "*at the first point*"
    fails "phase_margin: never falls to 1" {measure::phase_margin $frequencies [lmap x $re {expr {$x * 1e6}}] [lmap x $im {expr {$x * 1e6}}]} "*never falls to 1*"
    fails "phase_margin: positive feedback" {measure::phase_margin $frequencies [lmap x $re {expr {-$x}}] [lmap x $im {expr {-$x}}]} "*not positive*"
    fails "phase_margin: falling frequency" {measure::phase_margin [lreverse $frequencies] [lreverse $re] [lreverse $im]} "*does not increase*"

    set data [load loop_3pole.dat]
    set margin [measure::phase_margin [measure::scale $data frequency] [measure::column $data tre] [measure::column $data tim]]
    near "phase_margin: three poles, PM" {dict get $margin pm_deg} $pm_3pole 0.2
    near "phase_margin: three poles, UGF" {dict get $margin ugf_hz} $ugf_3pole [expr {0.005 * $ugf_3pole}]
    near "phase_margin: three poles, GM" {dict get $margin gm_db} $gm_3pole 0.05
    near "phase_margin: three poles, -180 deg frequency" {dict get $margin f180_hz} [expr {100e3 * sqrt(3)}] 200

    set data [load follower_2pole.dat]
    lassign [measure::follower_loop [measure::column $data real(h)] [measure::column $data imag(h)]] re im
    near "follower_loop: PM" {dict get [measure::phase_margin [measure::scale $data frequency] $re $im] pm_deg} $pm_2pole 0.2
    near "follower_loop: T at the first point" {lindex $re 0} [lindex [measure::column [load loop_2pole.dat] real(t)] 0] 1e-3
    fails "follower_loop: H = 1" {measure::follower_loop {0.5 1.0} {0.0 0.0}} "*division by zero*"

    set run1 [load tian_run1.dat]
    set run2 [load tian_run2.dat]
    proc tian {first second} {
        measure::tian_loop {*}[lmap name {real(x) imag(x) real(vi#branch) imag(vi#branch)} {measure::column $first $name}] \
            {*}[lmap name {real(x) imag(x) real(vi#branch) imag(vi#branch)} {measure::column $second $name}]
    }
    lassign [tian $run1 $run2] re im
    set margin [measure::phase_margin [measure::scale $run1 frequency] $re $im]
    near "tian_loop: PM of the loaded two-pole loop" {dict get $margin pm_deg} $pm_tian 0.2
    near "tian_loop: UGF" {dict get $margin ugf_hz} $ugf_tian [expr {0.005 * $ugf_tian}]
    near "tian_loop: DC loop gain" {lindex $re 0} [expr {2000 * 100.0 / 110 * 0.1}] 0.5
    lassign [tian $run2 $run1] re im
    fails "tian_loop: runs swapped" {measure::phase_margin [measure::scale $run1 frequency] $re $im} "*not positive*"
}

# POST SCRIPTS

section "post scripts" {
    figures "post_tc: tc_cap" [post post_tc.tcl tc_cap.dat temp-sweep vbg] \
        [dict create tc_ppm [list $tc_cap 0.01] vbg_min_v {1.1872 1e-6} vbg_max_v {1.2 1e-6}]
    post_fails "post_tc: short sweep" [post post_tc.tcl tc_short.dat temp-sweep vbg] "*not -40 to 105*"
    post_fails "post_tc: garbled file" [post post_tc.tcl bad_text.dat time vbg] "*not a number*"
    post_fails "post_tc: missing file" [post post_tc.tcl nothere.dat temp-sweep vbg] "*no data file*"
    post_fails "post_tc: usage" [post post_tc.tcl tc_cap.dat vbg] "*usage*"

    figures "post_settle: one event" [post post_settle.tcl -min_final 1.0 startup_ramp.dat vbg vdda rise 3.0] \
        [dict create settle_us [list $settle_ramp 0.02] vbg_peak_v [list $peak_ramp 1e-6]]
    set two_events [dict create settle_us [list $settle_pd 0.02] \
        settle_startup_ramp_us [list $settle_ramp 0.02] settle_startup_pd_us [list $settle_pd 0.02] \
        vbg_peak_v [list $peak_pd 1e-6] vbg_peak_startup_ramp_v [list $peak_ramp 1e-6] vbg_peak_startup_pd_v [list $peak_pd 1e-6]]
    figures "post_settle: worst of two, ramp first" \
        [post post_settle.tcl -min_final 1.0 startup_ramp.dat vbg vdda rise 3.0 startup_pd.dat vbg pd fall 0.6] $two_events
    figures "post_settle: worst of two, release first" \
        [post post_settle.tcl -min_final 1.0 startup_pd.dat vbg pd fall 0.6 startup_ramp.dat vbg vdda rise 3.0] $two_events
    post_fails "post_settle: garbled file" [post post_settle.tcl -min_final 1.0 bad_text.dat vbg time rise 0.5] "*not a number*"
    post_fails "post_settle: missing file" [post post_settle.tcl -min_final 1.0 nothere.dat vbg vdda rise 3.0] "*no data file*"
    post_fails "post_settle: not settled" [post post_settle.tcl -min_final 1.0 startup_slow.dat vbg vdda rise 3.0] "*not settled*"
    post_fails "post_settle: one event of two fails" \
        [post post_settle.tcl -min_final 1.0 startup_ramp.dat vbg vdda rise 3.0 startup_slow.dat vbg vdda rise 3.0] "*not settled*"
    post_fails "post_settle: one file read twice" \
        [post post_settle.tcl -min_final 1.0 startup_ramp.dat vbg vdda rise 3.0 startup_ramp.dat vbg vdda rise 3.0] "*two events read startup_ramp*"
    post_fails "post_settle: final below the floor" [post post_settle.tcl -min_final 1.3 startup_ramp.dat vbg vdda rise 3.0] "*below 1.3*"
    post_fails "post_settle: no floor given" [post post_settle.tcl startup_ramp.dat vbg vdda rise 3.0] "*usage*"
    post_fails "post_settle: swapped edge" [post post_settle.tcl -min_final 1.0 startup_ramp.dat vbg vdda fall 3.0] "*never crosses*"
    post_fails "post_settle: bad level" [post post_settle.tcl -min_final 1.0 startup_ramp.dat vbg vdda rise 3V] "*not a number*"

    figures "post_testmode: dip" [post post_testmode.tcl glitch_dip.dat vbg 20e-6 40e-6 100e-6] [dict create vbg_glitch_pct {0.5 0.002}]
    figures "post_testmode: bump" [post post_testmode.tcl glitch_bump.dat vbg 20e-6 40e-6 100e-6] [dict create vbg_glitch_pct {0.5 0.002}]
    post_fails "post_testmode: short window" [post post_testmode.tcl glitch_dip.dat vbg 20e-6 20.6e-6 100e-6] "*fewer than 3*"
    post_fails "post_testmode: wrong signal" [post post_testmode.tcl glitch_dip.dat vout 20e-6 40e-6 100e-6] "*no column vout*"
    set selections {vbg 10e-6 50e-6 vbe 60e-6 100e-6}
    set select_figures [dict create vbg_glitch_pct {0.1 0.001} settle_vbg_us [list $settle_select_vbg 0.02] settle_vbe_us [list $settle_select_vbe 0.02] \
        peak_vbg_mv [list $peak_select_vbg 1e-4] peak_vbe_mv [list $peak_select_vbe 1e-3] test_out_peak_mv [list $peak_select_vbe 1e-3]]
    figures "post_testmode: glitch and both selections" [post post_testmode.tcl testmode_select.dat vbg 2e-6 8e-6 100e-6 {*}$selections] $select_figures
    figures "post_testmode: selections in the other order" [post post_testmode.tcl testmode_select.dat vbg 2e-6 8e-6 100e-6 {*}[lrange $selections 3 5] {*}[lrange $selections 0 2]] $select_figures
    # worst peak: the Vbe1 select's above, the VBG select's in testmode_peak, each in both orders
    set peak_figures [dict create vbg_glitch_pct {0 1e-9} settle_vbg_us [list $settle_peak_vbg 0.02] settle_vbe_us [list $settle_peak_vbe 0.02] \
        peak_vbg_mv [list $peak_big_vbg 0.01] peak_vbe_mv [list $peak_big_vbe 0.01] test_out_peak_mv [list $peak_big_vbg 0.01]]
    figures "post_testmode: peak, VBG select the worst" [post post_testmode.tcl testmode_peak.dat vbg 2e-6 8e-6 100e-6 {*}$selections] $peak_figures
    figures "post_testmode: peak, VBG select the worst, other order" [post post_testmode.tcl testmode_peak.dat vbg 2e-6 8e-6 100e-6 {*}[lrange $selections 3 5] {*}[lrange $selections 0 2]] $peak_figures
    figures "post_testmode: peak of one selection" [post post_testmode.tcl testmode_peak.dat vbg 2e-6 8e-6 100e-6 {*}[lrange $selections 3 5]] \
        [dict create vbg_glitch_pct {0 1e-9} settle_vbe_us [list $settle_peak_vbe 0.02] peak_vbe_mv [list $peak_big_vbe 0.01] test_out_peak_mv [list $peak_big_vbe 0.01]]
    post_fails "post_testmode: garbled record" [post post_testmode.tcl bad_text.dat vbg 2e-6 8e-6 100e-6 {*}$selections] "*not a number*"
    post_fails "post_testmode: missing record" [post post_testmode.tcl nothere.dat vbg 2e-6 8e-6 100e-6 {*}$selections] "*no data file*"
    post_fails "post_testmode: Vbe1 never settles" [post post_testmode.tcl testmode_slow.dat vbg 2e-6 8e-6 100e-6 {*}$selections] "*not settled*"
    post_fails "post_testmode: frame without TCK" [post post_testmode.tcl testmode_select.dat vbg 2e-6 8e-6 100e-6 vbg 25e-6 50e-6] "*no rise crossing*"
    post_fails "post_testmode: frame window reversed" [post post_testmode.tcl testmode_select.dat vbg 2e-6 8e-6 100e-6 vbg 50e-6 10e-6] "*no rise crossing*"
    post_fails "post_testmode: no TEST_OUT column" [post post_testmode.tcl glitch_dip.dat vbg 20e-6 40e-6 100e-6 vbg 10e-6 50e-6] "*no column test_out*"
    post_fails "post_testmode: selection given twice" [post post_testmode.tcl testmode_select.dat vbg 2e-6 8e-6 100e-6 vbg 10e-6 50e-6 vbg 60e-6 100e-6] "*twice*"
    post_fails "post_testmode: selection without its window" [post post_testmode.tcl testmode_select.dat vbg 2e-6 8e-6 100e-6 vbg 10e-6] "*usage*"

    set two_pole_figures [dict create pm_deg [list $pm_2pole 0.2] ugf_hz [list $ugf_2pole [expr {0.005 * $ugf_2pole}]]]
    figures "post_pm: loop, complex T" [post post_pm.tcl loop loop_2pole.dat t] $two_pole_figures
    figures "post_pm: loop, real and imaginary columns" [post post_pm.tcl loop loop_3pole.dat tre tim] \
        [dict create pm_deg [list $pm_3pole 0.2] ugf_hz [list $ugf_3pole [expr {0.005 * $ugf_3pole}]] gm_db [list $gm_3pole 0.05]]
    figures "post_pm: follower" [post post_pm.tcl follower follower_2pole.dat h] $two_pole_figures
    figures "post_pm: tian" [post post_pm.tcl tian tian_run1.dat tian_run2.dat x vi#branch] \
        [dict create pm_deg [list $pm_tian 0.2] ugf_hz [list $ugf_tian [expr {0.005 * $ugf_tian}]]]
    post_fails "post_pm: tian runs swapped" [post post_pm.tcl tian tian_run2.dat tian_run1.dat x vi#branch] "*not positive*"
    post_fails "post_pm: tian against one run twice" [post post_pm.tcl tian tian_run1.dat tian_run1.dat x vi#branch] "*at the first point*"
    post_fails "post_pm: transient file" [post post_pm.tcl loop startup_ramp.dat vbg] "*first column is time*"
    post_fails "post_pm: unknown mode" [post post_pm.tcl gain loop_2pole.dat t] "*usage*"

    post_fails "post_tc: SIGNOFF_DIR unset" [post_in "" post_tc.tcl tc_cap.dat temp-sweep vbg] "*SIGNOFF_DIR is not set*"
    post_fails "post_tc: run folder missing" [post_in [file join $cases nothere] post_tc.tcl tc_cap.dat temp-sweep vbg] "*does not exist*"
}

section "settled node sets" {
    set text [session::settled_nodeset [file join $cases settled_ok.dat]]
    set lines [split $text \n]
    report "nodeset: node voltages only" [expr {[llength $lines] == 12 && ![string match *#* $text] && ![string match *time* $text]}] $text
    report "nodeset: last row" [expr {[lsearch -exact $lines ".nodeset v(vbg)=1.03000000e+00"] >= 0}] $text
    report "nodeset: names keep their columns" [expr {[lsearch -exact $lines ".nodeset v(xdut.tail)=1.14000000e+00"] >= 0}] $text
    fails "nodeset: missing file" {session::settled_nodeset [file join $cases nothere.dat]} "*no such file*"
    fails "nodeset: short last row" {session::settled_nodeset [file join $cases settled_short.dat]} "*values expected*"
    fails "nodeset: nan" {session::settled_nodeset [file join $cases settled_nan.dat]} "*ends at nan*"
    fails "nodeset: no time scale" {session::settled_nodeset [file join $cases settled_notime.dat]} "*header starting with time*"
    fails "nodeset: too few nodes" {session::settled_nodeset [file join $cases settled_few.dat]} "*only 3 nodes*"
    fails "nodeset: empty file" {session::settled_nodeset [file join $cases bad_empty.dat]} "*header starting with time*"
}

section "operating point against the settled row" {
    # the settled row has vbg 1.03 and xdut.pb 1.09
    set settled [file join $cases settled_ok.dat]
    set log "vbg_op_v = 1.04\npb_op_v = 0.9\n"
    near "agreement: largest of both nodes" {session::agreement $log $settled {vbg_op_v vbg pb_op_v xdut.pb}} 190.0 1e-9
    near "agreement: pairs in the other order" {session::agreement $log $settled {pb_op_v xdut.pb vbg_op_v vbg}} 190.0 1e-9
    near "agreement: one node, bench above" {session::agreement $log $settled {vbg_op_v vbg}} 10.0 1e-9
    near "agreement: one node, bench below" {session::agreement "vbg_op_v = 1.025" $settled {vbg_op_v vbg}} 5.0 1e-9
    fails "agreement: node not in the record" {session::agreement $log $settled {vbg_op_v xdut.xamp.gf}} "*no settled value of xdut.xamp.gf*"
    fails "agreement: figure not printed" {session::agreement $log $settled {d1_op_v xdut.d1}} "*printed 0 times*"
    fails "agreement: figure garbled" {session::agreement "vbg_op_v = nan" $settled {vbg_op_v vbg}} "*not a number*"
    fails "agreement: nothing to compare" {session::agreement $log $settled {}} "*no node to compare*"
    fails "agreement: record missing" {session::agreement $log [file join $cases nothere.dat] {vbg_op_v vbg}} "*no such file*"
}

# NOISE CONTRIBUTORS
section "noise groups" {
    set groups [measure::noise_groups [file join $cases noise_summary.txt] 1e4]
    # units and instances add in power; the first name of a device is its total
    near "noise: mirror device total" {dict get $groups xdut.xamp.xmn3} 2.0e-7 1e-12
    near "noise: R2 units in power" {dict get $groups xdut.xcore.xr2} 5.0e-7 1e-12
    near "noise: Q1 instances in power" {dict get $groups xdut.xcore.xq1} 1.0e-7 1e-12
    set largest [measure::largest $groups 2]
    report "noise: largest first" [expr {[lindex $largest 0] eq "xdut.xcore.xr2" && [lindex $largest 2] eq "xdut.xamp.xmn3"}] $largest
    set other [measure::noise_groups [file join $cases noise_summary.txt] 1e3]
    report "noise: order follows the frequency" [expr {[lindex [measure::largest $other 1] 0] eq "xdut.xamp.xmn3"}] [measure::largest $other 1]
    set aliased [measure::noise_groups [file join $cases noise_summary.txt] 1e4 \
        [dict create xdut.xamp.xmn3 xdut.xamp.mirror xdut.xcore.xr2_2 xdut.xamp.mirror]]
    near "noise: aliases add in power" {dict get $aliased xdut.xamp.mirror} [expr {hypot(2.0e-7, 4.0e-7)}] 1e-12
    near "noise: the rest as before" {dict get $aliased xdut.xcore.xr2} 3.0e-7 1e-12
    fails "noise: no such frequency" {measure::noise_groups [file join $cases noise_summary.txt] 2e4} "*no point at*"
    fails "noise: garbled value" {measure::noise_groups [file join $cases noise_garbled.txt] 1e4} "*not a number*"
    fails "noise: missing file" {measure::noise_groups [file join $cases no_such.txt] 1e4} "*no noise summary*"
    fails "noise: not a summary" {measure::noise_groups [file join $cases tc_cup.dat] 1e4} "*header*"
}

# STATISTICS
section "statistics" {
    near "sigma: known set" {measure::sigma {2 4 4 4 5 5 7 9}} [expr {sqrt(32.0 / 7)}] 1e-12
    near "sigma: order does not matter" {measure::sigma {9 7 5 5 4 4 4 2}} [expr {sqrt(32.0 / 7)}] 1e-12
    fails "sigma: one value" {measure::sigma {1.0}} "*fewer than 2*"
    # y = 1 + 2 x1 - 3 x2 plus residuals of +-0.5, orthogonal to both columns
    set x1 {0 1 0 1 2 2 0 1}
    set x2 {0 0 1 1 0 1 2 2}
    set y {}
    foreach a $x1 b $x2 e {0.5 -0.5 -0.5 0.5 0.5 -0.5 0 0} {
        lappend y [expr {1 + 2 * $a - 3 * $b + $e}]
    }
    lassign [measure::regress $y [list $x1 $x2]] c0 c1 c2 rest
    lassign [measure::regress $y [list $x2 $x1]] d0 d2 d1 rest2
    near "regress: slope of x1" {set c1} 2.0 0.3
    near "regress: slope of x2, negative" {set c2} -3.0 0.3
    near "regress: columns swapped" {set d2} $c2 1e-9
    fails "regress: too few samples" {measure::regress {1 2} [list {1 2}]} "*samples for*"
    fails "regress: equal columns" {measure::regress {1 2 3 4} [list {1 2 3 4} {1 2 3 4}]} "*not independent*"
}

# COUNT LIST
source [file join $root scripts counts.tcl]
section "count list" {
    set list [counts::read [file join $cases counts_good.txt]]
    near "counts: R1/R3" {counts::r1_r3 $list} [expr {26.0 / 152}] 1e-12
    near "counts: R1/R2" {counts::r1_r2 $list} [expr {26.0 / 3}] 1e-12
    fails "counts: fraction of a unit" {counts::read [file join $cases counts_fraction.txt]} "*whole number*"
    fails "counts: missing count" {counts::read [file join $cases counts_missing.txt]} "*r3b is missing*"
    fails "counts: given twice" {counts::read [file join $cases counts_twice.txt]} "*given twice*"
    fails "counts: missing file" {counts::read [file join $cases no_such.txt]} "*no such file*"
    set committed [counts::read [file join $root cells bgr_core.counts]]
    report "counts: the committed list reads" [dict exists $committed r2]
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
