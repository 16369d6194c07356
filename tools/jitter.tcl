#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# jitter.tcl  added jitter from summing-node noise and slope
# ----------------------------------------------------------------------------

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools phase.tcl]

namespace eval jitter {
    # The sources of every device must add up to the total within this
    # share, or the summary was read wrongly.
    variable closure 0.01

    # noise sources of the r3_cmc model, the kit's rppd
    variable resistor_pattern {_(body thermal noise|body 1/f noise|end [0-9]+ resistance thermal noise|end [0-9]+ parasitic shot noise)$}

    variable number_pattern {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
}

proc jitter::fail {message} {
    return -code error -errorcode JITTER $message
}

# ----------------------------------------------------------------------------
# Noise summary
# ----------------------------------------------------------------------------

# Reads the output of 'print all' in the integrated noise plot. Returns the
# total (V rms) and the rms of the kit's poly resistors alone.
proc jitter::read_noise {path} {
    variable number_pattern
    variable resistor_pattern
    variable closure

    if {[catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel

    set entries {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^(\S.*?) = (\S+)$} $line -> name value]} {
            fail "$path line $line_number: cannot read '$line'"
        }
        if {![regexp $number_pattern $value] || abs($value) > 1e300} {
            fail "$path line $line_number: $name is '$value', not a number"
        }
        if {[string match onoise_total* $name]} {
            lappend entries $name $value
        }
    }

    set totals [lmap {name value} $entries {expr {$name eq "onoise_total" ? $value : [continue]}}]
    if {[llength $totals] != 1} {
        fail "$path: [llength $totals] onoise_total lines, expected one"
    }
    set total [lindex $totals 0]
    if {$total <= 0.0} {
        fail "$path: onoise_total is $total"
    }

    # A device's own line is the prefix of its sources' lines. Its value is
    # not used, because ngspice labels it wrongly for OSDI devices.
    set parents [dict create]
    foreach {name value} $entries {
        set end [string length $name]
        while {[set end [string last _ $name $end-1]] > 0} {
            dict set parents [string range $name 0 $end-1] 1
        }
    }
    set power 0.0
    set resistor_power 0.0
    foreach {name value} $entries {
        if {$name eq "onoise_total" || [dict exists $parents $name]} {
            continue
        }
        set power [expr {$power + $value * $value}]
        if {[regexp $resistor_pattern $name]} {
            set resistor_power [expr {$resistor_power + $value * $value}]
        }
    }
    if {abs(sqrt($power) - $total) > $closure * $total} {
        fail [format "%s: the sources add up to %.4g V, onoise_total is %.4g V" $path [expr {sqrt($power)}] $total]
    }
    return [dict create total $total resistor [expr {sqrt($resistor_power)}]]
}

# ----------------------------------------------------------------------------
# Slope at the crossings
# ----------------------------------------------------------------------------

# Mean magnitude of the slope (V/s) at the rising and falling zero crossings
# inside [from, to], each from the two samples around it.
proc jitter::slope {path column from to} {
    set waves [phase::read_waves $path [list $column]]
    set times [dict get $waves time]
    set values [dict get $waves $column]

    set slopes {}
    foreach direction {1 -1} {
        set found 0
        set previous_time [lindex $times 0]
        set previous_value [lindex $values 0]
        foreach time [lrange $times 1 end] value [lrange $values 1 end] {
            set crossing [expr {$direction * $previous_value < 0.0 && $direction * $value >= 0.0}]
            if {$crossing && $previous_time >= $from && $time <= $to && $time > $previous_time} {
                lappend slopes [expr {abs($value - $previous_value) / ($time - $previous_time)}]
                incr found
            }
            set previous_time $time
            set previous_value $value
        }
        if {$found < 2} {
            fail [format "%s: %d %s crossings of %s between %.6g and %.6g s, needs 2" $path $found \
                      [expr {$direction > 0 ? "rising" : "falling"}] $column $from $to]
        }
    }
    return [expr {[tcl::mathop::+ {*}$slopes] / [llength $slopes]}]
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

proc jitter::window {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set words [regexp -all -inline {\S+} [read $channel]]
    close $channel
    if {[llength $words] != 4 || [lindex $words 0] ne "--from" || [lindex $words 2] ne "--to"
        || ![string is double -strict [lindex $words 1]] || ![string is double -strict [lindex $words 3]]
        || [lindex $words 3] <= [lindex $words 1]} {
        fail "$path: expected '--from T0 --to T1', found '[join $words { }]'"
    }
    return [list [lindex $words 1] [lindex $words 3]]
}

# Noise and jitter of code 0 and the weakest code with every clock input at
# its common mode, and of code 0 at its own crossing (Q at its peak).
proc jitter::figures {folder} {
    lassign [window [file join $folder noise.window]] from to

    set figures {}
    set worst -1.0
    foreach code {0 23} {
        set slope($code) [slope [file join $folder sum_code$code.txt] sum $from $to]
        set noise [read_noise [file join $folder noise_code$code.log]]
        set jitter [expr {[dict get $noise total] / $slope($code)}]
        lappend figures \
            noise_code${code}_uv        [expr {1e6 * [dict get $noise total]}] \
            slope_code${code}_mv_per_ps [expr {1e-9 * $slope($code)}] \
            jitter_code${code}_fs       [expr {1e15 * $jitter}] \
            rppd_share_code${code}_pct  [expr {100.0 * ([dict get $noise resistor] / [dict get $noise total]) ** 2}]
        if {$jitter > $worst} {
            set worst $jitter
            set worst_code $code
        }
    }

    set noise [read_noise [file join $folder noise_code0_qpeak.log]]
    lappend figures \
        noise_code0_qpeak_uv       [expr {1e6 * [dict get $noise total]}] \
        jitter_code0_qpeak_fs      [expr {1e15 * [dict get $noise total] / $slope(0)}] \
        rppd_share_code0_qpeak_pct [expr {100.0 * ([dict get $noise resistor] / [dict get $noise total]) ** 2}] \
        jitter_fs                  [expr {1e15 * $worst}] \
        jitter_worst_code          $worst_code
    return $figures
}

# The folder is the bench's run folder, from SIGNOFF_DIR unless given.
proc jitter::main {arguments} {
    if {[llength $arguments] > 1} {
        puts stderr "usage: jitter.tcl \[RUN_FOLDER\]"
        exit 2
    }
    if {[llength $arguments] == 1} {
        set folder [lindex $arguments 0]
    } elseif {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set folder $::env(SIGNOFF_DIR)
    } else {
        puts stderr "jitter.tcl: error: no run folder given and SIGNOFF_DIR is not set"
        exit 2
    }
    if {[catch {figures $folder} result options]} {
        puts stderr "jitter.tcl: error: $result"
        if {[lindex [dict get $options -errorcode] 0] ni {JITTER PHASE}} {
            puts stderr [dict get $options -errorinfo]
        }
        exit 1
    }
    foreach {name value} $result {
        puts [format "%s = %.6g" $name $value]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    jitter::main $::argv
}
