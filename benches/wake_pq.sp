wake_pq: whole rotator_pq, power-down release at code 0
* ----------------------------------------------------------------------------
* wake_pq.sp  rotator_pq phase and amplitude after power-down release
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------------
.include ../spice/rotator.spice
.include ../spice/rotator_pq.spice
.include ../spice/rotator_logic_cosim.spice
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
.param release = 1n
* Controls are read after the pd gate has passed them and before the first
* code_clk edge after release (2.4 ns) could reach them.
.param look    = 1n
.param stop    = 'release + 101n'
.csparam release = {release}
.csparam look    = {look}
.csparam vdd_half = {vdd/2}

* ----------------------------------------------------------------------------
* Force
* ----------------------------------------------------------------------------
vdd    vdd    0  {vdd}
vbench vbench 0  {vdd}

.include clock.spice

* pd and code_clk from kit inverters on the bench supply, code held at 0
vpdin  pdin   0  pwl(0 0 {release} 0 {release+cedge} {vdd})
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
.save v(clk_p) v(clk_n) v(out_p) v(out_n) v(xdut.xcore.xcore.sum_p) v(xdut.xcore.xcore.sum_n)
.save v(xdut.en0) v(xdut.en1) v(xdut.en2) v(xdut.en3) v(xdut.en4) v(xdut.en5) v(xdut.en6) v(xdut.en7) v(xdut.en8) v(xdut.en9) v(xdut.en10) v(xdut.en11) v(xdut.en12) v(xdut.en13) v(xdut.en14) v(xdut.en15)

.control
set wr_singlescale
set wr_vecnames
run
let look_at = release + look

* controls against the code-0 pattern 0x770f just after release
compose expected values 1 1 1 1 0 0 0 0 1 1 1 0 1 1 1 0
let controls_wrong = 0
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran en_at find v(xdut.en$bit) at=$&look_at
  let controls_wrong = controls_wrong + abs((en_at gt vdd_half) - expected[$bit])
end
print controls_wrong

let ref = v(clk_p) - v(clk_n)
let out = v(out_p) - v(out_n)
let sum = v(xdut.xcore.xcore.sum_p) - v(xdut.xcore.xcore.sum_n)
wrdata wake.txt ref out sum
echo "--release $&release" > wake.window
.endc
.end
