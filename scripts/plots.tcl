# Datasheet plots from the records of a signoff run, drawn by gnuplot.
# Usage: tclsh scripts/plots.tcl MACRO_RUN CORE_RUN OUT_DIR
#   MACRO_RUN: run folder of signoff/fieref.toml, CORE_RUN: of signoff/bgr_core.toml

source [file join [file dirname [info script]] measure.tcl]

if {[llength $argv] != 3} {
    puts stderr "usage: plots.tcl MACRO_RUN CORE_RUN OUT_DIR"
    exit 2
}
lassign $argv macro_run core_run out_dir
file mkdir $out_dir

set corners {ss_cold tt ff_hot}

# a record of the run, read once so that a garbled one fails here and not in gnuplot
proc record {run bench folder name} {
    set path [file join $run spec $bench $folder $name]
    if {![file exists $path]} {
        error "missing record $path: run signoff run on its configuration first"
    }
    measure::read_data $path
    return $path
}

proc gnuplot {script} {
    set channel [open |[list gnuplot 2>@stderr] w]
    puts $channel $script
    close $channel
}

proc plot_lines {lines} {
    return "plot [join $lines ", \\\n  "]"
}

set style "set terminal pngcairo size 640,400 font 'sans,10' noenhanced
set grid
set key bottom right
"

# VBG AGAINST TEMPERATURE, EXTRACTED CORE WITHOUT AND WITH ITS DUMMIES
set panels {}
foreach run [list $macro_run $core_run] config {fieref bgr_core} netlist {"extracted blocks" "extracted core, dummies kept"} {
    set lines {}
    foreach corner $corners {
        foreach vdd {3.0 3.6} {
            set path [record $run tc ${corner}_vdd_$vdd tc.dat]
            lappend lines "'$path' using 1:(\$2*1000) skip 1 with linespoints pointsize 0.6 title '$corner, $vdd V'"
        }
    }
    lappend panels "set title 'VBG against temperature, $netlist ($config tc bench)'
[plot_lines $lines]"
}
gnuplot "$style
set terminal pngcairo size 1100,420 font 'sans,10' noenhanced
set output '[file join $out_dir vbg_temperature.png]'
set xlabel 'temperature (C)'
set ylabel 'VBG (mV)'
set key inside right center maxrows 3 samplen 2 at graph 0.98, graph 0.64
set multiplot layout 1,2
[join $panels \n]
unset multiplot"

# ONE CURVE A CORNER
# A record of one bench at each corner; using is gnuplot's column expression, settings the
# plot's own lines (title, axes)
proc corner_plot {name bench file using label settings} {
    global corners macro_run out_dir style
    set lines [lmap corner $corners {
        set path [record $macro_run $bench $corner $file]
        string cat "'$path' using $using skip 1 with lines title '$label$corner'"
    }]
    gnuplot "$style
set output '[file join $out_dir $name.png]'
$settings
[plot_lines $lines]"
}

corner_plot psrr psrr psrr.dat 1:2 "" {set title 'PSRR from VDDA to VBG, extracted blocks (fieref psrr bench)'
set logscale x
set format x '%.0s%c'
set xlabel 'frequency (Hz)'
set ylabel 'PSRR (dB)'
set key top right}

corner_plot noise noise noise.dat {1:($2*1e9)} "" {set title 'Output noise density at VBG, extracted blocks (fieref noise bench, .noise)'
set logscale xy
set format x '%.0s%c'
set xlabel 'frequency (Hz)'
set ylabel 'noise density (nV/rtHz)'
set key top right}

corner_plot startup_ramp ramp_fast settle.dat {($1*1e6):2} "VBG, " {set title 'Start-up, VDDA 0 to its corner value in 10 us, extracted blocks (fieref ramp_fast bench)'
set xlabel 'time (us)'
set ylabel 'VBG (V)'
set xrange [0:40]}

# PD falls at 100 us in the pd_release deck; time is counted from there.
corner_plot startup_pd pd_release settle.dat {(($1-100e-6)*1e6):2} "VBG, " {set title 'Start-up on the release of PD, extracted blocks (fieref pd_release bench)'
set xlabel 'time from the release (us)'
set ylabel 'VBG (V)'
set xrange [-5:40]}

# The VBG frame starts at 80 us, the off frame at 121 us and the Vbe1 frame at 125 us.
corner_plot testmode testmode glitch.dat {($1*1e6):3} "TEST_OUT, " {set title 'TEST_OUT, VBG then Vbe1 selected at 10 MHz, extracted blocks (fieref testmode bench)'
set xlabel 'time (us)'
set ylabel 'TEST_OUT (V)'
set key top right
set xrange [75:175]}
