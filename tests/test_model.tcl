#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# test_model.tcl  known answers and failures of tools/model_fit.tcl
# ----------------------------------------------------------------------------

set root   [file dirname [file dirname [file normalize [info script]]]]
set tool   [file join $root tools model_fit.tcl]
set cases  [file join $root tests cases]
source [file join $root tests harness.tcl]

load_tool

# ----------------------------------------------------------------------------
# Harness
# ----------------------------------------------------------------------------

# 32 weight pairs at the ideal phases, with phase errors in LSB
proc weights_at {errors {amplitude 0.4}} {
    set weights {}
    set k 0
    foreach error $errors {
        set angle [expr {($k + $error) * 11.25 * acos(-1.0) / 180.0}]
        lappend weights [list [expr {$amplitude * cos($angle)}] [expr {$amplitude * sin($angle)}]]
        incr k
    }
    return $weights
}

# ----------------------------------------------------------------------------
# Weights, 8 codes
# ----------------------------------------------------------------------------

set known   [file join $cases model_known.txt]
set options {codes 8 start 0.25e-9 step 0.6e-9 settle 0.1e-9}

# as made by make_model_cases.tcl
set known_weights {
    {0.40 0.05} {0.25 0.30} {0.02 0.35} {-0.22 0.28}
    {-0.38 -0.03} {-0.26 -0.31} {0.04 -0.42} {0.27 -0.25}
}

case known_weights {
    lassign [call model::fit_weights $known $options] weights period
    expect_near period $period 0.2e-9 1e-15
    foreach weight $weights expected $known_weights k {0 1 2 3 4 5 6 7} {
        expect_near "wi$k" [lindex $weight 0] [lindex $expected 0] 0.002
        expect_near "wq$k" [lindex $weight 1] [lindex $expected 1] 0.002
    }
}

# A Q input at 80 degrees and 0.9 of the I swing must give the same weights.
case skewed_quadrature {
    lassign [call model::fit_weights $known $options {ref qref_skew sum_skew}] weights
    foreach weight $weights expected $known_weights k {0 1 2 3 4 5 6 7} {
        expect_near "wi$k" [lindex $weight 0] [lindex $expected 0] 0.002
        expect_near "wq$k" [lindex $weight 1] [lindex $expected 1] 0.002
    }
}

# Behind a pole with w tau = 0.5 the weights must lead by its phase:
# (wi - j wq)(1 + 0.5 j) gives wi + 0.5 wq and wq - 0.5 wi.
case weights_behind_pole {
    set tau [expr {0.5 * 0.2e-9 / (2.0 * acos(-1.0))}]
    lassign [call model::fit_weights $known $options {ref qref sum} $tau] weights
    foreach weight $weights expected $known_weights k {0 1 2 3 4 5 6 7} {
        lassign $expected weight_i weight_q
        expect_near "wi$k" [lindex $weight 0] [expr {$weight_i + 0.5 * $weight_q}] 0.002
        expect_near "wq$k" [lindex $weight 1] [expr {$weight_q - 0.5 * $weight_i}] 0.002
    }
}

case weight_phases {
    foreach weight $known_weights k {0 1 2 3 4 5 6 7} {
        lassign $weight weight_i weight_q
        set expected [expr {atan2($weight_q, $weight_i) * 180.0 / acos(-1.0)}]
        set found [call model::weight_phase $weight]
        expect_near "phase$k" [wrap [expr {$found - $expected}]] 0.0 1e-9
        if {$found < 0.0 || $found >= 360.0} {
            lappend problems "phase$k = $found, outside \[0, 360)"
        }
    }
}

# ----------------------------------------------------------------------------
# Linearity of the weights, 32 codes
# ----------------------------------------------------------------------------

# Step 7 to 8 is 1.4 LSB, codes 9 to 31 sit 0.3 LSB late.
set errors [lrepeat 32 0.3]
for {set k 0} {$k < 8} {incr k} {
    lset errors $k 0.0
}
lset errors 8 0.4

