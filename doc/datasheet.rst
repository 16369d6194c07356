=====================================
Phase rotator datasheet
=====================================

1 Design
========

The macro is a 5-bit CML clock phase rotator on IHP SG13G2 for the
clock-and-data-recovery loop of a 10 Gb/s optical receiver. It takes 5 GHz I
and Q clocks and gives one 5 GHz clock whose phase is set by a 5-bit code in
32 steps of 11.25 degrees (6.25 ps). Every device is sg13_lv on one supply.
Power-down turns off every tail and the reference, and the macro wakes at the
code-0 phase.

The output is the weighted sum of the two clocks. A weighting array of 56
source-coupled unit pairs, arranged as four polarity groups (+I, -I, +Q, -Q)
of 14 units, steers current into one resistively loaded summing node. Each
polarity group is split into switch groups of 1, 2, 3 and 8 units with one
tail-switch control each, so the array has 16 controls. Every code turns on
exactly 26 units. A unit that is not needed for the weight is turned on in
the opposite-phase group, where it cancels one unit of the wanted group, so
the summing node carries the same current and sits at the same common mode at
every code without dummy switches. The I and Q buffers see 12 to 14 on units
each at every code, so their delay does not move with the code.

The summing node is AC-coupled into the output buffer, so the DC that the
unit pairs' offsets put on it does not move the output crossings. All errors
are untrimmed.

A second top level, rotator_pq, takes one differential clock in place of the
I and Q clocks and makes them in its own quadrature generator (section 13).

2 Function and block diagram
============================

The I and Q clocks enter two identical resistively loaded CML input
buffers, which drive the +I and -I groups and the +Q and -Q groups of the
array. The drains of every unit meet at the summing node (sum_p, sum_n),
loaded by one rppd resistor a side. The output buffer couples the summing node
through a MIM capacitor into a pre-amplifier, and a second coupling drives a
resistively loaded CML output stage into the out_p and out_n pins. A
duty-cycle loop senses the average of out_p - out_n and trims the output
stage's input DC through the bias returns of that second coupling.

A self-biased beta-multiplier reference with a start-up circuit feeds a bias
block, in which an amplifier forces the voltage across a replica rppd load and
cascoded mirrors copy the resulting current to the tail lines of the buffers
and the array. The tail currents therefore follow the load resistors over
the corners.

The code logic on sg13g2_stdcell registers the code in 5 flip-flops on
code_clk, decodes it and registers the 16 controls again, so every control
changes on one clock edge. Each control has a driver sized to its load of 1,
2, 3 or 8 tail switches. The drivers' loads differ, so the controls of one
change reach the array at slightly different times, and the output phase can
briefly pass outside the phases of the two codes during a change.
While pd is asserted, every flip-flop is held in reset at the code-0 pattern
and the 16 controls are forced low. code_clk is stopped at the pin by one
NAND gate whose other input is the inverse of pd.

3 Ports
=======

The macro has the ports below. code0 to code4, code_clk and pd are CMOS
levels on vdd.

=================  =========  ===================================================================
Port               Direction  Description
=================  =========  ===================================================================
vdd, vss           supply     1.20 V nominal, 1.08 to 1.32 V
clk_i_p, clk_i_n   input      5 GHz I clock, 300 mV peak-to-peak differential, common mode
                              vdd - 0.10 V, from 50 ohm per side
clk_q_p, clk_q_n   input      as I, lagging it by 90 degrees
out_p, out_n       output     rotated 5 GHz clock, CML, loaded by 50 fF per side
code0 to code4     input      phase code, sampled on the rising edge of code_clk
code_clk           input      625 MHz register clock
pd                 input      power-down, active high, asynchronous
=================  =========  ===================================================================

Code k lags code 0 by k x 11.25 degrees. The output phase is that of
out_p - out_n referred to clk_i_p - clk_i_n, and amplitude is taken at the
summing node, before the limiting output buffer.

4 Operating conditions
======================

The macro is specified over the conditions below. The testbenches drive the
clocks as sines from 50 ohm, the code, code_clk and pd from kit inverters on
a separate bench supply, and load each output with 50 fF.

