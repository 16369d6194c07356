#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# test_phase.tcl  known answers and failures of tools/phase.tcl
# ----------------------------------------------------------------------------

set root   [file dirname [file dirname [file normalize [info script]]]]
set tool   [file join $root tools phase.tcl]
set cases  [file join $root tests cases]
source [file join $root tests harness.tcl]

# ----------------------------------------------------------------------------
# Harness
# ----------------------------------------------------------------------------

proc expect_phase {result name expected tolerance} {
    global problems
    if {![dict exists $result $name]} {
        lappend problems "$name missing"
    } elseif {abs([wrap [expr {[dict get $result $name] - $expected}]]) > $tolerance} {
        lappend problems "$name = [dict get $result $name] deg, expected $expected"
    }
}

proc expect_count {result name expected} {
    global problems
    if {![dict exists $result $name]} {
        lappend problems "$name missing"
    } elseif {[dict get $result $name] != $expected} {
        lappend problems "$name = [dict get $result $name], expected $expected"
    }
}

# ----------------------------------------------------------------------------
# Known answer, 32 codes
# ----------------------------------------------------------------------------

set sweep  {--start 0.25e-9 --step 0.6e-9 --settle 0.1e-9}
set known  [file join $cases codes_known.txt]
set faults [file join $cases codes_faults.txt]
set order  [file join $cases codes_order.txt]
set rotate [file join $cases rotate_excursion.txt]
set wake   [file join $cases wake_known.txt]

# error of each code in LSB, as made by make_cases.tcl
set known_errors [lrepeat 32 0.3]
for {set k 0} {$k < 8} {incr k} {
    lset known_errors $k 0.0
}
lset known_errors 8 0.4

case known_phases {
    set result [figures codes $known --ref ref --out out --sum sum {*}$sweep]
    for {set k 0} {$k < 32} {incr k} {
        expect_phase $result phase_code$k [expr {11.25 * ($k + [lindex $known_errors $k])}] 0.01
    }
}

case known_linearity {
    set result [figures codes $known --ref ref --out out --sum sum {*}$sweep]
    expect_figure $result dnl_lsb             0.4 0.01
    expect_figure $result inl_lsb             0.4 0.01
    expect_count $result dnl_worst_step      7
    expect_count $result inl_worst_code      8
    expect_count $result codes_in_place      32
    expect_figure $result worst_excursion_lsb 0.0 0.01
}

case known_amplitudes {
    set result [figures codes $known --ref ref --out out --sum sum {*}$sweep]
    for {set k 0} {$k < 32} {incr k} {
        expect_figure $result amplitude_code$k [expr {$k == 20 ? 0.36 : 0.4}] 0.0004
    }
    expect_figure $result amplitude_spread_db [expr {20.0 * log10(1.0 / 0.9)}] 0.01
}

case known_without_sum {
    set result [figures codes $known --ref ref --out out {*}$sweep]
    if {[llength [dict filter $result key amplitude*]]} {
        lappend problems "amplitude figures printed without --sum"
    }
    expect_figure $result dnl_lsb 0.4 0.01
}

# ----------------------------------------------------------------------------
# Planted errors, 32 codes
# ----------------------------------------------------------------------------

case swapped_quadrant {
    set result [figures codes $faults --ref ref --out out_quadrant {*}$sweep]
    expect_figure $result dnl_lsb        16.0 0.01
    expect_count $result dnl_worst_step 15
    expect_figure $result inl_lsb        8.0 0.01
    expect_count $result codes_in_place 16
}

# An inverted output moves every code by 180 deg alike, so only the phase
# against the I input shows it.
case inverted_output {
    set result [figures codes $faults --ref ref --out out_inverted {*}$sweep]
    for {set k 0} {$k < 32} {incr k} {
        expect_phase $result phase_code$k [expr {180.0 + 11.25 * $k}] 0.1
    }
    expect_figure $result dnl_lsb        0.0 0.01
    expect_count $result codes_in_place 32
}

case backward_rotation {
    set result [figures codes $faults --ref ref --out out_reversed {*}$sweep]
    expect_figure $result dnl_lsb        2.0 0.01
    expect_figure $result inl_lsb        16.0 0.01
    expect_count $result codes_in_place 2
    expect_phase $result phase_code1    348.75 0.1
}

