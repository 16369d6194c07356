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
.param first  = 2n
.param step   = 1.4n
.param settle = 0.8n
.param stop   = 'first + 32*step'
.csparam first  = {first}
.csparam step   = {step}
.csparam settle = {settle}
.csparam stop   = {stop}

* ----------------------------------------------------------------------------
* Force
* ----------------------------------------------------------------------------
vdd    vdd    0  {vdd}
vbench vbench 0  {vdd}

.include clocks.spice

* pd held low by a kit inverter on the bench supply
vpdin  pdin   0  {vdd}
xpd    pd     pdin  vbench 0  sg13g2_inv_1

* controls from the code table through the macro's own driver sizes
xdrive pat0 pat1 pat2 pat3 pat4 pat5 pat6 pat7 pat8 pat9 pat10 pat11 pat12 pat13 pat14 pat15
+      en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15
+      vbench 0 rotator_drivers

* ----------------------------------------------------------------------------
* DUT
* ----------------------------------------------------------------------------
xdut   vdd 0 pd clk_i_p clk_i_n clk_q_p clk_q_n out_p out_n
+      en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 rotator_core
cloadp out_p  0  50f
cloadn out_n  0  50f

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
