#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# phase.tcl  rotator phase, linearity and amplitude from waveforms
# ----------------------------------------------------------------------------

package require Tcl 8.6
package provide phase 1.0

namespace eval phase {
    variable pi [expr {acos(-1.0)}]

    # A code this close to the 1 LSB bound counts as in place. A doubled step
    # puts codes 1 and N-1 exactly on the bound, where rounding would decide.
    variable in_place_slack 1e-3

    # A crossing this far from the mean of its window points to a glitch or
    # a second edge, not to a settled code.
    variable spread_limit 45.0

    variable number_pattern {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
}

proc phase::fail {message} {
    return -code error -errorcode PHASE $message
}

proc phase::usage_error {message} {
    return -code error -errorcode PHASE_USAGE $message
}

proc phase::usage {} {
    return [join {
        "usage: phase.tcl codes FILE --ref COL --out COL \[--sum COL\] --start T0 --step TS --settle TW \[--codes N\]"
        "       phase.tcl wake FILE --ref COL --out COL \[--sum COL\] --release TR --at TA --settled T1 T2 \[--codes N\]"
        "       phase.tcl supply FILE --ref COL --out COL --sum COL --supply COL --start T0 --step TS --windows N"
        "       phase.tcl quadrature FILE --i COL --q COL --start T0 --end T1 \[--nominal VPP\]"
    } \n]
}

# ----------------------------------------------------------------------------
# Waveform file
# ----------------------------------------------------------------------------

# Reads a wrdata file (wr_singlescale, wr_vecnames) and returns a dict with
# the time column and the named columns. Every field of every row is checked.
proc phase::read_waves {path names} {
    variable number_pattern

    if {![file exists $path]} {
        fail "no such file: $path"
    }
    if {[catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel

    set header {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number

        # A data row passes when it holds only number characters and scan
        # converts every field and reaches the end of the line.
        if {$header ne "" && ![regexp {[^-+.0-9eE \t\r]} $line]
            && [lindex [set values [scan $line $row_format]] end] == [string length $line]} {
            set time [lindex $values 0]
            if {$time < $last_time} {
                fail "$path line $line_number: time $time goes backwards"
            }
            set last_time $time
            foreach index $indices {
                lappend data($index) [lindex $values $index]
            }
            continue
        }

        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0 || [string index [lindex $fields 0] 0] eq "#"} {
            continue
        }

        # header
        if {$header eq ""} {
            set header $fields
            if {[lindex $header 0] ne "time"} {
                fail "$path line $line_number: header must start with 'time', found '[lindex $header 0]'"
            }
            set indices [list 0]
            foreach name $names {
                set index [lsearch -exact $header $name]
                if {$index < 0} {
                    fail "$path: no column '$name' (columns: [join $header { }])"
                }
                lappend indices $index
            }
            set width [llength $header]
            set row_format "[string repeat {%g } $width]%n"
            set last_time -Inf
            foreach index $indices {
                set data($index) {}
            }
            continue
        }

        # a row that failed, for the message
        if {[llength $fields] != $width} {
            fail "$path line $line_number: [llength $fields] fields where the header has $width"
        }
        foreach field $fields {
            if {![regexp $number_pattern $field]} {
                fail "$path line $line_number: '$field' is not a number"
            }
        }
        fail "$path line $line_number: cannot read the row"
    }

    if {$header eq ""} {
        fail "$path: no header line"
    }
    if {[llength $data(0)] < 2} {
        fail "$path: fewer than two data rows"
    }
    set waves [dict create time $data(0)]
    foreach name [linsert $names 0 time] index $indices {
        set column $data($index)
        if {max(abs([tcl::mathfunc::max {*}$column]), abs([tcl::mathfunc::min {*}$column])) > 1e300} {
            fail "$path: column '$name' holds a value out of range"
        }
        dict set waves $name $column
    }
    return $waves
}

# ----------------------------------------------------------------------------
# Crossings and helpers
# ----------------------------------------------------------------------------

# zero crossings in one direction (1 rising, -1 falling), linearly
# interpolated
proc phase::crossings {times values direction} {
    set crossings {}
    set previous_time [lindex $times 0]
    set previous_value [expr {$direction * [lindex $values 0]}]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set value [expr {$direction * $value}]
        if {$previous_value < 0.0 && $value >= 0.0} {
            lappend crossings [expr {$previous_time + ($time - $previous_time)
                                     * $previous_value / ($previous_value - $value)}]
        }
        set previous_time $time
        set previous_value $value
    }
    return $crossings
}

proc phase::rising_crossings {times values} {
    return [crossings $times $values 1]
}

# index of the last element <= value, -1 if none
proc phase::last_at_or_before {sorted value} {
    return [lsearch -sorted -increasing -real -bisect $sorted $value]
}

# elements of a sorted list inside [low, high]
proc phase::inside {sorted low high} {
    set first [last_at_or_before $sorted $low]
    if {$first < 0 || [lindex $sorted $first] < $low} {
        incr first
    }
    return [lrange $sorted $first [last_at_or_before $sorted $high]]
}

# into [-180, 180)
proc phase::wrap {degrees} {
    return [expr {$degrees - 360.0 * floor(($degrees + 180.0) / 360.0)}]
}

# phase of one crossing against the nearest earlier ref crossing
proc phase::crossing_phase {time ref_crossings period {names {ref out}}} {
    set index [last_at_or_before $ref_crossings $time]
    if {$index < 0} {
        lassign $names ref_name out_name
        fail [format "%s crosses at %.6g s before the first %s crossing" $out_name $time $ref_name]
    }
    set offset [expr {fmod($time - [lindex $ref_crossings $index], $period)}]
    return [expr {360.0 * $offset / $period}]
}

# Averages offsets from the first phase so that a spread across 0/360 does
# not fold to 180.
proc phase::mean_phase {phases} {
    set first [lindex $phases 0]
    set total 0.0
    foreach phase $phases {
        set total [expr {$total + [wrap [expr {$phase - $first}]]}]
    }
    set mean [expr {$first + $total / [llength $phases]}]
    return [expr {$mean - 360.0 * floor($mean / 360.0)}]
}

# linear interpolation of a column at one time
proc phase::value_at {times values time} {
    set index [last_at_or_before $times $time]
    if {$index < 0} {
        set index 0
    }
    if {$index >= [llength $times] - 1} {
        return [lindex $values end]
    }
    set t0 [lindex $times $index]
    set t1 [lindex $times $index+1]
    set v0 [lindex $values $index]
    if {$t1 == $t0} {
        return $v0
    }
    set v1 [lindex $values $index+1]
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# Fourier coefficient {real imaginary} at the fundamental over [start, end],
# which must span a whole number of periods. Trapezoidal integration over
# the samples. A signal cos(w t - phi) gives exp(-j phi).
proc phase::phasor {times values start end periods} {
    variable pi

    set omega [expr {2.0 * $pi * $periods / ($end - $start)}]
    set point_times [list $start]
    set point_values [list [value_at $times $values $start]]
    set first [expr {[last_at_or_before $times $start] + 1}]
    set last [last_at_or_before $times $end]
    foreach time [lrange $times $first $last] value [lrange $values $first $last] {
        if {$time > $start && $time < $end} {
            lappend point_times $time
            lappend point_values $value
        }
    }
    lappend point_times $end
    lappend point_values [value_at $times $values $end]

    set real 0.0
    set imaginary 0.0
    set previous_time $start
    set previous_real [lindex $point_values 0]
    set previous_imaginary 0.0
    foreach time [lrange $point_times 1 end] value [lrange $point_values 1 end] {
        set angle [expr {$omega * ($time - $start)}]
        set this_real [expr {$value * cos($angle)}]
        set this_imaginary [expr {-$value * sin($angle)}]
        set half_step [expr {0.5 * ($time - $previous_time)}]
        set real [expr {$real + $half_step * ($this_real + $previous_real)}]
        set imaginary [expr {$imaginary + $half_step * ($this_imaginary + $previous_imaginary)}]
        set previous_time $time
        set previous_real $this_real
        set previous_imaginary $this_imaginary
    }
    set scale [expr {2.0 / ($end - $start)}]
    return [list [expr {$scale * $real}] [expr {$scale * $imaginary}]]
}

# Fundamental amplitude (volts peak) over whole periods
proc phase::fundamental {times values start end periods} {
    lassign [phasor $times $values $start $end $periods] real imaginary
    return [expr {hypot($real, $imaginary)}]
}

# ----------------------------------------------------------------------------
# Window figures
# ----------------------------------------------------------------------------

# Crossings of a ref and an out column, found once for all windows. The
# names stand for the two columns in messages.
proc phase::record {times ref_values out_values {names {ref out}}} {
    return [dict create \
        times         $times \
        first_time    [lindex $times 0] \
        last_time     [lindex $times end] \
        ref_crossings [rising_crossings $times $ref_values] \
        out_crossings [rising_crossings $times $out_values] \
        out_falling   [crossings $times $out_values -1] \
        out           $out_values \
        sum           {} \
        names         $names]
}

# Loads the columns into a record. Extra columns are kept under their names
# in the dict extra.
proc phase::load {path ref out sum {extra {}}} {
    set names [list $ref $out]
    if {$sum ne ""} {
        lappend names $sum
    }
    set waves [read_waves $path [concat $names [lmap name $extra {expr {$name in $names ? [continue] : $name}}]]]
    set record [record [dict get $waves time] [dict get $waves $ref] [dict get $waves $out]]
    if {$sum ne ""} {
        dict set record sum [dict get $waves $sum]
    }
    foreach name $extra {
        dict set record extra $name [dict get $waves $name]
    }
    return $record
}

# Phase of out and amplitude of sum over [start, end], which must hold at
# least minimum whole ref periods. whole holds the first and last ref
# crossing of those periods and their count.
proc phase::measure {record label start end minimum} {
    variable spread_limit
    set names [dict get $record names]
    lassign $names ref_name out_name
    set first_time [dict get $record first_time]
    set last_time [dict get $record last_time]
    if {$end <= $start} {
        fail [format "%s window %.6g to %.6g s is empty" $label $start $end]
    }

    # A window may end on the last sample, which the simulator and the
    # window arithmetic can place a rounding apart.
    set slack [expr {1e-9 * ($last_time - $first_time)}]
    if {$start < $first_time - $slack || $end > $last_time + $slack} {
        fail [format "%s window %.6g to %.6g s is outside the data (%.6g to %.6g s)" \
                  $label $start $end $first_time $last_time]
    }

    set ref_crossings [dict get $record ref_crossings]
    set refs [inside $ref_crossings $start $end]
    set periods [expr {[llength $refs] - 1}]
    if {$periods < $minimum} {
        fail [format "%s window %.6g to %.6g s holds %d whole %s periods, needs %d" \
                  $label $start $end [expr {max($periods, 0)}] $ref_name $minimum]
    }
    set period [expr {([lindex $refs end] - [lindex $refs 0]) / $periods}]

    # Falling crossings are referred to the same ref rising crossings, less
    # half a period, so a duty cycle of exactly 50% gives equal phases.
    set result [dict create period $period whole [list [lindex $refs 0] [lindex $refs end] $periods]]
    foreach {key edge name shift} {out_crossings rising phase 0.0 out_falling falling phase_falling 180.0} {
        set outs [inside [dict get $record $key] $start $end]
        if {[llength $outs] < $periods || [llength $outs] > $periods + 2} {
            fail "$label window has [llength $outs] $edge crossings of $out_name in $periods $ref_name periods"
        }
        set phases {}
        foreach time $outs {
            lappend phases [expr {[crossing_phase $time $ref_crossings $period $names] - $shift}]
        }
        set mean [mean_phase $phases]
        foreach phase $phases {
            set distance [expr {abs([wrap [expr {$phase - $mean}]])}]
            if {$distance > $spread_limit} {
                fail [format "%s window has %s crossings of %s %.3g deg from their mean" \
                          $label $edge $out_name $distance]
            }
        }
        dict set result $name $mean
    }

    # half the peak-to-peak swing of out over the whole periods
    set times [dict get $record times]
    set first [expr {[last_at_or_before $times [lindex $refs 0]] + 1}]
    set last [last_at_or_before $times [lindex $refs end]]
    set swing [lrange [dict get $record out] $first $last]
    if {[llength $swing] < 2} {
        fail "$label window holds fewer than two samples of $out_name"
    }
    dict set result peak [expr {0.5 * ([tcl::mathfunc::max {*}$swing] - [tcl::mathfunc::min {*}$swing])}]
    if {[llength [dict get $record sum]]} {
        dict set result amplitude [fundamental [dict get $record times] [dict get $record sum] \
                                       [lindex $refs 0] [lindex $refs end] $periods]
    }
    return $result
}

# distance of a phase outside [from, to], the short way round
proc phase::excursion {phase from to} {
    set step [wrap [expr {$to - $from}]]
    set offset [wrap [expr {$phase - $from}]]
    if {($step >= 0.0 && $offset >= 0.0 && $offset <= $step)
        || ($step < 0.0 && $offset <= 0.0 && $offset >= $step)} {
        return 0.0
    }
    return [expr {min(abs($offset), abs([wrap [expr {$phase - $to}]]))}]
}

# DNL, INL and codes in place from the phases of all codes
proc phase::linearity {phases} {
    variable in_place_slack

    set count [llength $phases]
    set ideal [expr {360.0 / $count}]
    set phase_0 [lindex $phases 0]
    set dnl_lsb -1.0
    set inl_lsb -1.0
    set in_place 0
    for {set k 0} {$k < $count} {incr k} {
        set phase [lindex $phases $k]
        set next [lindex $phases [expr {($k + 1) % $count}]]

        set dnl [expr {[wrap [expr {$next - $phase}]] / $ideal - 1.0}]
        if {abs($dnl) > $dnl_lsb} {
            set dnl_lsb [expr {abs($dnl)}]
            set dnl_step $k
        }

        set inl [expr {[wrap [expr {$phase - $phase_0 - $k * $ideal}]] / $ideal}]
        if {abs($inl) > $inl_lsb} {
            set inl_lsb [expr {abs($inl)}]
            set inl_code $k
        }
        if {abs($inl) <= 1.0 + $in_place_slack} {
            incr in_place
        }
    }
    return [list dnl_lsb $dnl_lsb inl_lsb $inl_lsb codes_in_place $in_place \
                dnl_worst_step $dnl_step inl_worst_code $inl_code]
}

# ----------------------------------------------------------------------------
# Code sweep
# ----------------------------------------------------------------------------

# Figures of a code sweep, as a list of name and value pairs
proc phase::codes {path options} {
    set count  [dict get $options codes]
    set start  [dict get $options start]
    set step   [dict get $options step]
    set settle [dict get $options settle]
    if {$step <= 0.0 || $settle < 0.0 || $settle >= $step} {
        usage_error "--step must be positive and --settle must lie in \[0, step)"
    }
    set ideal [expr {360.0 / $count}]
    set record [load $path [dict get $options ref] [dict get $options out] [dict get $options sum]]

    # settled windows
    set windows {}
    for {set k 0} {$k < $count} {incr k} {
        set window_start [expr {$start + $k * $step + $settle}]
        set window_end [expr {$start + ($k + 1) * $step}]
        lappend windows [measure $record "code $k" $window_start $window_end 2]
    }
    set phases [lmap window $windows {dict get $window phase}]

    # transitions between codes
    set worst_excursion 0.0
    set ref_crossings [dict get $record ref_crossings]
    for {set k 0} {$k < $count - 1} {incr k} {
        set from [lindex $phases $k]
        set to [lindex $phases $k+1]
        set period [expr {0.5 * ([dict get [lindex $windows $k] period]
                                 + [dict get [lindex $windows $k+1] period])}]
        set low [expr {$start + ($k + 1) * $step}]
        set high [expr {$low + $settle}]
        foreach time [inside [dict get $record out_crossings] $low $high] {
            if {$time <= $low || $time >= $high} {
                continue
            }
            set phase [crossing_phase $time $ref_crossings $period]
            set excursion [expr {[excursion $phase $from $to] / $ideal}]
            set worst_excursion [expr {max($worst_excursion, $excursion)}]
        }
    }

    # figures
    set figures {}
    for {set k 0} {$k < $count} {incr k} {
        lappend figures phase_code$k [lindex $phases $k]
    }
    if {[dict get $options sum] ne ""} {
        set amplitudes [lmap window $windows {dict get $window amplitude}]
        for {set k 0} {$k < $count} {incr k} {
            lappend figures amplitude_code$k [lindex $amplitudes $k]
        }
        set smallest [tcl::mathfunc::min {*}$amplitudes]
        set largest [tcl::mathfunc::max {*}$amplitudes]
        if {$smallest <= 0.0} {
            fail "sum has no fundamental at one code, so the amplitude spread is undefined"
        }
        set spread [expr {20.0 * log10($largest / $smallest)}]
    }
    set linearity [linearity $phases]
    lappend figures dnl_lsb [dict get $linearity dnl_lsb] inl_lsb [dict get $linearity inl_lsb]
    if {[dict get $options sum] ne ""} {
        lappend figures amplitude_spread_db $spread
    }
    lappend figures \
        codes_in_place      [dict get $linearity codes_in_place] \
        worst_excursion_lsb $worst_excursion \
        dnl_worst_step      [dict get $linearity dnl_worst_step] \
        inl_worst_code      [dict get $linearity inl_worst_code]

    # falling edges and duty cycle
    set falling [lmap window $windows {dict get $window phase_falling}]
    set falling_linearity [linearity $falling]
    set duty_error -1.0
    for {set k 0} {$k < $count} {incr k} {
        set error [expr {abs([wrap [expr {[lindex $falling $k] - [lindex $phases $k]}]])}]
        if {$error > $duty_error} {
            set duty_error $error
            set duty_code $k
        }
    }
    lappend figures \
        dnl_falling_lsb        [dict get $falling_linearity dnl_lsb] \
        inl_falling_lsb        [dict get $falling_linearity inl_lsb] \
        dnl_falling_worst_step [dict get $falling_linearity dnl_worst_step] \
        duty_error_deg         $duty_error \
        duty_worst_code        $duty_code

    # output swing
    set peaks [lmap window $windows {dict get $window peak}]
    set weakest [lsearch -exact -real $peaks [tcl::mathfunc::min {*}$peaks]]
    lappend figures out_peak_min_v [lindex $peaks $weakest] out_peak_min_code $weakest
    return $figures
}

# ----------------------------------------------------------------------------
# Wake
# ----------------------------------------------------------------------------

# Time from release to the end of the last ref period in which half the
# peak-to-peak swing of out falls short of 0.9 of its settled value. Periods
# start at the first ref crossing after release and end by the settled
# window's end.
proc phase::output_wake {record release end settled_peak} {
    set threshold [expr {0.9 * $settled_peak}]
    set times [dict get $record times]
    set out [dict get $record out]
    set crossings [inside [dict get $record ref_crossings] $release $end]
    if {[llength $crossings] < 2} {
        fail [format "no whole ref period between release at %.6g s and %.6g s" $release $end]
    }
    set awake [lindex $crossings 0]
    foreach start [lrange $crossings 0 end-1] stop [lrange $crossings 1 end] {
        set first [expr {[last_at_or_before $times $start] + 1}]
        set last [last_at_or_before $times $stop]
        set swing [lrange $out $first $last]
        if {[llength $swing] < 2} {
            fail [format "ref period from %.6g s holds fewer than two samples of out" $start]
        }
        set peak [expr {0.5 * ([tcl::mathfunc::max {*}$swing] - [tcl::mathfunc::min {*}$swing])}]
        if {$peak < $threshold} {
            set awake $stop
        }
    }
    return [expr {$awake - $release}]
}

# Figures of a power-down release, as a list of name and value pairs
proc phase::wake {path options} {
    set release [dict get $options release]
    lassign [dict get $options settled] settled_start settled_end
    set ideal [expr {360.0 / [dict get $options codes]}]
    set record [load $path [dict get $options ref] [dict get $options out] [dict get $options sum]]

    # one whole ref period ending at or before release + at
    set target [expr {$release + [dict get $options at]}]
    if {$target < [dict get $record first_time] || $target > [dict get $record last_time]} {
        fail [format "wake time %.6g s is outside the data (%.6g to %.6g s)" $target \
                  [dict get $record first_time] [dict get $record last_time]]
    }
    set ref_crossings [dict get $record ref_crossings]
    set index [last_at_or_before $ref_crossings $target]
    if {$index < 1} {
        fail [format "no whole ref period ends before %.6g s" $target]
    }
    set early [measure $record "wake" [lindex $ref_crossings $index-1] [lindex $ref_crossings $index] 1]
    set settled [measure $record "settled" [expr {$release + $settled_start}] \
                     [expr {$release + $settled_end}] 2]

    set error [expr {abs([wrap [expr {[dict get $early phase] - [dict get $settled phase]}]]) / $ideal}]
    set figures [list phase_error_lsb $error \
                     out_wake_ns [expr {1e9 * [output_wake $record $release \
                                                   [expr {$release + $settled_end}] [dict get $settled peak]]}]]
    if {[dict get $options sum] ne ""} {
        if {[dict get $settled amplitude] <= 0.0} {
            fail "sum has no fundamental in the settled window"
        }
        lappend figures amplitude_ratio [expr {[dict get $early amplitude] / [dict get $settled amplitude]}]
    }
    return $figures
}

# ----------------------------------------------------------------------------
# Supply sensitivity
# ----------------------------------------------------------------------------

# Output delay and summing-node amplitude against the supply along a slow
# ramp, as least-squares slopes over consecutive windows: picoseconds of
# delay and percent of the mean amplitude for 10 mV. The supply of a window
# is its value at the window's middle, so the ramp must be linear there.
proc phase::supply {path options} {
    set count [dict get $options windows]
    set start [dict get $options start]
    set step  [dict get $options step]
    if {$step <= 0.0} {
        usage_error "--step must be positive"
    }
    set column [dict get $options supply]
    set record [load $path [dict get $options ref] [dict get $options out] [dict get $options sum] [list $column]]
    set supply [dict get $record extra $column]

    set volts {}
    set delays {}
    set amplitudes {}
    set previous {}
    for {set k 0} {$k < $count} {incr k} {
        set low [expr {$start + $k * $step}]
        set window [measure $record "window $k" $low [expr {$low + $step}] 2]
        set phase [dict get $window phase]
        if {$previous ne ""} {
            set phase [expr {$previous + [wrap [expr {$phase - $previous}]]}]
        }
        set previous $phase
        lappend volts [value_at [dict get $record times] $supply [expr {$low + 0.5 * $step}]]
        lappend delays [expr {$phase / 360.0 * [dict get $window period]}]
        lappend amplitudes [dict get $window amplitude]
    }

    set mean_volts [expr {[tcl::mathop::+ {*}$volts] / $count}]
    set spread 0.0
    foreach volt $volts {
        set spread [expr {$spread + ($volt - $mean_volts) ** 2}]
    }
    set range [expr {[tcl::mathfunc::max {*}$volts] - [tcl::mathfunc::min {*}$volts]}]
    if {$range < 1e-3} {
        fail [format "the supply moves by only %.3g V across the windows, too little for a slope" $range]
    }
    set mean_amplitude [expr {[tcl::mathop::+ {*}$amplitudes] / $count}]
    if {$mean_amplitude <= 0.0} {
        fail "sum has no fundamental along the ramp"
    }
    set figures {}
    foreach {name values scale} [list phase_ps_per_10mv $delays 1e12 \
                                     amplitude_percent_per_10mv $amplitudes [expr {100.0 / $mean_amplitude}]] {
        set mean [expr {[tcl::mathop::+ {*}$values] / $count}]
        set moment 0.0
        foreach volt $volts value $values {
            set moment [expr {$moment + ($volt - $mean_volts) * ($value - $mean)}]
        }
        lappend figures $name [expr {0.01 * $scale * $moment / $spread}]
    }
    lappend figures supply_low_v [tcl::mathfunc::min {*}$volts] supply_high_v [tcl::mathfunc::max {*}$volts]
    return $figures
}

# ----------------------------------------------------------------------------
# Quadrature
# ----------------------------------------------------------------------------

# Quadrature error of q against i on each edge, and the fundamental of both
# against each other and the nominal swing, as name and value pairs
proc phase::quadrature {path options} {
    set nominal [dict get $options nominal]
    if {$nominal <= 0.0} {
        usage_error "--nominal must be positive"
    }
    set start [dict get $options start]
    set end   [dict get $options end]
    set i     [dict get $options i]
    set q     [dict get $options q]
    set waves [read_waves $path [list $i $q]]
    set times [dict get $waves time]

    # Falling edges are measured as the rising edges of the inverted pair, so
    # that q's falling crossings are referred to i's own falling crossings
    # and a duty-cycle error of i does not read as a quadrature error.
    set errors {}
    foreach {edge sign prefix} {rising 1.0 "" falling -1.0 -} {
        set record [record $times \
                        [lmap value [dict get $waves $i] {expr {$sign * $value}}] \
                        [lmap value [dict get $waves $q] {expr {$sign * $value}}] \
                        [list $prefix$i $prefix$q]]
        set window [measure $record "quadrature $edge" $start $end 2]
        dict set errors $edge [wrap [expr {[dict get $window phase] - 90.0}]]
        if {$edge eq "rising"} {
            lassign [dict get $window whole] first last periods
        }
    }

    # fundamental over the whole periods of i, peak to peak
    set amplitudes {}
    foreach name [list $i $q] {
        set amplitude [expr {2.0 * [fundamental $times [dict get $waves $name] $first $last $periods]}]
        if {$amplitude <= 0.0} {
            fail "$name has no fundamental in the window"
        }
        lappend amplitudes $amplitude
    }
    lassign $amplitudes amplitude_i amplitude_q
    set amplitude_errors [lmap amplitude $amplitudes {expr {abs(20.0 * log10($amplitude / $nominal))}}]

    return [list \
        quad_error_deg         [tcl::mathfunc::max {*}[lmap error [dict values $errors] {expr {abs($error)}}]] \
        quad_error_rising_deg  [dict get $errors rising] \
        quad_error_falling_deg [dict get $errors falling] \
        amplitude_i_mv         [expr {1e3 * $amplitude_i}] \
        amplitude_q_mv         [expr {1e3 * $amplitude_q}] \
        imbalance_db           [expr {abs(20.0 * log10($amplitude_q / $amplitude_i))}] \
        amplitude_error_db     [tcl::mathfunc::max {*}$amplitude_errors]]
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

# Parses options against a dict of option name to {value count, kind}.
proc phase::parse_options {arguments table defaults} {
    set options $defaults
    while {[llength $arguments]} {
        set arguments [lassign $arguments flag]
        set name [string range $flag 2 end]
        if {[string range $flag 0 1] ne "--" || ![dict exists $table $name]} {
            usage_error "unknown option '$flag'"
        }
        lassign [dict get $table $name] count kind
        if {[llength $arguments] < $count} {
            usage_error "$flag needs $count value(s)"
        }
        set values [lrange $arguments 0 $count-1]
        set arguments [lrange $arguments $count end]
        foreach value $values {
            if {$kind eq "number" && ![string is double -strict $value]} {
                usage_error "$flag takes a number, not '$value'"
            }
            if {$kind eq "count" && (![string is integer -strict $value] || $value < 2)} {
                usage_error "$flag takes a whole number of codes of 2 or more, not '$value'"
            }
        }
        dict set options $name [expr {$count == 1 ? [lindex $values 0] : $values}]
    }
    dict for {name value} $options {
        if {$value eq "required"} {
            usage_error "--$name is required"
        }
    }
    return $options
}

proc phase::run {arguments} {
    if {[llength $arguments] < 2} {
        usage_error "mode and file are required"
    }
    set arguments [lassign $arguments mode path]
    set common {ref {1 name} out {1 name} sum {1 name} codes {1 count}}
    switch -- $mode {
        codes {
            set table [dict merge $common {start {1 number} step {1 number} settle {1 number}}]
            set defaults {ref required out required sum "" codes 32
                          start required step required settle required}
            return [codes $path [parse_options $arguments $table $defaults]]
        }
        wake {
            set table [dict merge $common {release {1 number} at {1 number} settled {2 number}}]
            set defaults {ref required out required sum "" codes 32
                          release required at required settled required}
            return [wake $path [parse_options $arguments $table $defaults]]
        }
        supply {
            set table [dict merge $common {supply {1 name} start {1 number} step {1 number} windows {1 count}}]
            set defaults {ref required out required sum required supply required codes 32
                          start required step required windows required}
            return [supply $path [parse_options $arguments $table $defaults]]
        }
        quadrature {
            set table {i {1 name} q {1 name} start {1 number} end {1 number} nominal {1 number}}
            set defaults {i required q required start required end required nominal 0.3}
            return [quadrature $path [parse_options $arguments $table $defaults]]
        }
        default {
            usage_error "unknown mode '$mode'"
        }
    }
}

# Prints every figure only once all of them are known, so a failure leaves
# no partial result behind.
proc phase::main {arguments} {
    if {[catch {run $arguments} result options]} {
        puts stderr "phase.tcl: error: $result"
        switch -- [dict get $options -errorcode] {
            PHASE_USAGE {
                puts stderr [usage]
                exit 2
            }
            PHASE {}
            default {
                puts stderr [dict get $options -errorinfo]
            }
        }
        exit 1
    }
    foreach {name value} $result {
        puts [format "%s = %.6g" $name $value]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    phase::main $::argv
}
