* ----------------------------------------------------------------------------
* rotator_pq.spice  phase rotator with its quadrature generator
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Analog core
* ----------------------------------------------------------------------------
.subckt rotator_pq_core vdd vss pd clk_p clk_n out_p out_n
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15
xquad  vdd vss pd clk_p clk_n clk_i_p clk_i_n clk_q_p clk_q_n iquad rotator_quadrature
xcore  vdd vss pd clk_i_p clk_i_n clk_q_p clk_q_n out_p out_n
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 iquad rotator_core
.ends rotator_pq_core

* ----------------------------------------------------------------------------
* Macro
* ----------------------------------------------------------------------------
.subckt rotator_pq vdd vss pd clk_p clk_n out_p out_n
+ code0 code1 code2 code3 code4 code_clk
xlogic code0 code1 code2 code3 code4 code_clk pd
+ ctrl0 ctrl1 ctrl2 ctrl3 ctrl4 ctrl5 ctrl6 ctrl7 ctrl8 ctrl9 ctrl10 ctrl11 ctrl12 ctrl13 ctrl14 ctrl15
+ vdd vss rotator_logic
xdrive ctrl0 ctrl1 ctrl2 ctrl3 ctrl4 ctrl5 ctrl6 ctrl7 ctrl8 ctrl9 ctrl10 ctrl11 ctrl12 ctrl13 ctrl14 ctrl15
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15
+ vdd vss rotator_drivers
xcore  vdd vss pd clk_p clk_n out_p out_n
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 rotator_pq_core
.ends rotator_pq
