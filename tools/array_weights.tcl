#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# array_weights.tcl  linearity and spread of the AC code weights
# ----------------------------------------------------------------------------

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools phase.tcl]

namespace eval weights {
    variable codes 32
    variable degrees_per_radian [expr {180.0 / acos(-1.0)}]
}

proc weights::fail {message} {
    return -code error -errorcode WEIGHTS $message
}

proc weights::read_text {path} {
    if {![file exists $path]} {
        fail "no such file: $path"
    }
    if {[catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# ----------------------------------------------------------------------------
# Code table of the decoder
# ----------------------------------------------------------------------------

# Control word of every code, from the case arms of the decoder. The
# default arm holds the one code not listed.
proc weights::code_table {path} {
    variable codes

    set table [dict create]
    set fallback ""
    foreach line [split [read_text $path] \n] {
        if {[regexp {^\s*5'd(\d+)\s*:\s*ctrl_next\s*=\s*16'h([0-9a-fA-F]{4})\s*;} $line -> code hex]} {
            dict set table [scan $code %d] [scan $hex %x]
        } elseif {[regexp {^\s*default\s*:\s*ctrl_next\s*=\s*16'h([0-9a-fA-F]{4})\s*;} $line -> hex]} {
            set fallback [scan $hex %x]
        }
    }
    set missing {}
    for {set code 0} {$code < $codes} {incr code} {
        if {![dict exists $table $code]} {
            lappend missing $code
        }
    }
    if {[llength $missing] == 1 && $fallback ne ""} {
        dict set table [lindex $missing 0] $fallback
    } elseif {[llength $missing] > 0} {
        fail "$path: no control word for codes $missing"
    }
    return $table
}

# ----------------------------------------------------------------------------
# Weights written by the deck
# ----------------------------------------------------------------------------

# Returns a dict of code to {word real imaginary}. Every code must appear
# once, with a whole control word and finite parts.
proc weights::read_weights {path} {
    variable codes

    set rows [dict create]
    set header ""
    set line_number 0
    foreach line [split [read_text $path] \n] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {$header eq ""} {
            set header $fields
            if {$header ne {code word real imag}} {
                fail "$path line $line_number: header must be 'code word real imag', found '$line'"
            }
            continue
        }
        if {[llength $fields] != 4} {
            fail "$path line $line_number: [llength $fields] fields where the header has 4"
        }
        foreach field $fields {
            if {![string is double -strict $field] || abs($field) > 1e300} {
                fail "$path line $line_number: '$field' is not a finite number"
            }
        }
        lassign $fields code word real imaginary
        if {$code != round($code) || $code < 0 || $code >= $codes} {
            fail "$path line $line_number: code $code is not one of 0 to [expr {$codes - 1}]"
        }
        set code [expr {int($code)}]
        if {$word != round($word) || $word < 0 || $word > 0xffff} {
            fail "$path line $line_number: control word $word is not a 16-bit whole number"
        }
        if {[dict exists $rows $code]} {
            fail "$path line $line_number: code $code appears twice"
        }
        dict set rows $code [list [expr {int($word)}] $real $imaginary]
    }
    if {$header eq ""} {
        fail "$path: no header line"
    }
    set missing {}
    for {set code 0} {$code < $codes} {incr code} {
        if {![dict exists $rows $code]} {
            lappend missing $code
        }
    }
    if {[llength $missing]} {
        fail "$path: no weight for codes $missing"
    }
    return $rows
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

# Phase is the lag of each weight behind code 0's, so that it grows with
# the code as the transient sweep's does. Returns name and value pairs.
proc weights::figures {rows table} {
    variable codes
    variable degrees_per_radian

    set angles {}
    set gains {}
    for {set code 0} {$code < $codes} {incr code} {
        lassign [dict get $rows $code] word real imaginary
        set expected [dict get $table $code]
        if {$word != $expected} {
            fail [format "code %d ran with controls 0x%04x where the decoder holds 0x%04x" \
                      $code $word $expected]
        }
        set gain [expr {hypot($real, $imaginary)}]
        if {$gain <= 0.0} {
            fail "code $code has no weight at the summing node"
        }
        lappend gains $gain
        lappend angles [expr {$degrees_per_radian * atan2($imaginary, $real)}]
    }

    set phases {}
    foreach angle $angles {
        set lag [expr {[lindex $angles 0] - $angle}]
        lappend phases [expr {$lag - 360.0 * floor($lag / 360.0)}]
    }
    set linearity [phase::linearity $phases]
    set spread [expr {20.0 * log10([tcl::mathfunc::max {*}$gains] / [tcl::mathfunc::min {*}$gains])}]

    set figures {}
    for {set code 0} {$code < $codes} {incr code} {
        lappend figures weight_phase_code$code [lindex $phases $code]
    }
    for {set code 0} {$code < $codes} {incr code} {
        lappend figures weight_gain_code$code [lindex $gains $code]
    }
    lappend figures \
        weights_dnl_lsb        [dict get $linearity dnl_lsb] \
        weights_inl_lsb        [dict get $linearity inl_lsb] \
        weights_spread_db      $spread \
        weights_codes_in_place [dict get $linearity codes_in_place] \
        weights_dnl_worst_step [dict get $linearity dnl_worst_step] \
        weights_inl_worst_code [dict get $linearity inl_worst_code]
    return $figures
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

# The weights default to the sign-off run's folder and the table to the
# decoder's source.
proc weights::run {arguments} {
    if {[llength $arguments] > 2} {
        return -code error -errorcode WEIGHTS_USAGE "too many arguments"
    }
    lassign $arguments path table_path
    if {$path eq ""} {
        if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
            return -code error -errorcode WEIGHTS_USAGE "SIGNOFF_DIR is not set and no file was given"
        }
        set path [file join $::env(SIGNOFF_DIR) array_weights.txt]
    }
    if {$table_path eq ""} {
        set table_path [file join $::root rtl rotator_logic.sv]
    }
    return [figures [read_weights $path] [code_table $table_path]]
}

# Prints every figure only once all of them are known, so a failure leaves
# no partial result behind.
proc weights::main {arguments} {
    if {[catch {run $arguments} result options]} {
        puts stderr "array_weights.tcl: error: $result"
        switch -- [dict get $options -errorcode] {
            WEIGHTS_USAGE {
                puts stderr "usage: array_weights.tcl \[WEIGHTS \[DECODER.sv\]\]"
                exit 2
            }
            WEIGHTS {}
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
    weights::main $::argv
}
