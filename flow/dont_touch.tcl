# ----------------------------------------------------------------------------
# dont_touch.tcl  hand-picked cells of the control path
# ----------------------------------------------------------------------------

# Instance names keep the dots of the flattened hierarchy. The gates and
# flip-flops of the logic stay free, because a dont_touch load stops the
# resizer from buffering the net that drives it (RSZ-3006).

# Clock stop and the clock inverter, which the tree must not clone
set_dont_touch [get_cells {logic_core.clock_stop logic_core.clock_inverter}]
set_dont_touch [get_nets code_clk]

# Control drivers, matched in delay
set_dont_touch [get_cells drivers.*]
set_dont_touch [get_nets -of_objects [get_pins {drivers.*/A drivers.*/X}]]
