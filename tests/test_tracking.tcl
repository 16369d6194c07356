#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# test_tracking.tcl  known answers and failures of tools/tracking.tcl
# ----------------------------------------------------------------------------

set root   [file dirname [file dirname [file normalize [info script]]]]
set tool   [file join $root tools tracking.tcl]
set cases  [file join $root tests cases]
source [file join $root tests harness.tcl]

load_tool

# ----------------------------------------------------------------------------
# Harness
# ----------------------------------------------------------------------------

proc errors_of {pairs} {
    return [lmap pair $pairs {lindex $pair 1}]
}

# ref edges every 200 ps from 0.2 ns
set refs {}
for {set k 1} {$k <= 20} {incr k} {
    lappend refs [expr {$k * 0.2e-9}]
}

# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------

# late, early, just under half a period late, just over it
case edge_errors {
    set outs [list [expr {0.4e-9 + 3e-12}] [expr {0.8e-9 - 5e-12}] [expr {1.2e-9 + 99e-12}] [expr {1.6e-9 + 101e-12}]]
    set errors [errors_of [call tracking::edge_errors $outs $refs]]
    foreach found $errors expected {3e-12 -5e-12 99e-12 -99e-12} index {0 1 2 3} {
        expect_near "error$index" $found $expected 1e-16
    }
}

# Edges before the first and after the last ref edge have no neighbours.
case edges_outside {
    set outs [list 0.1e-9 [expr {1.0e-9 + 1e-12}] [expr {2.0e-9 - 2e-12}] 4.1e-9]
    set errors [call tracking::edge_errors $outs $refs]
    expect_equal count [llength $errors] 2
}

case too_few_edges {
    expect_error {fewer than two rising edges inside} {call tracking::edge_errors {1.0e-9} $refs}
}

case slip_late {
    set errors {{1 90e-12} {2 97e-12} {3 -98e-12} {4 -92e-12} {5 -85e-12}}
    expect_equal slips [call tracking::slips $errors 200e-12] 1
}

case slip_early {
    set errors {{1 -10e-12} {2 -95e-12} {3 98e-12} {4 93e-12} {5 -99e-12}}
    expect_equal slips [call tracking::slips $errors 200e-12] 2
}

case no_slip {
    set errors {{1 -40e-12} {2 -5e-12} {3 30e-12} {4 60e-12}}
    expect_equal slips [call tracking::slips $errors 200e-12] 0
}

case statistics_worst_first {
    set errors {{1 -8e-12} {2 2e-12} {3 2e-12} {4 4e-12}}
    set result [call tracking::error_statistics $errors 0 10]
    expect_near peak [dict get $result peak] 8e-12 1e-18
    expect_near rms  [dict get $result rms] [expr {sqrt(88.0 / 4) * 1e-12}] 1e-18
    expect_near mean [dict get $result mean] 0.0 1e-18
}

case statistics_worst_last {
    set errors {{1 4e-12} {2 2e-12} {3 2e-12} {4 -8e-12} {20 50e-12}}
    set result [call tracking::error_statistics $errors 0 10]
    expect_near peak [dict get $result peak] 8e-12 1e-18
    expect_near mean [dict get $result mean] 0.0 1e-18
}

# ----------------------------------------------------------------------------
# Codes
# ----------------------------------------------------------------------------

# 30, 31, 0, 1 up and 1, 0, 31 down, one code each 1 ns
proc staircase {codes} {
    set times {}
    set values {}
    set k 0
    foreach code $codes {
        lappend times [expr {$k * 1e-9}] [expr {($k + 1) * 1e-9 - 1e-12}]
        lappend values $code $code
        incr k
    }
    return [list $times $values]
}

case code_wrap_up {
    lassign [staircase {30 31 0 1}] times values
    set track [call tracking::code_track $times $values 1e-9 0.0]
    expect_equal codes [lmap pair $track {lindex $pair 1}] {30 31 32 33}
}

case code_wrap_down {
    lassign [staircase {1 0 31 30}] times values
    set track [call tracking::code_track $times $values 1e-9 0.0]
    expect_equal codes [lmap pair $track {lindex $pair 1}] {1 0 -1 -2}
}

