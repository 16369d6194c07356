#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# run_reset.tcl  reset test on the gate netlist
# ----------------------------------------------------------------------------

package require Tcl 8.6

source [file join [file dirname [info script]] simulate.tcl]

set work [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "build/logic_tb"}]
set gate build/logic/rotator_logic.v
if {![file isfile $gate]} {
    fail "no gate netlist $gate (make logic)"
}
file mkdir $work

set figures [simulate $work reset rotator_reset_tb [list tb/rotator_reset_tb.sv $gate] {} \
    {unknown_before_pd instants on_in_pd unknown_outputs}]

# A start that is already known would prove nothing.
if {[dict get $figures unknown_before_pd] == 0} {
    fail "the controls were known before pd, so the flip-flops did not start unknown"
}
dict for {name value} $figures {
    puts "$name = $value"
}
