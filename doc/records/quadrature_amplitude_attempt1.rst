=============================================
Quadrature amplitude, attempt 1: three stages
=============================================

The generator's first design drives the three-stage polyphase filter from
the 50 ohm source and follows it with three AC-coupled CML stages a phase:
16 um pairs on 0.88 mA into 1.2 and 1 kohm, then a 24 um pair on 0.98 mA
into 650 ohm, and a 1 pF coupling into the rotator's pins. It draws 5.56 mA
at typ. The table gives the amplitude of I at the rotator's pins, in mV
peak-to-peak, from the quadrature bench deck with a 20 ns settle (gear at
5 ps, which reads about 2% low), through ``signoff sim`` at 5.0 and 5.5 GHz
and a scratch copy of the deck at 4.5 GHz.

======  =======  =======  =======
Corner  4.5 GHz  5.0 GHz  5.5 GHz
======  =======  =======  =======
typ     301      254      215
slow    331      277      234
fast    264      223      190
======  =======  =======  =======

Three of the nine points lie within 267 to 337 mV. The amplitude falls
2.8 dB from 4.5 to 5.5 GHz and 2.4 dB from slow to fast.
