set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests gdsii.tcl]
source [file join $root scripts rules.tcl]
set folder [file join $root build rules_test]
file delete -force $folder
file mkdir $folder
source [file join $root tests harness.tcl]

# HARNESS

# runs rules.tcl; returns exit code, stdout and stderr
proc rules_run {args} {
    run_script [file join $::root scripts rules.tcl] -out [file join $::folder out] {*}$args
}

proc gds {name cells} {
    set path [file join $::folder $name.gds]
    gdsii::write $path $cells
    return $path
}

# Figures not named in expected must read "no ... line wider than ..." (no wide line), and
# tie_distance_um "no N+ area outside a well". A number is checked within 0.5 nm, text by
# pattern.
proc check {name cells expected violations} {
    set path [gds [regsub -all {[^A-Za-z0-9]+} $name _] $cells]
    lassign [rules_run $path top] code output stderr
    set want_code [expr {$violations > 0}]
    if {$code != $want_code} {
        report $name 0 "exit $code, expected $want_code: [string trim $stderr] [string trim $output]"
        return
    }
    set lines [split [string trim $output] \n]
    set figures [dict create]
    set listed 0
    foreach line [lrange $lines 0 end-1] {
        if {[regexp {^([a-z0-9_]+) = (.+)$} $line -> figure value]} {
            dict set figures $figure $value
        } elseif {[string match "violation *" $line]} {
            incr listed
        } else {
            report $name 0 "unparsed line '$line'"
            return
        }
    }
    if {![regexp {^rules: ([0-9]+) violations$} [lindex $lines end] -> count]} {
        report $name 0 "closing line '[lindex $lines end]'"
        return
    }
    if {$count != $violations || $listed != $violations} {
        report $name 0 "$count violations ($listed listed), expected $violations"
        return
    }
    if {[lsort [dict keys $figures]] ne [lsort $rules::figures]} {
        report $name 0 "figures [dict keys $figures]"
        return
    }
    foreach figure $rules::figures {
        if {[dict exists $expected $figure]} {
            set want [dict get $expected $figure]
        } elseif {$figure eq "tie_distance_um"} {
            set want "no N+ area outside a well"
        } else {
            set want "no * line wider than *"
        }
        set got [dict get $figures $figure]
        if {[string is double -strict $want]} {
            if {![string is double -strict $got] || !(abs($got - $want) <= 0.0005)} {
                report $name 0 "$figure = $got, expected $want"
                return
            }
        } elseif {![string match $want $got]} {
            report $name 0 "$figure = $got, expected '$want'"
            return
        }
    }
    report $name 1
}

proc run_fails {name result pattern} {
    exits_with $name $result 2 $pattern
}

# SHAPES
# Layers as in the kit's layer map: Activ 1/0, pSD 14/0, NWell 31/0, IND 27/0, Metal1 8/0,
# Metal2 10/0, Metal3 30/0, Metal4 50/0, Metal5 67/0, TopMetal2 134/0.

set metal {m1 8 m2 10 m3 30 m4 50 m5 67 tm2 134}

proc nplus {x1 y1 x2 y2} {
    list box 1 0 $x1 $y1 $x2 $y2
}

proc tie {x1 y1 x2 y2} {
    list [list box 1 0 $x1 $y1 $x2 $y2] [list box 14 0 $x1 $y1 $x2 $y2]
}

# a line of width wide from (x, y) along x, and a neighbour of width narrow above it at space
proc pair {layer x y wide narrow space run} {
    set number [dict get $::metal $layer]
    set top [expr {$y + $wide}]
    list [list box $number 0 $x $y [expr {$x + $run}] $top] \
        [list box $number 0 $x [expr {$top + $space}] [expr {$x + $run}] [expr {$top + $space + $narrow}]]
}

