* ----------------------------------------------------------------------------
* tracking.spice  rotator model inside a bang-bang tracking loop
* ----------------------------------------------------------------------------

* The deck that includes this sets offset_ppm, ref_phase and stop, and the
* model card (.model rotator rotator_model) is included ahead of it.

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------
.param vdd   = 1.2
.param vcm   = 0.9
.param tcode = 1.6n
.param cedge = 20p

* ----------------------------------------------------------------------------
* Force
* ----------------------------------------------------------------------------
.include clocks.spice

* data reference, offset from the 5 GHz clocks
vref   refclk  0  sin(0 0.15 {freq*(1 + offset_ppm*1e-6)} 0 0 {ref_phase})

* loop clock and reset
vclk   loopclk 0  pulse(0 {vdd} {tcode/2} {cedge} {cedge} {tcode/2-cedge} {tcode})
vrst   rst_n   0  pwl(0 0 {4*tcode} 0 {4*tcode+cedge} {vdd})

* ----------------------------------------------------------------------------
* Model
* ----------------------------------------------------------------------------
nmodel clk_i_p clk_i_n clk_q_p clk_q_n code0 code1 code2 code3 code4 out_p out_n rotator
cloadp out_p  0  50f
cloadn out_n  0  50f

* ----------------------------------------------------------------------------
* Loop logic
* ----------------------------------------------------------------------------
* out_p crosses the model's output common mode (vcm) where out_p - out_n
* crosses zero.
alevels [rst_n loopclk] [d_rst_n d_loopclk] cmos_levels
arot    [out_p]  [d_rotated]  rotated_level
aref    [refclk] [d_reference] reference_level
.model cmos_levels adc_bridge (in_low = {vdd/2} in_high = {vdd/2} rise_delay = 1p fall_delay = 1p)
.model rotated_level adc_bridge (in_low = {vcm} in_high = {vcm} rise_delay = 1p fall_delay = 1p)
.model reference_level adc_bridge (in_low = 0 in_high = 0 rise_delay = 1p fall_delay = 1p)

* vector bits most significant first, in = {rst_n, loopclk, rotated, reference}
aloop  [d_rst_n d_loopclk d_rotated d_reference] [d_code4 d_code3 d_code2 d_code1 d_code0] loop
.model loop d_cosim
+ simulation = "ivlng"
+ sim_args   = ["$ROOT/build/tracking/tracking_loop.vvp"]
+ delay      = 100p

acode  [d_code4 d_code3 d_code2 d_code1 d_code0] [code4 code3 code2 code1 code0] code_levels
.model code_levels dac_bridge (out_low = 0 out_high = {vdd} out_undef = {vdd/2}
+ input_load = 1f t_rise = {cedge} t_fall = {cedge})

* code as one number for the record
bcode  code 0  v = '(v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4)) / vdd'

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* A 5 ps step keeps the interpolated crossings of the sine-like output
* within 0.01 ps.
.tran 5p {stop} 0 5p

.control
pre_osdi $ROOT/build/model/rotator_model.osdi
set wr_singlescale
set wr_vecnames
run
let ref = v(refclk)
let out = v(out_p) - v(out_n)
let code = v(code)
wrdata tracking.txt ref out code
.endc
