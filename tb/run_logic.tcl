#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# run_logic.tcl  logic testbench on the RTL and the gate netlist
# ----------------------------------------------------------------------------

package require Tcl 8.6

source [file join [file dirname [info script]] simulate.tcl]

set work [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "build/logic_tb"}]
set gate build/logic/rotator_logic.v
if {![file isfile $gate]} {
    fail "no gate netlist $gate (make logic)"
}
file mkdir $work

set sources {
    rtl  rtl/rotator_logic.sv
    gate build/logic/rotator_logic.v
}

set total 0
foreach {view netlist} $sources {
    set figures [simulate $work logic_$view rotator_logic_tb \
        [list tb/rotator_logic_tb.sv $netlist] {} failures]
    set count [dict get $figures failures]
    puts "failures_$view = $count"
    incr total $count
}
puts "failures = $total"
