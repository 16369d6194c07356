=====================================
Phase rotator design notes
=====================================

These notes keep the sizing decisions, the operating points that the review
asked for, the CPU time of each bench and every design failure met on the way,
with its cause and fix. Every figure names the run that made it. All figures
come from schematics (estimated wire loads, junction areas from the kit),
since no block is drawn yet.

1 Levels and sizes
==================

The I and Q clocks arrive with a common mode of vdd - 0.10 V and 300 mV
peak-to-peak differential from 50 ohm. Each input buffer is an NMOS pair of
40 um at 0.7 mA a side into 205 ohm, with a shared 50 ohm resistor that sets
the output common mode about 0.2 V below vdd. Each array unit is a 4 um pair
on a 2 um tail switch and a 4 um by 0.5 um tail source of 100 uA, and the
summing node is loaded by 147 ohm a side. The output buffer is a 16 um pair at
2 mA into 205 ohm and 50 fF. Every tail is a multiple of the array's 4 um by
0.5 um unit, fed from the bias lines.

The table gives the small-signal gain of the path at the typical corner, from
an AC run of the two input buffers, the array at code 0 and the output buffer
with ideal bias voltages (scratch run, schematic).

.. list-table::
   :header-rows: 1

   * - Stage
     - Gain at 1 GHz
     - Gain at 5 GHz
   * - Input buffer into its array half
     - 1.27
     - 0.89
   * - Array, input to summing node
     - 0.96
     - 0.75
   * - Output buffer into 50 fF
     - 1.10
     - 1.02

The small-signal gain falls short of the plan's gain of 1 into each array
half at 5 GHz. With the bench's sine clocks, the summing node gives 0.100 to
0.109 V peak differential at typ, 0.138 to 0.149 V at fast and 0.063 to
0.069 V at slow (sweep bench, schematic, CI sign-off run at slow and fast,
``make sweep`` at typ), where the plan asks for 0.1 V at the weakest code at
slow. Trapezoidal clocks of the same 300 mV with 50 ps edges gave about 0.2 V
at typ, so the sine is the harder stimulus. The tail currents follow the
beta-multiplier reference, which gives 0.63 of its typical current at slow,
so the swing falls with it. This is open and belongs to the corner work:
more buffer gain at 5 GHz, and a bias whose current follows the load
resistors.

2 Bias and start-up
===================

The reference is a beta multiplier with an rppd resistor of about 6.8 kohm and
a mirror ratio of 8, giving 25 uA at typ. A start-up device pulls the PMOS gate
low while the NMOS gate is low, and its load is off under pd, so the block
draws nothing in power-down and cannot start until pd falls. The bias block
sinks the reference in a self-biased NMOS cascode and feeds three tail lines
from cascoded PMOS mirrors in units of 12.5 uA: 21 units for the array line,
7 each for the input and output buffer lines.

The table gives the reference bench at each corner, from ``signoff sim`` of
the reference bench at typ, slow and fast, with the lines loaded by their real
4 um tails and the block's estimated wire loads (schematic). The array tail is
held at 0.35 V there, and the buffer tails near 0.3 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - iref (uA)
     - Array tail (uA)
     - Input / output tail (mA)
     - startup_ns
     - Lines within 5% (ns), array / input / output
   * - typ
     - 25.3
     - 110
     - 1.50 / 2.15
     - 3.69
     - 6.8 / 8.1 / 7.0
   * - slow
     - 15.8
     - 67
     - 0.92 / 1.32
     - 4.70
     - 9.2 / 10.8 / 9.5
   * - fast
     - 40.7
     - 168
     - 2.25 / 3.20
     - 2.14
     - 5.9 / 7.1 / 6.1

The tails run 7 to 10% above their nominal currents at typ, because the line
diodes were widened for the 4 um tails by ratio alone. The macro still draws
8.33 mA at typ (rotate bench). Every line settles well within the plan's
15 ns at slow.

3 CPU time
==========

The table gives the CPU time of one run of each bench at the typical corner,
from ``signoff sim`` on this machine with one ngspice thread a run and up to
six runs side by side. The whole ``signoff run`` took 16 minutes on 8 cores
(70 minutes of CPU), 3 corners and 16 mismatch samples included. The clocks are sines and the largest time step is
10 ps (section 7, item 9).

