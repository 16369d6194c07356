* ----------------------------------------------------------------------------
* rotator_dut.spice  rotator core on I and Q clocks
* ----------------------------------------------------------------------------

.include clocks.spice

xdut   vdd 0 pd clk_i_p clk_i_n clk_q_p clk_q_n out_p out_n
+      en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 vdd rotator_core
cloadp out_p  0  50f
cloadn out_n  0  50f
