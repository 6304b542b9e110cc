# Mismatch of VBG from many fixed-seed samples of the top bench at tt (schematic), split by
# group: the amplifier by its offset VA - VB, the HBT clusters by their dVbe VA - VC, and the
# rest (resistors, source, bias) as what a fit on those two leaves.
# usage: tclsh scripts/mismatch.tcl SAMPLES [CORES]
source [file join [file dirname [info script]] measure.tcl]

lassign $argv samples cores
if {![string is integer -strict $samples] || $samples < 10} {
    puts stderr "usage: mismatch.tcl SAMPLES \[CORES\] (at least 10 samples)"
    exit 2
}
if {$cores eq ""} {
    set cores 4
}
set out build/mismatch
exec signoff sim signoff/fieref.toml top --corner tt --schematic --samples $samples -j $cores --out $out >@ stdout 2>@ stderr

# one figure printed once in a sample's log
proc figure {text name} {
    set values [regexp -all -inline -line "^$name\\s*=\\s*(\\S+)\\s*$" $text]
    if {[llength $values] != 2} {
        error "$name is printed [expr {[llength $values] / 2}] times"
    }
    measure::number [lindex $values 1] $name
}

set vbg {}
set vos {}
set dvbe {}
for {set sample 1} {$sample <= $samples} {incr sample} {
    set path [file join $out spec top tt_sample_$sample run.log]
    if {![file isfile $path]} {
        error "sample $sample has no log: $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    lappend vbg [figure $text vbg_v]
    lappend vos [figure $text vos_mv]
    lappend dvbe [figure $text dvbe_mv]
}

lassign [measure::regress $vbg [list $vos $dvbe]] intercept gain_vos gain_dvbe rest
set parts [dict create \
    amplifier [expr {1e3 * abs($gain_vos) * [measure::sigma $vos]}] \
    hbt_clusters [expr {1e3 * abs($gain_dvbe) * [measure::sigma $dvbe]}] \
    rest [expr {1e3 * $rest}]]
puts [format "samples = %d" $samples]
puts [format "vbg_mean_v = %.5f" [measure::mean $vbg]]
puts [format "vbg_sigma_mv = %.3f" [expr {1e3 * [measure::sigma $vbg]}]]
puts [format "vos_sigma_mv = %.4f" [measure::sigma $vos]]
puts [format "dvbe_sigma_mv = %.4f" [measure::sigma $dvbe]]
puts [format "gain_vos = %.2f" [expr {1e3 * $gain_vos}]]
puts [format "gain_dvbe = %.2f" [expr {1e3 * $gain_dvbe}]]
dict for {group value} $parts {
    puts [format "%s_mv = %.3f" $group $value]
}
puts "largest: [lindex [lsort -real -decreasing -stride 2 -index 1 $parts] 0]"