case known_linearity {
    set result [call model::linearity [weights_at $errors]]
    expect_near  dnl_lsb        [dict get $result dnl_lsb] 0.4 1e-6
    expect_equal dnl_worst_step [dict get $result dnl_worst_step] 7
    expect_near  inl_lsb        [dict get $result inl_lsb] 0.4 1e-6
    expect_equal inl_worst_code [dict get $result inl_worst_code] 8
}

# Unequal amplitudes move no phase.
case amplitude_free {
    set weights [weights_at $errors]
    lset weights 20 [lmap value [lindex $weights 20] {expr {0.5 * $value}}]
    set result [call model::linearity $weights]
    expect_near dnl_lsb [dict get $result dnl_lsb] 0.4 1e-6
}

# A Q weight of the wrong sign turns the rotation backwards.
case reversed_q_weight {
    set weights [lmap weight [weights_at [lrepeat 32 0.0]] {list [lindex $weight 0] [expr {-[lindex $weight 1]}]}]
    set result [call model::linearity $weights]
    expect_near dnl_lsb [dict get $result dnl_lsb] 2.0 1e-6
    expect_near inl_lsb [dict get $result inl_lsb] 16.0 1e-6
}

# I and Q weights exchanged mirror the phases about 45 degrees.
case swapped_weights {
    set weights [lmap weight [weights_at [lrepeat 32 0.0]] {lreverse $weight}]
    set result [call model::linearity $weights]
    expect_near dnl_lsb [dict get $result dnl_lsb] 2.0 1e-6
}

case worst_step_last {
    set late [lrepeat 32 0.0]
    lset late 31 -0.45
    set result [call model::linearity [weights_at $late]]
    expect_near  dnl_lsb        [dict get $result dnl_lsb] 0.45 1e-6
    expect_equal dnl_worst_step [dict get $result dnl_worst_step] 30
    expect_equal inl_worst_code [dict get $result inl_worst_code] 31
}

case spread_worst_first {
    set weights [weights_at [lrepeat 32 0.0]]
    lset weights 0 {0.44 0.0}
    lset weights 7 [lmap value [lindex $weights 7] {expr {0.8 * $value}}]
    expect_near spread [call model::spread $weights] [expr {20.0 * log10(0.44 / 0.32)}] 1e-9
}

case spread_worst_last {
    set weights [weights_at [lrepeat 32 0.0]]
    lset weights 3 [lmap value [lindex $weights 3] {expr {0.8 * $value}}]
    lset weights 31 [lmap value [lindex $weights 31] {expr {1.1 * $value}}]
    expect_near spread [call model::spread $weights] [expr {20.0 * log10(1.1 / 0.8)}] 1e-9
}

case zero_weights {
    expect_error {both weights zero} {call model::linearity [lreplace [weights_at [lrepeat 32 0.0]] 5 5 {0.0 0.0}]}
}

# ----------------------------------------------------------------------------
# Pole
# ----------------------------------------------------------------------------

# 85.37 deg of 200 ps is 47.43 ps, half of it would be 42.69 deg.
case pole_delay {
    lassign [call model::pole 191.71 106.34 0.2e-9] tau lag
    expect_near tau $tau [expr {85.37 / 360.0 * 0.2e-9}] 0.01e-12
    expect_near lag $lag 85.37 1e-9
}

case pole_across_zero {
    lassign [call model::pole 20.0 350.0 0.2e-9] tau lag
    expect_near tau $tau [expr {30.0 / 360.0 * 0.2e-9}] 0.01e-12
    expect_near lag $lag 30.0 1e-9
}

# An output ahead of the summing node is taken as a delay of nearly a period.
case pole_lead {
    lassign [call model::pole 80.0 100.0 0.2e-9] tau
    expect_near tau $tau [expr {340.0 / 360.0 * 0.2e-9}] 0.01e-12
}

case pole_in_phase {
    expect_error {in phase} {call model::pole 100.0 100.0 0.2e-9}
}

case pole_bad_period {
    expect_error {must be positive} {call model::pole 130.0 100.0 0.0}
}

# ----------------------------------------------------------------------------
# Phase error against the transistors
# ----------------------------------------------------------------------------

