=====================================
Phase rotator design notes
=====================================

These notes keep the sizing decisions, the operating points, the CPU time of
each bench and every design failure met on the way, with its cause and fix.
Every figure names the run that made it and whether it comes from the
schematic or from the extracted array. The weighting array is drawn and
extracted (capacitance only), and every other block is a schematic with
estimated wire loads.

1 Signal path
=============

Each input buffer is an NMOS pair of 40 um at 0.7 mA a side into 205 ohm,
with a shared 50 ohm resistor that sets its output common mode about 0.2 V
below vdd. Its tail of 14 units stands on a 64 um pd switch at its foot. Each
array unit is a 4 um pair on a 2 um tail switch and a 4 um by 0.5 um tail
source of 100 uA, and the summing node is loaded by 147 ohm a side. An AC run
of one input buffer into its array half gave a gain of 1.27 at 1 GHz and 0.89
at 5 GHz at typ (first cut, whose pair and loads are unchanged).

The output buffer couples the summing node through 435 fF into a 24 um
pre-amplifier (1.2 mA, 630 ohm loads), whose loads carry a cross-coupled 6 um
pair (0.3 mA) as a negative resistance. A second coupling (255 fF) drives a
20 um output stage (1.3 mA, 760 ohm) into 50 fF per side. Both couplings
return through rppd (0.35 and 0.6 kohm, 0.15 ns each) to gbias, which sits
one replica Vgs above a source level of about 0.4 V, so every pair source of
the buffer stays near 0.3 to 0.4 V at every corner. The second coupling
returns through the duty-cycle loop's trim nodes (section 16). The couplings remove
the code-dependent DC that the unit pairs' offsets put on the summing node,
which moved the rising and falling crossings in opposite directions in the
first cut (section 6).

The table gives the sweep bench at each corner on the final sizes, with the
duty-cycle loop, from the CI sign-off run (extracted array, nominal
devices).

.. list-table::
   :header-rows: 1

   * - Figure
     - slow
     - typ
     - fast
   * - DNL, rising edges (LSB)
     - 0.345
     - 0.307
     - 0.304
   * - DNL, falling edges (LSB)
     - 0.347
     - 0.318
     - 0.302
   * - INL (LSB)
     - 0.196
     - 0.167
     - 0.172
   * - Amplitude spread (dB)
     - 0.700
     - 0.695
     - 0.691
   * - Summing node at the weakest code (V peak)
     - 0.054
     - 0.054
     - 0.052
   * - Duty-cycle error (deg)
     - 0.67
     - 0.32
     - 0.19
   * - out_p - out_n at the weakest code (V peak)
     - 0.116
     - 0.103
     - 0.069
   * - Core supply current (mA)
     - 7.51
     - 8.94
     - 10.63

The output does not reach the 0.2 V of the own output_swing row at any corner
(sections 9 and 16). The summing node gives only 0.054 V peak at the weakest code at
typ with the extracted array, against 0.074 V from the same bench on the
schematic array, because the drawn array puts 89 fF on each summing node
(section 7).

2 Bias and start-up
===================

The reference is the beta multiplier of the first cut (rppd of about
6.8 kohm, ratio 8, 24 uA at typ). Its current is now the tail of the bias
amplifier, a 4 um by 1 um PMOS pair that forces the voltage across a replica
rppd (6.9 kohm, 0.176 V at typ) to a setpoint. The amplifier drives a 20 um
NMOS follower, whose drain current feeds the self-biased PMOS diode and its
cascoded mirrors in 12.2 uA units: 21 for the array line and 7 each for the
input and output buffer lines. The gate lines stay outside the loop, so the
loop has one dominant pole (96 fF of MIM at the amplifier output).

The setpoint sums about 0.68 of a share of vdd and 0.32 of the gate voltage of
an NMOS diode in weak inversion. A plain share of vdd gave only 0.78 of the
typical current at slow, because vdd falls 10% and rppd rises 8.6% there. The
diode voltage rises 21% at slow and falls 21% at fast, which cancels that, so
I times R holds within about 1% at the three corners. The buffer line diodes
each stand on a copy of the buffers' foot switch at the same current density.

A kick device pulls the cascode gate line down after pd release until nb_arr
rises, and its load is off under pd, as in the reference. The table gives
the reference bench and the loop-gain bench at each corner (``signoff sim``,
schematic; loop gain by Tian's double injection at the cut between the
replica and the amplifier input).

.. list-table::
   :header-rows: 1

   * - Figure
     - slow
     - typ
     - fast
   * - iref (uA)
     - 14.95
     - 24.3
     - 39.4
   * - Array tail per unit (uA)
     - 90.3
     - 99.7
     - 111.6
   * - startup_ns
     - 5.15
     - 3.71
     - 2.07
   * - Lines within 5% after release (ns)
     - 13.9 to 14.2
     - 13.2 to 13.6
     - 12.8 to 13.3
   * - Phase margin (deg)
     - 83.4
     - 81.4
     - 81.4
   * - DC loop gain (dB)
     - 17.4
     - 18.2
     - 17.1

The DC loop gain is only 17 to 18 dB, so the replica sits -11 to +4 mV from
its 0.176 V setpoint over the corners (-3% to +2% of the current). The
reference and bias leak 0.02 and 0.14 uA at fast in power-down. The run from
a 2 us vdd ramp with pd low, the pd release at every corner and the loop
bench's own operating point all end in the same state. That is evidence of a
single operating point, not a proof, since the initial conditions were not
swept.

3 CPU time
==========

The table gives the time of one run of each bench, from ``signoff sim`` on
this machine with one ngspice thread a run and other runs beside it (wall
time of single-thread runs, so about their CPU time). The sweep steps a code
every 1.4 ns, and rotate starts its ramp 45 ns after release (section 11).

.. list-table::
   :header-rows: 1

   * - Bench
     - Budget
     - Time at typ
   * - sweep
     - 5 min
     - 1.8 min
   * - rotate, macro deck
     - 6 min (whole bench)
     - 4.8 min before the settle ran at reltol 1e-3 (15% fewer time points
       after)
   * - rotate, logic as transistors (typ only)
     - (within rotate)
     - 4.4 to 5.5 min
   * - duty_loop and duty_start
     - 1 min
     - 4 s and about 30 s
   * - wake
     - 5 min
     - 3.9 to 4.5 min
   * - powerdown
     - 5 min
     - 1.2 min (at fast)
   * - reference and bias_loop
     - 1 min
     - under 0.5 min together
   * - model (array run, fit, model run)
     - 10 min
     - 1.6 to 2.0 min (slow 1.5 to 1.9, fast 1.2 to 1.3)
   * - noise
     - 1 min
     - about 35 s
   * - logic, reset and flow together
     - 10 min
     - about 2.5 min (flow 2.3 min on 2 threads)
   * - quadrature, one clock frequency (trapezoidal at 5 ps, 20 ns settle)
     - 2 min for the three frequencies
     - 54 s a frequency, 2.7 min for the three
   * - sweep_pq (trapezoidal at 5 ps)
     - 5 min
     - 2.3 min
   * - wake_pq
     - 5 min
     - about 4.5 min (as wake)
   * - powerdown_pq
     - 5 min
     - about 1 min (at fast)
   * - array_weights, the array's own configuration
     - 1 min
     - 19 s (fast) to 61 s (slow), extraction included

The quadrature bench misses its 2 minute budget for the three frequencies,
because the generator's couplings need a 20 ns settle and its amplitude
needs trapezoidal integration at 5 ps (section 17). The whole ``.ci/run``
with the generator, rotator_pq's benches and the array's AC bench took
27.9 minutes of wall time (1672 s) on 8 cores on a clean clone, and 134.5
minutes of user and 0.6 minutes of system time, against 30 and 150
(``time bash .ci/run``, alone on the machine, with 1051 s for the rows of
signoff/rotator.toml, 522 s for its six faults and 73 s for the array's
configuration). A second run of the same benches, whose figures were
identical, took 38.5 minutes of wall time and 184.8 minutes of user and
0.9 minutes of system time (1445 s for the rows, 759 s for the faults):
its sweeps ran as fast as in the first run, but its wake, rotate, model and
rotator_pq sweep decks took 1.4 to 1.8 times as long (320 against 188 s for
the wake at slow), so the machine was slower during that run. A third run,
with the same figures again, took 34.2 minutes of wall time and 178.2 and
0.8 minutes of user and system time, with its decks as slow as in the
second. A fourth run of the same circuits and benches, after a change to the
docs only, took 20.3 minutes of wall time and 102.5 and 0.6 minutes of user
and system time (797 s for the rows, 364 s for the faults). The budget of
150 minutes holds only on a machine as fast as in the first and fourth
runs. The quadrature bench's 34 runs (9 corners and frequencies, 16 samples
and the planted fault's 9) are the largest new share: 29 minutes for the 25
runs of its rows in the first run, and about 10 more for the fault.

The rotate bench misses its 6 minute budget, at about 8.3 minutes on an idle
machine (estimated from the time points saved, since the runs that measured
it shared the machine). Its logic run holds the gate
netlist as 1,100 kit transistors through the whole 32-code ramp, at a largest
step of 100 ps (10 ps gave the same current within 0.1% at 1.3 times the
time), and the macro deck runs 98 ns of the whole circuit at 10 ps. The
whole ``.ci/run`` took 27.7 minutes (1663 s) on 8 cores on a clean clone,
alone on the machine, against its budget of 30, with the duty-cycle loop's
benches, the output swing at ss, 1.08 V, 105 C and five fault entries
(998 s for the rows of signoff/rotator.toml and 422 s for its faults). In
that run the rotate decks took 6.1 and 5.5 minutes of wall time at typ
beside the other runs. Before this work it took 19.0 minutes (1137 s).

