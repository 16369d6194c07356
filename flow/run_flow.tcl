#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# run_flow.tcl  OpenROAD flow and corner timing of the control logic
# ----------------------------------------------------------------------------

package require Tcl 8.6

source [file join [file dirname [info script]] .. tb simulate.tcl]

# Runs a command with its output into a log; fails with the log's tail.
proc run_logged {log args} {
    if {[catch {exec {*}$args > $log 2>@1} message]} {
        set lines [split [string trim [read_text $log]] \n]
        puts stderr [join [lrange $lines end-30 end] \n]
        fail "[lindex $args 0] failed ($message), see $log"
    }
}

set root     [pwd]
if {[llength $argv]} {
    set run [file join $root [lindex $argv 0]]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set run [file join $root $env(SIGNOFF_DIR) flow]
} else {
    set run [file join $root build flow]
}
set config   [file join $root flow config.mk]
set sdc      [file join $root flow constraint.sdc]
set pdk      [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set cells    [file join $pdk ihp-sg13g2 libs.ref sg13g2_stdcell]
set design   rotator_control
set results  [file join $run results ihp-sg13g2 $design base]

if {![info exists env(FLOW_HOME)] || ![file isfile $env(FLOW_HOME)/Makefile]} {
    fail "FLOW_HOME does not hold the OpenROAD flow scripts"
}
foreach tool {openroad sta iverilog vvp yosys} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not installed"
    }
}

# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------

file delete -force $run
file mkdir $run
run_logged [file join $run flow.log] \
    make -C $run -f $env(FLOW_HOME)/Makefile DESIGN_CONFIG=$config WORK_HOME=$run \
    [file join $results 6_final.v]

foreach name {6_final.v 6_final.spef 6_final.odb} {
    if {![file isfile [file join $results $name]]} {
        fail "the flow left no $name"
    }
}

# ----------------------------------------------------------------------------
# Route violations and the clock stop
# ----------------------------------------------------------------------------

set metrics [read_text [file join $run logs ihp-sg13g2 $design base 5_2_route.json]]
if {![regexp {"detailedroute__route__drc_errors":\s*(\d+)} $metrics -> violations]} {
    fail "no violation count in the router's metrics"
}

# The clock stop NAND must be the only cell on code_clk.
set netlist [read_text [file join $results 6_final.v]]
set code_clk_loads [regexp -all {\.\w+\s*\(\s*code_clk\s*\)} $netlist]

# ----------------------------------------------------------------------------
# Timing at each corner alone
# ----------------------------------------------------------------------------

set corners {
    slow sg13g2_stdcell_slow_1p08V_125C.lib
    fast sg13g2_stdcell_fast_1p32V_m40C.lib
}

set slack [dict create]
foreach {corner library} $corners {
    set script [file join $run sta_$corner.tcl]
    set report [file join $run sta_$corner.log]
    write_text $script [subst -nocommands {
read_liberty [file join $cells lib $library]
read_verilog [file join $results 6_final.v]
link_design $design
read_spef [file join $results 6_final.spef]

set ::clock_tree_built 1
read_sdc $sdc
set_propagated_clock [all_clocks]
write_sdf -include_typ -divider . [file join $run $corner.sdf]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "setup_slack = [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold_slack = [sta::format_time [sta::worst_slack_cmd min] 4]"
exit
}]
    run_logged $report sta -no_init -exit $script
    set text [read_text $report]
    foreach side {setup hold} {
        if {![regexp -line "^${side}_slack = (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
            fail "no $side slack at the $corner corner, see $report"
        }
        dict set slack $side $corner $value
    }
}

# ----------------------------------------------------------------------------
# Timed testbench on the routed netlist
# ----------------------------------------------------------------------------

set plain_netlist [file join $run rotator_control_plain.v]
write_text $plain_netlist [plain_verilog $netlist]

# The routed netlist with its wires gets wider limits than the synthesized
# one (tb/run_logic.tcl).
set timed [dict create]
foreach corner {slow fast} {
    set sdf [file join $run ${corner}_plain.sdf]
    write_text $sdf [plain_sdf [read_text [file join $run $corner.sdf]]]
    set options [timed_options $sdf 1400 800 1000 -DCONTROL_TOP]
    set figures [simulate $run timed_$corner rotator_logic_tb \
        [list [file join $root tb rotator_logic_tb.sv] $plain_netlist] $options \
        {failures control_spread_ps}]
    dict set timed $corner $figures
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

puts "route_violations = $violations"
puts "code_clk_loads = $code_clk_loads"
foreach corner {slow fast} {
    puts "setup_slack_${corner}_ns = [dict get $slack setup $corner]"
    puts "hold_slack_${corner}_ns = [dict get $slack hold $corner]"
}
foreach corner {slow fast} {
    puts "timed_failures_$corner = [dict get $timed $corner failures]"
    puts "control_spread_${corner}_ps = [dict get $timed $corner control_spread_ps]"
}
