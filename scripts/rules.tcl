namespace eval rules {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable deck [file join $root rules bgr_core_rules.drc]
    variable figures {
        tie_distance_um
        m1_wide_space_um m1_wide10_space_um
        m2_wide_space_um m2_wide10_space_um
        m3_wide_space_um m3_wide10_space_um
        m4_wide_space_um m4_wide10_space_um
        m5_wide_space_um m5_wide10_space_um
        tm2_wide_space_um
    }
}

proc rules::is_number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

# REPORT
# Every line must parse, every figure must come exactly once, and the last line is "end".
# A figure beyond its limit must come with a violation of its rule, and the other way
# round, so that a report that disagrees with itself is never read as a pass.
proc rules::read_report {path gds top} {
    variable figures
    if {![file isfile $path]} {
        error "no report $path"
    }
    set channel [open $path r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    if {![llength $lines] || [lindex $lines 0] eq ""} {
        error "report $path is empty"
    }

    set header {}
    set found [dict create]
    set violations {}
    set total ""
    set ended 0
    set number 0
    foreach line $lines {
        incr number
        set where "report line $number"
        if {$ended} {
            error "$where: '$line' after the end"
        }
        if {[regexp {^(input|top|dbu|shapes) (\S+)$} $line -> key value]} {
            if {[dict exists $header $key]} {
                error "$where: second '$key' line"
            }
            dict set header $key $value
        } elseif {[regexp {^figure ([a-z0-9_]+) (\S+) (min|max) (\S+) (\S+)$} $line -> name rule sense limit value]} {
            if {![is_number $limit] || ![is_number $value]} {
                error "$where: not a number in '$line'"
            }
            if {$value < 0} {
                error "$where: negative distance in '$line'"
            }
            if {[dict exists $found $name]} {
                error "$where: $name given twice"
            }
            dict set found $name [dict create rule $rule sense $sense limit $limit value $value]
        } elseif {[regexp {^absent ([a-z0-9_]+) (\S+) (\S.*)$} $line -> name rule text]} {
            if {[dict exists $found $name]} {
                error "$where: $name given twice"
            }
            dict set found $name [dict create rule $rule text $text]
        } elseif {[regexp {^violation (\S+) (\S+) (\S+) (\S+) (\S+) (\S.*)$} $line -> rule x1 y1 x2 y2 text]} {
            foreach coordinate [list $x1 $y1 $x2 $y2] {
                if {![is_number $coordinate]} {
                    error "$where: not a number in '$line'"
                }
            }
            lappend violations [list $rule "$x1 $y1 $x2 $y2" $text]
        } elseif {[regexp {^violations ([0-9]+)$} $line -> count]} {
            if {$total ne ""} {
                error "$where: second violation count"
            }
            set total [scan $count %d]
        } elseif {$line eq "end"} {
            set ended 1
        } else {
            error "$where unparsed: '$line'"
        }
    }

    if {!$ended} {
        error "report $path has no end line"
    }
    foreach key {input top dbu shapes} {
        if {![dict exists $header $key]} {
            error "report $path has no '$key' line"
        }
    }
    if {[dict get $header input] ne [file normalize $gds]} {
        error "report $path is of [dict get $header input], not of [file normalize $gds]"
    }
    if {$top ne "" && [dict get $header top] ne $top} {
        error "report $path is of cell [dict get $header top], not $top"
    }
    if {![string is integer -strict [dict get $header shapes]]} {
        error "report $path: shape count '[dict get $header shapes]' is not a number"
    }
    if {[dict get $header shapes] == 0} {
        error "cell [dict get $header top] of $gds holds no shapes"
    }
    if {$total eq ""} {
        error "report $path has no violation count"
    }
    if {$total != [llength $violations]} {
        error "report $path counts $total violations but lists [llength $violations]"
    }
    foreach name $figures {
        if {![dict exists $found $name]} {
            error "report $path has no line for $name"
        }
    }
    foreach name [dict keys $found] {
        if {$name ni $figures} {
            error "report $path has an unknown figure $name"
        }
    }

    set rules {}
    dict for {name entry} $found {
        lappend rules [dict get $entry rule]
    }
    foreach violation $violations {
        if {[lindex $violation 0] ni $rules} {
            error "report $path: violation of unknown rule [lindex $violation 0]"
        }
    }
    dict for {name entry} $found {
        if {![dict exists $entry value]} {
            continue
        }
        set rule [dict get $entry rule]
        set value [dict get $entry value]
        set limit [dict get $entry limit]
        set beyond [expr {[dict get $entry sense] eq "max" ? $value > $limit : $value < $limit}]
        set listed [llength [lsearch -all -exact -index 0 $violations $rule]]
        if {$beyond != ($listed > 0)} {
            error "report $path: $name = $value against $limit with $listed violations of $rule"
        }
    }
    return [dict create header $header figures $found violations $violations]
}

# KLAYOUT
proc rules::run {gds top folder klayout} {
    variable deck
    if {![file isfile $gds]} {
        error "no GDS file $gds"
    }
    if {![file readable $gds]} {
        error "GDS file $gds is not readable"
    }
    if {![file isfile $deck]} {
        error "no rule deck $deck"
    }
    if {[auto_execok $klayout] eq ""} {
        error "$klayout not found"
    }
    file mkdir $folder
    set name [file rootname [file tail $gds]]
    set report [file normalize [file join $folder $name.rules]]
    set log [file join $folder $name.log]
    file delete -force $report $report.part $log

    set command [list $klayout -b -r $deck -rd input=[file normalize $gds] -rd report=$report]
    if {$top ne ""} {
        lappend command -rd top=$top
    }
    if {[catch {exec {*}$command >& $log} message options]} {
        error "KLayout failed on $gds: [log_errors $log $message]"
    }
    set errors [log_errors $log ""]
    if {$errors ne ""} {
        error "KLayout reported an error on $gds: $errors"
    }
    return $report
}

# the log's ERROR lines, or the fallback
proc rules::log_errors {log fallback} {
    if {![file isfile $log]} {
        return $fallback
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    set errors [lsearch -all -inline -regexp [split $text \n] {^ERROR}]
    if {![llength $errors]} {
        return $fallback
    }
    return [join [lrange $errors 0 1] "; "]
}

# PRINT
proc rules::print {result} {
    variable figures
    set found [dict get $result figures]
    foreach name $figures {
        set entry [dict get $found $name]
        if {[dict exists $entry value]} {
            puts "$name = [dict get $entry value]"
        } else {
            puts "$name = [dict get $entry text]"
        }
    }
    foreach violation [dict get $result violations] {
        lassign $violation rule box text
        puts "violation $rule at $box: $text"
    }
    set count [llength [dict get $result violations]]
    puts "rules: $count violations"
    return $count
}

proc rules::main {arguments} {
    set folder build/rules
    set klayout klayout
    while {[string match -* [lindex $arguments 0]]} {
        set arguments [lassign $arguments option value]
        switch -- $option {
            -out {set folder $value}
            -klayout {set klayout $value}
            default {error "usage: rules.tcl ?-out FOLDER? ?-klayout PROGRAM? GDS ?TOP?"}
        }
    }
    if {[llength $arguments] < 1 || [llength $arguments] > 2} {
        error "usage: rules.tcl ?-out FOLDER? ?-klayout PROGRAM? GDS ?TOP?"
    }
    lassign $arguments gds top
    set report [run $gds $top $folder $klayout]
    return [print [read_report $report $gds $top]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {rules::main $argv} count]} {
        puts stderr "error: $count"
        exit 2
    }
    exit [expr {$count > 0}]
}
