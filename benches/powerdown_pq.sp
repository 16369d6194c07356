powerdown_pq: whole rotator_pq in power-down with every clock running
* ----------------------------------------------------------------------------
* powerdown_pq.sp  rotator_pq supply current with pd asserted
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------------
.include ../spice/rotator.spice
.include ../spice/rotator_pq.spice
.include ../build/logic/rotator_logic.spice
.include ../build/logic/rotator_drivers.spice

* ----------------------------------------------------------------------------
* Options
* ----------------------------------------------------------------------------
.option method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------
.param vdd     = 1.2
.param tcode   = 1.6n
.param cedge   = 50p
.param first   = 'tcode'
.param stop    = 'first + 4*tcode'
.csparam first = {first}
.csparam stop  = {stop}

* ----------------------------------------------------------------------------
* Force
* ----------------------------------------------------------------------------
vdd    vdd    0  {vdd}
vbench vbench 0  {vdd}

.include clock.spice

* pd asserted, code_clk running and code held at 0, from kit inverters
vpdin  pdin   0  0
vclkin clkin  0  pulse({vdd} 0 {tcode/2} {cedge} {cedge} {tcode/2-cedge} {tcode})
vcin   cin    0  {vdd}
xpd    pd       pdin   vbench 0  sg13g2_inv_1
xclk   code_clk clkin  vbench 0  sg13g2_inv_1
xc0    code0    cin    vbench 0  sg13g2_inv_1
xc1    code1    cin    vbench 0  sg13g2_inv_1
xc2    code2    cin    vbench 0  sg13g2_inv_1
xc3    code3    cin    vbench 0  sg13g2_inv_1
xc4    code4    cin    vbench 0  sg13g2_inv_1

* ----------------------------------------------------------------------------
* DUT
* ----------------------------------------------------------------------------
xdut   vdd 0 pd clk_p clk_n out_p out_n
+      code0 code1 code2 code3 code4 code_clk rotator_pq
cloadp out_p  0  50f
cloadn out_n  0  50f

* ----------------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------------
.tran 10p {stop} 0 10p

* ----------------------------------------------------------------------------
* Save
* ----------------------------------------------------------------------------
.save i(vdd)

.control
run
meas tran supply_avg avg i(vdd) from=$&first to=$&stop
let current_ua = -1e6 * supply_avg
print current_ua
.endc
.end