case doubled_step {
    set result [figures codes $faults --ref ref --out out_doubled {*}$sweep]
    expect_figure $result dnl_lsb        1.0 0.01
    expect_figure $result inl_lsb        16.0 0.01
    expect_count $result codes_in_place 3
}

# ----------------------------------------------------------------------------
# Falling edges and output swing, 32 codes
# ----------------------------------------------------------------------------

set edges [file join $cases codes_edges.txt]

case falling_known {
    set result [figures codes $edges --ref ref --out out_falling {*}$sweep]
    expect_figure $result dnl_lsb                0.0 0.01
    expect_figure $result dnl_falling_lsb        0.35 0.01
    expect_count $result dnl_falling_worst_step 11
    expect_figure $result inl_falling_lsb        0.35 0.01
    expect_figure $result duty_error_deg         [expr {0.35 * 11.25}] 0.05
    expect_count $result duty_worst_code        12
    expect_figure $result out_peak_min_v         0.2 0.001
    expect_count $result out_peak_min_code      5
}

# The same errors on the rising edges: a tool that reads the wrong edge
# swaps the two DNL figures, and the worst duty code is now the later one.
case rising_swapped {
    set result [figures codes $edges --ref ref --out out_rising {*}$sweep]
    expect_figure $result dnl_lsb                0.35 0.01
    expect_count $result dnl_worst_step         19
    expect_figure $result dnl_falling_lsb        0.0 0.01
    expect_figure $result duty_error_deg         [expr {0.35 * 11.25}] 0.05
    expect_count $result duty_worst_code        20
    expect_figure $result out_peak_min_v         0.2 0.001
    expect_count $result out_peak_min_code      27
}

case known_duty_and_swing {
    set result [figures codes $known --ref ref --out out {*}$sweep]
    expect_figure $result dnl_falling_lsb 0.4 0.01
    expect_figure $result out_peak_min_v  0.25 0.001
}

case glitch_in_window {
    expect_failure {code 3 window has (rising|falling) crossings of out .* deg from their mean} \
        codes $edges --ref ref --out out_glitch {*}$sweep
}

# ----------------------------------------------------------------------------
# Worst first and worst last, 8 codes
# ----------------------------------------------------------------------------

set spread_order [expr {20.0 * log10(0.44 / 0.32)}]

case worst_first {
    set result [figures codes $order --ref ref --out out_first --sum sum_first --codes 8 {*}$sweep]
    expect_figure $result dnl_lsb             0.45 0.01
    expect_count $result dnl_worst_step      0
    expect_figure $result inl_lsb             0.45 0.01
    expect_count $result inl_worst_code      1
    expect_figure $result amplitude_code0     0.44 0.0004
    expect_figure $result amplitude_code7     0.32 0.0004
    expect_figure $result amplitude_spread_db $spread_order 0.01
}

case worst_last {
    set result [figures codes $order --ref ref --out out_last --sum sum_last --codes 8 {*}$sweep]
    expect_figure $result dnl_lsb             0.45 0.01
    expect_count $result dnl_worst_step      7
    expect_figure $result inl_lsb             0.45 0.01
    expect_count $result inl_worst_code      7
    expect_figure $result amplitude_code0     0.32 0.0004
    expect_figure $result amplitude_code7     0.44 0.0004
    expect_figure $result amplitude_spread_db $spread_order 0.01
}

# ----------------------------------------------------------------------------
# Excursions between codes, 8 codes
# ----------------------------------------------------------------------------

set steps {--codes 8 --start 0.25e-9 --step 1e-9 --settle 0.4e-9}

case excursion_worst_first {
    set result [figures codes $rotate --ref clk_i --out out_first {*}$steps]
    expect_figure $result worst_excursion_lsb 0.6 0.01
    expect_count $result codes_in_place      8
}

case excursion_worst_last {
    set result [figures codes $rotate --ref clk_i --out out_last {*}$steps]
    expect_figure $result worst_excursion_lsb 0.6 0.01
}

case excursion_under {
    set result [figures codes $rotate --ref clk_i --out out_under {*}$steps]
    expect_figure $result worst_excursion_lsb 0.3 0.01
    expect_figure $result dnl_lsb             0.0 0.01
}

