#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# model_fit.tcl  rotator model fitted to the array and compared
# ----------------------------------------------------------------------------

package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] bench_post.tcl]

namespace eval model {
    variable pi [expr {acos(-1.0)}]

    # The Q input must lie this close to quadrature with the I input, or
    # the two weights of a code can't be told apart.
    variable quadrature_limit 0.5
}

proc model::fail {message} {
    return -code error -errorcode MODEL $message
}

# ----------------------------------------------------------------------------
# Phasors and weights
# ----------------------------------------------------------------------------

proc model::divide {numerator denominator} {
    lassign $numerator a b
    lassign $denominator c d
    set norm [expr {$c * $c + $d * $d}]
    return [list [expr {($a * $c + $b * $d) / $norm}] [expr {($b * $c - $a * $d) / $norm}]]
}

# I and Q weight of every code from the fundamental of a node over the
# whole ref periods of each settled window, and the mean ref period. The
# node's phasor over the I input phasor is wi + wq times the Q input phasor
# over the I input phasor, with the node's phasor first divided by the
# response 1 / (1 + j w tau) of a pole that the weights will drive.
# Columns are named ref, qref and sum.
proc model::fit_weights {path options {columns {ref qref sum}} {tau 0.0}} {
    variable quadrature_limit
    variable pi

    set count  [dict get $options codes]
    set start  [dict get $options start]
    set step   [dict get $options step]
    set settle [dict get $options settle]
    if {$step <= 0.0 || $settle < 0.0 || $settle >= $step} {
        fail "the step must be positive and the settling time must lie in \[0, step)"
    }
    set waves [phase::read_waves $path $columns]
    set times [dict get $waves time]
    set ref_crossings [phase::rising_crossings $times [dict get $waves [lindex $columns 0]]]

    set weights {}
    for {set k 0} {$k < $count} {incr k} {
        set window_start [expr {$start + $k * $step + $settle}]
        set window_end [expr {$start + ($k + 1) * $step}]
        if {$window_end > [lindex $times end] + 1e-9 * ([lindex $times end] - [lindex $times 0])} {
            fail [format "code %d window ends at %.6g s, after the data" $k $window_end]
        }
        set refs [phase::inside $ref_crossings $window_start $window_end]
        set periods [expr {[llength $refs] - 1}]
        if {$periods < 2} {
            fail [format "code %d window %.6g to %.6g s holds %d whole ref periods, needs 2" \
                      $k $window_start $window_end [expr {max($periods, 0)}]]
        }
        set low [lindex $refs 0]
        set high [lindex $refs end]
        foreach name {ref qref sum} column $columns {
            set vector($name) [phase::phasor $times [dict get $waves $column] $low $high $periods]
        }
        lassign $vector(ref) ref_real ref_imaginary
        if {hypot($ref_real, $ref_imaginary) <= 0.0} {
            fail "code $k: the I input has no fundamental"
        }
        lassign [divide $vector(sum) $vector(ref)] real imaginary
        set lead [expr {2.0 * $pi * $periods / ($high - $low) * $tau}]
        lassign [list [expr {$real - $lead * $imaginary}] [expr {$imaginary + $lead * $real}]] real imaginary
        lassign [divide $vector(qref) $vector(ref)] quadrature_real quadrature_imaginary
        if {abs($quadrature_imaginary) < $quadrature_limit * hypot($quadrature_real, $quadrature_imaginary)} {
            fail "code $k: the Q input is not in quadrature with the I input"
        }
        set weight_q [expr {$imaginary / $quadrature_imaginary}]
        set weight_i [expr {$real - $weight_q * $quadrature_real}]
        lappend weights [list $weight_i $weight_q]
    }
    set period [expr {([lindex $ref_crossings end] - [lindex $ref_crossings 0]) / ([llength $ref_crossings] - 1)}]
    return [list $weights $period]
}

# ----------------------------------------------------------------------------
# Model figures
# ----------------------------------------------------------------------------

# lag of a weight pair behind the I input, Q lagging I by 90 degrees
proc model::weight_phase {weight} {
    variable pi
    lassign $weight weight_i weight_q
    if {$weight_i == 0.0 && $weight_q == 0.0} {
        fail "a code has both weights zero, so its phase is undefined"
    }
    set degrees [expr {atan2($weight_q, $weight_i) * 180.0 / $pi}]
    return [expr {$degrees - 360.0 * floor($degrees / 360.0)}]
}

# DNL and INL of the weight pairs' phases, as phase.tcl takes them
proc model::linearity {weights} {
    set phases [lmap weight $weights {weight_phase $weight}]
    return [phase::linearity $phases]
}

# largest over smallest weight amplitude, dB
proc model::spread {weights} {
    set amplitudes [lmap weight $weights {expr {hypot([lindex $weight 0], [lindex $weight 1])}}]
    set smallest [tcl::mathfunc::min {*}$amplitudes]
    if {$smallest <= 0.0} {
        fail "a code has both weights zero, so the amplitude spread is undefined"
    }
    return [expr {20.0 * log10([tcl::mathfunc::max {*}$amplitudes] / $smallest)}]
}

