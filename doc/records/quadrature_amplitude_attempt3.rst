==========================================================
Quadrature amplitude, attempt 3: limiting and flattening
==========================================================

The third attempt tried to flatten the chain of attempt 2 at its two ends
(fast, 5.5 GHz and slow, 4.5 GHz), in scratch copies of the quadrature bench
deck with settles of 8 to 20 ns (gear at 5 ps). The table gives the
amplitude of I at the rotator's pins in mV peak-to-peak.

=========================================================  ============  ===========  ============
Design                                                     fast 5.5 GHz  typ 5.0 GHz  slow 4.5 GHz
=========================================================  ============  ===========  ============
five stages ending in a 16-unit limiter into 230 ohm       119           181          247
the spare 0.4 mA into the last stage (AC)                  198           269          358
a 32 um last pair, to compress the top                     201                        394
a 450 ohm last load                                        196           280          379
=========================================================  ============  ===========  ============

The limiter's own gain is 0.5 and it never limits hard: a stage whose swing
is set by its tail and load has a gain near (gm/Id)(IR/2), 0.35 to 0.7 at an
IR of 0.12 to 0.2 V, and hard limiting at fast and 5.5 GHz needs 500 to
600 mV peak-to-peak at its input, about 8 dB more than the chain gives there,
so about 9 to 10 mA in all. Capacitive source degeneration with its zero on
a stage's load pole (gm Rs / 2 = 0.5) cut that stage's tilt from 0.8 to
0.5 dB for 2.1 dB of its gain at 5 GHz, and a stage flat to 8 GHz keeps 0.53
of its gain. More current in the last stage moved no figure, because each
stage's gain at 5 GHz is its gm over the next stage's gate capacitance,
which grows with it.