# one pair of each class on each layer, in columns 100 um apart, at the limit plus offset
proc every_class {offset} {
    set shapes {}
    set x 0
    foreach layer {m1 m2 m3 m4 m5} {
        set small [expr {$layer eq "m1" ? 0.22 : 0.24}]
        lappend shapes {*}[pair $layer $x 0 0.5 0.2 [expr {$small + $offset}] 5]
        lappend shapes {*}[pair $layer $x 20 10.5 0.5 [expr {0.6 + $offset}] 12]
        incr x 100
    }
    lappend shapes {*}[pair tm2 $x 0 5.5 2 [expr {5.0 + $offset}] 55]
    return $shapes
}

proc every_figure {small_m1 small_mn ten top} {
    set expected [dict create m1_wide_space_um $small_m1 m1_wide10_space_um $ten tm2_wide_space_um $top]
    foreach number {2 3 4 5} {
        dict set expected m${number}_wide_space_um $small_mn
        dict set expected m${number}_wide10_space_um $ten
    }
    return $expected
}

# LU.B

check "LU.b: tie 19 um from the farthest corner" \
    [list [list top [list [nplus 0 0 5 2] {*}[tie -15 0 -14 2]]]] \
    {tie_distance_um 19.0} 0
check "LU.b: tie 21 um from the farthest corner" \
    [list [list top [list [nplus 0 0 5 2] {*}[tie -17 0 -16 2]]]] \
    {tie_distance_um 21.0} 1
check "LU.b: farther area first" \
    [list [list top [list [nplus 0 0 5 2] {*}[tie -13 0 -12 2] [nplus 0 50 5 52] {*}[tie -8 50 -7 52]]]] \
    {tie_distance_um 17.0} 0
check "LU.b: farther area second" \
    [list [list top [list [nplus 0 0 5 2] {*}[tie -8 0 -7 2] [nplus 0 50 5 52] {*}[tie -13 50 -12 52]]]] \
    {tie_distance_um 17.0} 0
check "LU.b: farther area second, beyond 20 um" \
    [list [list top [list [nplus 0 0 5 2] {*}[tie -8 0 -7 2] [nplus 0 50 5 52] {*}[tie -18 50 -17 52]]]] \
    {tie_distance_um 22.0} 1
check "LU.b: diagonal distance is Euclidean" \
    [list [list top [list [nplus 0 0 2 2] {*}[tie -12 -12 -11 -11]]]] \
    [list tie_distance_um [format %.3f [expr {hypot(13, 13)}]]] 0
check "LU.b: inside a tie ring, worst point between the corners" \
    [list [list top [list [nplus 0 0 5 2] {*}[tie -10 -10 15 -9] {*}[tie -10 11 15 12] {*}[tie -10 -9 -9 11] {*}[tie 14 -9 15 11]]]] \
    {tie_distance_um 10.0} 0
check "LU.b: N+ and P+ in NWell are no area and no tie" \
    [list [list top [list [nplus 0 0 5 2] {*}[tie -11 0 -10 2] {box 31 0 7 -1 40 3} {*}[tie 8 0 9 2] [nplus 38 0 39 2]]]] \
    {tie_distance_um 15.0} 0
check "LU.b: tie and area in placed cells" \
    [list [list tap [tie 0 0 1 2]] [list device [list [nplus 0 0 1 2]]] [list top {{ref tap -18 0} {ref device 1.5 0}}]] \
    {tie_distance_um 19.5} 0
check "LU.b: no substrate tie" \
    [list [list top [list [nplus 0 0 5 2]]]] \
    {tie_distance_um "no substrate tie in the layout"} 1

# WIDE-LINE SPACING

check "wide: 0.01 um over every limit on every layer" \
    [list [list top [every_class 0.01]]] [every_figure 0.23 0.25 0.61 5.01] 0
check "wide: 0.01 um under every limit on every layer" \
    [list [list top [every_class -0.01]]] [every_figure 0.21 0.23 0.59 4.99] 11
