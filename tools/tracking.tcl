#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# tracking.tcl  tracking loop runs of the rotator model
# ----------------------------------------------------------------------------

package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] bench_post.tcl]

namespace eval tracking {
    variable codes 32

    # Loop settings of the decks: loop clock period and the start of the
    # measured interval, after reset and acquisition.
    variable loop_period 1.6e-9
    variable settled     0.2e-6
}

proc tracking::fail {message} {
    return -code error -errorcode TRACKING $message
}

# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------

# Phase error of every out rising edge against the nearest ref rising edge,
# as a list of {time error}, in seconds and within half a ref period.
proc tracking::edge_errors {out_crossings ref_crossings} {
    if {[llength $ref_crossings] < 2} {
        fail "ref has fewer than two rising edges"
    }
    set errors {}
    set last [expr {[llength $ref_crossings] - 1}]
    foreach time $out_crossings {
        set index [phase::last_at_or_before $ref_crossings $time]
        if {$index < 0 || $index >= $last} {
            continue
        }
        set before [lindex $ref_crossings $index]
        set after [lindex $ref_crossings $index+1]
        set error [expr {$time - $before}]
        if {$error > 0.5 * ($after - $before)} {
            set error [expr {$time - $after}]
        }
        lappend errors [list $time $error]
    }
    if {[llength $errors] < 2} {
        fail "out has fewer than two rising edges inside the ref edges"
    }
    return $errors
}

# A cycle slip is an edge error that jumps by more than half a period from
# one out edge to the next, where the error wraps to the next ref edge.
proc tracking::slips {errors period} {
    set count 0
    set previous [lindex $errors 0 1]
    foreach pair [lrange $errors 1 end] {
        set error [lindex $pair 1]
        if {abs($error - $previous) > 0.5 * $period} {
            incr count
        }
        set previous $error
    }
    return $count
}

# peak, rms and mean of the errors with time in [from, to]
proc tracking::error_statistics {errors from to} {
    set count 0
    set total 0.0
    set squares 0.0
    set peak 0.0
    foreach pair $errors {
        lassign $pair time error
        if {$time < $from || $time > $to} {
            continue
        }
        incr count
        set total [expr {$total + $error}]
        set squares [expr {$squares + $error * $error}]
        set peak [expr {max($peak, abs($error))}]
    }
    if {$count < 2} {
        fail [format "fewer than two out edges from %.6g to %.6g s" $from $to]
    }
    return [list peak $peak rms [expr {sqrt($squares / $count)}] mean [expr {$total / $count}]]
}

# ----------------------------------------------------------------------------
# Codes
# ----------------------------------------------------------------------------

# The code at the middle of every loop clock period from start, unwrapped so
# that a step from 31 to 0 counts as +1. Returns a list of {time code}.
proc tracking::code_track {times values period start} {
    variable codes
    set track {}
    set last_time [lindex $times end]
    set offset 0
    set previous ""
    for {set n 0} {[set time [expr {$start + ($n + 0.5) * $period}]] <= $last_time} {incr n} {
        set level [phase::value_at $times $values $time]
        set code [expr {round($level)}]
        if {abs($level - $code) > 0.25 || $code < 0 || $code >= $codes} {
            fail [format "code reads %.3f at %.6g s, between two codes or out of range" $level $time]
        }
        if {$previous ne ""} {
            set step [expr {$code - $previous}]
            if {$step > $codes / 2} {
                incr offset -$codes
            } elseif {$step < -$codes / 2} {
                incr offset $codes
            }
        }
        set previous $code
        lappend track [list $time [expr {$code + $offset}]]
    }
    if {[llength $track] < 2} {
        fail "the run holds fewer than two loop clock periods"
    }
    return $track
}

# least-squares slope of the unwrapped code over [from, to], codes per second
proc tracking::slope {track from to} {
    set count 0
    set sum_t 0.0
    set sum_c 0.0
    set sum_tt 0.0
    set sum_tc 0.0
    foreach pair $track {
        lassign $pair time code
        if {$time < $from || $time > $to} {
            continue
        }
        incr count
        set sum_t [expr {$sum_t + $time}]
        set sum_c [expr {$sum_c + $code}]
        set sum_tt [expr {$sum_tt + $time * $time}]
        set sum_tc [expr {$sum_tc + $time * $code}]
    }
    set denominator [expr {$count * $sum_tt - $sum_t * $sum_t}]
    if {$count < 2 || $denominator <= 0.0} {
        fail [format "fewer than two codes from %.6g to %.6g s" $from $to]
    }
    return [expr {($count * $sum_tc - $sum_t * $sum_c) / $denominator}]
}

# highest less lowest unwrapped code and the codes held, over [from, to]
proc tracking::dither {track from to} {
    variable codes
    set held {}
    foreach pair $track {
        lassign $pair time code
        if {$time >= $from && $time <= $to} {
            lappend held $code
        }
    }
    if {[llength $held] < 2} {
        fail [format "fewer than two codes from %.6g to %.6g s" $from $to]
    }
    set span [expr {[tcl::mathfunc::max {*}$held] - [tcl::mathfunc::min {*}$held]}]
    set distinct [lsort -integer -unique [lmap code $held {expr {$code % $codes}}]]
    return [list $span $distinct]
}

