quadrature: generator at one clock frequency into the rotator core at code 0
* ----------------------------------------------------------------------------
* quadrature.sp  quadrature error, imbalance and amplitude at the rotator inputs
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
.include ../build/logic/rotator_drivers.spice

* ----------------------------------------------------------------------------
* Options
* ----------------------------------------------------------------------------
* Trapezoidal, because gear's damping took 8% off the amplitude at the end
* of the generator's chain at 10 ps and 2% at 5 ps.
.option method=trap reltol=1e-4

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------
.param vdd     = 1.2
.include clock.spice
* The couplings in the generator take some 20 ns to forget the sine's
* switch-on at time zero, which otherwise reads as a few degrees of error.
.param settle  = 20n
.param periods = 8
.param finish  = 'settle + periods/freq'
.param stop    = 'finish + 20p'
.csparam settle = {settle}
.csparam finish = {finish}
.csparam supply = {vdd}

* ----------------------------------------------------------------------------
* Force
* ----------------------------------------------------------------------------
* The generator has a supply source of its own, so that its current is read
* apart from the rotator's.
vdd    vdd    0  {vdd}
vquad  vddq   0  {vdd}
vbench vbench 0  {vdd}

* pd held low by a kit inverter on the bench supply
vpdin  pdin   0  {vdd}
xpd    pd     pdin  vbench 0  sg13g2_inv_1

* code-0 controls through the macro's own drivers
xdrive vbench vbench vbench vbench 0 0 0 0 vbench vbench vbench 0 vbench vbench vbench 0
+      en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15
+      vbench 0 rotator_drivers

* ----------------------------------------------------------------------------
* DUT
* ----------------------------------------------------------------------------
xquad  vddq 0 pd clk_p clk_n clk_i_p clk_i_n clk_q_p clk_q_n iquad rotator_quadrature
xcore  vdd 0 pd clk_i_p clk_i_n clk_q_p clk_q_n out_p out_n
+      en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 iquad rotator_core
cloadp out_p  0  50f
cloadn out_n  0  50f

* ----------------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------------
.tran 5p {stop} 0 5p

* ----------------------------------------------------------------------------
* Save
* ----------------------------------------------------------------------------
.save v(clk_i_p) v(clk_i_n) v(clk_q_p) v(clk_q_n) i(vquad)

.control
set wr_singlescale
set wr_vecnames
run
meas tran quad_avg avg i(vquad) from=$&settle to=$&finish
let current_ma = -1000 * quad_avg
print current_ma
meas tran cm_avg avg v(clk_i_p) from=$&settle to=$&finish
let cm_below_vdd_mv = 1000 * ($&supply - cm_avg)
print cm_below_vdd_mv
let iclk = v(clk_i_p) - v(clk_i_n)
let qclk = v(clk_q_p) - v(clk_q_n)
wrdata quadrature.txt iclk qclk
echo "--start $&settle --end $&finish" > quadrature.window
.endc
.end