==========================  ==================================================
Condition                   Value
==========================  ==================================================
Supply vdd                  1.08 to 1.32 V, 1.20 V nominal
Temperature                 -40 to 105 C
I and Q clocks              5 GHz, 300 mV peak-to-peak differential, common
                            mode vdd - 0.10 V, 50 ohm per side
code_clk                    625 MHz
Output load                 50 fF per side
==========================  ==================================================

Sign-off runs every bench at three corners, given in the next table. Mismatch
is run with 16 fixed-seed samples at the slow corner, and the output swing is
also judged at the slow corner's process, supply and passives at 105 C.

======  =======  ======  ===========  ==================================
Corner  Process  vdd     Temperature  Resistors, capacitors, bipolars
======  =======  ======  ===========  ==================================
typ     tt       1.20 V  27 C         typical
slow    ss       1.08 V  -40 C        wcs
fast    ff       1.32 V  105 C        bcs
======  =======  ======  ===========  ==================================

5 Results
=========

The table gives every row of the sign-off configuration, the specification's
rows first and the project's own rows after them, from the last CI sign-off
run (``signoff run signoff/rotator.toml``). A figure is the worst at each
corner that its row names, and the margin is taken from the worst figure of
the row. The worst sample column gives, for every figure of the sweep bench,
the worst of the 16 mismatch samples at slow, whichever row judges it. Rows
marked pending stand in signoff/pending with their reason.

signoff reports every figure of the models configuration as "on the
schematic". The source column is therefore decided from the benches. The
array is the one block with a layout key in the configuration, so signoff
simulates its extracted netlist (capacitance only) wherever a bench holds
it. A figure is marked "extracted array" when a top-level instance of its
deck reaches rotator_array through the subcircuits that the deck includes
(sweep through rotator_core, rotate, wake and powerdown through the macro).
The rotate bench is a command that lists rotator_array in its cell key, and
its logic current comes from a second deck that holds the code logic alone
as kit transistors, so that row is marked "schematic". The reference and
bias_loop benches hold no array.

.. include:: results_table.rst

The phase error of every code at each corner and in the mismatch samples is
plotted below, referred to code 0. The pattern of the error repeats in every
octant and comes from the quantized weights of the code table, and it hardly
moves with the corner.

.. figure:: phase_error.png

   INL of the rising output edge against code at typ, slow and fast, and in
   the 16 mismatch samples at slow. Sweep bench of the CI sign-off run,
   extracted array between schematic blocks. Made by ``make plots``.

The summing-node amplitude of every code at each corner is plotted below. The
pattern repeats every octant, because the weights of codes 5 to 7 mirror
codes 3 to 1 with I and Q exchanged.

.. figure:: amplitude.png

   Fundamental of sum_p - sum_n at 5 GHz against code. Sweep bench of the CI
   sign-off run, extracted array between schematic blocks. Made by
   ``make plots``.

6 Wake
======

While pd is high, the reference and every tail are off, every flip-flop of the
code logic is held in reset at the code-0 pattern and every control is low.
The clocks keep running. When pd falls, a two-stage synchronizer releases
the register, the reference starts and the bias lines charge, the code-0
units carry their tail currents again, and the summing node and the output
buffer settle. A short first code_clk pulse after the release reaches only the
synchronizer and flip-flops that it still holds in reset.

The wake bench runs the whole macro (logic in Icarus through d_cosim behind
transistor-level control drivers) and releases pd with the code held at 0.
It measures the output phase and the summing-node amplitude over one clock
period ending 50 ns after the release, against the mean of 90 to 100 ns, and
counts the controls that differ from the code-0 pattern 1 ns after the
release. The specification takes amplitude at the summing node, so the bench
also gives the time from the release until out_p - out_n holds 90% of its
settled swing (half its peak-to-peak value over 90 to 100 ns) in every later
clock period, which the own row output_wake holds to 20 ns. The table gives
the figures of the CI sign-off run, extracted array.

.. include:: wake_table.rst

The waveform at typ is plotted below. The summing node carries signal once
the reference and bias have started, and out_p - out_n reaches its full
swing later.

.. figure:: wake.png

   out_p - out_n and sum_p - sum_n after pd release at code 0, typ, with the
   onset enlarged. Wake bench of the CI sign-off run, extracted array between
   schematic blocks. Made by ``make plots``.

