# ----------------------------------------------------------------------------
# constraint.sdc  timing constraints of the control logic
# ----------------------------------------------------------------------------

source /opt/signoff/sdc.tcl

set clk_period 1.600

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

create_clock -name code_clk -period $clk_period [get_ports code_clk]
set_clock_uncertainty 0.05 [get_clocks code_clk]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Drive and load
# ----------------------------------------------------------------------------

set code_ports    [get_ports {code[*]}]
set control_ports [get_ports {en[*]}]
set wide_ports    [get_ports {en[3] en[7] en[11] en[15]}]
set narrow_ports  [get_ports {en[0] en[1] en[2] en[4] en[5] en[6] en[8] en[9] en[10] en[12] en[13] en[14]}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {code[*] code_clk pd}]

# Estimated loads: an 8-unit group is eight 2 um tail switches and its track,
# and the smaller groups all take the load of three with margin.
set_load 0.060 $wide_ports
set_load 0.030 $narrow_ports

# ----------------------------------------------------------------------------
# Port budgets
# ----------------------------------------------------------------------------

# The code comes from the CDR logic on the same code_clk and is valid 30% of
# the period after the edge. Its earliest change, 0.1 ns, is about a
# register's clock-to-output delay at the fast corner.
set outside [at_mean_arrival code_clk]
set_input_delay {*}$outside -max [expr {0.30 * $clk_period}] $code_ports
set_input_delay {*}$outside -min 0.100 $code_ports

# The controls must settle at the array 30% of the period before the next
# edge, which leaves that time to the tail switches and the summing node.
# The array holds no state, so the controls may change right at the edge.
set_output_delay {*}$outside -max [expr {0.30 * $clk_period}] $control_ports
set_output_delay {*}$outside -min 0.000 $control_ports

# ----------------------------------------------------------------------------
# Exceptions
# ----------------------------------------------------------------------------

# pd is asynchronous. Its assertion turns the controls off and stops the
# clock through gates and asynchronous resets alone, and its release reaches
# the registers through the release synchronizer, so no path from pd is
# timed.
set_false_path -from [get_ports pd]
