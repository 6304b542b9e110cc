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

# VBG AGAINST TEMPERATURE, SCHEMATIC AND EXTRACTED CORE
set panels {}
foreach run [list $macro_run $core_run] config {fieref bgr_core} netlist {schematic "extracted core"} {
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

# PSRR AGAINST FREQUENCY
set lines [lmap corner $corners {
    set path [record $macro_run psrr $corner psrr.dat]
    string cat "'$path' using 1:2 skip 1 with lines title '$corner'"
}]
gnuplot "$style
set output '[file join $out_dir psrr.png]'
set title 'PSRR from VDDA to VBG, schematic (fieref psrr bench)'
set logscale x
set format x '%.0s%c'
set xlabel 'frequency (Hz)'
set ylabel 'PSRR (dB)'
set key top right
[plot_lines $lines]"

# OUTPUT NOISE DENSITY
set lines [lmap corner $corners {
    set path [record $macro_run noise $corner noise.dat]
    string cat "'$path' using 1:(\$2*1e9) skip 1 with lines title '$corner'"
}]
gnuplot "$style
set output '[file join $out_dir noise.png]'
set title 'Output noise density at VBG, schematic (fieref noise bench, .noise)'
set logscale xy
set format x '%.0s%c'
set xlabel 'frequency (Hz)'
set ylabel 'noise density (nV/rtHz)'
set key top right
[plot_lines $lines]"

# START-UP ON A 10 US VDDA RAMP
set lines [lmap corner $corners {
    set path [record $macro_run ramp_fast $corner settle.dat]
    string cat "'$path' using (\$1*1e6):2 skip 1 with lines title 'VBG, $corner'"
}]
gnuplot "$style
set output '[file join $out_dir startup_ramp.png]'
set title 'Start-up, VDDA 0 to its corner value in 10 us, schematic (fieref ramp_fast bench)'
set xlabel 'time (us)'
set ylabel 'VBG (V)'
set xrange \[0:40\]
[plot_lines $lines]"

# START-UP ON THE RELEASE OF PD
# PD falls at 100 us in the pd_release deck; time is counted from there.
set lines [lmap corner $corners {
    set path [record $macro_run pd_release $corner settle.dat]
    string cat "'$path' using ((\$1-100e-6)*1e6):2 skip 1 with lines title 'VBG, $corner'"
}]
gnuplot "$style
set output '[file join $out_dir startup_pd.png]'
set title 'Start-up on the release of PD, schematic (fieref pd_release bench)'
set xlabel 'time from the release (us)'
set ylabel 'VBG (V)'
set xrange \[-5:40\]
[plot_lines $lines]"

# TEST_OUT AFTER EACH SELECT
# The VBG frame starts at 80 us, the off frame at 121 us and the Vbe1 frame at 125 us.
set lines [lmap corner $corners {
    set path [record $macro_run testmode $corner glitch.dat]
    string cat "'$path' using (\$1*1e6):3 skip 1 with lines title 'TEST_OUT, $corner'"
}]
gnuplot "$style
set output '[file join $out_dir testmode.png]'
set title 'TEST_OUT, VBG then Vbe1 selected at 10 MHz, schematic (fieref testmode bench)'
set xlabel 'time (us)'
set ylabel 'TEST_OUT (V)'
set key top right
set xrange \[75:175\]
[plot_lines $lines]"
