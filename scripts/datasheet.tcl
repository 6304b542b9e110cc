# Fills doc/datasheet.md.in from the reports of a sign-off run of both configurations.
# Usage: tclsh scripts/datasheet.tcl MACRO_RUN CORE_RUN TEMPLATE OUTPUT
#   MACRO_RUN: run folder of signoff/fieref.toml, CORE_RUN: of signoff/bgr_core.toml

package require json
source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] counts.tcl]

namespace eval sheet {
    variable corners {ss_cold tt ff_hot}
    variable missing {}
    # VBG sigma of make mismatch, 200 fixed seeds at tt, a run outside CI on the circuit of
    # commit e64fc3d, every block from its schematic (README, section Results in detail)
    variable sigma_200 8.542e-3
}

# REPORTS
# report.json of a run gives its verdict and each row's worst figure, not every figure at
# every corner; those are read from the lines "name = number" that each bench printed in
# its run folder, which are the lines that signoff judged.

proc sheet::read_report {run} {
    set path [file join $run report.json]
    if {![file isfile $path]} {
        error "no report $path: run signoff run on its configuration first"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[catch {json::json2dict $text} report] || ![dict exists $report verdict] || ![dict exists $report figures]} {
        error "$path is not a signoff report"
    }
    dict set report run $run
    dict set report finished [clock format [file mtime $path] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
    return $report
}

# a row's figure as the report gives it (its worst, or its statistic)
proc sheet::row_figure {report row} {
    if {![dict exists $report figures spec.$row]} {
        error "[dict get $report run]: no figure for row $row"
    }
    measure::number [dict get $report figures spec.$row] "row $row"
}

# FIGURES

# Values of BENCH.NAME in a run, as a flat list of corner, variant and value. A run folder
# is named CORNER or CORNER_vdd_VALUE; mismatch samples (CORNER_sample_N) are left out.
proc sheet::figures {report figure} {
    if {![regexp {^([a-z0-9_]+)\.([a-z0-9_]+)$} $figure -> bench name]} {
        error "figure '$figure' is not BENCH.NAME"
    }
    set result {}
    foreach folder [lsort [glob -nocomplain -type d [file join [dict get $report run] spec $bench *]]] {
        set tail [file tail $folder]
        if {[string match *_sample_* $tail]} {
            continue
        }
        if {[regexp {^(.+)_(vdd)_([0-9.]+)$} $tail -> corner key value]} {
            set variant $key=$value
        } else {
            set corner $tail
            set variant ""
        }
        set found {}
        foreach log {run.log post.log command.log} {
            set path [file join $folder $log]
            if {![file isfile $path]} {
                continue
            }
            set channel [open $path r]
            set text [read $channel]
            close $channel
            foreach {line value} [regexp -all -inline -line "^\\s*$name\\s*=\\s*(\\S+)\\s*\$" $text] {
                lappend found [measure::number $value "$path $name"]
            }
        }
        if {[llength [lsort -unique -real $found]] > 1} {
            error "$folder: $name printed with different values: $found"
        }
        if {[llength $found]} {
            lappend result $corner $variant [lindex $found 0]
        }
    }
    return $result
}

# values at the CI corners, for one variant
proc sheet::at_corners {report figure {variant ""}} {
    variable corners
    set values [dict create]
    foreach {corner where value} [figures $report $figure] {
        if {$where eq $variant && $corner in $corners} {
            if {[dict exists $values $corner]} {
                error "$figure at $corner $variant is reported twice"
            }
            dict set values $corner [measure::number $value $figure]
        }
    }
    return $values
}

# every value at the CI corners, every variant
proc sheet::all_values {report figure} {
    variable corners
    set values {}
    foreach {corner where value} [figures $report $figure] {
        if {$corner in $corners} {
            lappend values [measure::number $value $figure]
        }
    }
    if {![llength $values]} {
        error "no value of $figure in the report"
    }
    return $values
}

proc sheet::format_value {value digits} {
    if {$value == 0} {
        return 0
    }
    if {abs($value) < 1e-3} {
        return [format "%.[expr {$digits - 1}]e" $value]
    }
    set magnitude [expr {int(floor(log10(abs($value))))}]
    set decimals [expr {max(0, $digits - 1 - $magnitude)}]
    format "%.${decimals}f" $value
}

# least, typical and greatest of the three corners; a corner not in the report reads
# "not run" and is listed on stderr
proc sheet::spread {values digits scale} {
    variable corners
    set cells {}
    set numbers {}
    foreach corner $corners {
        if {[dict exists $values $corner]} {
            lappend numbers [expr {$scale * [dict get $values $corner]}]
        }
    }
    if {![llength $numbers]} {
        return [list "not run" "not run" "not run"]
    }
    set typical "not run"
    if {[dict exists $values tt]} {
        set typical [format_value [expr {$scale * [dict get $values tt]}] $digits]
    }
    set low [format_value [tcl::mathfunc::min {*}$numbers] $digits]
    set high [format_value [tcl::mathfunc::max {*}$numbers] $digits]
    if {[llength $numbers] < [llength $corners]} {
        set low "$low (of [llength $numbers])"
        set high "$high (of [llength $numbers])"
    }
    list $low $typical $high
}

# ROWS
# Each row: label, report (macro, core or model), figure, variant, digits, scale, unit,
# limit text, bench and netlist.

proc sheet::table {reports rows} {
    variable missing
    set lines [list \
        "| parameter | min | typ | max | unit | limit | bench | from |" \
        "|---|---|---|---|---|---|---|---|"]
    foreach row $rows {
        lassign $row label source figure variant digits scale unit limit netlist
        set bench [lindex [split $figure .] 0]
        set report [dict get $reports $source]
        if {$report eq ""} {
            set values [dict create]
        } else {
            set values [at_corners $report $figure $variant]
        }
        foreach corner $sheet::corners {
            if {![dict exists $values $corner]} {
                lappend missing "[string trim "$figure $variant"] at $corner"
            }
        }
        lassign [spread $values $digits $scale] low typical high
        lappend lines "| $label | $low | $typical | $high | $unit | $limit | $bench | $netlist |"
    }
    join $lines \n
}

# ELECTRICAL CHARACTERISTICS

set characteristics {
    {"VBG, settled, test mode off" macro top.vbg_v "" 4 1 V "1.15 to 1.25 at tt, 1.10 to 1.30" "extracted blocks"}
    {"VBG at 27 C, VDDA 3.0 V" macro tc.vbg_27_v vdd=3.0 4 1 V "" "extracted blocks"}
    {"VBG at 27 C, VDDA 3.6 V" macro tc.vbg_27_v vdd=3.6 4 1 V "" "extracted blocks"}
    {"VDDA current, test mode off" macro top.idda_ua "" 3 1 uA "50 at tt" "extracted blocks"}
    {"TC, box, -40 to 105 C, VDDA 3.0 V" macro tc.tc_ppm vdd=3.0 3 1 ppm/C "75 (35 stretch)" "extracted blocks"}
    {"TC, box, -40 to 105 C, VDDA 3.6 V" macro tc.tc_ppm vdd=3.6 3 1 ppm/C "75 (35 stretch)" "extracted blocks"}
    {"TC, box, -40 to 105 C, VDDA 3.0 V" core tc.tc_ppm vdd=3.0 3 1 ppm/C "75 (35 stretch)" "extracted core, dummies kept"}
    {"TC, box, -40 to 105 C, VDDA 3.6 V" core tc.tc_ppm vdd=3.6 3 1 ppm/C "75 (35 stretch)" "extracted core, dummies kept"}
    {"PSRR from VDDA, 10 kHz" macro psrr.psrr_10k_db "" 3 1 dB "at least 40" "extracted blocks"}
    {"PSRR from VDDA, 1 MHz" macro psrr.psrr_1m_db "" 3 1 dB "at least 20 (stretch)" "extracted blocks"}
    {"PSRR from VDDA, lowest from 10 Hz to 10 MHz" macro psrr.psrr_min_db "" 3 1 dB "40 (project row)" "extracted blocks"}
    {"frequency of the lowest PSRR" macro psrr.psrr_min_hz "" 3 1e-3 kHz "" "extracted blocks"}
    {"VBG shift, 2 uA sourced from VBG" macro load.load_src_mv "" 2 1 mV "1 (project row)" "extracted blocks"}
    {"VBG shift, 1 uA sunk into VBG" macro load.load_sink_mv "" 2 1 mV "1 (project row)" "extracted blocks"}
    {"output noise density, 10 kHz" macro noise.vn_10k_nv "" 3 1 nV/rtHz 600 "extracted blocks"}
    {"output noise density, 1 kHz" macro noise.vn_1k_nv "" 3 1 nV/rtHz "" "extracted blocks"}
    {"phase margin, bandgap loop" macro loop.pm_deg "" 3 1 deg "at least 45" "extracted blocks"}
    {"phase margin, test buffer into 30 pF and 100 kOhm" macro buf_loop.pm_deg "" 3 1 deg "at least 45" "extracted blocks"}
    {"TEST_OUT error, VBG selected" macro testmode.err_vbg_mv "" 2 1 mV 4 "extracted blocks"}
    {"TEST_OUT error, Vbe1 selected" macro testmode.err_vbe_mv "" 2 1 mV 4 "extracted blocks"}
    {"TEST_OUT settling to 0.5 mV after the VBG select" macro testmode.settle_vbg_us "" 3 1 us "" "extracted blocks"}
    {"TEST_OUT settling to 0.5 mV after the Vbe1 select" macro testmode.settle_vbe_us "" 3 1 us "" "extracted blocks"}
    {"TEST_OUT peak above its settled value after a select" macro testmode.test_out_peak_mv "" 2 1 mV "50 (project row)" "extracted blocks"}
    {"VBG move between test off and each selection" macro testmode.vbg_shift_mv "" 2 1 mV 1 "extracted blocks"}
    {"VBG excursion through test entry, change and exit" macro testmode.vbg_glitch_pct "" 2 1 % 1 "extracted blocks"}
    {"VBG move, test off, TEST_OUT forced 0 to VDDA" macro isolation.vbg_shift_mv "" 2 1 mV 1 "extracted blocks"}
    {"PTAT reading at 27 C, VDDA 3.0 V" macro tc.ptat_27_v vdd=3.0 4 1 V "" "extracted blocks"}
    {"temperature error of the PTAT reading, VDDA 3.0 V" macro tc.ptat_error_c vdd=3.0 2 1 C "8 (project row)" "extracted blocks"}
    {"temperature error of the PTAT reading, VDDA 3.6 V" macro tc.ptat_error_c vdd=3.6 2 1 C "8 (project row)" "extracted blocks"}
    {"VBG of the model against the transistors, -40 to 105 C" macro model.err_mv "" 3 1 mV 2 model}
    {"TC of the model, box, -40 to 105 C" macro model.tc_ppm "" 3 1 ppm/C 75 model}
    {"VBG of the model at 27 C" macro model.vbg_27_v "" 4 1 V "1.15 to 1.25" model}
}

set power_down {
    {"VDDA current under PD" macro pd_release.pd_idda_ua "" 3 1 uA "1 (project row)" "extracted blocks"}
    {"VBG under PD" macro pd_release.pd_vbg_mv "" 2 1 mV "10 (project row)" "extracted blocks"}
    {"test buffer VDDA current, test mode off" macro isolation.tbuf_off_ua "" 2 1e3 nA "100 (project row)" "extracted blocks"}
    {"TEST_OUT current, test mode off, pad forced 0 to VDDA" macro isolation.pad_leak_ua "" 2 1e3 nA "100 (project row)" "extracted blocks"}
}

set startup {
    {"settling, 10 us VDDA ramp" macro ramp_fast.settle_us "" 3 1 us 50 "extracted blocks"}
    {"settling, 1 ms VDDA ramp" macro ramp_slow.settle_us "" 3 1 us 50 "extracted blocks"}
    {"settling after the release of PD" macro pd_release.settle_us "" 3 1 us 50 "extracted blocks"}
    {"settling after a VDDD event, worst" macro vddd_loss.settle_us "" 3 1 us 50 "extracted blocks"}
    {"VBG peak, 10 us VDDA ramp" macro ramp_fast.vbg_peak_v "" 4 1 V "1.32 (project row)" "extracted blocks"}
    {"VBG peak, 1 ms VDDA ramp" macro ramp_slow.vbg_peak_v "" 4 1 V "1.32 (project row)" "extracted blocks"}
    {"VBG peak, release of PD" macro pd_release.vbg_peak_v "" 4 1 V "1.32 (project row)" "extracted blocks"}
    {"VBG peak, VDDD events" macro vddd_loss.vbg_peak_v "" 4 1 V "1.32 (project row)" "extracted blocks"}
}

# The peak rows: every corner above 1.32 V is named with its figure.
proc sheet::overshoot {report} {
    set events {
        ramp_fast.vbg_peak_v "on a 10 us VDDA ramp"
        ramp_slow.vbg_peak_v "on a 1 ms VDDA ramp"
        pd_release.vbg_peak_v "on the release of PD"
        vddd_loss.vbg_peak_v "over the VDDD events"
    }
    set missed {}
    set met {}
    foreach {figure words} $events {
        set values [at_corners $report $figure]
        set over {}
        foreach corner $sheet::corners {
            if {[dict exists $values $corner] && [dict get $values $corner] > 1.32} {
                lappend over "[format %.3f [dict get $values $corner]] V at $corner"
            }
        }
        if {[llength $over]} {
            lappend missed "$words to [join $over {, }]"
        } elseif {[dict size $values] == [llength $sheet::corners]} {
            lappend met $words
        }
    }
    if {![llength $missed]} {
        set peak 0.0
        foreach {figure words} $events {
            dict for {corner value} [at_corners $report $figure] {
                if {$value > $peak} {
                    set peak $value
                    set where "$words at $corner ([lindex [split $figure .] 0] bench)"
                }
            }
        }
        return "VBG stays below 1.32 V, the top of the 1.2 V domain, at every corner of the run: its\nhighest peak is [format %.3f $peak] V, $where."
    }
    set text "The peak rows are unmet. VBG overshoots before it settles, above 1.32 V, the top of\nthe 1.2 V domain of the column ADCs: [join $missed {; }]."
    if {[llength $met]} {
        append text " It stays below 1.32 V [join $met { and }]."
    }
    append text "\nAn ADC that takes VBG must tolerate the overshoot or wait for the settling time above."
    return $text
}

# TESTER PROCEDURE

# largest of a figure over the corners, with the corner that gave it
proc sheet::worst {values} {
    if {![dict size $values]} {
        error "no values to take the largest of"
    }
    set best ""
    dict for {corner value} $values {
        if {$best eq "" || $value > [dict get $values $best]} {
            set best $corner
        }
    }
    list [dict get $values $best] $best
}

# every CI corner must be there for a figure that the procedure rests on
proc sheet::complete {values figure} {
    foreach corner $sheet::corners {
        if {![dict exists $values $corner]} {
            error "$figure has no value at $corner: the procedure needs every corner"
        }
    }
    return $values
}

proc sheet::procedure {report} {
    set vbg [complete [at_corners $report testmode.settle_vbg_us] testmode.settle_vbg_us]
    set vbe [complete [at_corners $report testmode.settle_vbe_us] testmode.settle_vbe_us]
    lassign [worst $vbg] settle_vbg corner_vbg
    lassign [worst $vbe] settle_vbe corner_vbe
    set wait_vbg [expr {int(ceil($settle_vbg))}]
    set wait_vbe [expr {int(ceil($settle_vbe))}]
    set startup [dict create]
    foreach figure {ramp_fast.settle_us ramp_slow.settle_us pd_release.settle_us} {
        dict for {corner value} [complete [at_corners $report $figure] $figure] {
            dict set startup "[lindex [split $figure .] 0] at $corner" $value
        }
    }
    lassign [worst $startup] settle_start where_start
    set peaks [dict create]
    foreach corner $sheet::corners {
        set data [measure::read_data [file join [dict get $report run] spec testmode $corner glitch.dat]]
        dict set peaks $corner [measure::peak [measure::scale $data time] [measure::column $data test_out]]
    }
    lassign [worst $peaks] peak peak_corner
    lassign [worst [complete [at_corners $report testmode.test_out_peak_mv] testmode.test_out_peak_mv]] \
        above above_corner
    set text "1. Power VDDA and VDDD with PD = 0, TRST_N = 0 and TCK = 0, and wait 50 us, the
   specification's start-up limit, for VBG to settle (the largest settling time of the
   run is [format %.2f $settle_start] us, $where_start).
2. Raise TRST_N. The testmode bench raises it 20 us before the first frame; a shorter gap
   was not simulated.
3. Send the VBG frame. Wait $wait_vbg us after its 10th rising TCK, then read TEST_OUT as VBG.
4. Send an off frame.
5. Send the Vbe1 frame. Wait $wait_vbe us after its 10th rising TCK, then read TEST_OUT as
   Vbe1.
6. Send an off frame, then pull TRST_N low to leave test mode.
7. Take PTAT = VBG - [format %.4f [expr {1 + $::r1_r3}]] Vbe1 and check the three readings
   against the windows below.

Each wait is the largest time over the corners of the run after which TEST_OUT stays
within 0.5 mV of its settled value, counted from the select's rising TCK, rounded up to
the next microsecond: [format %.2f $settle_vbg] us for VBG at $corner_vbg and [format %.2f $settle_vbe] us for Vbe1 at
$corner_vbe (testmode bench, extracted blocks, TCK at 10 MHz). In that bench the off frame starts 41 us after
the VBG frame and the Vbe1 frame 4 us after the off frame; other spacing was not simulated.
The test path runs from nominal devices there, and TEST_OUT reads within 0.5 mV only of its own
settled value, which differs from the node by the test-path error.

After a select, TEST_OUT rises at most [format %.1f $above] mV above its settled value ($above_corner,
the test_out_peak row). Its highest level in the run is [format %.3f $peak] V at $peak_corner"
    if {$peak > 1.3} {
        append text ", above the 1.3 V top of\nthe pad's range, and a tester input on TEST_OUT must tolerate it."
    } else {
        append text ", inside the pad's\n0 to 1.3 V."
    }
    return $text
}