# ----------------------------------------------------------------------------
# One run
# ----------------------------------------------------------------------------

# Figures of one loop run from its waveforms (ref, out, code), as a list of
# name and value pairs, with the code track and the codes held at the end.
# A run with a frequency offset gets the code slope against the one that
# the offset asks for, a run without one the dither of its code. Edges and
# codes count from settled on.
proc tracking::measure {path offset_ppm settled} {
    variable loop_period
    variable codes

    set waves [phase::read_waves $path {ref out code}]
    set times [dict get $waves time]
    set end [lindex $times end]
    if {$end <= $settled} {
        fail [format "the run ends at %.6g s, before the measured interval" $end]
    }
    set ref_crossings [phase::rising_crossings $times [dict get $waves ref]]
    set out_crossings [phase::rising_crossings $times [dict get $waves out]]
    set errors [edge_errors $out_crossings $ref_crossings]
    set period [expr {([lindex $ref_crossings end] - [lindex $ref_crossings 0]) / ([llength $ref_crossings] - 1)}]
    set statistics [error_statistics $errors $settled $end]
    set late_errors {}
    foreach pair $errors {
        if {[lindex $pair 0] >= $settled} {
            lappend late_errors $pair
        }
    }
    set track [code_track $times [dict get $waves code] $loop_period 0.0]
    lassign [dither $track [expr {0.5 * ($settled + $end)}] $end] span held

    set figures [list \
        duration_us   [expr {1e6 * ($end - $settled)}] \
        error_peak_ps [expr {1e12 * [dict get $statistics peak]}] \
        error_rms_ps  [expr {1e12 * [dict get $statistics rms]}] \
        error_mean_ps [expr {1e12 * [dict get $statistics mean]}] \
        cycle_slips   [slips $late_errors $period]]

    # The reference gains offset_ppm of its period on the clocks, so the
    # output must rotate by that many codes a second.
    if {$offset_ppm != 0} {
        set expected [expr {$offset_ppm * 1e-6 * $codes / $period}]
        set measured [slope $track $settled $end]
        lappend figures \
            code_slope_per_us [expr {1e-6 * $measured}] \
            expected_per_us   [expr {1e-6 * $expected}] \
            slope_ratio       [expr {abs($measured) / $expected}] \
            code_cycles       [expr {abs([lindex $track end 1] - [lindex $track 0 1]) / double($codes)}]
    } else {
        lappend figures dither_codes $span codes_held [llength $held]
    }
    return [list $figures $track $held]
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

proc tracking::run {card folder} {
    if {![file readable $card]} {
        fail "no model card $card"
    }
    file mkdir $folder
    set card [file normalize $card]
    set folder [file normalize $folder]

    set results {}
    foreach {name offset_ppm} {tracking_offset 100 tracking_hold 0} {
        set body [deck_lines [file join $::root benches $name.sp]]
        set run [file join $folder $name.sp]
        set channel [open $run w]
        puts $channel [join [list [lindex $body 0] ".include $card" {*}[lrange $body 1 end]] \n]
        close $channel

        # each run in its own folder, as ngspice writes tracking.txt, on one
        # thread as the sign-off runs are
        set place [file join $folder $name]
        file mkdir $place
        file delete -force [file join $place tracking.txt]
        set channel [open [file join $place .spiceinit] w]
        puts $channel "set num_threads=1"
        close $channel
        set log [file join $folder $name.log]
        cd $place
        set start [clock milliseconds]
        if {[catch {exec ngspice -b $run > $log 2>@1} message]} {
            fail "ngspice failed on $run: $message; see $log"
        }
        set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
        set channel [open $log r]
        set text [read $channel]
        close $channel
        if {[regexp -line {^\s*(Error|error:).*$|Timestep too small|simulation\(s\) aborted|Unable to open.*$|Warning: mismatched.*$|no ports} $text found]} {
            fail "ngspice reported '[string trim $found]' in $log"
        }

        lassign [measure [file join $place tracking.txt] $offset_ppm $::tracking::settled] figures track held
        lappend figures run_seconds $seconds
        set channel [open [file join $folder $name.codes] w]
        puts $channel "# time_s code_unwrapped"
        foreach pair $track {
            puts $channel [format "%.6e %d" {*}$pair]
        }
        close $channel
        foreach {figure value} $figures {
            puts [format "%s.%s = %.6g" $name $figure $value]
        }
        if {$offset_ppm == 0} {
            puts "$name.held = $held"
        }
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tracking.tcl MODEL_CARD FOLDER"
        exit 2
    }
    if {[catch {tracking::run {*}$argv} message options]} {
        puts stderr "tracking.tcl: error: $message"
        if {[dict get $options -errorcode] ni {TRACKING PHASE}} {
            puts stderr [dict get $options -errorinfo]
        }
        exit 1
    }
}
