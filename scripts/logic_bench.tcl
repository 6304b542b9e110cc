set out_dir build/logic

proc fail {message} {
    puts stderr "logic_bench: $message"
    exit 1
}

# The value of the one line "NAME = N" in text; N must be a non-negative integer
proc read_count {text name} {
    set values {}
    foreach line [split $text \n] {
        if {[regexp "^\\s*${name}\\s*=(.*)\$" $line -> value]} {
            lappend values [string trim $value]
        }
    }
    if {[llength $values] == 0} {
        error "no line '$name = N'"
    }
    if {[llength $values] > 1} {
        error "[llength $values] lines '$name = N'"
    }
    set value [lindex $values 0]
    if {![regexp {^[0-9]+$} $value]} {
        error "garbled '$name = $value'"
    }
    return [scan $value %d]
}

proc read_file_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc run_step {what log args} {
    if {[catch {exec {*}$args >& $log} message]} {
        fail "$what failed (see $log): $message"
    }
}

# BENCH FIGURES
# The self-checking bench must report checks, the reset test samples; a known 1
# after reset counts as a failed check.
proc bench_figures {bench_text reset_text} {
    set checks [read_count $bench_text checks]
    set failures [read_count $bench_text failures]
    set samples [read_count $reset_text samples]
    set ones [read_count $reset_text reset_ones]
    set unknown [read_count $reset_text reset_unknown]
    if {$checks == 0} {
        error "the self-checking bench made no checks"
    }
    if {$samples == 0} {
        error "the reset test took no samples"
    }
    return [list [expr {$failures + $ones}] $unknown]
}

proc main {out_dir} {
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            fail "$tool not found"
        }
    }
    set design {rtl/fieref_test.sv model/fieref_model.sv}
    foreach source [concat $design tb/fieref_test_tb.sv tb/fieref_test_reset_tb.sv] {
        if {![file readable $source]} {
            fail "$source missing"
        }
    }
    file mkdir $out_dir

    foreach bench {fieref_test_tb fieref_test_reset_tb} {
        set vvp_file $out_dir/$bench.vvp
        file delete -force $vvp_file $out_dir/$bench.log
        run_step "compile of $bench" $out_dir/$bench.compile.log \
            iverilog -g2012 -Wall -s $bench -o $vvp_file {*}$design tb/$bench.sv
        run_step "run of $bench" $out_dir/$bench.log vvp -n $vvp_file
    }

    if {[catch {
        bench_figures [read_file_text $out_dir/fieref_test_tb.log] \
            [read_file_text $out_dir/fieref_test_reset_tb.log]
    } figures]} {
        fail $figures
    }
    lassign $figures failures unknown
    puts "failures = $failures"
    puts "reset_unknown = $unknown"
}

if {[info exists argv0] && [file tail [info script]] eq [file tail $argv0]} {
    main $out_dir
}