4 Operating points
==================

The table gives the stack of an array unit that is on at code 0 (xip8_0)
and of each buffer, at each corner. The figures are from scratch transients
of the sweep deck, cut to code 0 (2.2 to 3.4 ns), with the bench's sine
clocks and the schematic array, final design. A margin is the least of
Vds - vdss over the window, with PSP's vdss.

.. list-table::
   :header-rows: 1

   * - Node or margin
     - slow
     - typ
     - fast
   * - Array gate, mean (V)
     - 0.880
     - 0.988
     - 1.095
   * - Array gate, peak (V)
     - 0.948
     - 1.053
     - 1.157
   * - Summing node, mean (V)
     - 0.914
     - 1.013
     - 1.116
   * - Array pair source, mean (V)
     - 0.242
     - 0.403
     - 0.573
   * - Array tail drain, mean (V)
     - 0.175
     - 0.321
     - 0.470
   * - Array tail vdss (V)
     - 0.209
     - 0.256
     - 0.324
   * - Array tail margin (mV)
     - -39
     - 60
     - 142
   * - Array pair Vds - vdss at the swing peak (mV)
     - 467
     - 380
     - 288
   * - Input buffer tail margin (mV)
     - 89
     - 216
     - 327
   * - Output buffer tail margins, pre-amplifier / negative resistance / output (mV)
     - 61 / 61 / 31
     - 126 / 126 / 93
     - 144 / 144 / 108
   * - Output buffer pair margins, pre-amplifier / output (mV)
     - 85 / 52
     - 59 / 33
     - 52 / 35
   * - gbias (V)
     - 1.014
     - 1.068
     - 1.086
   * - Foot switch drop, input / output buffer (mV)
     - 14 / 16
     - 14 / 16
     - 17 / 19
   * - Tail current, input buffer / pre-amplifier / output (mA)
     - 1.22 / 1.06 / 1.13
     - 1.41 / 1.20 / 1.28
     - 1.63 / 1.36 / 1.46

The output buffer's tails were later made of 8 um by 0.25 um units, and
their margins with the duty-cycle loop are in section 16 (101 to 137 mV at
slow). The first level of the plan holds: every array pair keeps 288 mV or more
above vdss at the swing peak at fast. The second holds at typ and fast but
not at slow, where the array tail runs 39 mV into triode and the buffer
tails keep 31 to 89 mV against 100 mV. The array tail is limited by its 2 um
switch, whose drop grows as its source rises, so raising the gate level
gains only half as much at the tail (a 6 um switch gave 106 mV in a scratch
copy of the array, which would also load the control drivers three times
more). The third does not hold: the summing node gives about 0.06 V peak at
the weakest code at slow with the extracted array, against 0.1 V. No row
depends on these misses at slow: the sweep, the 16 mismatch samples, rotate
and wake all meet their rows at slow (sections 1, 6, 11 and the wake figures
of the README).

5 Control skew
==============

Every control leaves the control register through Q_N of an sg13g2_dfrbp_1 and
one AND gate, and the drivers are sized so that loads of 1, 2, 3 and 8 tail
switches see the same delay. The table gives the spread of the 16 control edges
at the array in one transition, over codes 0, 16, 0, 8, 24, 8, 5, 27 and 31,
so that every bit rises and falls (scratch transistor runs of the logic and
drivers with the array's switch and wire loads).

.. list-table::
   :header-rows: 1

   * - Corner
     - Spread (ps)
     - Delay from code_clk (ps)
   * - slow
     - 25.3
     - 839 to 867
   * - typ
     - 15.3
     - 522 to 537
   * - fast
     - 15.2
     - 375 to 390

The small groups get larger drivers than their loads need, so that their own
input load slows the AND gate ahead. This costs leakage: the logic and
drivers draw 3.4 uA in power-down at fast (scratch run), against 2.1 uA
before. The whole macro meets the power-down row with 4.39 uA at fast
(powerdown bench, schematic). Stacked gates in place of the larger buffers
would add the same delay with less leakage.


6 Mismatch and the summing-node offset
======================================

Every on unit's pair offset puts a DC current into the summing node, and the
sum changes with the code. A DC shift moves the rising and falling output
crossings in opposite directions, so it shows as DNL on each edge and as
duty-cycle error, and cancels when the two edges are averaged. The output
buffer therefore couples the summing node through 435 fF into its
pre-amplifier, and the two couplings of the buffer have 0.15 ns each. The
sweep opens each code's window 0.8 ns after the code step.

The table gives the worst of 16 fixed-seed samples at slow (``signoff sim``
of the sweep bench with 16 samples, same seeds in both runs). The first cut
is the landed design with the present measurement, the final design has the
extracted array. The column for both edges averaged takes the mean of each
code's rising and falling phase (scratch script on the same waveforms, with
the project's phase measurement).

.. list-table::
   :header-rows: 1

   * - Figure, worst of 16 samples
     - First cut (schematic)
     - Final (extracted array)
   * - DNL, rising edges (LSB)
     - 0.608 (sample 4)
     - 0.441 (sample 1)
   * - DNL, falling edges (LSB)
     - 0.584 (sample 4)
     - 0.468 (sample 5)
   * - DNL, both edges averaged (LSB)
     - 0.329
     - 0.343
   * - Duty-cycle error (deg)
     - 9.1 to 45.4
     - 2.5 to 25.8
   * - Samples over 0.5 LSB, rising / falling
     - 4 / 5
     - 0 / 0

The offset term, the worst edge's DNL less the DNL of both edges averaged in
the same sample, falls from 0.32 LSB to 0.10 to 0.15 LSB. What remains is
the part of a code's DC step that the two couplings have not removed when the
window opens. With 0.24 and 0.25 ns on the couplings the worst sample gave
0.549 LSB (sample 1), and with 0.25 ns and 1.3 ns 0.63 LSB, because two
high-pass stages in cascade turn a DC step into a doublet that changes sign.
Opening the window 1.4 ns after the step instead gave 0.39 LSB with the
0.25 ns couplings (five samples, scratch run), so the residue is settling,
and the window stays at 0.8 ns.

The duty-cycle error is not removed by the couplings. It comes from the
output stage's own offset (-13.9 to +16.7 mV in ten samples, review case
D3), which the stage passes linearly because it does not limit (section 9).
It is the same at every code, so it does not move DNL, and it is printed by
the duty_error rows with no limit.

7 Drawn array
=============

The array is drawn by layout/rotator_array.tcl in Magic from the kit's device
generators, in two rows of 30 columns, 124.53 um by 38.94 um. The I units
are in the bottom row and the Q units in the top row, mirrored about a shared
channel whose track order (vss, ip, in, vss, sum_p, sum_n, vss, qn, qp, vss)
is symmetric about the gap between the two summing tracks. The summing tracks
run on Metal5 above the channel, 0.4 um wide and 1.6 um apart, and land
directly on the two rppd loads at the right end. Groups of 2 and 8 units are
exactly common-centroid along each row. A group of 1 or 3 cannot be, so its
odd unit pairs with the opposite polarity's odd unit beside the centre, 1.9 um
off. Each row ends in a dummy unit with every terminal on vss, which LVS
drops. The controls and nb_arr run in a channel outside each row.

The table gives the extraction (capacitance only, ``signoff run`` of the
array's configuration, pex item).

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring capacitance
   * - sum_p, sum_n (each)
     - 88.6 fF (18.8 fF to vss, 15.4 fF between them)
   * - ip, in, qp, qn (each)
     - 56.8 to 56.9 fF
   * - en0 to en15
     - 32.2 to 45.9 fF
   * - nb_arr
     - 117.9 fF

The schematic estimated 20 fF on each summing node. About 35 fF of the
extracted figure lies inside the units, in the generators' Metal1 between
each drain and its pair's source, and folding the array into four rows would
be the next step to cut the rest. The summing node's amplitude at the weakest
code falls from 0.074 V (schematic) to 0.054 V at typ.

The table gives DNL on the schematic and on the extracted array at each
corner (``signoff sim`` of the sweep bench, with and without --schematic,
final design).

.. list-table::
   :header-rows: 1

   * - Corner
     - Schematic DNL (LSB)
     - Extracted DNL (LSB)
     - Wiring term (LSB)
   * - slow
     - 0.360
     - 0.353
     - -0.007
   * - typ
     - 0.306
     - 0.358
     - +0.052
   * - fast
     - 0.292
     - 0.318
     - +0.026

8 DNL budget
============

The table compares the budget of the plan with what the runs above show at
the slow corner, where the mismatch run is set. The quantization floor of the
table is computed for sinusoids.

.. list-table::
   :header-rows: 1

   * - Error
     - Budget (LSB)
     - Measured (LSB)
   * - weight quantization of the table
     - 0.25
     - 0.285 (computed), 0.294 on the first cut's schematic at slow
   * - interpolation law across corners, buffer loading
     - 0.08
     - included in the nominal figure
   * - output buffer and couplings, nominal
     - none
     - about 0.07 (0.360 against 0.294 at slow, schematic, first cut to
       final)
   * - summing-node offset that changes with the code, worst of 16 samples
     - 0.08
     - 0.10 to 0.15
   * - unit weight mismatch, worst of 16 samples
     - 0.03
     - below 0.01 (both edges averaged, 0.305 to 0.343 against 0.353)
   * - wiring of the drawn array
     - 0.02
     - -0.007 at slow, +0.052 at typ
   * - margin
     - 0.04
     - 0.032 on the worst sample (falling edges)

The offset term is over its budget, and the output buffer's nominal share was
not budgeted, so the mismatch rows hold with 0.032 LSB (falling) and 0.059 LSB
(rising) of margin.

9 Rows still missed
===================

The own output_swing row holds out_p - out_n to at least 0.2 V peak
differential at the weakest code at every corner. It is missed at every
corner after the three attempts below, each run as a whole-core sweep at
each corner (``signoff sim``), and it stays in signoff/pending with its best
figure.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Design
     - Weakest-code output (V peak), slow / typ / fast
   * - 1
     - AC-coupled 24 um pre-amplifier with a negative-resistance pair, a
       second coupling into a 32 um output stage, every gate at vdd
       (schematic array)
     - 0.145 / 0.146 / 0.087
   * - 2
     - gates at a replica level one Vgs above a fixed source, pairs and
       loads re-chosen for fast (schematic array, 3.4 mA)
     - 0.240 / 0.211 / 0.164
   * - 3
     - narrower pairs and larger loads within 3.0 mA, then Miller
       cancellation and a third stage, with the extracted array
     - 0.134 / 0.128 / 0.110 (the best of the three means; the
       neutralization and the third stage gave less)
   * - final
     - attempt 3 with both couplings at 0.15 ns for the mismatch rows
     - 0.126 / 0.111 / 0.091

Three more attempts, a gain table at 5 GHz and the output chain that came
of them are in section 16. The gain at 5 GHz is held by each stage's gm
against its node capacitance, and every coupling costs about 15% of the
signal. The drawn array gives
28% less amplitude at the summing node than the schematic, so the buffer
would need a gain of about 3.8 at 5 GHz, where it reaches about 2.1. More
current is not available: the macro draws 9.61 mA of its 10 mA at typ. A
smaller summing-node capacitance (a folded array) is the most promising way
left. No locked row depends on this row: amplitude, phase and DNL are taken
at the summing node or from the output's crossings, which hold at every
corner with the present swing.

10 Crossed corners
==================

Each block's shortest bench was run once, outside CI, at four crossings that
the specification's ranges allow (``signoff sim`` with a scratch
configuration that holds these corners in place of the locked ones, final
design, extracted array). The locked corners stay as they are. The reference
and bias_loop benches stand for the reference and the bias, the sweep bench
for the buffers and the array, and the powerdown and wake benches for the
logic and the whole macro.

