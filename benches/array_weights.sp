array_weights: code weights of the array at 5 GHz by AC analysis
* ----------------------------------------------------------------------------
* array_weights.sp  small-signal code weights of the array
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
.include ../build/bench/sweep_pattern.spice

* ----------------------------------------------------------------------------
* Options
* ----------------------------------------------------------------------------
* Each AC point solves its operating point from a cold start, where plain
* Newton does not converge on this core within 1000 iterations. noopiter
* goes straight to gmin stepping and saves the 100 lost iterations a code.
* Source stepping is cheaper still, but fails at slow.
.option reltol=1e-4 noopiter

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------
.param    vdd          = 1.2
.csparam vdd_level    = {vdd}
.csparam clock_cm     = {cm}
.csparam clock_freq   = {freq}
.csparam q_phase      = {-90-quad_error}
.csparam q_gain_level = {q_gain}

* ----------------------------------------------------------------------------
* Force
* ----------------------------------------------------------------------------
* Supplies, pd and the drivers come with the sweep's code steps, and the
* sweep's patterns feed the drivers. The control block holds each pattern
* source at its level in the middle of a code's step.
.param first  = 2n
.include code_steps.spice

* The sine sources would hold their time-zero value in the operating point,
* Q at its peak. The control block sets every clock input to its common mode
* and gives it its AC phase.
.include clocks.spice

* ----------------------------------------------------------------------------
* DUT
* ----------------------------------------------------------------------------
xdut   vdd 0 pd clk_i_p clk_i_n clk_q_p clk_q_n out_p out_n
+      en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 vdd rotator_core
cloadp out_p  0  50f
cloadn out_n  0  50f

* ----------------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------------
* one AC point per code in the control block

* ----------------------------------------------------------------------------
* Save
* ----------------------------------------------------------------------------
.save v(xdut.sum_p) v(xdut.sum_n)

.control
* clocks, 1 V differential
alter @vip[dc] = $&clock_cm
alter @vin[dc] = $&clock_cm
alter @vqp[dc] = $&clock_cm
alter @vqn[dc] = $&clock_cm
let q_level = 0.5 * q_gain_level
let q_opposite = q_phase + 180
alter @vip[acmag]   = 0.5
alter @vip[acphase] = 0
alter @vin[acmag]   = 0.5
alter @vin[acphase] = 180
alter @vqp[acmag]   = $&q_level
alter @vqp[acphase] = $&q_phase
alter @vqn[acmag]   = $&q_level
alter @vqn[acphase] = $&q_opposite

* control levels of every code
let codes = 32
let levels = vector(16 * codes)
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let points = @vpat{$bit}[coeffs]
  let point = 0
  let code = 0
  while code < codes
    let time = first + (code + 0.5) * step
    while point + 2 < length(points)
      if points[point + 2] gt time
        break
      end
      let point = point + 2
    end
    let levels[16 * code + $bit] = points[point + 1]
    let code = code + 1
  end
end

* weight of each code
echo "code word real imag" > array_weights.txt
let code = 0
while code < codes
  let word = 0
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let level = levels[16 * code + $bit]
    let word = word + 2^$bit * (level gt vdd_level / 2)
    alter vpat$bit dc = $&level
  end
  ac lin 1 $&clock_freq $&clock_freq
  let weight = v(xdut.sum_p) - v(xdut.sum_n)
  let weight_real = real(weight)
  let weight_imag = imag(weight)
  echo "$&code $&word $&weight_real $&weight_imag" >> array_weights.txt
  setplot const
  destroy all
  let code = code + 1
end
.endc
.end