7 Power
=======

The active current is taken at typ while the rotate bench ramps the code
through all 32 codes at 625 MHz. The rotate deck runs the logic in Icarus,
which draws nothing from vdd, so the logic is run again as kit transistors
through the same ramp, and its current is added. The power-down current is
taken at fast with every clock running, averaged over whole code_clk periods,
with every logic cell as transistors. The table gives the figures of the CI
sign-off run.

.. include:: power_table.rst

8 Output and duty-cycle error
=============================

The output buffer couples the summing node into a pre-amplifier and a second
coupling into a CML output stage, each coupling with a 0.15 ns high-pass, so
that the DC that the unit pairs' offsets put on the summing node at each
code settles within the sweep's 0.8 ns window. Both couplings return to a
gate bias that sits one replica Vgs above a 0.4 V source, and the buffer's
tails are units of 8 um by 0.25 um, which keep 100 mV above their vdss at
slow. In power-down the gate bias is held at vdd, so after release the
couplings start charged and the output reaches 90% of its swing soon after
the bias lines settle (section 6).

A duty-cycle loop holds the rising-to-falling edge spacing of out_p - out_n
at 180 degrees. It senses the average of out_p - out_n through 12 kohm into
a 48 um2 pair, amplifies it with a loop unity-gain frequency of 23 to 37 MHz
and steers a 20 uA sink pair into the two bias returns of the output stage's
coupling, which moves the output stage's input DC by up to about 35 mV. The
receiver samples on both edges, so the rows duty_error and
duty_error_mismatch hold the spacing within 3.6 degrees (2 ps) at every
code, corner and sample. The loop's own rows come from two benches:
duty_loop measures its phase margin by Tian's double injection at the
balanced operating point, and duty_start releases pd with 5 GHz clocks at
the buffer and 20 uA pulled from out_p (about 15 mV of output offset), and
measures the time until the correction stays within 0.3 mV of its final
value (about 0.5 degrees of duty-cycle error) and the output offset left.
The table gives them at each corner (CI sign-off run, schematic blocks).

.. include:: duty_table.rst

The output does not reach the 0.2 V peak differential of the output_swing
rows at any corner: the chain's gain at 5 GHz is held by each stage's gm
against its node capacitance, and six attempts within the 10 mA of the
macro are recorded in the design notes (sections 9 and 16). The output
therefore does not limit and carries the summing node's amplitude pattern.
The table gives the output swing and the duty-cycle error of the sweep bench
at each corner and over the mismatch samples, from the CI sign-off run with
the extracted array. The 16 samples of this run are new draws (section 13),
and none keeps more than 3.6 degrees of duty-cycle error. The earlier draw
had one sample at 4.6 degrees, as had 1 of the 64 samples below.

.. include:: output_table.rst

The sweep bench was run once outside CI with 64 fixed-seed samples at slow
(``make mismatch64``). The table gives the mean, standard deviation, worst
sample and mean plus three standard deviations of each figure over the 64
samples.

.. include:: statistics_table.rst

The supply bench ramps vdd by 100 mV over 100 ns at code 0, at typ, and fits
the output delay and the summing-node amplitude against the supply over nine
windows of 10 ns (``make supply``, extracted array between schematic
blocks). For 10 mV more vdd the output comes 0.11 ps earlier and the
summing-node amplitude grows by 0.84%.

9 Input sensitivity
===================

The polyphase quadrature generator ahead of the macro will leave quadrature
error and amplitude imbalance on its clocks. The bench clocks take three
parameters for this: ``quad_error`` (degrees, Q late when positive),
``q_gain`` (Q amplitude relative to I) and ``freq``. Their defaults leave
every bench exactly as it was. The nominal runs of ``make sensitivity`` at
typ and slow printed every figure of their post-processing logs identical to
the sweep bench of the CI sign-off run at the same corners, to the last
printed digit.

