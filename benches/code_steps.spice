* ----------------------------------------------------------------------------
* code_steps.spice  clocks, controls and core stepped through all codes
* ----------------------------------------------------------------------------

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