# ----------------------------------------------------------------------------
# Wake
# ----------------------------------------------------------------------------

# Out settles to 45 deg from 60 deg above with 1.5 ns, sum rises to 0.4 V
# from half with 2 ns. The measured period starts 3.65 ns after release.
set release {--release 1e-9 --at 4e-9 --settled 7e-9 8e-9}

case wake_known {
    set result [figures wake $wake --ref ref --out out --sum sum {*}$release]
    expect_figure $result phase_error_lsb [expr {60.0 * exp(-3.65 / 1.5) / 11.25}] 0.01
    expect_figure $result amplitude_ratio [expr {1.0 - 0.5 * exp(-3.65 / 2.0)}] 0.001
}

# out_rising's swing first reaches 0.9 of its settled value in the ref
# period that starts 4.25 ns after release, where its own period starts
# 4.275 ns after it. out holds its swing from release, so its time is the
# first ref crossing after release (0.05 ns).
case wake_output_rising {
    set result [figures wake $wake --ref ref --out out_rising {*}$release]
    expect_figure $result out_wake_ns 4.25 0.001
    set result [figures wake $wake --ref ref --out out {*}$release]
    expect_figure $result out_wake_ns 0.05 0.001
}

case wake_lsb_from_codes {
    set result [figures wake $wake --ref ref --out out --codes 16 {*}$release]
    expect_figure $result phase_error_lsb [expr {60.0 * exp(-3.65 / 1.5) / 22.5}] 0.01
    if {[dict exists $result amplitude_ratio]} {
        lappend problems "amplitude_ratio printed without --sum"
    }
}

# ----------------------------------------------------------------------------
# Supply ramp
# ----------------------------------------------------------------------------

# 2 ps of delay and -1.5% of amplitude for 10 mV, as made by make_cases.tcl
set supply [file join $cases supply_known.txt]
set ramp   {--ref ref --out out --sum sum --supply supply --start 0.3e-9 --step 1e-9 --windows 10}

case supply_known {
    set result [figures supply $supply {*}$ramp]
    expect_figure $result phase_ps_per_10mv          2.0 0.02
    expect_figure $result amplitude_percent_per_10mv -1.5 0.02
    expect_figure $result supply_low_v               1.155 0.001
    expect_figure $result supply_high_v              1.245 0.001
}

# The ref sampled at the middle of every window holds one value.
case supply_flat {
    expect_failure {too little for a slope} supply $supply --ref ref --out out --sum sum --supply ref \
        --start 0.3e-9 --step 0.6e-9 --windows 10
}

# ----------------------------------------------------------------------------
# Quadrature
# ----------------------------------------------------------------------------

# i is 0.3 V pp at 5 GHz, sampled every 5 ps. A q column lags it by lag
# degrees with the given peak and offset.
proc sine {peak lag offset time} {
    set angle [expr {2.0 * acos(-1.0) * (5e9 * ($time - 17e-12) - $lag / 360.0)}]
    return [expr {$peak * sin($angle) + $offset}]
}

proc half_rate {time} {
    return [sine 0.135 0.0 0.0 [expr {0.5 * ($time - 17e-12) + 17e-12}]]
}

# pulled low for 20 ps across one of its peaks
proc glitched {time} {
    if {abs($time - 1.117e-9) < 10e-12} {
        return -0.05
    }
    return [sine 0.15 90.0 0.0 $time]
}

# One row is spoilt when garbled names its index.
proc write_waves {path columns {garbled -1}} {
    set channel [open $path w]
    puts $channel [join [concat time [dict keys $columns]] " "]
    for {set row 0} {$row <= 440} {incr row} {
        set time [expr {5e-12 * $row}]
        set line [list [format %.7e $time]]
        foreach wave [dict values $columns] {
            lappend line [format %.6g [{*}$wave $time]]
        }
        if {$row == $garbled} {
            lset line 1 0.1x7
        }
        puts $channel [join $line " "]
    }
    close $channel
}

