* ----------------------------------------------------------------------------
* rotator.spice  top level of the phase rotator macro
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Analog core
* ----------------------------------------------------------------------------
.subckt rotator_core vdd vss pd clk_i_p clk_i_n clk_q_p clk_q_n out_p out_n
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 iquad
xref   vdd vss pd iref rotator_reference
xbias  vdd vss pd iref nb_in nb_arr nb_out iquad rotator_bias
xbufi  vdd vss pd clk_i_p clk_i_n ip in nb_in rotator_input_buffer
xbufq  vdd vss pd clk_q_p clk_q_n qp qn nb_in rotator_input_buffer
xarray vdd vss ip in qp qn sum_p sum_n
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 nb_arr rotator_array
xbufo  vdd vss pd sum_p sum_n out_p out_n nb_out trim_p trim_n rotator_output_buffer
xduty  vdd vss pd out_p out_n trim_p trim_n nb_out rotator_duty_loop
.ends rotator_core

* ----------------------------------------------------------------------------
* Macro
* ----------------------------------------------------------------------------
* rotator_logic comes from one of two views, chosen by the deck: the gate
* netlist on kit cells, or the same netlist in Icarus through d_cosim.
.subckt rotator vdd vss pd clk_i_p clk_i_n clk_q_p clk_q_n out_p out_n
+ code0 code1 code2 code3 code4 code_clk
xlogic code0 code1 code2 code3 code4 code_clk pd
+ ctrl0 ctrl1 ctrl2 ctrl3 ctrl4 ctrl5 ctrl6 ctrl7 ctrl8 ctrl9 ctrl10 ctrl11 ctrl12 ctrl13 ctrl14 ctrl15
+ vdd vss rotator_logic
xdrive ctrl0 ctrl1 ctrl2 ctrl3 ctrl4 ctrl5 ctrl6 ctrl7 ctrl8 ctrl9 ctrl10 ctrl11 ctrl12 ctrl13 ctrl14 ctrl15
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15
+ vdd vss rotator_drivers
xcore  vdd vss pd clk_i_p clk_i_n clk_q_p clk_q_n out_p out_n
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 vdd rotator_core
.ends rotator
