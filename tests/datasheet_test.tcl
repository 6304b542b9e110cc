set root [file normalize [file join [file dirname [info script]] ..]]
set datasheet_procs_only 1
source [file join $root scripts datasheet.tcl]
source [file join $root tests harness.tcl]

# RUN FOLDER, BUILT HERE
# VBG settling printed by a deck (run.log), a post script (post.log) and a command bench
# (command.log); a mismatch sample and a supply variant beside them.
set run [file join $root build datasheet_test]
file delete -force $run

proc put {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

put [file join $run report.json] {{"verdict": "OPEN", "figures": {"spec.vbg_sigma": 0.009}}}
put [file join $run spec testmode tt run.log] "ngspice output\nsettle_vbg_us = 5.5\nerr_vbg_mv = 0.3\n"
put [file join $run spec testmode ss_cold post.log] "settle_vbg_us = 8.25\n"
put [file join $run spec testmode ff_hot command.log] "  settle_vbg_us =  4.1  \n"
put [file join $run spec testmode tt_sample_1 run.log] "settle_vbg_us = 99\n"
put [file join $run spec tc tt_vdd_3.0 command.log] "tc_ppm = 8.5\n"
put [file join $run spec tc tt_vdd_3.6 command.log] "tc_ppm = 8.3\n"
put [file join $run spec twice tt run.log] "x_us = 1\n"
put [file join $run spec twice tt post.log] "x_us = 2\n"
put [file join $run spec garbled tt run.log] "x_us = 1.0us\n"
# slopes of 20 uV/C and -1.4 mV/C from 20 to 35 C, curved outside
set text "temp vbg vbe1\n"
foreach temperature {-40 20 27 35 105} {
    set outside [expr {($temperature - 27) ** 2 * ($temperature < 20 || $temperature > 35)}]
    append text "$temperature [expr {1.2 + 20e-6 * ($temperature - 27) + 1e-6 * $outside}] [expr {0.63 - 1.4e-3 * ($temperature - 27) - 1e-6 * $outside}]\n"
}
put [file join $run tc.dat] $text
put [file join $run tc_short.dat] "temp vbg\n-40 1.19\n27 1.2\n105 1.19\n"
put [file join $run bad.json] "{\"verdict\": "

# REPORT
set report [sheet::read_report $run]
near "report: row figure" {sheet::row_figure $report vbg_sigma} 0.009 0
fails "report: unknown row" {sheet::row_figure $report tc} "*no figure for row tc*"
fails "report: missing" {sheet::read_report [file join $run nothere]} "*no report*"
file copy [file join $run bad.json] [file join $run spec report.json]
fails "report: garbled" {sheet::read_report [file join $run spec]} "*not a signoff report*"

# FIGURES
set values [sheet::at_corners $report testmode.settle_vbg_us]
near "figures: deck log" {dict get $values tt} 5.5 0
near "figures: post log" {dict get $values ss_cold} 8.25 0
near "figures: command log, spaces" {dict get $values ff_hot} 4.1 0
report "figures: samples left out" [expr {[dict size $values] == 3}] $values
near "figures: variant 3.6 V" {dict get [sheet::at_corners $report tc.tc_ppm vdd=3.6] tt} 8.3 0
report "figures: no variant asked, none taken" [expr {[dict size [sheet::at_corners $report tc.tc_ppm]] == 0}]
fails "figures: two values in one folder" {sheet::at_corners $report twice.x_us} "*different values*"
fails "figures: garbled value" {sheet::at_corners $report garbled.x_us} "*not a number*"
fails "figures: not BENCH.NAME" {sheet::at_corners $report settle_vbg_us} "*not BENCH.NAME*"

# WORST AND SPREAD
report "worst: larger first" [expr {[sheet::worst {tt 9 ss_cold 3}] eq {9 tt}}] [sheet::worst {tt 9 ss_cold 3}]
report "worst: larger last" [expr {[sheet::worst {tt 3 ss_cold 9}] eq {9 ss_cold}}] [sheet::worst {tt 3 ss_cold 9}]
report "worst: negative values" [expr {[sheet::worst {tt -3 ss_cold -9}] eq {-3 tt}}] [sheet::worst {tt -3 ss_cold -9}]
fails "worst: nothing" {sheet::worst {}} "*no values*"
report "spread: min, typ, max" [expr {[sheet::spread $values 3 1] eq {4.10 5.50 8.25}}] [sheet::spread $values 3 1]
report "spread: scaled" [expr {[sheet::spread $values 2 1e3] eq {4100 5500 8250}}] [sheet::spread $values 2 1e3]
report "spread: a corner missing" [expr {[sheet::spread [dict remove $values ff_hot] 3 1] eq {{5.50 (of 2)} 5.50 {8.25 (of 2)}}}] [sheet::spread [dict remove $values ff_hot] 3 1]
report "spread: none" [expr {[sheet::spread {} 3 1] eq {{not run} {not run} {not run}}}]
fails "complete: a corner missing" {sheet::complete [dict remove $values tt] testmode.settle_vbg_us} "*no value at tt*"
report "format: trailing zero kept" [expr {[sheet::format_value 8.5 3] eq "8.50"}] [sheet::format_value 8.5 3]
report "format: small value" [expr {[sheet::format_value 6.6e-9 2] eq "6.6e-09"}] [sheet::format_value 6.6e-9 2]

# SLOPE AT 27 C
near "slope_27: points from 20 to 35 C only" {sheet::slope_27 [file join $run tc.dat] vbg} 20e-6 1e-9
near "slope_27: falling column" {sheet::slope_27 [file join $run tc.dat] vbe1} -1.4e-3 1e-9
fails "slope_27: too few points" {sheet::slope_27 [file join $run tc_short.dat] vbg} "*at least 3 needed*"
fails "slope_27: no such column" {sheet::slope_27 [file join $run tc_short.dat] vbe1} "*no column vbe1*"

file delete -force $run
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