# PASS WINDOWS

# slope of a column at 27 C, by least squares over the sweep points from 20 to 35 C
proc sheet::slope_27 {path column} {
    set data [measure::read_data $path]
    set temperatures {}
    set values {}
    foreach temperature [measure::column $data temp] value [measure::column $data $column] {
        if {$temperature >= 20 && $temperature <= 35} {
            lappend temperatures $temperature
            lappend values $value
        }
    }
    if {[llength $temperatures] < 3} {
        error "$path: [llength $temperatures] points between 20 and 35 C, at least 3 needed"
    }
    lindex [measure::regress $values [list $temperatures]] 1
}

proc sheet::range {values} {
    list [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]
}

# Windows of the readings at 27 C: the corner spread at 27 C, k sigma of the bandgap loop's
# mismatch and e on each side, where e is the specification's bound on the test path with
# nominal devices (the buffer's offset mismatch is not in e); VBG's window is then held
# inside the specification's 1.15 to 1.25 V less e.
proc sheet::windows {report} {
    variable corners
    set r $::r1_r3
    set k 4
    set error 4e-3
    variable sigma_200
    set unit_sigma 2.6e-3
    set q1 [expr {[dict get $::counts cluster] ** 2}]

    # spread at 27 C over the corners and both supplies
    set points {}
    foreach variant {vdd=3.0 vdd=3.6} {
        set vbg [complete [at_corners $report tc.vbg_27_v $variant] tc.vbg_27_v]
        set ptat [complete [at_corners $report tc.ptat_27_v $variant] tc.ptat_27_v]
        foreach corner $corners {
            set folder [file join [dict get $report run] spec tc ${corner}_[string map {= _} $variant]]
            set record [file join $folder tc.dat]
            lappend points [list $corner $variant [dict get $vbg $corner] [dict get $ptat $corner] \
                [slope_27 $record vbg] [slope_27 $record vbe1]]
        }
    }
    set vbgs [lmap point $points {lindex $point 2}]
    set ptats [lmap point $points {lindex $point 3}]
    set vbes [lmap point $points {expr {([lindex $point 2] - [lindex $point 3]) / (1 + $r)}}]
    set slopes_vbg [lmap point $points {lindex $point 4}]
    set slopes_vbe [lmap point $points {lindex $point 5}]
    set slopes_ptat [lmap a $slopes_vbg b $slopes_vbe {expr {$a - (1 + $r) * $b}}]
    set ideal_ptat [lmap point $points {expr {[lindex $point 3] / 300.15}}]

    # mismatch
    set sigma_30 [row_figure $report vbg_sigma]
    set sigma [expr {max($sigma_30, $sigma_200)}]
    set gains [complete [at_corners $report loop.one_over_beta] loop.one_over_beta]
    set gain [dict get $gains tt]
    set sigma_q1 [expr {$unit_sigma / sqrt($q1)}]
    set sigma_current [expr {$sigma / ($gain * log(8))}]
    set sigma_vbe [expr {$sigma_q1 + $sigma_current}]
    set sigma_ptat [expr {$sigma + (1 + $r) * $sigma_vbe}]
    set error_ptat [expr {(2 + $r) * $error}]
    set measured [concat [dict values [at_corners $report testmode.err_vbg_mv]] [dict values [at_corners $report testmode.err_vbe_mv]]]

    lassign [range $vbgs] vbg_low vbg_high
    lassign [range $vbes] vbe_low vbe_high
    lassign [range $ptats] ptat_low ptat_high
    set vbg_spread [list [expr {$vbg_low - $k * $sigma - $error}] [expr {$vbg_high + $k * $sigma + $error}]]
    set vbg_spec [list [expr {1.15 + $error}] [expr {1.25 - $error}]]
    set vbg_window [list [expr {max([lindex $vbg_spread 0], [lindex $vbg_spec 0])}] \
        [expr {min([lindex $vbg_spread 1], [lindex $vbg_spec 1])}]]
    set vbe_window [list [expr {$vbe_low - $k * $sigma_vbe - $error}] [expr {$vbe_high + $k * $sigma_vbe + $error}]]
    set ptat_window [list [expr {$ptat_low - $k * $sigma_ptat - $error_ptat}] [expr {$ptat_high + $k * $sigma_ptat + $error_ptat}]]

    set mv {apply {{value} {format %.2f [expr {1e3 * $value}]}}}
    set v4 {apply {{value} {format %.4f $value}}}
    set text "We pass every part that lies within the corners of the run and $k standard deviations of
the bandgap loop's mismatch, read through a test path with nominal devices, and widen each
window by the error of that test path. The inputs, at 27 C:

- VBG over the three corners at VDDA of 3.0 and 3.6 V: [{*}$v4 $vbg_low] to [{*}$v4 $vbg_high] V (tc
  bench, vbg_27_v, extracted blocks).
- PTAT = VBG - [format %.4f [expr {1 + $r}]] Vbe1 at the same points: [{*}$v4 $ptat_low] to [{*}$v4 $ptat_high] V (tc bench, ptat_27_v).
- Vbe1 = (VBG - PTAT) / [format %.4f [expr {1 + $r}]] at the same points: [{*}$v4 $vbe_low] to [{*}$v4 $vbe_high] V.
- VBG mismatch: [{*}$mv $sigma_30] mV (top bench, 30 fixed-seed samples at tt) and [{*}$mv $sigma_200] mV (make
  mismatch, 200 samples at tt, outside CI); we take the larger, sigma = [{*}$mv $sigma] mV.
- Vbe1 mismatch, an estimate that no bench measures: Q1's $q1 instances average the kit's
  [{*}$mv $unit_sigma] mV per-instance Vbe draw to [{*}$mv $unit_sigma] / sqrt($q1) = [{*}$mv $sigma_q1] mV. An error that moves VBG by sigma
  enters through the loop's gain G = [format %.2f $gain] (loop bench, one_over_beta at tt), so it moves
  the branch current by sigma / (G dVbe) and Vbe1 by VT / dVbe times that, sigma / (G ln 8) =
  [{*}$mv $sigma_current] mV. We add both: sigma_Vbe1 = [{*}$mv $sigma_vbe] mV.
- PTAT mismatch: at most sigma + [format %.4f [expr {1 + $r}]] sigma_Vbe1 = [{*}$mv $sigma_ptat] mV.
- Test path: the specification bounds |TEST_OUT - node| by e = [{*}$mv $error] mV. The testmode bench
  reads at most [format %.2f [tcl::mathfunc::max {*}$measured]] mV with nominal devices. e bounds the test path with nominal
  devices only. The buffer's own offset mismatch is not in e and can exceed it, so a part
  within the corners and $k standard deviations can read outside these windows, and the VBG
  window does not keep out every part outside 1.15 to 1.25 V. With nominal devices PTAT,
  which comes from two readings, errs by at most (2 + R1/R3) e = [{*}$mv $error_ptat] mV.

| reading | corner spread, +-$k sigma, +-e | the specification's window less e | window at 27 C |
|---|---|---|---|
| VBG | [{*}$v4 $vbg_low] - $k x [{*}$mv $sigma] mV - [{*}$mv $error] mV = [{*}$v4 [lindex $vbg_spread 0]] V to [{*}$v4 $vbg_high] + $k x [{*}$mv $sigma] mV + [{*}$mv $error] mV = [{*}$v4 [lindex $vbg_spread 1]] V | [{*}$v4 [lindex $vbg_spec 0]] to [{*}$v4 [lindex $vbg_spec 1]] V | **[{*}$v4 [lindex $vbg_window 0]] to [{*}$v4 [lindex $vbg_window 1]] V** |
| Vbe1 | [{*}$v4 $vbe_low] - $k x [{*}$mv $sigma_vbe] mV - [{*}$mv $error] mV = [{*}$v4 [lindex $vbe_window 0]] V to [{*}$v4 $vbe_high] + $k x [{*}$mv $sigma_vbe] mV + [{*}$mv $error] mV = [{*}$v4 [lindex $vbe_window 1]] V | none | **[{*}$v4 [lindex $vbe_window 0]] to [{*}$v4 [lindex $vbe_window 1]] V** |
| PTAT | [{*}$v4 $ptat_low] - $k x [{*}$mv $sigma_ptat] mV - [{*}$mv $error_ptat] mV = [{*}$v4 [lindex $ptat_window 0]] V to [{*}$v4 $ptat_high] + $k x [{*}$mv $sigma_ptat] mV + [{*}$mv $error_ptat] mV = [{*}$v4 [lindex $ptat_window 1]] V | none | **[{*}$v4 [lindex $ptat_window 0]] to [{*}$v4 [lindex $ptat_window 1]] V** |
"
    set typical [dict get [complete [at_corners $report tc.vbg_27_v vdd=3.0] tc.vbg_27_v] tt]
    foreach side {0 1} words {"lower" "upper"} {
        if {[lindex $vbg_window $side] == [lindex $vbg_spec $side]} {
            append text "
At the $words end of VBG the specification's window is the tighter: it lies
[format %.1f [expr {abs([lindex $vbg_spec $side] - $typical) / $sigma}]] sigma from the typical part ([{*}$v4 $typical] V at tt, 3.0 V), and the parts that fail
there are those whose VBG may lie outside 1.15 to 1.25 V."
        }
    }

    # tester temperature
    lassign [range $slopes_vbg] sv_low sv_high
    lassign [range $slopes_vbe] se_low se_high
    lassign [range $slopes_ptat] sp_low sp_high
    append text "

A tester at another temperature T moves each window by s (T - 27 C), the lower bound by
the smaller and the upper bound by the larger of the slopes s over the corners and both
supplies. The slopes of VBG and Vbe1 are fitted over the sweep points from 20 to 35 C (tc
bench, tc.dat): s = [format %.1f [expr {1e6 * $sv_low}]] to [format %.1f [expr {1e6 * $sv_high}]] uV/C for VBG and [format %.3f [expr {1e3 * $se_low}]] to [format %.3f [expr {1e3 * $se_high}]] mV/C for Vbe1.
PTAT's slope follows as s_VBG - [format %.4f [expr {1 + $r}]] s_Vbe1 = [format %.3f [expr {1e3 * $sp_low}]] to [format %.3f [expr {1e3 * $sp_high}]] mV/C (an ideal PTAT would give
PTAT_27 / 300.15 K = [format %.3f [expr {1e3 * [tcl::mathfunc::min {*}$ideal_ptat]}]] to [format %.3f [expr {1e3 * [tcl::mathfunc::max {*}$ideal_ptat]}]] mV/C). The specification's bounds on VBG do not
move. For example:

