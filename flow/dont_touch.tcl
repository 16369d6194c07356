# ----------------------------------------------------------------------------
# dont_touch.tcl  hand-picked cells of the control path
# ----------------------------------------------------------------------------

# Instance names keep the dots of the flattened hierarchy. The gates and
# flip-flops of the logic stay free, because a dont_touch load stops the
# resizer from buffering rst_n, which fans out to 21 flip-flops.

# Clock stop and the clock inverter, which the tree must not clone
set_dont_touch [get_cells {logic_core.clock_stop logic_core.clock_inverter}]
set_dont_touch [get_nets code_clk]

# pd_n stays one net, as in the synthesized netlist. On buffered branches
# the synchronizer's last stage was reset 250 ps after the control register,
# which let an 8-unit control pulse on for 250 ps when pd rose (slow corner).
set_dont_touch [get_nets -of_objects [get_pins logic_core.pd_inverter/Y]]

# Control drivers, matched in delay
set_dont_touch [get_cells drivers.*]
set_dont_touch [get_nets -of_objects [get_pins {drivers.*/A drivers.*/X}]]