check "wide: Metal1 0.21 um beside a 0.5 um line" \
    [list [list top [pair m1 0 0 0.5 0.2 0.21 5]]] {m1_wide_space_um 0.21} 1
check "wide: Metal1 0.22 um beside a 0.31 um line" \
    [list [list top [pair m1 0 0 0.31 0.2 0.22 5]]] {m1_wide_space_um 0.22} 0
check "wide: Metal4 0.23 um beside a 0.4 um line" \
    [list [list top [pair m4 0 0 0.4 0.2 0.23 5]]] {m4_wide_space_um 0.23} 1
check "wide: Metal5 0.59 um beside a 10.5 um line" \
    [list [list top [pair m5 0 0 10.5 0.5 0.59 12]]] {m5_wide_space_um 0.59 m5_wide10_space_um 0.59} 1
check "wide: TopMetal2 4.99 um beside a 5.5 um line" \
    [list [list top [pair tm2 0 0 5.5 2 4.99 55]]] {tm2_wide_space_um 4.99} 1
check "wide: narrow lines at the small space" \
    [list [list top [list {*}[pair m1 0 0 0.3 0.3 0.19 5] {*}[pair m2 10 0 0.39 0.39 0.22 5] \
        {*}[pair m3 20 0 0.39 0.39 0.22 5] {*}[pair m4 30 0 0.39 0.39 0.22 5] \
        {*}[pair m5 40 0 0.39 0.39 0.22 5] {*}[pair tm2 50 0 5 5 2.5 60]]]] {} 0
check "wide: 10 um line at 0.5 um is only in the small class" \
    [list [list top [pair m2 0 0 10 0.5 0.5 20]]] \
    {m2_wide_space_um 0.5 m2_wide10_space_um "no Metal2 line wider than 10.0 um"} 0
check "wide: run of 10 um exactly is not in the 10 um class" \
    [list [list top [list {box 10 0 0 0 20 10.5} {box 10 0 5 11 15 11.5}]]] \
    {m2_wide_space_um 0.5 m2_wide10_space_um "no space under 3.000 um over a run above 10.0 um *"} 0
check "wide: run of 1 um exactly is not counted" \
    [list [list top [list {box 8 0 0 0 5 0.5} {box 8 0 2 0.7 3 0.9}]]] \
    {m1_wide_space_um "no space under 1.100 um over a run above 1.0 um *"} 0
check "wide: run of 1.001 um is counted" \
    [list [list top [list {box 8 0 0 0 5 0.5} {box 8 0 2 0.7 3.001 0.9}]]] \
    {m1_wide_space_um 0.2} 1
check "wide: smaller gap first" \
    [list [list top [list {box 10 0 0 -0.43 5 -0.23} {box 10 0 0 0 5 0.5} {box 10 0 0 0.8 5 1.0}]]] \
    {m2_wide_space_um 0.23} 1
check "wide: smaller gap second" \
    [list [list top [list {box 10 0 0 -0.5 5 -0.3} {box 10 0 0 0 5 0.5} {box 10 0 0 0.73 5 0.93}]]] \
    {m2_wide_space_um 0.23} 1
check "wide: two wide lines, one gap" \
    [list [list top [pair m1 0 0 0.5 0.5 0.21 5]]] {m1_wide_space_um 0.21} 1
check "wide: notch beside a wide line" \
    [list [list top [list {box 30 0 0 0 5 0.6} {box 30 0 0 0 0.3 1.0} {box 30 0 0 0.8 5 1.0}]]] \
    {m3_wide_space_um 0.2} 1
check "wide: TopMetal2 inside IND is not a wide line" \
    [list [list top [list {*}[pair tm2 0 0 6 2 3 60] {box 27 0 -5 -5 65 20}]]] {} 0

# INPUTS

