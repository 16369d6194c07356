===========================================================
Quadrature amplitude, attempt 2: four stages, smaller input
===========================================================

The second design halves the first stage's pair to 8 um on 0.44 mA into
2.4 kohm, which raises the filter's output from 99 to 121 mV peak-to-peak
(+1.7 dB), and adds a stage: 12 um pairs on 0.69 mA into 1.54 and 1.29 kohm
ahead of the 24 um, 650 ohm last stage. It draws 5.66 mA at typ. The table
gives the amplitude of I at the rotator's pins, in mV peak-to-peak, from a
scratch copy of the quadrature bench deck with a 20 ns settle (gear at
5 ps); ``signoff sim`` of the bench agreed within 0.6 mV at typ and 5 GHz.

======  =======  =======  =======
Corner  4.5 GHz  5.0 GHz  5.5 GHz
======  =======  =======  =======
typ     383      308      249
slow    418      336      271
fast    329      265      215
======  =======  =======  =======

Four of the nine points lie within 267 to 337 mV. The window is centred,
but the spread grows to 5.8 dB: each stage adds about 4 dB of gain and
0.85 dB of tilt over the band, and the 4 dB comes at no cost in current only
once (the smaller first pair).
