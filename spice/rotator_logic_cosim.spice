* ----------------------------------------------------------------------------
* rotator_logic_cosim.spice  logic gate netlist run in Icarus
* ----------------------------------------------------------------------------

.subckt rotator_logic code0 code1 code2 code3 code4 code_clk pd
+ ctrl0 ctrl1 ctrl2 ctrl3 ctrl4 ctrl5 ctrl6 ctrl7
+ ctrl8 ctrl9 ctrl10 ctrl11 ctrl12 ctrl13 ctrl14 ctrl15 vdd vss

* ----------------------------------------------------------------------------
* Input bridges
* ----------------------------------------------------------------------------

* Vector bits are listed most significant first, in = {pd, code_clk, code}.
* Bridge levels are referred to node 0, so vss must be the ground node.
ainputs [pd code_clk code4 code3 code2 code1 code0]
+ [d_pd d_clk d_code4 d_code3 d_code2 d_code1 d_code0] logic_inputs
.model logic_inputs adc_bridge
+ in_low     = {vdd/2}
+ in_high    = {vdd/2}
+ rise_delay = 1p
+ fall_delay = 1p

* ----------------------------------------------------------------------------
* Gate netlist
* ----------------------------------------------------------------------------

* The delay stands for clock to control output of the transistor netlist at
* the typical corner, as the cell models carry no delay.
acore [d_pd d_clk d_code4 d_code3 d_code2 d_code1 d_code0]
+ [d_ctrl15 d_ctrl14 d_ctrl13 d_ctrl12 d_ctrl11 d_ctrl10 d_ctrl9 d_ctrl8
+  d_ctrl7 d_ctrl6 d_ctrl5 d_ctrl4 d_ctrl3 d_ctrl2 d_ctrl1 d_ctrl0] logic_core
.model logic_core d_cosim
+ simulation = "ivlng"
+ sim_args   = ["$ROOT/build/logic/rotator_logic.vvp"]
+ delay      = 450p

* ----------------------------------------------------------------------------
* Output bridges
* ----------------------------------------------------------------------------

aoutputs [d_ctrl15 d_ctrl14 d_ctrl13 d_ctrl12 d_ctrl11 d_ctrl10 d_ctrl9 d_ctrl8
+ d_ctrl7 d_ctrl6 d_ctrl5 d_ctrl4 d_ctrl3 d_ctrl2 d_ctrl1 d_ctrl0]
+ [ctrl15 ctrl14 ctrl13 ctrl12 ctrl11 ctrl10 ctrl9 ctrl8
+  ctrl7 ctrl6 ctrl5 ctrl4 ctrl3 ctrl2 ctrl1 ctrl0] logic_outputs
.model logic_outputs dac_bridge
+ out_low    = 0
+ out_high   = {vdd}
+ out_undef  = {vdd/2}
+ input_load = 1f
+ t_rise     = 20p
+ t_fall     = 20p

.ends rotator_logic