# The one pole behind the summing node, as {tau lag}. The output lags the
# summing node by the code-0 output phase less the code-0 weights' phase.
# That lag is mostly the delay of the limiting buffer, which one pole would
# carry only with a fraction of the path's bandwidth and far slower code
# steps, so tau is set to the delay of the lag, and the output's own weights
# carry the rest of its phase.
proc model::pole {output_phase weight_phase period} {
    if {$period <= 0.0} {
        fail "the clock period must be positive"
    }
    set lag [phase::wrap [expr {$output_phase - $weight_phase}]]
    set delay [expr {($lag - 360.0 * floor($lag / 360.0)) / 360.0 * $period}]
    if {$delay <= 0.0} {
        fail "the output is in phase with the summing node, so no pole can be fitted"
    }
    return [list $delay $lag]
}

# Worst distance between model and transistor phases over the codes, both
# referred to the I input. Returns {degrees code}.
proc model::phase_error {model transistor} {
    if {[llength $model] != [llength $transistor] || [llength $model] < 2} {
        fail "model and transistors give [llength $model] and [llength $transistor] phases"
    }
    set worst -1.0
    set k 0
    foreach model_phase $model transistor_phase $transistor {
        set error [expr {abs([phase::wrap [expr {$model_phase - $transistor_phase}]])}]
        if {$error > $worst} {
            set worst $error
            set worst_code $k
        }
        incr k
    }
    return [list $worst $worst_code]
}

proc model::card {weights tau vdd} {
    set lines [list "* Model card of rotator_model, written by tools/model_fit.tcl" \
                   ".model rotator rotator_model"]
    set k 0
    foreach weight $weights {
        lassign $weight weight_i weight_q
        lappend lines [format "+ wi%-2d = %10.6f  wq%-2d = %10.6f" $k $weight_i $k $weight_q]
        incr k
    }
    lappend lines [format "+ tau = %.6g  vcode = %.6g" $tau $vdd]
    return [join $lines \n]
}

# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

proc model::phases {figures count} {
    set phases {}
    for {set k 0} {$k < $count} {incr k} {
        lappend phases [dict get $figures phase_code$k]
    }
    return $phases
}

proc model::bench {} {
    set folder [environment SIGNOFF_DIR]
    set vdd [environment SIGNOFF_VDD]
    set codes 32

    # transistors
    run_deck model_array $folder
    set window [read_window [file join $folder model_array.window]]
    set transistor [measure [concat codes [file join $folder model_array.txt] {--ref ref --out out --sum sum} $window]]
    set transistor_phases [phases $transistor $codes]
    set options [dict create codes $codes {*}[string map {-- {}} $window]]
    lassign [fit_weights [file join $folder model_array.txt] $options] sum_weights period

    # pole, then the output's weights behind it
    lassign [pole [lindex $transistor_phases 0] [weight_phase [lindex $sum_weights 0]] $period] tau lag
    lassign [fit_weights [file join $folder model_array.txt] $options {ref qref out} $tau] weights
    set card [file join $folder model_card.spice]
    set channel [open $card w]
    puts $channel [card $weights $tau $vdd]
    close $channel

    # model
    run_deck model_run $folder [list ".include $card"]
    set window [read_window [file join $folder model_run.window]]
    set model_phases [phases [measure [concat codes [file join $folder model_run.txt] {--ref ref --out out} $window]] $codes]

    # log
    puts "code   weight_i   weight_q  weight_deg  model_deg  array_deg"
    set k 0
    foreach weight $weights model_phase $model_phases transistor_phase $transistor_phases {
        puts [format "%4d %10.5f %10.5f %11.3f %10.3f %10.3f" $k {*}$weight [weight_phase $weight] \
                  $model_phase $transistor_phase]
        incr k
    }

    lassign [phase_error $model_phases $transistor_phases] error error_code
    set offset [phase::wrap [expr {[lindex $model_phases 0] - [lindex $transistor_phases 0]}]]
    set linearity [linearity $weights]
    print_figures [list \
        phase_error_deg  $error \
        phase_error_code $error_code \
        dnl_lsb          [dict get $linearity dnl_lsb] \
        inl_lsb          [dict get $linearity inl_lsb] \
        dnl_worst_step   [dict get $linearity dnl_worst_step] \
        inl_worst_code   [dict get $linearity inl_worst_code] \
        weight_spread_db [spread $weights] \
        pole_ghz         [expr {1e-9 / (2.0 * $::model::pi * $tau)}] \
        pole_lag_deg     $lag \
        code0_offset_deg $offset \
        array_dnl_lsb    [dict get $transistor dnl_lsb] \
        array_inl_lsb    [dict get $transistor inl_lsb] \
        array_spread_db  [dict get $transistor amplitude_spread_db]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {model::bench} message options]} {
        puts stderr "model_fit.tcl: error: $message"
        if {[dict get $options -errorcode] ni {MODEL PHASE}} {
            puts stderr [dict get $options -errorinfo]
        }
        exit 1
    }
}
