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
