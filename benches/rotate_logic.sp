rotate_logic: supply current of the code logic as kit transistors during the ramp
* ----------------------------------------------------------------------------
* rotate_logic.sp  logic current for the rotate bench
* ----------------------------------------------------------------------------

* The rotate bench runs the logic in Icarus, which draws nothing from vdd.
* This deck runs the same gate netlist as transistors through the same ramp,
* and the rotate post adds its current to the macro's. The drivers sit on a
* supply of their own because the rotate deck already counts them.

* ----------------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------------
.include ../build/logic/rotator_logic.spice
.include ../build/logic/rotator_drivers.spice

* ----------------------------------------------------------------------------
* Options
* ----------------------------------------------------------------------------
* The release and lead run at reltol 1e-3. The control block tightens
* it to 1e-4 at the ramp start, ahead of the measured window.
.option method=gear reltol=1e-3

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------
.csparam ramp  = {ramp}
.csparam first = {first}
.csparam stop  = {stop}

* ----------------------------------------------------------------------------
* Force
* ----------------------------------------------------------------------------
vlogic vlogic 0  {vdd}
vdrive vdrive 0  {vdd}
vbench vbench 0  {vdd}

.include ramp.spice

* The ramp may start soon after release here, since no bias must settle.
.param ramp = '6*tcode'

* ----------------------------------------------------------------------------
* DUT
* ----------------------------------------------------------------------------
xlogic code0 code1 code2 code3 code4 code_clk pd
+      ctrl0 ctrl1 ctrl2 ctrl3 ctrl4 ctrl5 ctrl6 ctrl7 ctrl8 ctrl9 ctrl10 ctrl11 ctrl12 ctrl13 ctrl14 ctrl15
+      vlogic 0 rotator_logic
xdrive ctrl0 ctrl1 ctrl2 ctrl3 ctrl4 ctrl5 ctrl6 ctrl7 ctrl8 ctrl9 ctrl10 ctrl11 ctrl12 ctrl13 ctrl14 ctrl15
+      en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15
+      vdrive 0 rotator_drivers

* ----------------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------------
* No 5 GHz clock runs here, so the step may grow between logic edges.
.tran 10p {stop} 0 100p

* ----------------------------------------------------------------------------
* Save
* ----------------------------------------------------------------------------
.save i(vlogic)

.control
* ngspice reports the pause at the stop as too many iterations without
* convergence. The run resumes from there and is not in error.
stop when time > $&ramp
run
option reltol=1e-4
delete all
resume

meas tran logic_avg avg i(vlogic) from=$&first to=$&stop
let logic_current_ma = -1000 * logic_avg
print logic_current_ma
.endc
.end
