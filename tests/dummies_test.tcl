set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests harness.tcl]
source [file join $root scripts dummies.tcl]
set cases [file join $root tests cases]
set folder [file join $root build dummies_test]
file delete -force $folder
file mkdir $folder

proc case {name} {
    dummies::slurp [file join $::cases $name]
}

# DROP: one shorted HBT, MOS and rppd go; the rppd with two terminals on VSSA stays
lassign [dummies::drop [case dummies_small.spice]] text dropped
report "small: one HBT, one MOS, one rppd dropped" \
    [expr {$dropped eq [dict create npn13g2 1 sg13_hv_pmos 1 rppd 1]}] $dropped
foreach device {X1 X3 X5} {
    report "small: $device gone" [expr {![regexp -line "^$device\\s" $text]}]
}
foreach device {X0 X2 X4 X6 X7 Cw0 Rfloat0} {
    report "small: $device kept" [regexp -line "^$device\\s" $text]
}
report "small: continuation joined" [regexp -line {^X6 net_1 VB VSSA rppd  l=28u w=2u b=0$} $text]
report "small: subcircuit lines kept" \
    [expr {[regexp -line {^\.subckt small } $text] && [regexp -line {^\.ends small$} $text]}]

# a netlist with no dummies loses nothing
lassign [dummies::drop ".subckt a X Y\nX0 X Y Y rppd w=2u\n.ends a\n"] text dropped
report "no dummy: nothing dropped" [expr {![dict size $dropped] && [string match *X0* $text]}]

# EXPECTED COUNTS, against the layout's tally
set expected [dummies::expected [case dummies_small.log]]
report "tally read" [expr {$expected eq [dict create npn13g2 1 rppd 1 sg13_hv_pmos 1]}] $expected
report "tally agrees" [expr {![catch {dummies::compare [dict create npn13g2 1 sg13_hv_pmos 1 rppd 1] $expected}]}]
fails "one HBT too many" {dummies::compare [dict create npn13g2 2 sg13_hv_pmos 1 rppd 1] $expected} \
    "npn13g2: 2 shorted*1 drawn*"
fails "one rppd too few" {dummies::compare [dict create npn13g2 1 sg13_hv_pmos 1] $expected} \
    "rppd: 0 shorted*1 drawn*"
fails "a model not drawn as dummy" {dummies::compare [dict create npn13g2 1 sg13_hv_pmos 1 rppd 1 sg13_hv_nmos 3] $expected} \
    "sg13_hv_nmos: 3 shorted*0 drawn*"
fails "no tally" {dummies::expected "width_um = 3\n"} "*no dummy_MODEL*"
fails "tally not a count" {dummies::expected "dummy_rppd = 1.5\n"} "*not a count*"
fails "tally twice" {dummies::expected "dummy_rppd = 1\ndummy_rppd = 1\n"} "*twice*"

# GARBLED OR MISSING NETLISTS
fails "garbled: unknown element" {dummies::drop [case dummies_garbled.spice]} "unread element: Q1*"
fails "garbled: no .ends" {dummies::drop [case dummies_open.spice]} "*no .ends*"
fails "garbled: instance with no model" {dummies::drop ".subckt a X\nX0 X\n.ends\n"} "unread instance*"
fails "garbled: empty" {dummies::drop ""} "no .subckt*"
fails "garbled: outside a subcircuit" {dummies::drop "X0 A A B rppd\n"} "element outside*"

# THE COMMAND: writes the netlist, prints the counts; fails on a missing file or a mismatch
set out [file join $folder small.spice]
set result [run_script [file join $root scripts dummies.tcl] [file join $cases dummies_small.spice] $out \
    [file join $cases dummies_small.log]]
report "command: exit 0" [expr {[lindex $result 0] == 0}] $result
report "command: counts printed" [expr {[lsort [split [string trim [lindex $result 1]] \n]] eq \
    [list "dropped_npn13g2 = 1" "dropped_rppd = 1" "dropped_sg13_hv_pmos = 1"]}] [lindex $result 1]
report "command: netlist written" [expr {[file exists $out] && ![regexp -line {^X1\s} [dummies::slurp $out]]}]
set tally [file join $folder wrong.log]
set channel [open $tally w]
puts $channel "dummy_npn13g2 = 52\ndummy_rppd = 1\ndummy_sg13_hv_pmos = 1"
close $channel
exits_with "command: tally mismatch" [run_script [file join $root scripts dummies.tcl] \
    [file join $cases dummies_small.spice] [file join $folder mismatch.spice] $tally] 2 "*npn13g2: 1 shorted*52 drawn*"
report "command: nothing written on a mismatch" [expr {![file exists [file join $folder mismatch.spice]]}]
exits_with "command: missing netlist" [run_script [file join $root scripts dummies.tcl] \
    [file join $folder none.spice] $out [file join $cases dummies_small.log]] 2 "*none.spice*"
exits_with "command: garbled netlist" [run_script [file join $root scripts dummies.tcl] \
    [file join $cases dummies_garbled.spice] $out [file join $cases dummies_small.log]] 2 "*unread element*"

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
