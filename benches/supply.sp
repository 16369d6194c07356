supply: output delay and summing-node amplitude along a slow vdd ramp
* ----------------------------------------------------------------------------
* supply.sp  output delay and amplitude against vdd at code 0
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
* The pattern holds code 0 until its first step, which never comes. The
* ramp moves 1 mV/ns, slow against the bias loop, so each window sees the
* delay of its own supply plus a fixed lag.
.param vdd     = 1.2
.param first   = 1
.param step    = 1
.param ramp    = 0.05
.param rise    = 10n
.param length  = 100n
.param open    = 20n
.param window  = 10n
.param stop    = 'rise + length'
.csparam open   = {open}
.csparam window = {window}
.csparam count  = {(rise + length - open) / window}

* ----------------------------------------------------------------------------
* Force
* ----------------------------------------------------------------------------
vdd    vdd    0  pwl(0 {vdd-ramp} {rise} {vdd-ramp} {rise+length} {vdd+ramp})
vbench vbench 0  {vdd}

.include clocks.spice

vpdin  pdin   0  {vdd}
xpd    pd     pdin  vbench 0  sg13g2_inv_1

xdrive pat0 pat1 pat2 pat3 pat4 pat5 pat6 pat7 pat8 pat9 pat10 pat11 pat12 pat13 pat14 pat15
+      en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15
+      vbench 0 rotator_drivers

* ----------------------------------------------------------------------------
* DUT
* ----------------------------------------------------------------------------
xdut   vdd 0 pd clk_i_p clk_i_n clk_q_p clk_q_n out_p out_n
+      en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 vdd rotator_core
cloadp out_p  0  50f
cloadn out_n  0  50f

* ----------------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------------
.tran 10p {stop} 0 10p

* ----------------------------------------------------------------------------
* Save
* ----------------------------------------------------------------------------
.save v(vdd) v(clk_i_p) v(clk_i_n) v(out_p) v(out_n) v(xdut.sum_p) v(xdut.sum_n)

.control
set wr_singlescale
set wr_vecnames
run
let supply = v(vdd)
let ref = v(clk_i_p) - v(clk_i_n)
let out = v(out_p) - v(out_n)
let sum = v(xdut.sum_p) - v(xdut.sum_n)
wrdata supply.txt ref out sum supply
echo "--start $&open --step $&window --windows $&count" > supply.window
.endc
.end
