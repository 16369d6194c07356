* ----------------------------------------------------------------------------
* code_steps.spice  supplies and controls stepped through all codes
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------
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

* pd held low by a kit inverter on the bench supply
vpdin  pdin   0  {vdd}
xpd    pd     pdin  vbench 0  sg13g2_inv_1

* controls from the code table through the macro's own driver sizes
xdrive pat0 pat1 pat2 pat3 pat4 pat5 pat6 pat7 pat8 pat9 pat10 pat11 pat12 pat13 pat14 pat15
+      en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15
+      vbench 0 rotator_drivers