| tester at | VBG | Vbe1 | PTAT |
|---|---|---|---|"
    foreach temperature {20 27 35} {
        set delta [expr {$temperature - 27.0}]
        set cells {}
        foreach window [list $vbg_window $vbe_window $ptat_window] slopes [list $slopes_vbg $slopes_vbe $slopes_ptat] name {vbg vbe ptat} {
            set moves [lmap slope $slopes {expr {$slope * $delta}}]
            set low [expr {[lindex $window 0] + [tcl::mathfunc::min {*}$moves]}]
            set high [expr {[lindex $window 1] + [tcl::mathfunc::max {*}$moves]}]
            if {$name eq "vbg"} {
                set low [expr {max($low, [lindex $vbg_spec 0])}]
                set high [expr {min($high, [lindex $vbg_spec 1])}]
            }
            lappend cells "[{*}$v4 $low] to [{*}$v4 $high] V"
        }
        append text "\n| $temperature C | [join $cells { | }] |"
    }
    return $text
}

proc sheet::ptat_error {report} {
    set error [all_values $report tc.ptat_error_c]
    set plain [all_values $report tc.ptat_plain_error_c]
    format "Over -40 to 105 C this reading is within %.1f C of the true temperature at every corner\nand at VDDA of 3.0 and 3.6 V (tc bench, ptat_error_c, extracted blocks), against the project's own\nrow of 8 C. Read the same way, VBG - Vbe1 alone is off by up to %.1f C (ptat_plain_error_c)." \
        [tcl::mathfunc::max {*}$error] [tcl::mathfunc::max {*}$plain]
}

