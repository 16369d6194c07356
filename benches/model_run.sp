model_run: Verilog-A model of the rotator through all 32 codes
* ----------------------------------------------------------------------------
* model_run.sp  fitted model stepped through every code
* ----------------------------------------------------------------------------

* The model card (.model rotator rotator_model) is written by the fit into
* the run folder and included ahead of this deck.

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------
.param first  = 2n
.param step   = 1.4n
.param settle = 0.8n
.param pedge  = 30p
.param guard  = 10p
.param stop   = 'first + 32*step'
.csparam first  = {first}
.csparam step   = {step}
.csparam open   = {settle - guard}

* ----------------------------------------------------------------------------
* Force
* ----------------------------------------------------------------------------
.include clocks.spice

* code k from first + k*step, the edges of the sweep's control pattern
vcode0 code0 0  pulse(0 {vdd} {first+step-pedge/2}    {pedge} {pedge} {step-pedge}    {2*step})
vcode1 code1 0  pulse(0 {vdd} {first+2*step-pedge/2}  {pedge} {pedge} {2*step-pedge}  {4*step})
vcode2 code2 0  pulse(0 {vdd} {first+4*step-pedge/2}  {pedge} {pedge} {4*step-pedge}  {8*step})
vcode3 code3 0  pulse(0 {vdd} {first+8*step-pedge/2}  {pedge} {pedge} {8*step-pedge}  {16*step})
vcode4 code4 0  pulse(0 {vdd} {first+16*step-pedge/2} {pedge} {pedge} {16*step-pedge} {32*step})

* ----------------------------------------------------------------------------
* DUT
* ----------------------------------------------------------------------------
nmodel clk_i_p clk_i_n clk_q_p clk_q_n code0 code1 code2 code3 code4 out_p out_n rotator
cloadp out_p  0  50f
cloadn out_n  0  50f

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* A 2 ps step keeps the interpolated crossings of the sine-like output
* within 0.01 degrees.
.tran 2p {stop} 0 2p

.control
pre_osdi $ROOT/build/model/rotator_model.osdi
set wr_singlescale
set wr_vecnames
run
let ref = v(clk_i_p) - v(clk_i_n)
let out = v(out_p) - v(out_n)
wrdata model_run.txt ref out

* The windows open 10 ps early. Their edges fall exactly on ref crossings,
* which the interpolation puts on either side, and a lost crossing leaves
* too few whole periods.
echo "--start $&first --step $&step --settle $&open" > model_run.window
.endc
.end
