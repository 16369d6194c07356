noise: summing-node noise and its jitter at the clock crossing
* ----------------------------------------------------------------------------
* noise.sp  summing-node noise and slope at the crossing
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------------
.include ../spice/rotator_reference.spice
.include ../spice/rotator_bias.spice
.include ../spice/rotator_input_buffer.spice
.include ../spice/rotator_array.spice
.include ../spice/rotator_output_buffer.spice
.include ../spice/rotator_duty_loop.spice
.include ../spice/rotator.spice
.include ../build/logic/rotator_drivers.spice

* ----------------------------------------------------------------------------
* Options
* ----------------------------------------------------------------------------
* KLU breaks .noise in this ngspice, so the sparse solver is forced.
.option method=gear reltol=1e-4 sparse

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------
.param vdd        = 1.2
.param fstart     = 1meg
.param fstop      = 20g
.param slope_from = 2n
.param slope_to   = 3n
.csparam vdd_level  = {vdd}
.csparam fstart     = {fstart}
.csparam fstop      = {fstop}
.csparam slope_from = {slope_from}
.csparam slope_to   = {slope_to}

* ----------------------------------------------------------------------------
* Force
* ----------------------------------------------------------------------------
vdd    vdd    0  {vdd}
vbench vbench 0  {vdd}

* The sine sources hold their time-zero value in the operating point, I at
* its common mode and Q at its peak. The control block sets the swing to
* zero for the runs with every clock input at its common mode.
.include clocks.spice

vpdin  pdin   0  {vdd}
xpd    pd     pdin  vbench 0  sg13g2_inv_1

* controls of code 0 (0x770f), set again per code in the control block
vpat0  pat0   0  {vdd}
vpat1  pat1   0  {vdd}
vpat2  pat2   0  {vdd}
vpat3  pat3   0  {vdd}
vpat4  pat4   0  0
vpat5  pat5   0  0
vpat6  pat6   0  0
vpat7  pat7   0  0
vpat8  pat8   0  {vdd}
vpat9  pat9   0  {vdd}
vpat10 pat10  0  {vdd}
vpat11 pat11  0  0
vpat12 pat12  0  {vdd}
vpat13 pat13  0  {vdd}
vpat14 pat14  0  {vdd}
vpat15 pat15  0  0
xdrive pat0 pat1 pat2 pat3 pat4 pat5 pat6 pat7 pat8 pat9 pat10 pat11 pat12 pat13 pat14 pat15
+      en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15
+      vbench 0 rotator_drivers

* ----------------------------------------------------------------------------
* DUT
* ----------------------------------------------------------------------------
xdut   vdd 0 pd clk_i_p clk_i_n clk_q_p clk_q_n out_p out_n
+      en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 vdd rotator_core
cloadp out_p  0  50f
cloadn out_n  0  50f

* No .save line, because it would also keep .noise from saving its
* spectra. The control block writes only the summing node to disk.

.control
set wr_singlescale
set wr_vecnames

* code 0 and the weakest code (23)
compose pattern0  values 1 1 1 1 0 0 0 0 1 1 1 0 1 1 1 0
compose pattern23 values 0 1 1 0 0 0 0 1 0 0 0 0 0 1 1 1

* Summing node at 5 GHz for its slope at the crossings. Code 0 at its own
* crossing holds I at the common mode and Q at its peak, which is the
* operating point of the sine sources at time zero.
alter vip ac = 1
foreach code 0 23
  if $code = 0
    let word = pattern0
  else
    let word = pattern23
  end
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let level = vdd_level * word[$bit]
    alter vpat$bit dc = $&level
  end
  tran 5p $&slope_to 0 5p
  let sum = v(xdut.sum_p) - v(xdut.sum_n)
  wrdata sum_code{$code}.txt sum

  if $code = 0
    op
    let clock_i = v(clk_i_p) - v(clk_i_n)
    let clock_q = v(clk_q_p) - v(clk_q_n)
    echo "code 0 at its crossing: clock inputs I $&clock_i V, Q $&clock_q V"
    noise v(xdut.sum_p, xdut.sum_n) vip dec 20 $&fstart $&fstop 1
    print all > noise_code0_qpeak.log
  end
end
echo "--from $&slope_from --to $&slope_to" > noise.window

* every clock input at its common mode
alterparam swing = 0
reset
alter vip ac = 1
foreach code 0 23
  if $code = 0
    let word = pattern0
  else
    let word = pattern23
  end
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let level = vdd_level * word[$bit]
    alter vpat$bit dc = $&level
  end
  op
  let op_current_ma = -1000 * i(vdd)
  let clock_i = v(clk_i_p) - v(clk_i_n)
  let clock_q = v(clk_q_p) - v(clk_q_n)
  echo "code {$code} at the common mode: clock inputs I $&clock_i V, Q $&clock_q V, supply $&op_current_ma mA"
  noise v(xdut.sum_p, xdut.sum_n) vip dec 20 $&fstart $&fstop 1
  print all > noise_code{$code}.log
end
.endc
.end