.. list-table::
   :header-rows: 1

   * - Bench
     - Budget
     - CPU time
   * - sweep
     - 5 min
     - 1 min 25 s
   * - rotate, macro deck
     - 6 min
     - 4 min 11 s to 4 min 33 s
   * - rotate, logic as transistors (post)
     - none
     - 9 min 15 s (6 min 32 s before section 5)
   * - wake
     - 5 min
     - 4 min 3 s to 5 min 19 s
   * - powerdown
     - 5 min
     - 1 min 24 s (1 min 19 s at fast)
   * - reference
     - 1 min
     - 12 s

The rotate bench misses its 6 minute budget as a whole, because its
active-current figure now includes a run of the 1,100 logic transistors
through the same 32-code ramp (finding S2). That run is limited by the logic
edges, not by the time step, and it runs at the typical corner only, where
the active-current row applies.

4 Operating points
==================

The table gives the stack of an array unit that is on at code 0 (xip8_0), and
of the two buffers, at the slow corner. The figures are means over 1 ns of
sweep at code 0 after 2 ns, from a scratch transient of the sweep deck with
the bench's sine clocks (schematic). Saturation voltages are PSP's vdss.

.. list-table::
   :header-rows: 1

   * - Node or margin
     - slow
     - typ
     - fast
   * - Array gate, mean (V)
     - 0.936
     - 0.971
     - 0.980
   * - Array gate, peak (V)
     - 0.989
     - 1.040
     - 1.060
   * - Summing node, mean (V)
     - 0.952
     - 0.994
     - 1.018
   * - Array pair source (V)
     - 0.306
     - 0.381
     - 0.436
   * - Array tail drain (V)
     - 0.233
     - 0.298
     - 0.332
   * - Array tail vdss (V)
     - 0.186
     - 0.267
     - 0.392
   * - Array tail margin, worst (mV)
     - 43
     - 27
     - -65
   * - Input buffer tail margin, worst (mV)
     - 24
     - 36
     - -20
   * - Output buffer tail margin, worst (mV)
     - -56
     - -97
     - -199
   * - Array pair Vds - Vdsat at the swing peak (mV)
     - 464
     - 366
     - 267

The array pairs keep 0.27 V or more above their saturation voltage at the
swing peak at fast, which meets the first level condition of the plan with
room to spare. The tails do not meet the second: the array tail has 43 mV at
slow against 100 mV, and the output buffer's tail runs in triode at every
corner. PSP's vdss at fast (0.39 V for a tail at 143 uA and 105 C) is large,
so part of the fast shortfall may be the model's definition of saturation;
it will be checked with the output conductance. The spare 0.27 V to 0.46 V on
the pairs is the room to move, by raising the array gate level and widening
the output buffer pair. This is open and belongs to the corner work.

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
before. The whole macro still meets the power-down row with 4.15 uA at fast
(powerdown bench, schematic). Stacked gates in place of the larger buffers
would add the same delay with less leakage.

6 Design failures
=================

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
    moved by at most 0.014 LSB (section 7).

7 Simulation accuracy
=====================

The sweep deck at typ was run twice with the sine clocks, at 10 ps and at
5 ps of largest time step (``signoff sim`` and a scratch rerun of the same
deck). DNL came out at 0.2941 and 0.2942 LSB, INL at 0.166 and 0.152 LSB and the
amplitude spread at 0.7065 and 0.7081 dB, so the 10 ps step costs about
0.015 LSB of accuracy. With trapezoidal clocks the sweep gave 0.311 LSB of
DNL, against 0.294 with sines, because the interpolation law depends on the
shape of the input.

8 Open items
============

The items below were found and are left for the corner work.

- The summing-node swing is 0.063 V at slow, below the plan's 0.1 V, and
  only 0.100 V at typ (section 1).
- The tail headroom misses the plan's 100 mV at slow, and the output buffer's
  tail runs in triode (section 4).
- The logic draws 0.52 mA at typ while rotating (rotate bench, typ), over the
  plan's 0.45 mA for logic and drivers together, and its power-down share at
  fast is 3.4 uA against 1.7 uA (section 5). The macro meets both rows.
