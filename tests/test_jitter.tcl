#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# test_jitter.tcl  known answers and failures of tools/jitter.tcl
# ----------------------------------------------------------------------------

set root   [file dirname [file dirname [file normalize [info script]]]]
set tool   [file join $root tools jitter.tcl]
set cases  [file join $root tests cases]
set pi     [expr {acos(-1.0)}]
source [file join $root tests harness.tcl]

# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

# A 5 GHz sine of peak A crosses zero with a slope of 2 pi f A.
set slope_50 [expr {2.0 * $pi * 5e9 * 0.05}]
set slope_40 [expr {2.0 * $pi * 5e9 * 0.04}]

case worst_first {
    set result [figures [file join $cases jitter_first]]
    expect_figure $result slope_code0_mv_per_ps  [expr {1e-9 * $slope_50}] 0.005
    expect_figure $result slope_code23_mv_per_ps [expr {1e-9 * $slope_40}] 0.005
    expect_figure $result noise_code0_uv         300.0 0.01
    expect_figure $result noise_code23_uv        200.0 0.01
    expect_figure $result jitter_code0_fs        [expr {1e15 * 3e-4 / $slope_50}] 0.5
    expect_figure $result jitter_code23_fs       [expr {1e15 * 2e-4 / $slope_40}] 0.5
    expect_figure $result rppd_share_code0_pct   64.0 0.01
    expect_figure $result rppd_share_code23_pct  36.0 0.01
    expect_figure $result jitter_code0_qpeak_fs  [expr {1e15 * 4e-4 / $slope_50}] 0.5
    expect_figure $result rppd_share_code0_qpeak_pct 0.0 0.01
    expect_figure $result jitter_fs              [expr {1e15 * 3e-4 / $slope_50}] 0.5
    expect_figure $result jitter_worst_code      0 0
}

case worst_last {
    set result [figures [file join $cases jitter_last]]
    expect_figure $result jitter_code0_fs       [expr {1e15 * 2e-4 / $slope_50}] 0.5
    expect_figure $result jitter_code23_fs      [expr {1e15 * 3e-4 / $slope_40}] 0.5
    expect_figure $result rppd_share_code0_pct  36.0 0.01
    expect_figure $result rppd_share_code23_pct 64.0 0.01
    expect_figure $result jitter_fs             [expr {1e15 * 3e-4 / $slope_40}] 0.5
    expect_figure $result jitter_worst_code     23 0
}

# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

case missing_log {
    expect_failure {cannot read .*noise_code23.log} [file join $cases jitter_missing_log]
}

case nan_total {
    expect_failure {noise_code0.log line 3: onoise_total is 'nan', not a number} [file join $cases jitter_nan_total]
}

case garbled_line {
    expect_failure {noise_code23.log line 14: cannot read} [file join $cases jitter_garbled]
}

case sources_short_of_total {
    expect_failure {sources add up to 0.0001414 V, onoise_total is 0.0003 V} [file join $cases jitter_open_sum]
}

case flat_summing_node {
    expect_failure {sum_code23.txt: 0 rising crossings} [file join $cases jitter_flat_sum]
}

case reversed_window {
    expect_failure {noise.window: expected '--from T0 --to T1'} [file join $cases jitter_bad_window]
}

case missing_folder {
    expect_failure {cannot read .*noise.window} [file join $cases jitter_no_such_case]
}

# ----------------------------------------------------------------------------
# Generated files
# ----------------------------------------------------------------------------

case cases_up_to_date {
    expect_fresh_cases make_jitter_cases.tcl {*/*}
}

finish
