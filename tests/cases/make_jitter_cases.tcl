#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# make_jitter_cases.tcl  synthetic noise runs for the jitter tests
# ----------------------------------------------------------------------------

# output folder, by default this one
set here [file dirname [file normalize [info script]]]
if {[llength $argv]} {
    set here [lindex $argv 0]
}
set pi [expr {acos(-1.0)}]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc write_file {folder name text} {
    file mkdir $folder
    set channel [open [file join $folder $name] w]
    puts -nonewline $channel $text
    close $channel
}

# 5 GHz sine of the given peak amplitude, 2 ps samples over 1 ns, phase
# chosen so that no crossing falls on a sample
proc sine {amplitude} {
    global pi
    set lines [list " time sum"]
    for {set step 0} {$step <= 500} {incr step} {
        set time [expr {$step * 2e-12}]
        set value [expr {$amplitude * sin(2.0 * $pi * 5e9 * $time + 0.3)}]
        lappend lines [format " %.10e % .10e" $time $value]
    }
    return "[join $lines \n]\n"
}

# A noise summary as 'print all' writes it. Each device line carries a
# value that is not its total, as ngspice prints it for OSDI devices.
proc summary {total resistor transistor} {
    set lines [list \
        "inoise_total = 1.0000000000e-03" \
        "inoise_total_n.x1.nr1 = 5.0000000000e-04" \
        [format "onoise_total = %.10e" $total] \
        "onoise_total_n.x1.nr1 = 9.9000000000e-04" \
        "onoise_total_n.x1.nr1_body 1/f noise = 0.0000000000e+00" \
        [format "onoise_total_n.x1.nr1_body thermal noise = %.10e" $resistor] \
        "onoise_total_n.x1.nr1_end 1 parasitic shot noise = 0.0000000000e+00" \
        "onoise_total_n.x1.nr1_end 1 resistance thermal noise = 0.0000000000e+00" \
        "onoise_total_n.x2.nsg13_lv_nmos = 8.8000000000e-04" \
        "onoise_total_n.x2.nsg13_lv_nmos_flicker = 0.0000000000e+00" \
        "onoise_total_n.x2.nsg13_lv_nmos_flicker = 0.0000000000e+00" \
        [format "onoise_total_n.x2.nsg13_lv_nmos_idid = %.10e" $transistor] \
        "onoise_total_n.x2.nsg13_lv_nmos_igig = 0.0000000000e+00"]
    return "[join $lines \n]\n"
}

# one complete run folder, then the changes of a case
proc write_run {name amplitude_0 amplitude_23 noise_0 noise_23 noise_peak {changes {}}} {
    global here
    set folder [file join $here $name]
    file delete -force $folder
    set files [dict create \
        noise.window         "--from 2e-10 --to 9e-10\n" \
        sum_code0.txt        [sine $amplitude_0] \
        sum_code23.txt       [sine $amplitude_23] \
        noise_code0.log      [summary {*}$noise_0] \
        noise_code23.log     [summary {*}$noise_23] \
        noise_code0_qpeak.log [summary {*}$noise_peak]]
    dict for {file text} $changes {
        if {$text eq "missing"} {
            dict unset files $file
        } else {
            dict set files $file $text
        }
    }
    dict for {file text} $files {
        write_file $folder $file $text
    }
}

# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

# total, resistor, transistor (V rms); resistor and transistor add up in power
set noise_3 {3.0e-4 2.4e-4 1.8e-4}
set noise_2 {2.0e-4 1.2e-4 1.6e-4}
set noise_4 {4.0e-4 0.0 4.0e-4}

# code 0 worst, then code 23 worst
write_run jitter_first 0.05 0.04 $noise_3 $noise_2 $noise_4
write_run jitter_last  0.05 0.04 $noise_2 $noise_3 $noise_4

# inputs that must fail
write_run jitter_missing_log 0.05 0.04 $noise_3 $noise_2 $noise_4 {noise_code23.log missing}
write_run jitter_nan_total 0.05 0.04 $noise_3 $noise_2 $noise_4 \
    [dict create noise_code0.log [string map {"onoise_total = 3.0000000000e-04" "onoise_total = nan"} [summary {*}$noise_3]]]
write_run jitter_garbled 0.05 0.04 $noise_3 $noise_2 $noise_4 \
    [dict create noise_code23.log "[summary {*}$noise_2]onoise_total_n.x3 is 1e-5\n"]
write_run jitter_open_sum 0.05 0.04 $noise_3 $noise_2 $noise_4 \
    [dict create noise_code0.log [summary 3.0e-4 1.0e-4 1.0e-4]]
write_run jitter_flat_sum 0.05 0.0 $noise_3 $noise_2 $noise_4
write_run jitter_bad_window 0.05 0.04 $noise_3 $noise_2 $noise_4 \
    [dict create noise.window "--from 9e-10 --to 2e-10\n"]
