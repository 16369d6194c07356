* ----------------------------------------------------------------------------
* rotator_pq_dut.spice  rotator_pq core on one differential clock
* ----------------------------------------------------------------------------

.include clock.spice

xdut   vdd 0 pd clk_p clk_n out_p out_n
+      en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 rotator_pq_core
cloadp out_p  0  50f
cloadn out_n  0  50f