close [file tempfile quadrature_folder]
file delete $quadrature_folder
file mkdir $quadrature_folder
set quadrature [file join $quadrature_folder quadrature.txt]
write_waves $quadrature {
    i       {sine 0.15 0.0 0.0}
    i_high  {sine 0.15 0.0 0.005}
    q       {sine 0.135 91.5 0.005}
    q_low   {sine 0.135 91.5 -0.005}
    q_early {sine 0.135 88.5 0.005}
    q_ideal {sine 0.15 90.0 0.0}
    q_glitch glitched
    q_half  half_rate
}
set quadrature_garbled [file join $quadrature_folder garbled.txt]
write_waves $quadrature_garbled {i {sine 0.15 0.0 0.0} q {sine 0.15 90.0 0.0}} 200

# An offset moves the rising crossings of q earlier and the falling ones
# later by asin(offset / peak).
set offset_shift [expr {asin(0.005 / 0.135) * 180.0 / acos(-1.0)}]
set imbalance    [expr {20.0 * log10(1.0 / 0.9)}]
set window       {--start 0.1e-9 --end 2.1e-9}

case quadrature_known {
    set result [figures quadrature $quadrature --i i --q q {*}$window]
    expect_figure $result quad_error_rising_deg  [expr {1.5 - $offset_shift}] 0.02
    expect_figure $result quad_error_falling_deg [expr {1.5 + $offset_shift}] 0.02
    expect_figure $result quad_error_deg         [expr {1.5 + $offset_shift}] 0.02
    expect_figure $result amplitude_i_mv         300.0 0.3
    expect_figure $result amplitude_q_mv         270.0 0.3
    expect_figure $result imbalance_db           $imbalance 0.005
    expect_figure $result amplitude_error_db     $imbalance 0.005
}

case quadrature_worst_rising {
    set result [figures quadrature $quadrature --i i --q q_low {*}$window]
    expect_figure $result quad_error_rising_deg  [expr {1.5 + $offset_shift}] 0.02
    expect_figure $result quad_error_falling_deg [expr {1.5 - $offset_shift}] 0.02
    expect_figure $result quad_error_deg         [expr {1.5 + $offset_shift}] 0.02
}

# The worst edge leads, so the larger magnitude is the smaller value.
case quadrature_worst_leading {
    set result [figures quadrature $quadrature --i i --q q_early {*}$window]
    expect_figure $result quad_error_rising_deg  [expr {-1.5 - $offset_shift}] 0.02
    expect_figure $result quad_error_falling_deg [expr {-1.5 + $offset_shift}] 0.02
    expect_figure $result quad_error_deg         [expr {1.5 + $offset_shift}] 0.02
}

# Against 0.25 V i is the worst at +1.58 dB, against 0.32 V q at -1.48 dB.
case quadrature_amplitude_worst {
    set result [figures quadrature $quadrature --i i --q q --nominal 0.25 {*}$window]
    expect_figure $result amplitude_error_db [expr {20.0 * log10(0.3 / 0.25)}] 0.005
    expect_figure $result imbalance_db       $imbalance 0.005
    set result [figures quadrature $quadrature --i i --q q --nominal 0.32 {*}$window]
    expect_figure $result amplitude_error_db [expr {20.0 * log10(0.32 / 0.27)}] 0.005
}

# An offset on i moves its own falling crossings later, so q's falling
# edges lag them by less than 90 deg.
case quadrature_i_duty {
    set shift [expr {asin(0.005 / 0.15) * 180.0 / acos(-1.0)}]
    set result [figures quadrature $quadrature --i i_high --q q_ideal {*}$window]
    expect_figure $result quad_error_rising_deg  $shift 0.02
    expect_figure $result quad_error_falling_deg [expr {-$shift}] 0.02
    expect_figure $result quad_error_deg         $shift 0.02
}

case quadrature_ideal {
    set result [figures quadrature $quadrature --i i --q q_ideal {*}$window]
    expect_figure $result quad_error_deg     0.0 0.01
    expect_figure $result imbalance_db       0.0 0.001
    expect_figure $result amplitude_error_db 0.0 0.001
}

# With i and q swapped, q leads by 90 deg. The window starts late enough
# for every crossing of q to follow one of i.
case quadrature_swapped {
    set result [figures quadrature $quadrature --i q_ideal --q i --start 0.3e-9 --end 2.1e-9]
    expect_phase $result quad_error_rising_deg  180.0 0.01
    expect_phase $result quad_error_falling_deg 180.0 0.01
    expect_figure $result quad_error_deg         180.0 0.01
}

