rotate: whole macro, power-down release, then a code ramp at 625 MHz
* ----------------------------------------------------------------------------
* rotate.sp  code ramp through the logic, phase of every code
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
.include ../spice/rotator_logic_cosim.spice
.include ../build/logic/rotator_drivers.spice

* ----------------------------------------------------------------------------
* Options
* ----------------------------------------------------------------------------
* The settle before the ramp runs at reltol 1e-3. The control block
* tightens it to 1e-4 at the ramp start, ahead of every measured window.
.option method=gear reltol=1e-3

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------
.param settle  = 1.0n
.csparam ramp   = {ramp}
.csparam first  = {first}
.csparam step   = {tcode}
.csparam settle = {settle}
.csparam stop   = {stop}

* ----------------------------------------------------------------------------
* Force
* ----------------------------------------------------------------------------
vdd    vdd    0  {vdd}
vbench vbench 0  {vdd}

.include clocks.spice

.include ramp.spice

* ----------------------------------------------------------------------------
* DUT
* ----------------------------------------------------------------------------
xdut   vdd 0 pd clk_i_p clk_i_n clk_q_p clk_q_n out_p out_n
+      code0 code1 code2 code3 code4 code_clk rotator
cloadp out_p  0  50f
cloadn out_n  0  50f

* ----------------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------------
.tran 10p {stop} 0 10p

* ----------------------------------------------------------------------------
* Save
* ----------------------------------------------------------------------------
.save v(clk_i_p) v(clk_i_n) v(out_p) v(out_n) i(vdd)

.control
set wr_singlescale
set wr_vecnames

* settle, then the ramp at full accuracy
* ngspice reports the pause at the stop as too many iterations without
* convergence. The run resumes from there and is not in error.
stop when time > $&ramp
run
option reltol=1e-4
delete all
resume

meas tran macro_avg avg i(vdd) from=$&first to=$&stop
let macro_current_ma = -1000 * macro_avg
print macro_current_ma
let ref = v(clk_i_p) - v(clk_i_n)
let out = v(out_p) - v(out_n)
wrdata rotate.txt ref out
echo "--start $&first --step $&step --settle $&settle" > rotate.window
.endc
.end