``make sensitivity`` runs the sweep bench at typ and slow with one parameter
moved at a time, through ``signoff sim`` with ``--at NAME=VALUE``, which
sets the parameter in the deck. The phase measurement needs two whole
periods of the I clock in each code's window. The window of 0.6 ns holds that
from 5 GHz up, but not at 4 and 4.5 GHz (at 4 GHz with the 1.4 ns step the
measurement stops at code 0 with one whole period in its window), so those
runs step the code every 1.6 ns in place of 1.4 ns and keep the 0.8 ns of
settling. The table gives DNL and INL in LSB and the amplitude spread in dB
(extracted array between schematic blocks).

.. include:: sensitivity_table.rst

The amplitude spread is the figure that the clocks limit first. At both
corners a quadrature error of 3 degrees either way takes the spread to the
1 dB limit and 6 degrees well past it, while DNL moves by less than 0.05 LSB
and INL grows to about 0.45 and 0.7 LSB. A Q amplitude 10% away from that of
I already gives more than 1 dB of spread, because the input buffers do not
limit and pass the imbalance to the weights. The clock frequency from 4 to
6 GHz moves DNL and INL by at most 0.05 LSB and the spread by at most
0.01 dB. The quadrature generator ahead of the macro should therefore hold
its phase error within about 3 degrees and its amplitude balance within
about 5%.

10 Jitter estimate
==================

The noise that the core adds to the output crossings is estimated from
``.noise`` at the summing node, because ngspice has no periodic noise
analysis and its devices are silent in transient. The figures are an
estimate and not a measurement of jitter.

The noise bench holds the analog core at its operating point with the
controls of one code driven through the macro's own control drivers. The
output noise of sum_p - sum_n is integrated from 1 MHz to 20 GHz, which
covers the summing node's pole near 5 GHz (a run to 40 GHz at typ gave 3%
more noise). For the main figures every clock input is held at its common
mode, where a crossing lies, so every pair of the array is balanced. The same
bench runs a short transient with the 5 GHz clocks and takes the mean slope
of sum_p - sum_n at its zero crossings from 2 to 3 ns. The added jitter is
the integrated noise over the slope, in fs rms, for code 0 and for code 23,
the weakest code at every corner. A third run holds code 0 at its own
crossing, with I at its common mode and Q at its peak, where the Q pairs are
fully steered. The noise of the output buffer itself is not included.

The kit's poly resistors (rppd, the r3_cmc model) make both thermal and
1/f noise in ``.noise``. Their share is the sum of the noise powers of every
r3_cmc source in ngspice's per-device summary over the total, and the sum of
every device's sources is checked against the total within 1%. The
summing-node loads are the largest resistor contributors at code 0,
followed by the loads of the I input buffer and the return resistors of the
output buffer's first coupling (per-device summary of the typ run). The
noise bench stands in the sign-off configuration with no row on it, so
``signoff run`` skips it, and ``make noise`` runs it at every corner through
``signoff sim``. The run that made the table is named just above it.

.. include:: jitter_table.rst

11 Verilog-A model
==================

The Verilog-A model (model/rotator_model.va, compiled by OpenVAF and loaded
by ngspice through OSDI) forms the output from the I and Q inputs with a
pair of weights for each code and one pole, without events:

.. math::

   s = w_I(c)\,v_I + w_Q(c)\,v_Q, \qquad
   \tau \frac{dy}{dt} + y = s, \qquad
   v_{out,p} - v_{out,n} = g\,y

The code enters as five voltages, which become smooth bits around half the
code supply, and the weights are blended over the 32 table entries, so a
code step is continuous. The model bench runs the extracted array between its schematic buffers, at
the same corner and through the same code steps as the sweep bench. The
output lags the summing node by 75 to 95 degrees, mostly the delay of the
output buffer, which one pole cannot carry, so the pole takes that delay as
its time constant and the weights of every code are fitted to the output's
fundamental behind the pole's response at 5 GHz. Model and transistor
phases are both referred to the I input. The rows model_agreement (worst phase error over the 32
codes at typ), model_dnl and model_inl are in the results table of section 5.

The table gives the fitted pole, the amplitude spread of the model's weights
and its worst phase error against the transistors, both referred to the I
input, at each corner (model bench of the CI sign-off run, model fitted to
the extracted array).

======  ==========  ====================  ========================
Corner  Pole (GHz)  Weight spread (dB)    Worst phase error (deg)
======  ==========  ====================  ========================
typ     3.37        0.677                 0.38 (code 14)
slow    2.97        0.688                 0.39 (code 9)
fast    4.16        0.671                 0.30 (code 16)
======  ==========  ====================  ========================