case quadrature_glitch {
    expect_failure {quadrature rising window has (rising|falling) crossings of q_glitch .* deg from their mean} \
        quadrature $quadrature --i i --q q_glitch {*}$window
}

case quadrature_half_rate {
    expect_failure {quadrature rising window has 5 rising crossings of q_half in 9 i periods} \
        quadrature $quadrature --i i --q q_half {*}$window
}

case quadrature_short_window {
    expect_failure {quadrature rising window .* holds 1 whole i periods, needs 2} \
        quadrature $quadrature --i i --q q --start 0.1e-9 --end 0.5e-9
}

case quadrature_missing_column {
    expect_failure {no column 'q_p'} quadrature $quadrature --i i --q q_p {*}$window
}

case quadrature_garbled {
    expect_failure {line 202: '0.1x7' is not a number} quadrature $quadrature_garbled --i i --q q {*}$window
}

case quadrature_missing_file {
    expect_failure {no such file.*no_such_file} \
        quadrature [file join $quadrature_folder no_such_file.txt] --i i --q q {*}$window
}

case quadrature_bad_nominal {
    expect_failure {--nominal must be positive.*usage:} \
        quadrature $quadrature --i i --q q --nominal 0 {*}$window
}

case quadrature_missing_end {
    expect_failure {--end is required} quadrature $quadrature --i i --q q --start 0.1e-9
}

file delete -force $quadrature_folder

# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

case missing_file {
    expect_failure {no such file.*no_such_file} \
        codes [file join $cases no_such_file.txt] --ref ref --out out {*}$sweep
}

case missing_column {
    expect_failure {no column 'out_p'} codes $known --ref ref --out out_p {*}$sweep
}

case garbled_number {
    expect_failure {line 101: '0.1x7' is not a number} \
        codes [file join $cases garbled_number.txt] --ref ref --out out {*}$sweep
}

case short_row {
    expect_failure {line 101: 3 fields where the header has 4} \
        codes [file join $cases short_row.txt] --ref ref --out out {*}$sweep
}

case nan_value {
    expect_failure {line 101: 'nan' is not a number} \
        codes [file join $cases nan_value.txt] --ref ref --out out {*}$sweep
}

case window_past_data {
    expect_failure {code 31 window .* outside the data} \
        codes $known --ref ref --out out --start 0.45e-9 --step 0.6e-9 --settle 0.1e-9
}

case too_few_periods {
    expect_failure {code 0 window .* holds 1 whole ref periods, needs 2} \
        codes $known --ref ref --out out --start 0.25e-9 --step 0.35e-9 --settle 0.1e-9
}

case dead_output {
    expect_failure {code 0 window has 0 rising crossings of out} \
        codes $rotate --ref clk_i --out out_dead {*}$steps
}

case settled_past_data {
    expect_failure {settled window .* outside the data} \
        wake $wake --ref ref --out out --release 1e-9 --at 4e-9 --settled 7e-9 9e-9
}

case bad_option {
    expect_failure {unknown option '--stat'.*usage:} \
        codes $known --ref ref --out out --stat 0.25e-9 --step 0.6e-9 --settle 0.1e-9
}

case missing_option {
    expect_failure {--settle is required} codes $known --ref ref --out out --start 0.25e-9 --step 0.6e-9
}

# ----------------------------------------------------------------------------
# Library and generated files
# ----------------------------------------------------------------------------

case library_use {
    interp create library
    library eval [list source $tool]
    set phases {}
    for {set k 0} {$k < 32} {incr k} {
        lappend phases [expr {11.25 * $k}]
    }
    lset phases 8 [expr {11.25 * 8.4}]
    lset phases 9 [expr {11.25 * 9.2}]
    set result [library eval [list phase::linearity $phases]]
    interp delete library
    expect_figure $result dnl_lsb        0.4 1e-9
    expect_count $result dnl_worst_step 7
    expect_figure $result inl_lsb        0.4 1e-9
    expect_count $result inl_worst_code 8
    expect_count $result codes_in_place 32
}

case cases_up_to_date {
    expect_fresh_cases make_cases.tcl {*.txt}
}

finish
