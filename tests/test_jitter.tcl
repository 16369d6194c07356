#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# test_jitter.tcl  known answers and failures of tools/jitter.tcl
# ----------------------------------------------------------------------------

set root   [file dirname [file dirname [file normalize [info script]]]]
set tool   [file join $root tools jitter.tcl]
set cases  [file join $root tests cases]
set tclsh  [info nameofexecutable]
set pi     [expr {acos(-1.0)}]
set passed 0
set failed 0

# ----------------------------------------------------------------------------
# Harness
# ----------------------------------------------------------------------------

# Runs the tool on one case folder and returns {exit_code stdout stderr}.
proc run_tool {name} {
    global tool tclsh cases
    lassign [chan pipe] out_reader out_writer
    lassign [chan pipe] err_reader err_writer
    set status [catch {exec $tclsh $tool [file join $cases $name] >@ $out_writer 2>@ $err_writer} message options]
    close $out_writer
    close $err_writer
    set output [read $out_reader]
    set errors [read $err_reader]
    close $out_reader
    close $err_reader
    set code 0
    if {$status} {
        set error_code [dict get $options -errorcode]
        if {[lindex $error_code 0] ne "CHILDSTATUS"} {
            error "cannot run $tool: $message"
        }
        set code [lindex $error_code 2]
    }
    return [list $code $output $errors]
}

proc figures {name} {
    lassign [run_tool $name] code output errors
    if {$code != 0} {
        error "exit $code: [string trim $errors]"
    }
    set result [dict create]
    foreach line [split [string trim $output] \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> figure value] || ![string is double -strict $value]} {
            error "unparsed line '$line'"
        }
        dict set result $figure $value
    }
    return $result
}

proc expect_near {result name expected tolerance} {
    global problems
    if {![dict exists $result $name]} {
        lappend problems "$name missing"
    } elseif {abs([dict get $result $name] - $expected) > $tolerance} {
        lappend problems "$name = [dict get $result $name], expected $expected"
    }
}

proc expect_failure {pattern name} {
    global problems
    lassign [run_tool $name] code output errors
    if {$code == 0} {
        lappend problems "exit 0, expected a failure"
    }
    if {[string trim $output] ne ""} {
        lappend problems "printed figures: [string trim $output]"
    }
    if {![regexp -nocase -- $pattern $errors]} {
        lappend problems "message '[string trim $errors]' does not match '$pattern'"
    }
}

proc case {name body} {
    global problems passed failed
    set problems {}
    if {[catch {uplevel #0 $body} message]} {
        lappend problems "error: $message"
    }
    if {[llength $problems]} {
        incr failed
        puts "FAIL $name: [join $problems {; }]"
    } else {
        incr passed
        puts "ok   $name"
    }
}

# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

# A 5 GHz sine of peak A crosses zero with a slope of 2 pi f A.
set slope_50 [expr {2.0 * $pi * 5e9 * 0.05}]
set slope_40 [expr {2.0 * $pi * 5e9 * 0.04}]

case worst_first {
    set result [figures jitter_first]
    expect_near $result slope_code0_mv_per_ps  [expr {1e-9 * $slope_50}] 0.005
    expect_near $result slope_code23_mv_per_ps [expr {1e-9 * $slope_40}] 0.005
    expect_near $result noise_code0_uv         300.0 0.01
    expect_near $result noise_code23_uv        200.0 0.01
    expect_near $result jitter_code0_fs        [expr {1e15 * 3e-4 / $slope_50}] 0.5
    expect_near $result jitter_code23_fs       [expr {1e15 * 2e-4 / $slope_40}] 0.5
    expect_near $result rppd_share_code0_pct   64.0 0.01
    expect_near $result rppd_share_code23_pct  36.0 0.01
    expect_near $result jitter_code0_qpeak_fs  [expr {1e15 * 4e-4 / $slope_50}] 0.5
    expect_near $result rppd_share_code0_qpeak_pct 0.0 0.01
    expect_near $result jitter_fs              [expr {1e15 * 3e-4 / $slope_50}] 0.5
    expect_near $result jitter_worst_code      0 0
}

case worst_last {
    set result [figures jitter_last]
    expect_near $result jitter_code0_fs       [expr {1e15 * 2e-4 / $slope_50}] 0.5
    expect_near $result jitter_code23_fs      [expr {1e15 * 3e-4 / $slope_40}] 0.5
    expect_near $result rppd_share_code0_pct  36.0 0.01
    expect_near $result rppd_share_code23_pct 64.0 0.01
    expect_near $result jitter_fs             [expr {1e15 * 3e-4 / $slope_40}] 0.5
    expect_near $result jitter_worst_code     23 0
}

# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

case missing_log {
    expect_failure {cannot read .*noise_code23.log} jitter_missing_log
}

case nan_total {
    expect_failure {noise_code0.log line 3: onoise_total is 'nan', not a number} jitter_nan_total
}

case garbled_line {
    expect_failure {noise_code23.log line 14: cannot read} jitter_garbled
}

case sources_short_of_total {
    expect_failure {sources add up to 0.0001414 V, onoise_total is 0.0003 V} jitter_open_sum
}

case flat_summing_node {
    expect_failure {sum_code23.txt: 0 rising crossings} jitter_flat_sum
}

case reversed_window {
    expect_failure {noise.window: expected '--from T0 --to T1'} jitter_bad_window
}

case missing_folder {
    expect_failure {cannot read .*noise.window} jitter_no_such_case
}

# ----------------------------------------------------------------------------
# Generated files
# ----------------------------------------------------------------------------

case cases_up_to_date {
    close [file tempfile scratch]
    file delete $scratch
    set folder [file join [file dirname $scratch] jitter_cases_[pid]]
    file mkdir $folder
    exec $tclsh [file join $cases make_jitter_cases.tcl] $folder
    foreach path [glob -directory $folder */*] {
        set name [file join [file tail [file dirname $path]] [file tail $path]]
        set channel [open $path r]
        set fresh [read $channel]
        close $channel
        if {![file exists [file join $cases $name]]} {
            lappend problems "$name is not in tests/cases"
            continue
        }
        set channel [open [file join $cases $name] r]
        set kept [read $channel]
        close $channel
        if {$fresh ne $kept} {
            lappend problems "$name differs from a fresh run of make_jitter_cases.tcl"
        }
    }
    file delete -force $folder
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