The table gives the figures at each crossing. The process, supply,
temperature and passives of each crossing are in the first rows.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, 1.08 V, 105 C, res/cap wcs
     - ff, 1.08 V, 105 C, res/cap bcs
     - ss, 1.08 V, -40 C, res/cap bcs
     - ff, 1.32 V, 105 C, res/cap wcs
   * - startup_ns (reference)
     - 4.34
     - 1.52
     - 4.60
     - 3.03
   * - Bias loop phase margin (deg)
     - 86.0
     - 84.4
     - 83.5
     - 81.5
   * - DNL, rising / falling (LSB)
     - 0.341 / 0.357
     - 0.339 / 0.334
     - 0.333 / 0.347
     - 0.322 / 0.317
   * - INL (LSB)
     - 0.189
     - 0.199
     - 0.194
     - 0.194
   * - Amplitude spread (dB)
     - 0.709
     - 0.697
     - 0.696
     - 0.695
   * - Duty-cycle error (deg)
     - 1.03
     - 0.79
     - 1.17
     - 0.85
   * - out_p - out_n at the weakest code (V peak)
     - 0.053
     - 0.055
     - 0.143
     - 0.076
   * - Power-down current (uA)
     - 0.13
     - 3.75
     - 0.02
     - 4.39
   * - Wake phase error at 50 ns (LSB) / amplitude ratio
     - 0.112 / 0.9993
     - 0.062 / 0.9989
     - 0.033 / 0.9992
     - 0.117 / 0.9987

Every locked row holds at the four crossings. The output swing is lowest at
the hot corners with low supply (0.053 V at ss, 1.08 V, 105 C), where the
output buffer's pairs have the least gm; it is already pending (section 9),
and its pending entry names this crossing. The bias, which follows the
resistors, keeps the summing-node swing and the DNL within 0.02 LSB of the
locked corners.

11 Simulation accuracy
======================

The sweep deck at typ was run at 10 ps and at 5 ps of largest time step on
the first cut. DNL came out at 0.2941 and 0.2942 LSB, INL at 0.166 and
0.152 LSB and the amplitude spread at 0.7065 and 0.7081 dB, so the 10 ps step
costs about 0.015 LSB of accuracy. With trapezoidal clocks the sweep gave
0.311 LSB of DNL, against 0.294 with sines, because the interpolation law
depends on the shape of the input.

On the first cut, rotate gave 0.344 LSB of INL at slow and sweep 0.166 LSB
for the same codes. The rotate window opened 0.6 ns after the clock edge that
moves the controls, and at slow the controls reach the array 0.84 to 0.87 ns
after that edge with the transistor logic (0.45 ns in d_cosim plus the
transistor drivers), so the window held the step. With the window opened
after 1.0 ns, rotate at slow gave 0.175 LSB of INL and 0.308 LSB of DNL
against the sweep's 0.161 and 0.294 (first cut, ``signoff sim`` of both
benches). The window now opens after the slowest control edge whatever the
d_cosim delay, which stays at the typical 450 ps.

On the final design, rotate starts its ramp 45 ns after release. Started
20 ns after release, the output phase still moved by 7 to 11 degrees over the
first 12 codes at slow while the bias settled, and 22 of 32 codes were in
place (section 12, item 39). Rotate and sweep then agree at fast
(0.323 against 0.318 LSB of DNL and 0.231 against 0.187 LSB of INL, and at typ 0.332 against 0.358 and 0.213 against 0.204). At slow the rotate window opens only 0.15 to 0.4 ns after
the control edge, where the couplings have not settled a code step, so
rotate reads 0.423 LSB of DNL against the sweep's 0.353 with all 32
codes in place.

12 Design failures
==================

Each failure below was met on the way, with its cause and the fix.

1. The first input buffer had a gain of 0.6 into its array half. Its 12 um
   pair ran at 0.3 V of overdrive at 0.7 mA, so gm was only 4.7 mS. The pair
   is now 40 um (7 mS) into 205 ohm, for 1.27 at 1 GHz and 0.89 at 5 GHz.
2. The array gain was 0.79 with 2 um pairs, whose 0.25 V of overdrive gave
   0.4 mS a unit. The pairs are now 4 um, 0.54 mS and an array gain of 0.96.
3. A 2 um by 0.5 um tail at 100 uA sat within a few mV of PSP's vdss at
   typ. The tail unit is now 4 um by 0.5 um, in the array and as the multiple
   of every buffer tail.
4. After the tails were widened the line diodes stayed sized for 2 um tails,
   so every tail drew about twice its current and the core took 11.5 mA
   (sweep bench, typ). The diodes were doubled (8.7 um and 3.04 um), giving
   8.2 mA.
5. The first reference settled in 9.6 to 12 ns at typ and 13.5 ns at slow.
   Its start-up device pulled pbias towards nbias and then fought the core,
   and its load charged the kick node slowly. The kick now pulls pbias to
   vss through a stronger load (0.15 um by 1 um), for 2.1 to 4.7 ns.
6. With its diode widened to 2 um, the reference's nbias fell near the trip
   point of the start-up sense device, which then never turned off and set
   the current itself. The diode went back to 1 um by 0.5 um.
7. The tails drew 14 to 20% less than the ratio of the line diodes, which sit
   at Vds = Vgs of about 0.7 V while the tails sit near 0.3 V. The diode
   widths are set by simulation.
8. The reference and bias leaked 0.21 and 0.15 uA at fast in power-down,
   because two devices held off had the whole supply across them. A series
   switch now stacks each of them off (20 and 59 nA).
9. The array branch of the bias gave only 132 uA at slow, because a plain
   sink lost 9% and the reference falls to 0.63 of typical, not the 0.7 the
   plan assumed. A cascoded sink and 21 units in place of 19 give 156 uA.
10. The cascoded sink first used 8 um by 1 um devices, which slowed the lines
    to 9.4 to 10.1 ns at slow. 4 um by 0.5 um devices brought them back.
11. The first logic netlist had three inverters on pd, because the
    synchronizer's reset was written on pd itself. It now resets from the one
    explicit pd inverter.
12. One inv_1 driving every flip-flop clock gave slow clock edges. The clock
    inverter is now inv_4.
13. The control edges spread over 138 ps at slow. Bits that reset to 1 left
    through one gate and the others through two, the 8-switch groups had
    weak pre-drivers, and Q rises about 62 ps later than it falls. Every bit
    now leaves through Q_N and one AND gate, the controls that reset to 0
    wait for a fourth synchronizer stage, and the drivers are matched, for
    25 ps.
14. A flip-flop with both set and reset on every bit was tried for item 13
    and dropped, being about 200 ps slower, 40 to 100 ps unequal in rise and
    fall, and leakier.
15. The wake bench first counted 10 controls wrong at release, with every
    control low. It read them 0.3 ns after release, before the d_cosim view's
    450 ps clock-to-output delay had passed. It now reads them 1 ns after
    release, before the first code_clk edge can reach them.
16. The control check of the wake bench first failed to parse, because ``>``
    in an ngspice control line redirects output. It uses ``gt``.
17. The first rotate bench took 15.7 minutes at typ: 6.1 for the macro deck
    and 9.6 for the logic run of its post. Sine clocks and a 10 ps step
    brought the macro deck down (section 3), and the logic run now starts its
    ramp soon after release and runs at typ only.
18. The first sweep, rotate and wake decks used trapezoidal clocks and a 5 ps
    step. The corners of four pulse sources set a third of the time points.
    Sine clocks at a 10 ps step run 2.2 times faster, and the sweep figures
    moved by at most 0.014 LSB (section 11).

