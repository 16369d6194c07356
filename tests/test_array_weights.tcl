#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# test_array_weights.tcl  known answers and failures of tools/array_weights.tcl
# ----------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
set tool [file join $root tools array_weights.tcl]
source [file join $root tests harness.tcl]

# ----------------------------------------------------------------------------
# Case files
# ----------------------------------------------------------------------------

close [file tempfile scratch]
file delete $scratch
set folder [file join [file dirname $scratch] array_weights_[pid]]
file mkdir $folder

proc write_file {name lines} {
    global folder
    set path [file join $folder $name]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

proc word_of {code} {
    return [expr {($code * 2053 + 7) & 0xffff}]
}

# a decoder with code 31 in its default arm
proc table_lines {{skip -1}} {
    set lines {"    always_comb" "        case (code_q)"}
    for {set code 0} {$code < 31} {incr code} {
        if {$code != $skip} {
            lappend lines [format "            5'd%d: ctrl_next = 16'h%04x;" $code [word_of $code]]
        }
    }
    lappend lines [format "            default: ctrl_next = 16'h%04x;" [word_of 31]] "        endcase"
    return $lines
}

# Weight rows with a lag of 11.25 deg a code plus errors in LSB, turned by
# an offset that code 0 takes away. direction -1 makes the weights lead.
proc weight_rows {errors gains {direction 1} {offset 37.0}} {
    set radians [expr {acos(-1.0) / 180.0}]
    set rows {"code word real imag"}
    for {set code 0} {$code < 32} {incr code} {
        set lag [expr {11.25 * ($code + [lindex $errors $code])}]
        set angle [expr {$radians * ($offset - $direction * $lag)}]
        set gain [lindex $gains $code]
        lappend rows [format "%d %d %.9g %.9g" $code [word_of $code] \
                          [expr {$gain * cos($angle)}] [expr {$gain * sin($angle)}]]
    }
    return $rows
}

set errors [lrepeat 32 0.0]
lset errors 8 0.4
set gains [lrepeat 32 0.4]
lset gains 20 0.2

set table   [write_file decoder.sv [table_lines]]
set known   [write_file known.txt [weight_rows $errors $gains]]
set leading [write_file leading.txt [weight_rows [lrepeat 32 0.0] $gains -1]]

# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

case known_phases {
    set result [figures $known $table]
    for {set code 0} {$code < 32} {incr code} {
        expect_figure $result weight_phase_code$code \
            [expr {11.25 * ($code + [lindex $errors $code])}] 1e-4
    }
}

case known_linearity {
    set result [figures $known $table]
    expect_figure $result weights_dnl_lsb        0.4 1e-5
    expect_figure $result weights_inl_lsb        0.4 1e-5
    expect_figure $result weights_dnl_worst_step 7   0
    expect_figure $result weights_inl_worst_code 8   0
    expect_figure $result weights_codes_in_place 32  0
}

case known_gains {
    set result [figures $known $table]
    expect_figure $result weight_gain_code0  0.4 1e-6
    expect_figure $result weight_gain_code20 0.2 1e-6
    expect_figure $result weights_spread_db [expr {20.0 * log10(2.0)}] 1e-4
}

# Weights that lead step by -1 LSB each.
case rotation_sense {
    set result [figures $leading $table]
    expect_figure $result weights_dnl_lsb   2.0  1e-5
    expect_figure $result weight_phase_code8 270.0 1e-4
}

case default_folder {
    set ::env(SIGNOFF_DIR) $folder
    file copy -force $known [file join $folder array_weights.txt]
    set result [figures "" $table]
    unset ::env(SIGNOFF_DIR)
    expect_figure $result weights_dnl_lsb 0.4 1e-5
}

case decoder_table {
    load_tool
    set decoder [call weights::code_table [file join $root rtl rotator_logic.sv]]
    expect_equal "code 0"  [format 0x%04x [dict get $decoder 0]]  0x770f
    expect_equal "code 8"  [format 0x%04x [dict get $decoder 8]]  0x0f77
    expect_equal "code 31" [format 0x%04x [dict get $decoder 31]] 0x860e
    expect_equal "codes"   [dict size $decoder] 32
}

# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------

set rows [weight_rows $errors $gains]

case missing_file {
    expect_failure {no such file} [file join $folder absent.txt] $table
}

case missing_code {
    expect_failure {no weight for codes 17} \
        [write_file short.txt [lreplace $rows 18 18]] $table
}

case garbled_number {
    expect_failure {'0\.3x' is not a finite number} \
        [write_file garbled.txt [lreplace $rows 5 5 "4 [word_of 4] 0.3x 0.1"]] $table
}

case short_row {
    expect_failure {3 fields} \
        [write_file row.txt [lreplace $rows 5 5 "4 [word_of 4] 0.3"]] $table
}

case repeated_code {
    expect_failure {code 3 appears twice} \
        [write_file twice.txt [lreplace $rows 5 5 [lindex $rows 4]]] $table
}

case wrong_header {
    expect_failure {header} [write_file header.txt [lrange $rows 1 end]] $table
}

case empty_file {
    expect_failure {no header} [write_file empty.txt {}] $table
}

case wrong_controls {
    set row [lreplace [lindex $rows 10] 1 1 [expr {[word_of 9] ^ 0x0100}]]
    expect_failure {code 9 ran with controls} [write_file controls.txt [lreplace $rows 10 10 $row]] $table
}

case no_weight {
    expect_failure {code 12 has no weight} \
        [write_file zero.txt [lreplace $rows 13 13 "12 [word_of 12] 0 0"]] $table
}

case incomplete_table {
    expect_failure {no control word for codes 5 31} $known \
        [write_file incomplete.sv [lsearch -all -inline -not [table_lines 5] *default*]]
}

case no_folder {
    unset -nocomplain ::env(SIGNOFF_DIR)
    expect_failure {SIGNOFF_DIR is not set}
}

file delete -force $folder
finish
