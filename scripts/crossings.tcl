# Each block's shortest bench at the crossing corners of crossings/fieref.toml, outside CI.

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set config crossings/fieref.toml
set out build/crossings
# benches at once: make crossings CORES=N
set cores [expr {[llength $argv] ? [lindex $argv 0] : 2}]
if {![string is integer -strict $cores] || $cores < 1} {
    puts stderr "usage: crossings.tcl \[CORES\]"
    exit 2
}

# BENCHES
# ls_up and tmux: testmode, vddd_loss. Start-up: startup_dc, ramp_fast, pd_release. Core
# and amplifier: top, loop. tbuf: buf_loop. Isolation leakage: isolation. tc sweeps its
# own temperatures, so it runs once for each pairing of MOS and passive corners.
set benches {top loop startup_dc ramp_fast pd_release testmode vddd_loss buf_loop isolation}
set crossings {
    ss_cold_hi  {}
    ff_hot_lo   {}
    ss_bcs_cold {tc}
    ss_bcs_hot  {}
    ff_wcs_cold {}
    ff_wcs_hot  {tc}
}

# ROWS OF THE CONFIGURATION
# name, figure, stretch and corners of every [[spec]], following the includes
proc read_rows {path} {
    if {![file isfile $path]} {
        error "missing configuration $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set rows {}
    set current ""
    foreach line $lines {
        set line [string trim $line]
        if {[regexp {^include\s*=\s*"([^"]+)"} $line -> included]} {
            lappend rows {*}[read_rows $included]
        } elseif {[regexp {^\[\[(\w+)\]\]$} $line -> table]} {
            if {$current ne ""} {
                lappend rows $current
            }
            set current [expr {$table eq "spec" ? [dict create stretch 0 corners {}] : ""}]
        } elseif {[regexp {^\[} $line]} {
            if {$current ne ""} {
                lappend rows $current
            }
            set current ""
        } elseif {$current ne "" && [regexp {^(name|figure)\s*=\s*"([^"]+)"} $line -> key value]} {
            dict set current $key $value
        } elseif {$current ne "" && [regexp {^stretch\s*=\s*true\M} $line]} {
            dict set current stretch 1
        } elseif {$current ne "" && [regexp {^corners\s*=\s*\[(.*)\]} $line -> list]} {
            dict set current corners [regexp -all -inline {[\w]+} $list]
        }
    }
    if {$current ne ""} {
        lappend rows $current
    }
    return $rows
}

set rows [dict create]
foreach row [read_rows $config] {
    if {![dict exists $row name] || ![dict exists $row figure]} {
        error "a \[\[spec\]\] without a name or a figure in $config or its includes"
    }
    dict set rows [dict get $row name] $row
}

# RUNS
# signoff runs at most CORES benches at once, so at most CORES ngspice
file delete -force $out
file mkdir $out
set results {}
set failures {}
foreach {crossing extra} $crossings {
    set log [file join $out $crossing.log]
    set command [list signoff sim $config {*}$benches {*}$extra --corner $crossing \
        --samples 0 -j $cores --out [file join $out $crossing]]
    puts "running $crossing"
    # signoff exits 1 for a missed row as well as for a failed bench: its lines tell which
    catch {exec {*}$command >& $log}
    set channel [open $log r]
    set text [read $channel]
    close $channel

    set read 0
    set seen {}
    foreach line [split [string trimright $text \n] \n] {
        if {[regexp {^row (\w+), ([^:]+): (.*)$} $line -> name status detail]} {
            if {![dict exists $rows $name]} {
                error "$crossing: row $name is not in the configuration"
            }
            set row [dict get $rows $name]
            set bench [lindex [split [dict get $row figure] .] 0]
            set figure [lindex [split [dict get $row figure] .] 1]
            if {[regexp {^(\S+) (.*?) ?\((.*)\) at (\S+)( .*)?$} $detail -> value unit limit where rest]} {
                if {$where ne $crossing} {
                    error "$crossing: row $name judged at $where"
                }
                # the worst point of a sweep, and the spread over it
                set value [string trim "$value $unit"]
                set rest [string trim $rest " ;"]
                if {$rest ne ""} {
                    append value " ($rest)"
                }
            } else {
                set value ""
                set limit ""
                set status "$status: $detail"
            }
            if {[dict get $row stretch]} {
                set kind stretch
            } elseif {[llength [dict get $row corners]] && $crossing ni [dict get $row corners]} {
                set kind typical
            } elseif {[string match "met *" $status]} {
                set kind met
            } elseif {[string match "missed *" $status]} {
                set kind missed
            } else {
                set kind failed
            }
            lappend results [list $crossing $bench $name $figure $value $limit $status $kind]
            incr read
        } elseif {[regexp {^(\w+) (\w+)( [^:]*)?: (.*)$} $line -> bench corner at figures]} {
            if {$corner ne $crossing} {
                error "$crossing: a line for corner $corner: $line"
            }
            lappend seen $bench
            # figures as name=value pairs; anything else is the bench's failure
            if {![regexp {^\w+=\S+(, \w+=\S+)*( and \d+ more)?$} $figures]} {
                lappend failures [list $crossing $bench [string trim "$at"] $figures]
            }
        } elseif {[string match "Not a sign-off.*" $line]} {
            continue
        } else {
            error "$crossing: unread line of signoff's output in $log: $line"
        }
    }
    if {!$read} {
        error "$crossing: no row judged; see $log"
    }
    foreach bench [concat $benches $extra] {
        if {$bench ni $seen} {
            lappend failures [list $crossing $bench "" "signoff printed nothing for it; see $log"]
        }
    }
}

# NETLISTS
# the cells that the configuration and its includes simulate from an extraction
proc extracted_cells {path} {
    if {![file isfile $path]} {
        error "missing configuration $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set cells {}
    set name ""
    foreach line $lines {
        set line [string trim $line]
        if {[regexp {^include\s*=\s*"([^"]+)"} $line -> included]} {
            lappend cells {*}[extracted_cells $included]
        } elseif {[regexp {^\[} $line]} {
            set name ""
            set cell [expr {$line eq "\[\[cell\]\]"}]
        } elseif {[info exists cell] && $cell && [regexp {^name\s*=\s*"([^"]+)"} $line -> name]} {
        } elseif {$name ne "" && [regexp {^extracted\s*=\s*"([^"]+)"} $line -> netlist]} {
            lappend cells "$name from $netlist (its extraction)"
        }
    }
    return $cells
}
set extracted [extracted_cells $config]
set netlists [expr {[llength $extracted] ? "[join $extracted {, }]; every other block from its\
    schematic" : "every block from its schematic"}]

# TABLE
set commit [exec git rev-parse --short HEAD]
set changes [exec git status --porcelain --untracked-files=no]
set state [expr {$changes eq "" ? "" : " with uncommitted changes"}]
set when [clock format [clock seconds] -format "%Y-%m-%d %H:%M" -gmt 1]

set text "Crossing runs of commit $commit$state, $when UTC, written by scripts/crossings.tcl\n"
append text "(make crossings) from `signoff sim $config` at each crossing corner.\n"
append text "Netlists: $netlists.\n\n"
append text "| crossing | bench | row | figure | value | limit | result |\n"
append text "|---|---|---|---|---|---|---|\n"
set counts [dict create met 0 missed 0 failed 0 stretch 0 typical 0]
set stopped [lmap failure $failures {join [lrange $failure 0 1] /}]
foreach result $results {
    lassign $result crossing bench name figure value limit status kind
    dict incr counts $kind
    switch -- $kind {
        typical {set status "$status (typical-only row, not counted)"}
        stretch {set status "$status (stretch)"}
        failed {
            if {"$crossing/$bench" in $stopped} {
                set status "not measured: the bench did not run (below)"
            }
        }
    }
    append text "| [join [lmap cell [list $crossing $bench $name $figure $value $limit $status] {string map {| \\|} $cell}] { | }] |\n"
}
if {[llength $failures]} {
    append text "\nBenches that did not run:\n\n"
    foreach failure $failures {
        lassign $failure crossing bench at message
        append text "- $crossing, $bench[expr {$at eq "" ? "" : " $at"}]: $message\n"
    }
}
set summary "[dict get $counts met] met, [dict get $counts missed] missed,\
    [dict get $counts failed] not measured, [llength $failures] benches failed\
    ([dict get $counts typical] typical-only and [dict get $counts stretch] stretch rows not counted)"
append text "\n$summary\n"
set channel [open [file join $out table.md] w]
puts -nonewline $channel $text
close $channel

foreach result $results {
    lassign $result crossing bench name figure value limit status kind
    if {$kind eq "missed"} {
        puts "$crossing $bench $name: missed, $value ($limit)"
    } elseif {$kind eq "failed"} {
        puts "$crossing $bench $name: not measured"
    }
}
foreach failure $failures {
    lassign $failure crossing bench at message
    puts "$crossing $bench: did not run: $message"
}
# A missed row, a row not measured and a bench that did not run all fail the target.
if {[dict get $counts missed] || [dict get $counts failed] || [llength $failures]} {
    puts "CROSSINGS NOT MET: $summary; see $out/table.md"
    exit 1
}
puts "CROSSINGS MET: $summary; see $out/table.md"
