sweep_pq: rotator_pq through all 32 codes from the active operating point
* ----------------------------------------------------------------------------
* sweep_pq.sp  rotator_pq phase, DNL, INL and amplitude over all codes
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
.include ../spice/rotator_quadrature.spice
.include ../spice/rotator.spice
.include ../spice/rotator_pq.spice
.include ../build/logic/rotator_drivers.spice
.include ../build/bench/sweep_pattern.spice

* ----------------------------------------------------------------------------
* Options
* ----------------------------------------------------------------------------
* Trapezoidal at 5 ps. Gear at 10 ps left a few mV of integration error in
* the generator's couplings at the same clock phase every code, which read
* as 7.5 degrees of duty-cycle error at typ (0.13 at trapezoidal 5 ps, 0.11
* at gear 2.5 ps).
.option method=trap reltol=1e-4

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------
.param vdd    = 1.2

* ----------------------------------------------------------------------------
* Code steps
* ----------------------------------------------------------------------------
* The generator's couplings take some 20 ns to forget the clock's switch-on
* at time zero, so the first code waits for them.
.param first  = 20n
.include code_steps.spice
.include rotator_pq_dut.spice

* ----------------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------------
.tran 5p {stop} 0 5p

* ----------------------------------------------------------------------------
* Save
* ----------------------------------------------------------------------------
.save v(clk_p) v(clk_n) v(out_p) v(out_n) v(xdut.xcore.sum_p) v(xdut.xcore.sum_n) i(vdd)

.control
set wr_singlescale
set wr_vecnames
run
meas tran supply_avg avg i(vdd) from=$&first to=$&stop
let supply_current_ma = -1000 * supply_avg
print supply_current_ma
let ref = v(clk_p) - v(clk_n)
let out = v(out_p) - v(out_n)
let sum = v(xdut.xcore.sum_p) - v(xdut.xcore.sum_n)
wrdata sweep.txt ref out sum
echo "--start $&first --step $&step --settle $&settle" > sweep.window
.endc
.end
