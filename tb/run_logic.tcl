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
if {[auto_execok sta] eq ""} {
    fail "sta is not installed"
}
file mkdir $work

set pdk       [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set liberty   [file join $pdk ihp-sg13g2 libs.ref sg13g2_stdcell lib]
set testbench tb/rotator_logic_tb.sv

# ----------------------------------------------------------------------------
# Zero delay
# ----------------------------------------------------------------------------

set failures [dict create]
foreach {view netlist} [list rtl rtl/rotator_logic.sv gate $gate] {
    set figures [simulate $work logic_$view rotator_logic_tb [list $testbench $netlist] {} failures]
    dict set failures $view [dict get $figures failures]
}

# ----------------------------------------------------------------------------
# Cell delays of the gate netlist
# ----------------------------------------------------------------------------

# The kit's cell models carry zero delays, so OpenSTA writes the cells' own
# delays at each corner into SDF. Wires are not known here, and every control
# is loaded by the input of its driver.
set corners {
    slow sg13g2_stdcell_slow_1p08V_125C.lib
    fast sg13g2_stdcell_fast_1p32V_m40C.lib
}
set plain_gate [file join $work rotator_logic_plain.v]
write_text $plain_gate [plain_verilog [read_text $gate]]

foreach {corner library} $corners {
    set sdf    [file join $work gate_$corner.sdf]
    set script [file join $work gate_$corner.sta.tcl]
    set log    [file join $work gate_$corner.sta.log]
    write_text $script [subst -nocommands {
read_liberty [file join $liberty $library]
read_verilog $gate
link_design rotator_logic

set wide   [get_property [get_lib_pins */sg13g2_buf_16/A] capacitance]
set narrow [get_property [get_lib_pins */sg13g2_buf_8/A] capacitance]
for {set bit 0} {\$bit < 16} {incr bit} {
    set_load [expr {\$bit % 4 == 0 ? \$wide : \$narrow}] [get_ports "ctrl\[\$bit\]"]
}
set_input_transition 0.05 [all_inputs]
write_sdf -include_typ -divider . $sdf.raw
exit
}]
    if {[catch {exec sta -no_init -exit $script > $log 2>@1} message]} {
        puts stderr [read_text $log]
        fail "sta failed at the $corner corner ($message)"
    }
    write_text $sdf [plain_sdf [read_text $sdf.raw]]

    set options [timed_options $sdf 1200 600 800]
    set figures [simulate $work logic_gate_$corner rotator_logic_tb \
        [list $testbench $plain_gate] $options {failures control_spread_ps}]
    dict set failures gate_$corner [dict get $figures failures]
    puts "control_spread_${corner}_ps = [dict get $figures control_spread_ps]"
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

set total 0
dict for {view count} $failures {
    puts "failures_$view = $count"
    incr total $count
}
puts "failures = $total"