set ideal {}
for {set k 0} {$k < 8} {incr k} {
    lappend ideal [expr {45.0 * $k}]
}

case error_worst_first {
    set transistor $ideal
    lset transistor 1 [expr {45.0 + 1.5}]
    lset transistor 5 [expr {225.0 - 0.5}]
    lassign [call model::phase_error $ideal $transistor] worst code
    expect_near  worst $worst 1.5 1e-9
    expect_equal code  $code 1
}

case error_worst_last {
    set transistor $ideal
    lset transistor 2 [expr {90.0 + 0.5}]
    lset transistor 7 [expr {315.0 - 1.5}]
    lassign [call model::phase_error $ideal $transistor] worst code
    expect_near  worst $worst 1.5 1e-9
    expect_equal code  $code 7
}

# Both are referred to the I input, so a common offset is an error, also
# when it carries the phases across 360 degrees.
case error_across_zero {
    set model [lmap phase $ideal {expr {fmod($phase + 359.5, 360.0)}}]
    set transistor $ideal
    lset transistor 2 [expr {90.0 + 0.7}]
    lassign [call model::phase_error $model $transistor] worst code
    expect_near  worst $worst 1.2 1e-9
    expect_equal code  $code 2
}

case error_common_offset {
    set model [lmap phase $ideal {expr {$phase + 2.5}}]
    lassign [call model::phase_error $model $ideal] worst
    expect_near worst $worst 2.5 1e-9
}

# An error at code 0 moves every other code.
case error_at_code0 {
    set transistor $ideal
    lset transistor 0 -0.9
    lassign [call model::phase_error $ideal $transistor] worst
    expect_near worst $worst 0.9 1e-9
}

case error_count {
    expect_error {give 8 and 7 phases} {call model::phase_error $ideal [lrange $ideal 0 6]}
}

# ----------------------------------------------------------------------------
# Model card
# ----------------------------------------------------------------------------

case card_entries {
    set card [call model::card [weights_at [lrepeat 32 0.0]] 20e-12 1.2]
    expect_equal weights [regexp -all {\mw[iq]\d+\s*=} $card] 64
    if {![regexp {\mwq8\s*=\s*0\.400000\M} $card]} {
        lappend problems "wq8 is not 0.4 in the card"
    }
    if {![regexp {tau = 2e-11} $card] || ![regexp {vcode = 1\.2} $card]} {
        lappend problems "tau or vcode missing from the card"
    }
}

# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

case missing_file {
    expect_error {no such file} {call model::fit_weights [file join $cases no_such_file.txt] $options}
}

case missing_column {
    expect_error {no column 'qref'} {call model::fit_weights [file join $cases codes_known.txt] $options}
}

case garbled_number {
    expect_error {line 101: '0.1x7' is not a number} {
        call model::fit_weights [file join $cases garbled_number.txt] $options {ref out sum}
    }
}

case window_past_data {
    expect_error {code 7 window ends .* after the data} {
        call model::fit_weights $known {codes 8 start 0.45e-9 step 0.6e-9 settle 0.1e-9}
    }
}

case too_few_periods {
    expect_error {code 0 window .* holds 1 whole ref periods, needs 2} {
        call model::fit_weights $known {codes 8 start 0.25e-9 step 0.4e-9 settle 0.1e-9}
    }
}

# The summing node of code 0 lies 7 degrees from the I input.
case q_not_in_quadrature {
    expect_error {code 0: the Q input is not in quadrature} {
        call model::fit_weights $known $options {ref sum qref}
    }
}

case bench_without_signoff {
    set status [catch {exec env -u SIGNOFF_DIR $tclsh $tool 2>@1} message]
    if {!$status} {
        lappend problems "exit 0 without a sign-off run"
    } elseif {![regexp {SIGNOFF_DIR is not set} $message]} {
        lappend problems "message '$message' does not name SIGNOFF_DIR"
    }
}

# ----------------------------------------------------------------------------
# Generated files
# ----------------------------------------------------------------------------

case cases_up_to_date {
    expect_fresh_cases make_model_cases.tcl {*.txt}
}

finish