run_fails "input: missing GDS" [rules_run [file join $folder nothere.gds] top] "*no GDS file*"
set path [file join $folder garbled.gds]
set channel [open $path w]
puts $channel "this is not a GDSII stream"
close $channel
run_fails "input: garbled GDS" [rules_run $path top] "*KLayout failed*unknown format*"
set whole [gds whole [list [list top [list [nplus 0 0 5 2] {*}[tie -15 0 -14 2]]]]]
set channel [open $whole rb]
set bytes [read $channel 100]
close $channel
set path [file join $folder cut.gds]
set channel [open $path wb]
puts -nonewline $channel $bytes
close $channel
run_fails "input: GDS cut short" [rules_run $path top] "*KLayout failed*end-of-file*"
run_fails "input: no such top cell" [rules_run $whole core] "*KLayout failed*core*not found*"
run_fails "input: two top cells, none named" \
    [rules_run [gds two_tops [list [list top [tie 0 0 1 1]] [list other [tie 0 0 1 1]]]]] "*KLayout failed*multiple top cells*"
run_fails "input: top cell with no shapes" [rules_run [gds empty {{top {}}}] top] "*holds no shapes*"
run_fails "klayout: exits without a report" [rules_run -klayout [auto_execok true] $whole top] "*no report*"
run_fails "klayout: exits with an error" [rules_run -klayout [auto_execok false] $whole top] "*KLayout failed*"
run_fails "klayout: not installed" [rules_run -klayout no_such_klayout $whole top] "*not found*"
run_fails "usage: no GDS" [rules_run] "*usage*"

# REPORT READER

set good {}
lappend good "input [file normalize $whole]" "top top" "dbu 0.001" "shapes 3"
lappend good "figure tie_distance_um LU.b max 20.000 21.000"
foreach figure [lrange $rules::figures 1 end] {
    lappend good "absent $figure X.e no line wider than 1 um"
}
lappend good "violation LU.b 0.000 0.000 5.000 2.000 N+ area more than 20.000 um from a substrate tie" "violations 1" "end"

proc read_lines {lines} {
    set path [file join $::folder report.rules]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    rules::read_report $path $::whole top
}

proc swap {lines index text} {
    lreplace $lines $index $index $text
}

report "report: well formed" [expr {![catch {read_lines $good} result] && [llength [dict get $result violations]] == 1}] $result
fails "report: missing" {rules::read_report [file join $folder none.rules] $whole top} "no report*"
fails "report: empty" {read_lines {}} "*empty*"
fails "report: unparsed line" {read_lines [linsert $good 4 "figure tie_distance_um LU.b 21.000"]} "*line 5 unparsed*"
fails "report: no end line" {read_lines [lrange $good 0 end-1]} "*no end line*"
fails "report: line after the end" {read_lines [linsert $good end "violations 1"]} "*after the end*"
fails "report: figure missing" {read_lines [lreplace $good 5 5]} "*no line for m1_wide_space_um*"
fails "report: figure twice" {read_lines [linsert $good 5 "figure tie_distance_um LU.b max 20.000 21.000"]} "*given twice*"
fails "report: count disagrees" {read_lines [swap $good end-1 "violations 2"]} "*counts 2 violations but lists 1*"
fails "report: not a number" {read_lines [swap $good 4 "figure tie_distance_um LU.b max 20.000 2l.000"]} "*not a number*"
fails "report: beyond the limit, no violation" \
    {read_lines [lreplace $good end-2 end-1 "violations 0"]} "*tie_distance_um = 21.000 against 20.000 with 0 violations*"
fails "report: within the limit, a violation" \
    {read_lines [swap $good 4 "figure tie_distance_um LU.b max 20.000 19.000"]} "*19.000 against 20.000 with 1 violations*"
fails "report: another layout" {read_lines [swap $good 0 "input /elsewhere/core.gds"]} "*not of*"
fails "report: another cell" {read_lines [swap $good 1 "top core"]} "*cell core, not top*"
fails "report: no shapes" {read_lines [swap $good 3 "shapes 0"]} "*holds no shapes*"

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