19. The rotate bench at slow read 0.344 LSB of INL against 0.166 LSB in the
    sweep. Its window opened 0.6 ns after the clock edge that moves the
    controls, while the controls reach the array 0.84 to 0.87 ns after that
    edge at slow. The window now opens after 1.0 ns, and rotate and sweep
    agree within 0.015 LSB at slow (section 11).
20. The first run of rotate as a command bench lost the logic without an
    error. The d_cosim path held $ROOT, which ngspice does not expand in an
    included file, and ngspice only warned that the co-simulator had no
    ports. The bench now reads the included files into its deck with the
    root filled in, and fails on that warning.
21. A plain share of vdd as the bias setpoint gave 0.78 of the typical
    current at slow, because vdd falls 10% and rppd rises 8.6%. The setpoint
    now holds a share of an NMOS gate voltage in weak inversion as well.
22. The setpoint's diode was first 1 um by 1 um at 10 uA, near its
    zero-temperature-coefficient point, so its voltage hardly moved. It is
    10 um by 1 um, in weak inversion.
23. With 0.8 um PMOS mirror units the bias follower ran in triode at slow and
    the lines took 35 ns. 3 um units, a 4.4 kohm cascode resistor and a
    0.176 V setpoint brought them to 14 ns.
24. The bias amplifier with narrow long loads let its mirror node rise at
    fast, which put the pair in triode and the replica 41 mV high. The loads
    are wide.
25. Without a series cut device the 20 um follower leaked 0.6 uA at fast in
    power-down. The cut device is back, and 0.3 um cascodes cut the lines'
    stacked leakage from 0.21 to 0.14 uA.
26. The follower alone slewed the 0.3 pF of PMOS gate lines in about 10 ns
    at slow after release. A kick pulls the cascode line down until nb_arr
    rises.
27. The first output buffer kept only 0.69 of the signal across its input
    coupling. The pre-amplifier's gate load in place was 24 fF, far more than
    its cgg of 5 fF, and the coupling was sized from the latter. It is sized
    from an AC run of the loaded gate.
28. A DC-coupled output stage sat one load drop below vdd, which left its
    tail in triode at slow. The stage is AC-coupled as well.
29. With the gates of both output buffer stages at vdd, the load drop and the
    swing had to stay below Vth, about 0.43 V at fast, and the pairs sat at
    the edge of triode with a gain of 1.2 there. The gates now sit one
    replica Vgs above a fixed source level (gbias).
30. A second coupling with a 0.55 kohm bias resistor halved the
    pre-amplifier's 555 ohm load through its 435 fF capacitor. It is 1 kohm
    with 255 fF.
31. With 0.44 ns on the input coupling, DNL at slow reached 0.435 LSB, and
    with 1.7 kohm (0.42 ns) on the second coupling 0.415 LSB, because two
    high-pass stages in cascade had not settled after a code step when the
    window opened. Both are held near 0.25 ns.
32. A minimum-length PMOS mirror in the gbias replica lost about 40% of its
    current to DIBL at slow. It is 0.5 um long with a ratio of 2.
33. The pd switches above the buffer tails dropped up to 0.145 V at slow and
    left the tails in triode. They now sit below the tails, where their
    gates see the whole supply. Their drop took about 5% off the tail
    currents until the line diodes got a copy of the switch at the same
    current density.
34. An input buffer AC-coupled into the array gates (1.7 ns) was tried for
    the array's tail headroom. The sweep then started with 0.6 V stored on
    the couplings from the clocks' phase at the operating point, and the
    slow-corner DNL went to 0.43 LSB with 4.95 degrees of duty-cycle error.
    The array tail still kept only 26 mV at slow, because the 2 um switch's
    drop grows as its source rises. The DC-coupled buffer was kept.
35. Removing the input buffer's pd switch took the power-down current at
    fast to 7.5 uA, because the unstacked tails leak. The switch is back, at
    the foot.
36. The first layout, one row of 220 um, gave 1.34 LSB of INL, because the I
    and Q gate tracks ran side by side and loaded the inputs unequally (109
    to 135 fF). The array is two rows with the I and Q units apart.
37. Summing tracks on Metal3, 0.6 um wide and 1.2 um apart, put 95 fF on
    each summing node. On Metal5, 0.4 um wide and 1.6 um apart, they put
    88.6 fF. About 35 fF a node lies inside the units, in the generators'
    Metal1, so only a folded array would cut it further.
38. Cross-coupled MIM capacitors to cancel the output buffer's Miller
    capacitance, and a third AC-coupled stage, each lowered the output swing
    at fast (0.103 to 0.110 V and 0.084 to 0.093 V against 0.111 V). The
    smallest MIM is larger than the pairs' Cgd, and each coupling costs
    about 15% of the signal.
39. With the ramp started 20 ns after release, rotate at slow found only 22
    of 32 codes in place. The output phase still moved by 7 to 11 degrees
    over the first 12 codes while the bias lines settled their last
    percent, about 40 ns after release at slow (the wake bench reads
    0.04 LSB at 50 ns). The ramp starts 45 ns after release.
40. With both output buffer couplings near 0.25 ns, one slow mismatch sample
    gave 0.549 LSB of rising-edge DNL (section 6). Both are 0.15 ns, which
    cost 11% of the output swing.
41. The first flow run cloned the clock inverter (inv_4) once for each of the
    25 flip-flops and built its tree from the clock stop nand2_1. The clock
    inverter is now dont_touch in the flow.
42. dont_touch on the control flip-flops and AND gates stopped the flow's
    resizer (RSZ-3006), which could not buffer rst_n (21 pins) and pd_n
    (15 pins) ahead of dont_touch pins. The flow now holds only the clock
    stop, the clock inverter, the drivers and the pd_n net.