case code_between {
    lassign [staircase {3 4 5}] times values
    lset values 2 4.5
    lset values 3 4.5
    expect_error {code reads 4.500 .* between two codes} {call tracking::code_track $times $values 1e-9 0.0}
}

case slope_down {
    set track {}
    for {set n 0} {$n < 50} {incr n} {
        lappend track [list [expr {$n * 1.6e-9}] [expr {7.0 - $n / 4.0}]]
    }
    lappend track {1e-6 100.0}
    expect_near slope [call tracking::slope $track 0.0 [expr {50 * 1.6e-9}]] [expr {-1.0 / 6.4e-9}] 1e3
}

case dither_held {
    set track {{1 8} {2 9} {3 8} {4 9} {5 8} {9 12}}
    lassign [call tracking::dither $track 0 6] span held
    expect_equal span $span 1
    expect_equal held $held {8 9}
}

case dither_across_wrap {
    set track {{1 31} {2 32} {3 31} {4 33}}
    lassign [call tracking::dither $track 0 6] span held
    expect_equal span $span 2
    expect_equal held $held {0 1 31}
}

# ----------------------------------------------------------------------------
# One run, from a file
# ----------------------------------------------------------------------------

set known [file join $cases tracking_known.txt]

# as made by make_tracking_cases.tcl: 35 edges 2 ps late and 49 edges 4 ps
# early from 3.2 ns, one code down every 3.2 ns. Least squares over five
# whole steps of two samples each give 64 / 211.2 codes a ns, not 1 / 3.2.
case known_offset_run {
    lassign [call tracking::measure $known 1953.125 3.2e-9] figures track held
    expect_near error_peak_ps     [dict get $figures error_peak_ps] 4.0 0.01
    expect_near error_mean_ps     [dict get $figures error_mean_ps] -1.5 0.01
    expect_near error_rms_ps      [dict get $figures error_rms_ps] [expr {sqrt(11.0)}] 0.01
    expect_equal cycle_slips      [dict get $figures cycle_slips] 0
    expect_near code_slope_per_us [dict get $figures code_slope_per_us] [expr {-64000.0 / 211.2}] 0.01
    expect_near expected_per_us   [dict get $figures expected_per_us] 312.5 0.01
    expect_near slope_ratio       [dict get $figures slope_ratio] [expr {64000.0 / 211.2 / 312.5}] 1e-4
    expect_near code_cycles       [dict get $figures code_cycles] [expr {5.0 / 32}] 1e-9
    expect_equal held             $held {0 1 2}
    if {[dict exists $figures dither_codes]} {
        lappend problems "dither printed for a run with an offset"
    }
}

case known_hold_run {
    lassign [call tracking::measure $known 0 3.2e-9] figures
    expect_equal dither_codes [dict get $figures dither_codes] 2
    expect_equal codes_held   [dict get $figures codes_held] 3
    if {[dict exists $figures code_slope_per_us]} {
        lappend problems "slope printed for a run without an offset"
    }
}

# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

case missing_file {
    expect_error {no such file} {call tracking::measure [file join $cases no_such_file.txt] 100 3.2e-9}
}

case missing_column {
    expect_error {no column 'code'} {call tracking::measure [file join $cases codes_known.txt] 100 3.2e-9}
}

case garbled_number {
    expect_error {line 101: '0.1x7' is not a number} {call tracking::measure [file join $cases tracking_garbled.txt] 100 3.2e-9}
}

case run_too_short {
    expect_error {ends at .* before the measured interval} {call tracking::measure $known 100 25e-9}
}

case missing_card {
    set status [catch {exec $tclsh $tool [file join $cases no_such_card.spice] [file join $cases no_such_folder] 2>@1} message]
    if {!$status} {
        lappend problems "exit 0 without a model card"
    } elseif {![regexp {no model card} $message]} {
        lappend problems "message '$message' does not name the card"
    }
    if {[file exists [file join $cases no_such_folder]]} {
        lappend problems "a folder was made for a run that can't start"
        file delete -force [file join $cases no_such_folder]
    }
}

# ----------------------------------------------------------------------------
# Generated files
# ----------------------------------------------------------------------------

case cases_up_to_date {
    expect_fresh_cases make_tracking_cases.tcl {*.txt}
}

finish
