sweep: phase and amplitude of all 32 codes from the active operating point
* ----------------------------------------------------------------------------
* sweep.sp  phase, DNL, INL and amplitude over all codes
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------------
.include ../spice/rotator_reference.spice
.include ../spice/rotator_bias.spice
.include ../spice/rotator_input_buffer.spice
.include ../spice/rotator_array.spice
.include ../spice/rotator_output_buffer.spice
.include ../spice/rotator_duty_loop.spice
.include ../spice/rotator.spice
.include ../build/logic/rotator_drivers.spice
.include ../build/bench/sweep_pattern.spice

* ----------------------------------------------------------------------------
* Options
* ----------------------------------------------------------------------------
.option method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------
.param vdd    = 1.2

* ----------------------------------------------------------------------------
* Code steps
* ----------------------------------------------------------------------------
.param first  = 2n
.include code_steps.spice
.include rotator_dut.spice

* ----------------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------------
.tran 10p {stop} 0 10p

* ----------------------------------------------------------------------------
* Save
* ----------------------------------------------------------------------------
.save v(clk_i_p) v(clk_i_n) v(out_p) v(out_n) v(xdut.sum_p) v(xdut.sum_n) i(vdd)

.control
set wr_singlescale
set wr_vecnames
run
meas tran supply_avg avg i(vdd) from=$&first to=$&stop
let supply_current_ma = -1000 * supply_avg
print supply_current_ma
let ref = v(clk_i_p) - v(clk_i_n)
let out = v(out_p) - v(out_n)
let sum = v(xdut.sum_p) - v(xdut.sum_n)
wrdata sweep.txt ref out sum
echo "--start $&first --step $&step --settle $&settle" > sweep.window
.endc
.end