``make tracking`` runs the model fitted at typ in a bang-bang loop. The loop
samples a reference sine on every rising output edge, brings the early or
late bit into the 625 MHz domain and moves the code by one when an up/down
count reaches 4 or -4. The next table gives the runs of the model, not the
transistors (``make tracking``, figures from 0.2 us on).

=============================  ==================  ==============
Figure                         100 ppm, 4 us       Fixed phase
=============================  ==================  ==============
Mean code slope (codes/us)     -16.00 (16.00 due)  none
Phase error, peak (ps)         10.8                6.8
Phase error, rms (ps)          4.4                 4.8
Cycle slips                    0                   0
Codes visited at the end       every code          5 and 6
=============================  ==================  ==============

The loop follows the 100 ppm offset at its mean slope within 0.02% and
dithers between two neighbouring codes at a fixed phase. The model and its
clocks carry no noise, so these errors come from the code steps and the
loop's latency alone.

12 Code logic
=============

The code logic is verified by three command benches, each at one corner
(rows in the results table of section 5). The self-checking testbench (bench
logic, row logic_bench) holds the array's switch groups and judges every
code's controls by the mapping rules: 26 units on, 12 to 14 on each input
buffer, and net weights within 0.5 LSB of the ideal phase. It also checks all
1,024 code pairs for a change of the controls on one code_clk edge, pd
assertion and release at 32 phases of code_clk, and the code edge moved
across the setup window, on the RTL, on the gate netlist and on the gate
netlist with the slow and fast Liberty delays. The reset test (bench reset,
row logic_reset) runs the gate netlist in Icarus from unknown flip-flops and
counts unknown controls after pd. The kit's stock OpenROAD flow places and
routes the logic with its drivers, and OpenSTA times the routed netlist at
the slow and fast Liberty corners with a 5% derate (bench flow, rows
flow_violations and the four slack rows). The flow bench also runs the
testbench on the routed netlist with each corner's delays (rows
logic_timed_slow and logic_timed_fast) and counts the loads on code_clk
(row clock_stop_alone). The logic's current in active use is part of the
power table.

13 Quadrature generator and rotator_pq
======================================

rotator_pq holds the rotator and a quadrature generator, rotator_quadrature,
which makes the I and Q clocks from one differential clock, as a receiver
that distributes one 5 GHz clock to its lanes needs. The generator is a
three-stage RC polyphase filter of rppd and cap_cmim, driven from the 50 ohm
source, followed by a chain of four AC-coupled CML stages a phase that
restore the amplitude that the filter loses, and a 1 pF coupling into the
rotator's
clock pins. Each node of the filter takes a resistor from the same phase and
a capacitor from the phase before it, so Q leaves the filter 90 degrees
behind I. The stage poles are staggered over omega R C of 0.74 to 1.32,
which the rppd and cap_cmim corners give with 4.5 to 5.5 GHz, and placed on
the loaded network. Every resistor and capacitor of the filter is its own
instance and matched across the four phases, because their mismatch is the
quadrature error.

The generator's tails come from a line of the rotator's bias, four mirror
units (about 49 uA at typ) that leave the bias as a current, iquad, into the
generator's own diode. Every current therefore follows the rppd loads, as in
the rotator. rotator alone ties iquad to vdd, where the branch draws
nothing. pd clamps the diode line and opens a minimum-length foot switch
below every tail.

rotator_pq has the ports of the rotator with one clock pair in place of the
I and Q pairs.

=================  =========  ===================================================================
Port               Direction  Description
=================  =========  ===================================================================
clk_p, clk_n       input      4.5 to 5.5 GHz clock, 300 mV peak-to-peak differential, common
                              mode vdd - 0.10 V, from 50 ohm per side
=================  =========  ===================================================================

The quadrature bench drives the generator from 50 ohm at one frequency a
run, loaded by the whole rotator core at code 0, and reads the differential
I and Q at the rotator's clock pins over eight periods after a 20 ns settle:
the quadrature error as the lag of Q's rising (falling) zero crossings behind
I's, less 90 degrees, the peak-to-peak of each fundamental, and their ratio.
The table gives every corner and frequency of the CI sign-off run, with the
worst of the 16 mismatch samples at slow, 5 GHz (schematic generator,
extracted array in the load).

