model_array: array between its buffers through all 32 codes, for the model fit
* ----------------------------------------------------------------------------
* model_array.sp  array block run that the model is fitted to
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------------
* The array comes from the sign-off netlist, extracted once it is drawn.
.include ../spice/rotator_reference.spice
.include ../spice/rotator_bias.spice
.include ../spice/rotator_input_buffer.spice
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
* Code steps
* ----------------------------------------------------------------------------
* vdd comes from the sign-off header, so the deck sets none of its own.
.param first  = 2n
.include code_steps.spice
.include rotator_dut.spice

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
.tran 10p {stop} 0 10p

.save v(clk_i_p) v(clk_i_n) v(clk_q_p) v(clk_q_n) v(out_p) v(out_n) v(xdut.sum_p) v(xdut.sum_n)

.control
set wr_singlescale
set wr_vecnames
run
let ref = v(clk_i_p) - v(clk_i_n)
let qref = v(clk_q_p) - v(clk_q_n)
let out = v(out_p) - v(out_n)
let sum = v(xdut.sum_p) - v(xdut.sum_n)
wrdata model_array.txt ref qref out sum
echo "--start $&first --step $&step --settle $&settle" > model_array.window
.endc
.end