# GENERATION
# The procedures above are also sourced by the tests, which give no arguments.
if {[info exists ::datasheet_procs_only]} {
    return
}

if {[llength $argv] != 4} {
    puts stderr "usage: datasheet.tcl MACRO_RUN CORE_RUN TEMPLATE OUTPUT"
    exit 2
}
lassign $argv macro_run core_run template output

if {[catch {
    set counts [counts::read]
    set r1_r3 [counts::r1_r3 $counts]
    set macro [sheet::read_report $macro_run]
    set core [sheet::read_report $core_run]
    set reports [dict create macro $macro core $core]

    set commit [exec git rev-parse --short HEAD]
    if {[exec git status --porcelain --untracked-files=no] ne ""} {
        append commit " with uncommitted changes"
    }
    set generated "*Generated by scripts/datasheet.tcl from doc/datasheet.md.in, at commit $commit, from the\nsign-off runs of signoff/fieref.toml (verdict [dict get $macro verdict], finished [dict get $macro finished]) and\nsignoff/bgr_core.toml (verdict [dict get $core verdict], finished [dict get $core finished]). Edit the template, not this file.*"

    set fills [dict create \
        @GENERATED@ $generated \
        @R1_R3@ [format %.4f $r1_r3] \
        @R1_R2@ [format %.3f [counts::r1_r2 $counts]] \
        @CHARACTERISTICS@ [sheet::table $reports $characteristics] \
        @POWER_DOWN@ [sheet::table $reports $power_down] \
        @STARTUP@ [sheet::table $reports $startup] \
        @OVERSHOOT@ [sheet::overshoot $macro] \
        @PROCEDURE@ [sheet::procedure $macro] \
        @WINDOWS@ [sheet::windows $macro] \
        @PTAT_ERROR@ [sheet::ptat_error $macro] \
        @SIGMA@ [format "The mismatch sigma of VBG is %.2f mV over 30 fixed-seed samples at tt (top bench,\nextracted blocks), against the specification's 14 mV. A run of 200 samples outside CI (make\nmismatch) gave %.2f mV." [expr {1e3 * [sheet::row_figure $macro vbg_sigma]}] [expr {1e3 * $sheet::sigma_200}]]]

    set channel [open $template r]
    set text [read $channel]
    close $channel
    foreach key [dict keys $fills] {
        if {[string first $key $text] < 0} {
            error "$template has no $key"
        }
    }
    set text [string map $fills $text]
    if {[regexp {@[A-Z0-9_]+@} $text key]} {
        error "$template: $key is not filled"
    }
    set channel [open $output w]
    puts -nonewline $channel $text
    close $channel
} message]} {
    puts stderr "error: $message"
    exit 1
}
foreach item $sheet::missing {
    puts stderr "not run: $item"
}
puts "wrote $output"