.. include:: quadrature_table.rst

.. figure:: quadrature.png

   Quadrature error of both edges and amplitude of I and Q at the rotator's
   clock pins against frequency at typ, slow and fast. Quadrature bench of the
   CI sign-off run. Made by ``make plots``.

The amplitude at the rotator's pins spreads over 221 to 423 mV
peak-to-peak, slow and 4.5 GHz highest and fast and 5.5 GHz lowest, against
the 267 to 337 mV of quadrature_amplitude. Each CML stage gives 1.2 to 1.9 at
5 GHz into the next stage's gates whatever its size and tilts about 0.9 dB
over the band, and gm R follows gm/Id over temperature, so a chain within the
generator's 6 mA does not hold 1 dB. The row carries out_of_reach with three
recorded attempts (design notes, section 17) and stays printed as unmet. The
quadrature error and the imbalance are met with 0.6 degree and 0.245 dB of
margin.

rotator_pq is judged by its own sweep through the 32 codes (sweep_pq, the
codes from 20 ns after the clock starts, phase referred to clk_p - clk_n),
its wake (wake_pq) and its power-down current (powerdown_pq), each the
rotator's bench with one clock in place of two. The rotator's mismatch stays
judged by its own sweep and the generator's by its 16 samples. The table
gives rotator_pq at each corner from the CI sign-off run (schematic blocks,
extracted array). DNL, INL, spread and duty-cycle error are those of the
rotator on bench clocks within 0.02 LSB and 0.3 degree.

.. include:: pq_table.rst

The generator draws 5.78 mA at typ from its own supply (quadrature_current,
at most 6 mA), and its line takes 49 uA more in the bias. rotator_pq draws
14.8 mA at typ in its sweep, 15.4 mA with the logic's 0.58 mA from the rotate
bench; the specification's 10 mA row is the rotator's, which draws 9.71 mA.
With pd asserted at fast, rotator_pq draws 4.67 uA against 5 uA, about
0.23 uA more than the rotator alone.

14 Views
========

The macro is delivered as the views below.

============================  ============================================  ==================================
View                          Files                                         Made by
============================  ============================================  ==================================
Analog blocks, SPICE          spice/rotator_reference.spice,                hand-written
                              spice/rotator_bias.spice,
                              spice/rotator_input_buffer.spice,
                              spice/rotator_array.spice,
                              spice/rotator_output_buffer.spice,
                              spice/rotator_duty_loop.spice,
                              spice/rotator_quadrature.spice
Core and macro, SPICE         spice/rotator.spice (rotator_core, rotator)   hand-written
rotator_pq, SPICE             spice/rotator_pq.spice (rotator_pq_core,      hand-written
                              rotator_pq)
Array layout                  layout/rotator_array.tcl                      hand-written Magic Tcl on the
                                                                            kit's device generators
Array GDS                     build/layout/rotator_array.gds                ``make layout``
Array extracted netlist       build/signoff/rotator/cells/rotator_array     signoff (capacitance only)
Code logic, RTL               rtl/rotator_logic.sv, rtl/rotator_drivers.sv  hand-written SystemVerilog
Code logic, gate netlist      build/logic/rotator_logic.v and .spice        ``make logic`` (Yosys)
Code logic, placed and        flow/ (configuration, constraints, script)    stock OpenROAD flow, run by the
routed                                                                      flow bench
Code logic, d_cosim view      spice/rotator_logic_cosim.spice,              hand-written, with the gate
                              rtl/rotator_logic_cosim.v                     netlist compiled by Icarus
Verilog-A model               model/rotator_model.va                        hand-written, compiled by
                                                                            ``make model`` (OpenVAF)
Model card                    model_card.spice of each model bench run      fitted by the model bench
Testbenches                   benches/, one deck a bench, with their        hand-written ngspice decks
                              shared clock and ramp sources
Sign-off configuration        signoff/rotator.toml,                         hand-written
                              signoff/rotator_array.toml
============================  ============================================  ==================================