43. With pd_n buffered by the flow, the routed netlist at slow reset the
    synchronizer's last stage 250 ps after the control register, so the
    8-unit -Q control pulsed on for 250 ps when pd rose (timed testbench
    with the flow's SDF). pd_n is kept one net in the flow, as in the
    synthesized netlist, where the order holds by one flip-flop's reset
    delay (section 14).
44. The first routed netlist missed hold by 18 ps on the code inputs at slow,
    because the flow repaired without the 5% derate. The constraints carry
    the derate and the hold margin of the flow is 0.1 ns, for which it
    placed 7 delay cells on the code inputs.
45. Icarus read no escaped instance names from SDF, took the one-corner
    VOLTAGE line for an error, and ran on with only a warning when the SDF
    file was missing. The scripts rename the instances in copies of the
    netlist and SDF, drop those header lines, and fail on any SDF error or
    warning other than the unsupported timing checks.
46. The first model bench stopped at code 23 of the model run with one whole
    ref period in the window. The sweep's windows start and end exactly on
    ref crossings, and on the model run's 2 ps grid the interpolated crossing
    fell outside the window. The model deck's windows open 10 ps early.
47. The pole was first fitted so that the model's code-0 output phase equals
    the transistors'. The output lags the summing node by 85.4 degrees at
    typ, which needs a 0.39 ns pole (0.41 GHz) that does not settle a code
    step in the 0.8 ns window, 95.4 degrees at slow, which no single pole
    reaches, and 75.4 degrees at fast, which gave a 1.3 GHz pole, lower
    than at typ. The lag is mostly the delay of the limiting output buffer,
    so the pole takes that delay as its time constant and phases are
    compared referred to code 0 (section 13).
48. OpenVAF rejects array parameters, so the model's 64 weights are named
    parameters (wi0 to wi31, wq0 to wq31).
49. The first noise run stopped with exit 1 and no message, because its
    input source had no AC value. The deck sets ``ac = 1`` on it by alter.
50. A ``.save`` line left ``.noise`` with nothing saved. The noise deck saves
    nothing and writes the summing node by ``wrdata``.
51. ngspice labels the per-device total lines of OSDI devices wrongly (one
    rppd showed 3.0e-4 V against a true 2.2e-4 V). The jitter post sums the
    per-source lines and checks the sum against onoise_total within 1%.
52. The first noise run of code 0 with Q at its peak took code 23's controls,
    left set by the loop before it. That run now follows code 0's transient.
53. ``signoff sim`` exits 1 on any missed row, which stopped the sensitivity
    runs at the first one (the output swing row is missed at every corner).
    The target passes exit 1 only where the log shows a missed row, and the
    table then needs every figure.
54. In ngspice control lines ``$code.txt`` reads as a variable named
    code.txt. The deck writes ``{$code}.txt``.
55. A sine source's operating point is its value at time zero, phase
    included, so Q sat at its peak in the first all-common-mode noise run.
    Those runs set the swing to 0 by alterparam and reset.
56. At 4 and 4.5 GHz the 0.6 ns window of a 1.4 ns code step holds fewer than
    two whole clock periods, and the phase measurement stops as it must.
    The sensitivity runs step the code every 1.6 ns at those frequencies.
57. A three-stage output chain with 5 ns couplings between its stages
    reached 0.200 V at slow, but DNL rose to 0.714 LSB and the duty-cycle
    error to 9.4 degrees. A slow coupling passes the residue of a code step
    with the following stages' low-frequency gain, which exceeds their gain
    at 5 GHz. The couplings stay at 0.15 ns (section 16).
58. Three inverting stages turned the output over, so code 0 read 274.9
    degrees at slow. The output stage's drains were exchanged in that trial.
59. Output tails of 16 um by 0.5 um, for a low vdss, gave the nb_out line
    four times its gate area, and the output reached 90% of its swing 35 ns
    after release at slow. Units of 8 um by 0.25 um have the same low vdss
    and the landed gate area.
60. A PMOS that held gbias at vdd in power-down left the replica branch
    drawing 132 uA at fast. The branch now opens with a foot switch under
    pd (4.39 uA in power-down).
61. The duty-cycle loop's balanced sink, 10 uA a side through 5 kohm, put
    the output stage's gates 33 mV under gbias and left its tail 76 mV above
    vdss at slow. 13 kohm from each trim node to vdd and 10 uA more into
    gbias return most of it (101 mV).
62. The first loop returned the output stage's coupling through 5 kohm, so
    the coupling slowed from 0.15 ns to about 1.6 ns and a code step's
    residue at 0.8 ns doubled in an RC model. 0.25 pF between the trim
    nodes holds them together for a code step.
63. The first error amplifier, a 12 um by 4 um pair at 5 uA a side on
    30 kohm, gave 12 dB of loop gain. PMOS current-source loads then ran in
    triode with 0.17 V across them, and with more drop their 4 pF gate line
    took over 100 ns to start after power-down. The amplifier has a wider
    pair at 10 uA a side on 40 kohm resistors.
64. A 13 kohm zero resistor gave 36 to 42 degrees of margin at typ, and a
    0.2 pF dominant capacitor 44 degrees at slow. The loop has 6 kohm and
    0.6 pF.
65. A 12 uA sink, tried to cut the trim's common drop, lowered the loop gain,
    and three of the 16 samples at slow exceeded 3.6 degrees (worst 5.0).
    The sink is back at 20 uA with a 32 um pair.
66. The reversed-loop fault left duty_error met at typ and slow (0.91 and
    2.01 degrees), because the sweep starts from a balanced operating point
    where the reversed loop has no offset to amplify. The duty_start bench
    pulls on outp, and its residue row catches the fault at every corner.
67. Starting the rotate ramp 16 code periods after release at typ gave
    0.56% less macro current and 0.589 LSB of INL, because the bias was
    still settling. The ramp keeps its 45 ns start. Loosening the logic
    run's reltol inside its window moved logic_current_ma by +3.8% at 1e-3
    and +0.9% at 3e-4, so the settle and the logic run's lead run at 1e-3
    and every measured window at 1e-4.
68. pd_n drove 15 pins against a fanout limit of 8. It now drives the clock
    stop and the synchronizer, and each half of the control register has its
    own pd inverter. The control register resets from the OR of rst_n and
    ctrl_release, so the controls that reset to 0 no longer rely on one
    flip-flop's reset delay.
69. The two OR gates slowed ctrl_release and widened the release step at
    slow from 150 to 180 ps. The synchronizer's last stage is a dfrbpq_2
    (130 ps). A dfrbp_2, whose Q is slower, gave 32 release failures at
    slow.
70. One CML post-amplifier a phase behind the polyphase filter gave at most
    1.7 at 5 GHz (24 um pair, 2 mA) or 2.4 (96 um pair, 3 mA), whose gates
    then loaded the filter's last stage with 185 fF. The generator runs a
    chain of small AC-coupled stages a phase, each with a gain of 1.2 to
    1.9 at 5 GHz.
71. Post-amplifier gates held at the filter's DC level (vdd - 0.1 V) left
    the tails under 0.1 V above vdss at slow, and at fast the drains went
    into triode at the swing peak. Every stage is AC-coupled and its gates
    return to a replica gbias, which puts the pair sources near 0.25 V at
    slow and 0.45 V at fast.
72. Dense pairs (about 0.3 V of overdrive) gave a gm/Id of about 7 and stage
    gains of 1.3 and 0.85. The pairs run at lower current density into 1 to
    2.4 kohm loads.
73. A source follower as the generator's output stage gave 0.62, from body
    effect and the 80 fF of rotator gate and wire. It was dropped.
74. Tail units of 8 um by 0.5 um put 4 pF on iquad, which the 49 uA line
    took 28 ns to charge at slow. The units are 4 um by 0.25 um, with the
    same vdss, and a start-up kick lifts the line at release.
75. Foot switches of 2 um a unit leaked 0.39 uA at fast. They are 1.25 um a
    unit, minimum length.
76. The generator bench first read its window 2 ns after the clock started.
    The sine switched on at time zero leaves a DC tail in the 2 to 4 ns
    couplings, which read as rising and falling errors of plus and minus
    5.6 degrees at typ and 7.7 at slow. The bench settles 20 ns, where the
    two edges agree within 0.5 degree.
77. The first sweep of rotator_pq started its codes 2 ns after the clock, as
    the rotator's sweep does, and code 0 still carried the same DC tail:
    0.59 LSB of DNL at the step from code 0 and 7.6 degrees of duty-cycle
    error at code 0 (typ). The sweep of rotator_pq starts its codes 20 ns
    after the clock.
78. With its codes 20 ns after the clock, the sweep of rotator_pq still
    read 3.8 to 12 degrees of duty-cycle error, which faster output
    couplings did not cure. It was gear integration at 10 ps, whose error
    piles up in the chain's couplings at the same clock phase every code.
    The sweep of rotator_pq and the quadrature bench run trapezoidal at
    5 ps (section 17).
79. After pd release the falling drains kick every coupled stage gate down
    by about 0.3 V, and gbias, one replica unit of 49 uA, recharged the
    sixteen gates through 10 kohm in about 40 ns at slow, so output_wake_pq
    read 38 ns. gbias is now four replica units and is held at vdd until
    the line's start-up kick has ended: 13.6 ns.
80. The datasheet said that the array never sees an intermediate code,
    reading it from the register that changes every control on one edge.
    The drivers' loads of 1 to 8 tail switches make the controls of one
    change arrive at different times, so the output phase can pass outside
    the two codes' phases during a change (review, section 8, T1). The
    datasheet now says so, without a figure, since no bench of the
    project's own reads the output during a change.

13 Model and tracking loop
==========================

The Verilog-A model rotator_model forms the differential output from the I
and Q inputs with code-dependent weights and one pole:

.. math::

   s = w_I(c)\,v_I + w_Q(c)\,v_Q, \qquad
   \tau \frac{dy}{dt} + y = s, \qquad
   v_{out,p} - v_{out,n} = g\,y

The outputs sit around the common mode vcm. Each of the five code inputs is
turned into a smooth bit by a tanh of 20 mV width around half of vcode, and
the weights are the multilinear blend of the 32 table entries over these
bits, so the model holds no event. OpenVAF compiles it to an OSDI file
(``make model``, part of ``make all``). The model deck loads that file by its
own ``pre_osdi`` line, so no other deck of the configuration loads it and
the configuration keeps no ``[spice] osdi`` entry.

The model bench fits the model at each corner. It runs the extracted array
between its schematic buffers, bias and reference, with the sweep's clocks,
control drivers and code steps (1.4 ns a code, 0.8 ns of settling), and saves
both inputs, the summing node and the output. The sweep deck itself includes
the schematic array, so the bench has a copy without it. With S, I and Q the
fundamentals of the summing node and the two inputs over the whole periods of
a code's window, the summing-node weights of that code are

.. math::

   w_Q = \frac{\mathrm{Im}(S/I)}{\mathrm{Im}(Q/I)}, \qquad
   w_I = \mathrm{Re}(S/I) - w_Q\,\mathrm{Re}(Q/I)

The model's DNL and INL are taken from the phases atan2(wQ, wI) of the 32
pairs, with the step from code 31 to 0 and INL referred to code 0. The
fitted card is then run as a transient of the compiled model with the same
clocks and the code as five voltage steps, and its output phase is measured
for every code by the same tool as the transistors'.

The output lags the summing node by 75 to 95 degrees at code 0, the delay
of the pre-amplifier and the limiting stage (42 to 53 ps). One pole would
carry that lag only with a corner of 0.4 to 1.3 GHz, far below the path's
bandwidth, and not at all at slow (section 12, item 47). The pole therefore
takes that delay as its time constant, and the weights are fitted to the
output's own fundamental O behind the pole's response at the clock
frequency, so that the model gives the output's phase referred to the I
input at every code:

.. math::

   w_I - j\,w_Q = \frac{O}{I}\,(1 + j\,\omega\tau)

with Q lagging I by 90 degrees (the fit uses the measured Q over I). The
model and transistor phases are each compared referred to the I input. The
summing-node weights are still fitted, for the pole's lag alone.

The table gives the model bench at each corner, from the CI sign-off run
of the model bench. Model figures come from the fitted weights and from the
model run, array figures from the transistor run of the same bench (extracted
array between schematic buffers, nominal devices).

.. list-table::
   :header-rows: 1

   * - Figure
     - slow
     - typ
     - fast
   * - Model DNL from the weights (LSB)
     - 0.316
     - 0.307
     - 0.303
   * - Model INL from the weights (LSB)
     - 0.170
     - 0.171
     - 0.168
   * - Model weight amplitude spread (dB)
     - 0.688
     - 0.677
     - 0.671
   * - Worst model phase error against the array, referred to the I input (deg)
     - 0.39 (code 9)
     - 0.38 (code 14)
     - 0.30 (code 16)
   * - Model phase less array phase at code 0 (deg)
     - 0.10
     - 0.11
     - 0.06
   * - Output lag behind the summing node at code 0 (deg)
     - 96.4
     - 85.1
     - 68.8
   * - Model pole (GHz)
     - 2.97
     - 3.37
     - 4.16
   * - Array output DNL, rising edges (LSB)
     - 0.345
     - 0.307
     - 0.304
   * - Array output INL (LSB)
     - 0.196
     - 0.167
     - 0.172
   * - Array summing-node amplitude spread (dB)
     - 0.700
     - 0.695
     - 0.691

Fitted to the output, the weights carry the output buffer's small
code-dependent phase, so the model's DNL follows the array output's within
0.03 LSB. It reads the fundamental, the mean of the two edges, while the
array figure is the rising edge's. With the summing-node weights the model's
code-0 phase sat 23 to 36 degrees ahead of the transistors'. The worst phase
error is 0.39 degrees against the 2 degrees of the specification, on
absolute phase. The rows model_dnl and model_inl hold the model's figures at
every corner.

The planted fault array_group_on_wrong_control exchanges en0 and en1 at the
array instance of rotator_core. ``signoff sim`` of the model bench at typ on
a patched copy gave a model DNL of 1.025 LSB, so model_dnl failed, with
0.523 LSB of INL and the model still within 0.58 degrees of the transistors.
The other corners were not run with the fault.

``make tracking`` fits the model at typ through the model bench and runs the
fitted model in a bang-bang loop, in two decks. The loop logic
(tracking_loop, SystemVerilog in Icarus through d_cosim) samples the
reference on every rising output edge, brings that late or early bit into
the 625 MHz domain through two flip-flops and adds it to an up/down
accumulator, which moves the code by one when it reaches 4 or -4. The
reference is a 150 mV sine. It runs 100 ppm fast against the 5 GHz clocks in
the offset run and 100 degrees ahead of the I clock in the hold run. The
loop starts from code 0 after a reset of 6.4 ns, and every figure below is
taken from 0.2 us on. Phase errors are the times between each rising output
edge and the nearest rising reference edge, and a cycle slip is a jump of
that error by more than half a period.

The table gives both runs (model fitted to the output at typ, ``make
tracking``).

.. list-table::
   :header-rows: 1

   * - Figure
     - Offset, 100 ppm
     - Hold
   * - Measured time (us)
     - 4.0
     - 1.0
   * - Mean code slope (codes per us)
     - -16.00 (16.00 expected)
     - none
   * - Code cycles over the run
     - 1.66
     - none
   * - Codes held at the end
     - every code
     - 5 and 6
   * - Phase error, peak (ps)
     - 10.8
     - 6.8
   * - Phase error, rms (ps)
     - 4.4
     - 4.8
   * - Phase error, mean (ps)
     - -2.2
     - -3.3
   * - Cycle slips
     - 0
     - 0
   * - ngspice time, one thread (s)
     - 53
     - 16

The loop followed the offset at its mean slope within 0.02% with no slip.
At a fixed phase the code dithers between two neighbouring codes, the least a
bang-bang loop can do. The model and its clocks carry no noise, so the dither
and the phase error come from the loop's code steps and latency alone. With
the weights fitted to the summing node, before the model's phase was made
absolute, the hold run settled between codes 8 and 9 with 4.3 ps of peak
error.

14 Logic verification and flow
===============================

The code logic is checked by a self-checking testbench and a reset test in
Icarus, and its placed and routed form by the stock OpenROAD flow. The
testbench holds the array's four polarity groups of 14 units in switch groups
of 1, 2, 3 and 8, and judges every pattern by its units and net weights, not
by a copy of the decoder table. It reads each code's pattern from the logic
and checks the mapping rules below, then every transition, power-down and
the setup window.

.. list-table::
   :header-rows: 1

   * - Check
     - Rule
     - Cases
   * - mapping
     - 26 units on, 12 to 14 on each input buffer, net weights within
       5.625 degrees of k x 11.25 degrees
     - 32 codes
   * - transition
     - the pattern of a to that of b on one code_clk edge, each control
       once, no other pattern between
     - 1,024 pairs (a = b included)
   * - power-down
     - all controls off at once on assertion, no change while asserted with
       code_clk and code moving, the code-0 pattern first after release,
       then the registered code, never unknown
     - pd edges at 32 phases of code_clk, 50 ps apart
   * - setup window
     - a whole code outside the window, and inside it the pattern of one
       code whose bits come from the old or the new code, on one edge
     - 8 code pairs that change all 5 bits, code edge moved in 5 or 10 ps
       steps

The kit's Verilog models carry zero path delays and timing checks with zero
limits, and Icarus performs no timing checks at all, so a flip-flop never
goes unknown on a violation. The zero-delay runs of the RTL and the gate
netlist therefore skew the code bits by 10 ps each to open a window of
40 ps. The bench runs the gate netlist again with the cells' own delays,
which OpenSTA writes into SDF from the slow and the fast Liberty without
wires, and the flow script runs it on the routed netlist with the SDF of its
parasitics at each corner. In these timed runs the control changes within
200 ps of the first one count as one step. The table gives the results
(logic and flow benches, ``signoff sim``).

.. list-table::
   :header-rows: 1

   * - Netlist
     - Delays
     - Failures
     - Widest step (ps)
     - Window, code edge after code_clk (ps)
   * - RTL
     - zero
     - 0
     - 0
     - -35 to 0 (bit skew)
   * - synthesized gates
     - zero
     - 0
     - 0
     - -35 to 0 (bit skew)
   * - synthesized gates
     - cells, slow
     - 0
     - 150
     - 0 to 270
   * - synthesized gates
     - cells, fast
     - 0
     - 60
     - 0 to 130
   * - routed, with drivers
     - cells and wires, slow
     - 0
     - 170
     - -60 to -10
   * - routed, with drivers
     - cells and wires, fast
     - 0
     - 60
     - -10

The window of the synthesized gates lies after the edge because the clock
reaches the flip-flops through the clock stop NAND and inverter. The flow
put delay cells on the code inputs for hold, which moves its window ahead of
the edge. The code changes 480 ps after the edge, well clear of both.

The reset test runs three copies of the gate netlist from unknown
flip-flops: code_clk running, stopped low and stopped high. pd is asserted
and released, and the stopped clocks start 8 ns after the release. Every
control bit of every copy is sampled every 100 ps, 580 instants in all. All
32 bits of the stopped copies were unknown before pd. No bit was unknown at
any sampled instant, and none was on while pd was high.

The flow takes the logic and its drivers under one top (rotator_control),
synthesized by the flow from the RTL. The clock stop NAND, the clock
inverter, the 16 drivers and the nets into and out of the drivers are
dont_touch, and code_clk stays a net with the NAND as its only load. The
ports get no buffers, because the drivers are the output stage. The
constraints take code_clk at 1.6 ns with 50 ps of uncertainty and a 5%
derate. The code is valid 30% of the period after the mean clock arrival
at the registers and changes no earlier than 0.1 ns after it. The controls
must reach the array 30% of the period before the next edge. pd is a false
path, because its assertion acts through gates and asynchronous resets
alone and its release through the synchronizer. The table gives the routed result, timed by
OpenSTA with the flow's parasitics and one corner's Liberty at a time
(flow bench, ``signoff sim``).

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow (1.08 V, 125 C)
     - Fast (1.32 V, -40 C)
   * - setup slack (ns)
     - 0.060
     - 0.697
   * - hold slack (ns)
     - 0.453
     - 0.159

The router left no violation, and the NAND is the only cell on code_clk.
OpenSTA's report of fanout, slew and capacitance violators on the routed
netlist is empty at both corners: pd_n drives 5 pins, the two pd nets of the
control register's halves 4 and 6, and ctrl_release and each half's reset 8
(section 12, items 68 and 69; ``signoff sim`` of the flow bench). The slacks
above come from that run. The worst setup path at slow runs from the code register through the
decoder into the control register. The core holds 3,239 um2 of cells at 38%
utilization. The timing of the routed netlist is not that of the netlist
that the analog benches simulate, whose gates and flip-flops the flow is
free to resize and buffer.

The table gives the CPU time of one run of each bench on this machine.

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU time
   * - logic (four Icarus runs and two OpenSTA runs)
     - 5 s
   * - reset
     - under 1 s
   * - flow (OpenROAD on 2 threads, OpenSTA and two timed runs)
     - 2.3 min

Together they take about 2.5 minutes of CPU, against a budget of 10.

The SPICE views of the logic and its drivers are written by Yosys's own
write_spice. Its cells come from blackbox modules that the conversion script
makes from the kit's .subckt lines, so every instance takes the kit's node
order, and the supplies are added as ports and joined to every cell. A test
converts one a21oi behind a 3-bit bus and checks its truth table in ngspice,
which catches a swapped pin or bit order (make test). With the new views the
powerdown bench at fast gave 4.3859 uA and the rotate bench at typ gave
32 codes in place, 9.61459 mA, 0.331757 LSB of DNL and 0.212821 LSB of INL,
each the same to the last printed digit as the CI sign-off run before the
change (``signoff sim``, extracted array). The sweep bench at typ moved by
up to 0.08 degrees in the phase of a code and from 0.6956 to 0.6990 dB of
amplitude spread, with DNL unchanged at 0.358 LSB, because write_spice
orders the 16 driver instances differently and the solver takes another
path through the same circuit (section 11). In the CI sign-off run after the
change, the worst mismatch sample at slow read 0.446 LSB of rising-edge DNL
against 0.441 before, and 0.467 LSB of falling-edge DNL against 0.468.

15 Open items
=============

The items below were found and are left open.

- The output buffer does not limit: 0.07 to 0.12 V at the weakest code
  against 0.2 V, and 0.05 V at ss, 1.08 V, 105 C (sections 9 and 16). A
  folded array with less summing-node capacitance is the most promising way.
- The duty-cycle loop holds every corner within 0.7 degrees. The 16 samples
  at slow drawn since the generator's line was added keep at most 3.24
  degrees, but the earlier draw had one sample at 4.6 degrees, as had 1 of
  64 (section 16), so the margin rests on the draw. More loop gain or a sense
  amplifier of lower offset is the next step.
- The quadrature generator's amplitude spreads over 221 to 423 mV
  peak-to-peak against 267 to 337 mV, out of reach within its 6 mA
  (section 17).
- After pd release at slow the generator's output common mode comes within
  10 mV only after about 33 ns, because cmref (800 ohm, 98 uA) returns the
  charge that the outputs pick up at release with a time constant near
  10 ns. The rotator's rows do not see it, and a stiffer cmref needs about
  0.3 mA that the budget does not have.
- Gear integration at 10 ps damps a 5 GHz chain: it took 8% off the
  generator's output amplitude and left a few mV of offset in its couplings.
  The rotator's own sweep keeps gear at 10 ps, which section 11 checked
  against 5 ps on the first cut; its summing-node amplitudes may read a few
  percent low, which the spread, a ratio, does not see.
- The duty-cycle loop settles 26 to 37 ns after release, within the
  specification's 50 ns wake but not within the 20 ns that the plan asked
  for, because the bias lines take 17 to 25 ns to come within 1%.
- The output stage's tail keeps 91 mV above vdss at ss, 1.08 V, 105 C
  (section 16), below the 100 mV held at slow.
- The array tail runs 39 mV into triode at slow, and the buffer tails keep 31
  to 89 mV against 100 mV there (section 4). A 6 um array switch would cure
  the array tail, at three times the load on the control drivers.
- The wiring of the drawn array adds 0.052 LSB of DNL at typ against a
  budget of 0.02 LSB, and the offset term takes 0.10 to 0.15 LSB against 0.08
  LSB, so the mismatch rows hold with 0.033 and 0.054 LSB of margin
  (section 8).
- The rotate bench takes about 8.3 minutes at typ against its budget of 6
  (section 3).
- The logic draws 0.58 mA at typ while rotating, over the plan's 0.55 mA, and
  its drivers take 3.4 uA of the power-down current at fast (section 5).
- The amplitude spread reaches the 1 dB limit with 3 degrees of quadrature
  error or 10% of amplitude imbalance at the input clocks (datasheet,
  section 9), so the quadrature generator that comes next must hold
  both below that.
- signoff reports every figure of the models configuration as "on the
  schematic", including those of benches that run the extracted array. The
  datasheet's results table decides the source from the decks instead.

16 Output chain and duty-cycle loop
===================================

The output buffer keeps its two AC-coupled stages and gains a duty-cycle
loop, power-down behaviour that lets the output wake on time, and tails with
headroom at slow. The table gives the gain at 5 GHz of each part of the
landed chain, made before any size was chosen, from scratch AC runs of the
whole core at code 0 (extracted array, real input buffers and bias, 50 fF
pins, the I clock driven through 50 ohm). Each figure is a ratio of
differential amplitudes. The last row is the ratio that 0.2 V at the weakest
code needs, from the sweep's summing-node amplitudes.

.. list-table::
   :header-rows: 1

   * - Part
     - slow
     - typ
     - fast
     - ss, 1.08 V, 105 C
   * - Summing node, buffer on over buffer off
     - 0.776
     - 0.779
     - 0.784
     - 0.783
   * - Input coupling
     - 0.900
     - 0.887
     - 0.872
     - 0.908
   * - Pre-amplifier with its cross-coupled pair
     - 1.736
     - 1.640
     - 1.519
     - 1.333
   * - Interstage coupling
     - 0.832
     - 0.812
     - 0.790
     - 0.845
   * - Output stage into 50 fF
     - 1.930
     - 1.871
     - 1.768
     - 1.527
   * - out over sum
     - 2.51
     - 2.21
     - 1.85
     - 1.56
   * - out over sum for 0.2 V
     - about 4.0
     - about 4.0
     - about 4.0
     - about 5.9

At the crossing the summing node itself is 37% lower than at slow before the
buffer loads it, because the input buffers and the array lose gm hot at low
supply. Each stage's gain at 5 GHz is its gm against the capacitance of its
node: a 16 um pair at 0.5 mA with its source at 0.35 V gives 4.4 mS (a
single-device run at typ), so a stage into a 70 fF node holds a gain of 1.5
whatever its load resistor. The three attempts below followed the three of
section 9. None reached 0.2 V, so output_swing and output_swing_hot stay in
signoff/pending.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Design
     - Result
   * - 4
     - three stages with long couplings: 16 um pre-amplifier at 0.9 mA,
       390 fF into 12 kohm (5 ns) and a 10 um stage at 0.9 mA, 390 fF into
       10 kohm and a 12 um output stage at 1.0 mA
     - out over sum 4.21 / 3.75 / 3.05 / 2.16 (AC); the sweep gave 0.200 V
       at slow and 0.180 V at typ, but 0.714 LSB of DNL and 9.4 degrees of
       duty-cycle error at slow, because the slow couplings pass the residue
       of each code step with the stages' low-frequency gain
   * - 5
     - three stages with short couplings: the pre-amplifier, the 0.15 ns
       coupling into an 8 um stage at 0.7 mA on 0.75 kohm, DC-coupled into a
       16 um output stage at 1.0 mA
     - out over sum 2.74 at typ and 2.13 at fast (AC) against 2.21 and 1.85,
       for 0.4 mA more than the current row leaves
   * - 6
     - the two-stage chain with the input coupling at 216 fF and 0.7 kohm,
       a 16 um pre-amplifier, the interstage coupling at 150 fF and 1 kohm,
       and summing loads of 200 and 250 ohm (rppd 2.7 and 3.4 um long)
     - the couplings and the pre-amplifier within 3% of the landed chain;
       the summing loads 8% and 13% more output at typ, with more offset at
       the summing node for the same unit mismatch

The output buffer's tails are now units of 8 um by 0.25 um on a line diode
of 6.9 um by 0.25 um, four times the aspect ratio of the array's units at
the same gate area, so that the nb_out line's capacitance and wake stay as
they were. Their vdss is 0.13 V at slow (0.21 V for a 4 um by 0.5 um unit,
single-device runs at ss and -40 C). The table gives each output-chain
tail's margin above PSP's vdss at the operating point of the core at code 0,
with the duty-cycle loop in place (scratch operating points, extracted
array, no clocks).

.. list-table::
   :header-rows: 1

   * - Tail margin (mV)
     - slow
     - typ
     - fast
     - ss, 1.08 V, 105 C
   * - Pre-amplifier
     - 137
     - 236
     - 323
     - 126
   * - Cross-coupled pair
     - 129
     - 233
     - 324
     - 123
   * - Output stage
     - 101
     - 201
     - 287
     - 91
   * - gbias (V)
     - 1.020
     - 1.104
     - 1.189
     - 0.998

The landed buffer kept 61 / 61 / 31 mV at slow. The margin at the crossing
is below 100 mV, where the supply is 1.08 V and the pairs' Vgs is that of
105 C. The cross-coupled pair takes its gates from the coupled nodes hp and
hn, so it has no DC loop in any sample, and its loop gain stays below 0.27
at 5 GHz (review case D1's runs).

The duty-cycle loop senses out_p and out_n through 12 kohm into the gates of
a 32 um by 1.5 um pair (48 um2, 0.8 mV sigma), whose gate capacitance sets
the sense pole near 66 MHz. The pair runs at 10 uA a side into 40 kohm
loads, with 0.6 pF and 6 kohm across its outputs for the dominant pole and
its zero and 0.25 pF against the clock ripple. Its outputs drive a 32 um by
1 um sink pair on a 20 uA tail, whose drains pull on trim_p and trim_n, the
bias returns of the output stage's coupling. Each trim node is tied to gbias
by 5 kohm and to vdd by 13 kohm, which returns most of the sink's 10 uA a
side, and xmrc adds 10 uA to gbias, so the trim nodes sit within 10 mV of
gbias and the output tail keeps its 100 mV at slow. A 0.25 pF capacitor
between the trim nodes keeps the coupling's 0.15 ns for a code step. The
loop draws about 40 uA and its tails stand on pd foot switches.

The loop's phase margin comes from Tian's double injection at the cut
between the buffer outputs and the sense resistors (duty_loop bench). At the
balanced operating point without clocks the trim-to-output gain is 3.18 at
typ, and a plus and minus 1 uA step of the sink with the clocks running
gives 3.01, so the AC run overstates the loop gain by about 6% and the
margin it reads is on the safe side (duty_start deck, typ, measured once
with the first cut of the loop). Start-up and offset rejection come from
the duty_start bench: one copy of reference, bias, buffer and loop, 5 GHz
sines at the buffer inputs through 147 ohm, 20 uA pulled from outp (about
15 mV of output offset) and pd released at 2 ns. The start-up time ends when
the sink's gate drive stays within 0.3 mV of its final value, which is about
0.5 degrees of duty-cycle error. The loop cannot settle before the output
buffer's bias does, and the lines come within 1% in 17 to 25 ns, so the loop
settles within the specification's 50 ns wake time, not within the 20 ns
that the plan asked for.

The duty-cycle budget is the loop's residue plus the part that changes with
the code. The residue is the mean over the 32 codes of the falling-edge phase
less the rising-edge phase, and the code-dependent part is the worst code's
distance from that mean, both from the sweep's waveforms of the CI sign-off
run with the project's phase measurement (scratch script). The table gives
them for the 16 samples at slow, in degrees.

.. list-table::
   :header-rows: 1

   * - Sample
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
   * - Residue
     - -2.62
     - -0.56
     - -0.58
     - -1.36
     - -0.51
     - 0.44
     - -1.41
     - -0.37
   * - Code-dependent part
     - 1.99
     - 1.57
     - 1.12
     - 1.14
     - 1.37
     - 2.51
     - 1.60
     - 1.47
   * - Sample
     - 9
     - 10
     - 11
     - 12
     - 13
     - 14
     - 15
     - 16
   * - Residue
     - -1.56
     - -0.77
     - -0.83
     - 1.93
     - 0.68
     - -0.43
     - -0.28
     - -0.45
   * - Code-dependent part
     - 1.07
     - 2.00
     - 1.25
     - 0.98
     - 1.34
     - 1.61
     - 1.66
     - 1.82

Sample 1 keeps 4.61 degrees against the 3.6 of duty_error_mismatch, the one
sample of 64 over it in ``make mismatch64``. Its loop leaves 2.6 mV of output
average with the sink's drive at 9.1 mV and the trim at 6.4 mV, far inside
its range (a scratch run of sample 1 that saved the loop's nodes). With an
amplifier gain of about 6.3 that points to about 1.1 mV of the amplifier's
own offset and about 1.5 mV left by the finite loop gain from some 28 mV of
output offset. Three configurations of the loop were run in the 16 samples:
a 12 uA sink with 22 kohm returns gave three samples over (worst 5.0
degrees), a 20 uA sink with 13 kohm returns one (4.76), and the 32 um sink
pair with 0.6 pF one (4.61). The first cut of the loop, a 20 uA sink on
5 kohm returns alone with 1.2 pF, gave a worst of 3.00 degrees, but it left
the output tail 76 mV above vdss at slow, and its 16 samples drew other
offsets, because the buffer has since gained devices. The row stays in
signoff/pending. More loop gain with a sense pair of four times the area,
whose gate capacitance then needs the sense pole recentred, is the next
step.

The planted fault duty_loop_reversed exchanges the sink pair's drains. The
duty_start bench then leaves hundreds of mV at the output against the 2 mV
of duty_loop_residue at every corner. The sweep starts from the balanced
operating point, where the reversed loop has nothing to amplify, so at typ
and slow the correction drifts off only slowly and duty_error read 0.91 and
2.01 degrees with the fault; at fast the output stopped crossing zero and
the row had no figure (scratch runs of a patched copy).

The supply bench (``make supply``) ramps vdd by 100 mV over 100 ns at code 0
and fits the output delay and the summing-node amplitude against the supply
over nine 10 ns windows.

17 Quadrature generator and rotator_pq
======================================

rotator_quadrature makes the rotator's I and Q clocks from one differential
clock. A three-stage RC polyphase filter of rppd and cap_cmim is driven from
the 50 ohm source; every resistor and capacitor is its own instance. Its
stage resistors rise from 323 to 512 and 794 ohm, so each stage loads the one
before it lightly, and the notches sit near 3.8, 3.6 and 6.3 GHz at typ
(the last one lower with the first amplifier's gates), which covers omega R C
of 0.74 to 1.32 with the network loaded. The filter passes about 0.4 of the
open-circuit drive, and about 3.3 dB of its loss is the 50 ohm source. Four
AC-coupled CML stages a phase follow: an 8 um pair on 9 tail units into
2.4 kohm, two 12 um pairs on 14 units into 1.54 and 1.29 kohm, and a 24 um
pair on 20 units into 650 ohm, each unit 4 um by 0.25 um at 49 uA on a
1.25 um minimum-length foot switch. Every stage's gates return through
10 kohm to gbias, which a replica sets one pair Vgs above the drop of the
line current across an rppd, so the pair sources sit near 0.25 V at slow and
0.45 V at fast whatever the pairs' Vgs. A 1 pF coupling drives each rotator
clock pin, biased through 2 kohm from cmref, which two units hold 0.1 V
below vdd through 800 ohm.

Every tail of the first design kept 101 mV or more above vdss at slow
(scratch operating points). At fast and 4.5 GHz the four stages of the
second design reach a peak gate-drain voltage of 0.35, 0.38, 0.33 and
0.23 V against a threshold of about 0.40 V, so every pair stays saturated at
the swing peak, stage 2 with about 20 mV to spare (scratch transient). The
final design's stiffer gbias sits 5 mV lower at slow and 6 mV lower at fast
(operating points), which takes the tails about 4 mV lower at slow and adds
about 6 mV of saturation margin at fast; neither was simulated again.

The line iquad is a fourth branch of the rotator's bias, four cascoded PMOS
units of the replica current, which leaves the bias as a current into the
generator's diode. rotator ties iquad to vdd, where the branch has no
voltage across it and draws nothing, so the rotator's own rows and current
are unchanged. A start-up kick lifts the line at release, and gbias is held
at vdd until the kick has ended, so the stage gates, which the falling
drains kick down at release, recharge from vdd and not through the replica.
Without the hold the generator's amplitude at slow took about 40 ns to come
within 1 dB of its final value, with it about 15 ns.

The amplitude window of quadrature_amplitude (267 to 337 mV peak-to-peak,
within 1 dB of 300 mV) was not reached within the 6 mA budget. The table
gives the three recorded attempts, each over typ, slow and fast at 4.5, 5.0
and 5.5 GHz (scratch runs of the quadrature bench deck with gear at 5 ps,
which reads about 2% low; the CI figures are in the datasheet).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Design
     - Amplitude at the rotator's pins
   * - 1
     - three stages a phase (0.88, 0.88 and 0.98 mA into 1.2 k, 1 k and
       650 ohm), 5.56 mA at typ
     - 190 to 331 mV; 2.8 dB lower at 5.5 than at 4.5 GHz, 2.4 dB lower at
       fast than at slow
   * - 2
     - four stages a phase, the first pair halved to 8 um (+1.7 dB at the
       filter), 5.66 mA
     - 215 to 418 mV, centred on 300 mV but 5.8 dB wide
   * - 3
     - five stages ending in a 230 ohm limiter; capacitive degeneration
       against the tilt; the spare 0.4 mA in the last stage; a 32 um last
       pair; a 450 ohm last load
     - 119 to 247 mV with the limiter, whose own gain is 0.5; degeneration
       took 2.1 dB of gain for 0.3 dB of tilt; the others moved both ends
       together

Each CML stage gives 1.2 to 1.9 at 5 GHz into the next stage's gates, at
any size, because its gm grows with the gate capacitance that loads the
stage before it, so gain comes only from more stages, and each stage tilts
about 0.9 dB from 4.5 to 5.5 GHz. The chain tilts 3 to 4 dB against the
2 dB window. The corners spread it further: with every current following
the rppd loads, gm R follows gm/Id, which falls with temperature, so the
small-signal output is 0.9 dB above typ at slow and 1.4 dB below at fast. A
pair only compresses above about 0.3 V peak differential, and a limiter that
holds the window at fast and 5.5 GHz needs 500 to 600 mV peak-to-peak at its
input, about 8 dB more than the chain gives there: two more full stages a
phase, about 9 to 10 mA in all. quadrature_amplitude therefore carries
out_of_reach and stays printed as unmet. The rotator's rows hold with that
spread: the sweep of rotator_pq gives the rotator's own DNL and duty-cycle
error at every corner, and ``make swing90`` (below) shows the margin that a
lower input leaves.

Two faults of the benches, not of the circuit, were found in front of the
rotator. The couplings forget the sine's switch-on at time zero only after
some 20 ns, so the quadrature bench settles 20 ns and the sweep of rotator_pq
starts its codes 20 ns after the clock. And gear integration at 10 ps left a
few mV of error in the chain's couplings at the same clock phase every code:
the sweep of rotator_pq read 7.5 degrees of duty-cycle error and 0.44 LSB of
DNL at typ (12.2 degrees and 0.71 LSB at slow). The offset fell from 2.6 mV
at 10 ps to 0.4 mV at 5 ps and 0.14 mV at 2.5 ps, and did not move when the
generator's bias, gbias, cmref and pd were made ideal in scratch runs, so it
is integration error. Trapezoidal integration at 5 ps gave 0.13 degrees and
0.301 LSB at typ (gear at 2.5 ps 0.11 degrees and 0.30 LSB) at 139 s of CPU
against 402 s, so the sweep of rotator_pq and the quadrature bench run
trapezoidal at 5 ps. Gear at 10 ps also took 8% off the generator's output
amplitude (2% at 5 ps). A faster output coupling was tried against the same
symptom before its cause was known: 500 ohm returns (0.54 ns) still gave
5.7 degrees for 1.8 dB less amplitude, and 0.5 pF with 1 kohm 6.2 degrees
for 0.9 dB less, so the 1 pF and 2 kohm coupling stays.

The F5 case was checked on the landed rotator with ``make swing90``: the
sweep bench at slow in 16 samples with the I and Q clocks at 90 mV
peak-to-peak, about what a passive filter alone would leave. The AC-coupled
output chain holds DNL inside 0.5 LSB, where the first cut reached 0.95 LSB,
but the duty-cycle error of 15 of the 16 samples passes 3.6 degrees.

.. include:: swing90_table.rst

The planted fault quadrature_stage2_wrong_phase ties xc2ip, the second
stage's capacitor into the I-positive node, to the I-negative node of the
first stage in place of the Q-positive one. In the CI sign-off run's faults
check it read -2.10 and -2.25 degrees on the two edges at typ and 5 GHz and
-3.87 and -3.88 at fast and 4.5 GHz (0.69 dB of imbalance), against 0.39
and 0.20 degrees without it, and quadrature_error failed at 7 of the 9
points; at slow, 5.0 and 5.5 GHz it stayed within 0.6 degrees.

The sweep of rotator_pq gives the rotator's own figures within 0.02 LSB and
0.3 degrees at every corner (datasheet, section 13): the generator's
quadrature error of 0.4 degrees and its amplitude of 271 to 342 mV at
5 GHz move neither DNL nor the duty-cycle error. rotator_pq wakes in 13.6 ns
at slow to 90% of its output (9.8 ns for the rotator alone), with its phase
0.14 LSB from the settled one at 50 ns.

The generator's line adds four PMOS devices to the bias. The mismatch run's
fixed seeds then fall on the devices in another order, so the 16 samples at
slow are new draws: duty_error_mismatch, 4.61 degrees in sample 1 before,
gives 3.24 degrees at worst (sample 8), and dnl_mismatch 0.388 LSB
(sample 15) against 0.382. No circuit of the rotator changed.
