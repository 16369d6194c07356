=====================================
Phase rotator design review
=====================================

1 Findings
==========

The plan was reviewed before design work, from the specification and the plan
alone, by working concrete cases with single-device and single-cell ngspice
runs on the kit (R1 to R10). A second reading of the plan and the
specification added S1 and S2, with no simulation behind them. The table
below gives each failing case, its severity, what was done, and the test or
run that covers it. A cover that names a part not built yet says so.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At fast, 1.32 V and 105 C with code_clk at 625 MHz, a clock-gating
       cell draws 8.75 uA with its gate closed, a synchronizer flip-flop on
       the free clock 11.7 uA and a port buffer 6.7 uA, about 32 uA in all
       against 5 uA.
     - blocker
     - code_clk is stopped at the pin by one sg13g2_nand2_1. Nothing stands
       ahead of it, and every flip-flop, the synchronizer included, is
       clocked behind it. Synthesis stops unless that NAND is the only cell
       on code_clk.
     - powerdown_current row at fast (powerdown bench, logic as kit
       transistors, clocks running)
   * - R2
     - The register holds code 0 in power-down, so 26 tail switches stay on
       with about 1.1 V across each tail, and analog leakage reaches 4 to
       24 uA.
     - blocker
     - The 16 controls are forced low after the register while pd is
       asserted, and every buffer tail has a minimum-length pd switch in
       series. The budget is 2.0 uA analog and 1.6 uA cells.
     - powerdown_current row at fast
   * - R3
     - At about 16 us of CPU per device and time point, rotate and wake with
       the logic as transistors take 21 to 61 minutes a corner, past the
       time-out of one run.
     - major
     - rotate and wake run the gate netlist in Icarus (d_cosim) behind
       transistor drivers, the power-down current has its own short bench,
       and sweep starts from its active operating point.
     - CPU time of each bench at typ in the design notes, section 3;
       the CI run time
   * - R4
     - Four tail lines at 100 uA each need 0.4 mA against 0.3 mA of bias,
       and the array line settles in about 25 ns at slow against 15 ns.
     - major
     - Bias has 0.5 mA and the array line a branch of its own, 156 uA at
       slow. Each line stays below 2.5 pF.
     - reference_startup row at every corner; wake_phase and
       wake_amplitude rows at slow
   * - R5
     - With the array gates driven up to vdd, a pair leaves saturation once
       its drain falls below vdd - Vth, which allows only about 106 mV peak
       at the summing node.
     - major
     - The input buffers set their output common mode below vdd with a
       shared resistor in the load.
     - sweep prints the amplitude of each code; the array pairs' Vds - Vdsat
       at the swing peak at fast and slow in the design notes, section 4
   * - R6
     - At slow with the gate level at vdd - 0.15 V, a 2 um pair has
       Vgs = 0.75 V and leaves no room for switch and tail; 8 um pairs load
       each buffer node with about 350 fF.
     - major
     - The same level shift frees the stack, and the buffer gain target is 1
       or more into its array half.
     - stack table at slow in the design notes, section 4
   * - R7
     - A buffer gain of 2 at 5 GHz into 28 gates needs about 3 mA a buffer,
       11.7 mA in all against 10 mA.
     - major
     - The buffers aim at a gain of 1 or more at 1.4 mA each, and the budget
       is 8.65 mA.
     - active_current row at typ; the AC check of one buffer into its array
       half in the design notes, section 1
   * - R8
     - Short tails give 5% unit mismatch and a median worst DNL of
       0.376 LSB over 16 samples; long tails leak 6 to 10 uA in power-down;
       the DNL budget had no margin.
     - major
     - Tails are L = 0.5 um, and their switches are open in power-down. The
       DNL budget keeps 0.05 LSB of margin.
     - dnl_mismatch row (16 samples at slow); powerdown_current row
   * - R9
     - A wake bench that releases pd with code 0 already on the pins passes
       a wrong reset value or a clock gate that never reopens.
     - major
     - Every whole-circuit bench starts in power-down and releases it, and
       wake reads the 16 controls at release against the code-0 pattern.
     - rotate.codes_in_place; wake.controls_wrong; the logic testbench's
       reset check and a planted logic fault come with the logic testbench,
       not built yet
   * - R10
     - The flip-flop driving one unit switches about 0.3 ns before the one
       driving eight, so code 7 to 8 passes through 1.6 LSB the wrong way
       for about 200 ps; a code edge in the setup window splits the capture.
     - minor
     - The code is registered, decoded and registered again, and each
       control has a driver sized to its load, within 30 ps at slow.
     - rotate prints worst_excursion_lsb; the control skew run in the design
       notes, section 5; the logic testbench that moves the code edge across
       the setup window and the flow's slack rows are not built yet
   * - S1
     - DNL must hold with the extracted array, but every locked row sits in
       the models configuration, which judges schematics. Unequal wiring of
       the switch groups can add 0.08 LSB to a schematic figure of 0.46 LSB
       and pass unseen.
     - major
     - The drawn array has a configuration of kind analog whose row holds
       DNL to 0.5 LSB over 32 codes at every corner, with the extracted
       array between the transistor buffers, the macro's configuration runs
       the extracted array in every bench, and the DNL budget has a wiring
       entry.
     - the dnl row of the array's own configuration (rotator_array, kind
       analog) and the dnl row of the macro, both on the extracted array
       between the transistor buffers at every corner
   * - S2
     - The active-current row read only the analog blocks and the drivers,
       because rotate runs the logic in Icarus, which draws nothing from
       vdd. A logic current of 0.3 mA could push the macro over 10 mA
       unseen.
     - major
     - The rotate bench also runs the gate netlist as kit transistors
       through the same code ramp and adds its vdd current, drivers
       excluded, to supply_current_ma.
     - active_current row at typ (rotate.supply_current_ma =
       macro_current_ma + logic_current_ma)

One case was checked and is not a fault: a 2 pF line charged from vss by
100 uA at slow reached 95% of its current in 14.2 ns.

2 Review of the first cut
=========================

The landed first cut was read as netlists and as the waveforms of its CI
sign-off run (schematic, 5 GHz sine clocks). Each case below was measured
there. The table gives the case, its severity, what was done, and the run
that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - At slow, mismatch sample 4 gives 0.619 LSB of rising-edge DNL but
       0.296 LSB with the rising and falling edge phases averaged. In
       sample 1 the summing-node DC moves from -9.1 to +4.2 mV across codes
       against 0.063 V of swing, and the rising-to-falling edge spacing is 7
       to 40 degrees off 180. The pair offsets of the units that a step
       turns on and off (up to 16) move the two crossings in opposite
       directions.
     - blocker
     - The summing node is AC-coupled into the output buffer's pre-amplifier
       (435 fF, 0.15 ns), and DNL is judged on both edges. The worst of 16
       samples at slow fell from 0.608 to 0.441 LSB (rising) and from 0.584
       to 0.468 LSB (falling), and the offset term from 0.32 to 0.10 to
       0.15 LSB (design notes, section 6). The duty-cycle error still
       reaches 25.8 degrees, from the output stage's own offset (D3).
     - dnl_mismatch and dnl_falling_mismatch (16 samples at slow);
       dnl_falling at every corner; duty_error and duty_error_mismatch
       print the duty-cycle error at every corner and sample
   * - C2
     - out_p - out_n is 0.059 to 0.064 V peak differential at slow, 0.108
       to 0.117 V at typ and 0.152 to 0.166 V at fast, about the
       summing-node swing, so the output buffer does not limit.
     - major
     - The output buffer is an AC-coupled pre-amplifier with a
       negative-resistance load and an AC-coupled output stage. It reaches
       0.126, 0.111 and 0.091 V at slow, typ and fast with the extracted
       array, so the own row is missed after three attempts and stays
       pending (design notes, section 9).
     - output_swing row (sweep.out_peak_min_v, at least 0.2 V at every
       corner)
   * - C3
     - The output buffer's tail runs in triode at every corner (56 to
       199 mV below vdss), the array tails have 43 mV above vdss at slow and
       -65 mV at fast, and the input buffer tails 24 mV and -20 mV, against
       100 mV at slow.
     - major
     - Every buffer tail stands on a wide pd switch at its foot, whose
       gate sees the whole supply, and the line diodes carry a copy of it.
       At slow the buffer tails keep 31 to 89 mV and the array tail runs
       39 mV into triode, which its 2 um switch sets. The misses are recorded
       with the slow-corner runs whose rows all hold.
     - the operating-point table of the design notes, section 4, at every
       corner
   * - C4
     - The reference gives 0.62 of its typical current at slow and every
       swing falls with it, while 8.91 mA at typ leaves 1.09 mA against the
       active-current limit. The tails run 7 to 10% above nominal.
     - major
     - The bias forces the voltage across a replica rppd to a setpoint
       that mixes a share of vdd and an NMOS gate voltage, so the tails carry
       0.91 of typical at slow and 1.12 at fast, 100 uA a unit at typ. The
       loop has 81 to 83 degrees of phase margin. Active current at typ is
       9.61 mA.
     - active_current at typ; output_swing and amplitude_spread at slow;
       bias_phase_margin at every corner; reference_startup at every corner
   * - C5
     - The table's quantization floor is 0.285 LSB, and tables with
       0.248 LSB exist under the same rules (T = 26, 12 to 14 on units a
       buffer), at net amplitudes of 12.0 to 13.0 units within 0.8 dB.
     - minor
     - None. The table is kept: the AC coupling is the cure for the
       offset, and the tables with the 0.248 LSB floor carry about 0.36 LSB
       of INL and would need their own review. The stretch row stays missed
       at 0.358 LSB.
     - dnl and dnl_stretch at every corner (sweep)
   * - C6
     - The rotate post started its own ngspice with model lines written
       from the corner variables, a copy of what the sign-off run supplies,
       and the bench took 13.8 min of CPU at typ against 6 min.
     - minor
     - rotate is a command bench on the array cell. Its two decks include
       the sign-off header and netlist (the extracted array) and the kit's
       cells, and it fails on a co-simulator warning. It takes about 9.5
       minutes at typ, over its 6 minute budget.
     - rotation and active_current rows (rotate bench); its CPU time in the
       design notes, section 3
   * - C7
     - At slow, rotate gave 0.344 LSB of INL and sweep 0.166 LSB for the
       same codes, and at typ codes 1, 22 and 24 read 1.7 to 2.9 degrees
       away from their sweep figures. The d_cosim delay is the typical
       450 ps at every corner, while the transistor logic takes 839 to
       867 ps at slow.
     - minor
     - The rotate window opened 0.6 ns after the clock edge, before the
       controls reach the array at slow (0.84 to 0.87 ns). It opens after
       1.0 ns, and on the first cut rotate and sweep then gave 0.175 and
       0.161 LSB of INL at slow. The d_cosim delay stays at 450 ps.
     - rotate and sweep at each corner, compared in the design notes,
       section 11

3 Review of the revised plan
============================

The plan revised with C1 to C7 was reviewed against its budgets with
single-device runs at slow and fast, from the specification, the plan and
the first cut. Each finding below changed the plan before the design work.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - The offset DC sees the whole load R, the 5 GHz signal only the
       magnitude of the load impedance (below 178 ohm with 180 fF).
       Doubling R to 294 ohm adds 35% of swing but raises the ratio from 1.30
       to 1.93, so the offset term grows from 0.32 to 0.48 LSB and the drop
       at fast doubles to 0.60 V.
     - major
     - The summing load stays at 147 ohm. More swing is no cure for the
       offset.
     - dnl_mismatch and dnl_falling_mismatch (16 samples at slow)
   * - B2
     - Offset four times lower needs 16 times the pair area. Four times the
       area loads each input buffer node with about 480 fF and the summing
       node with about 350 fF, for a net gain of 1.37 (0.32 to 0.23 LSB) and
       2.8 to 5.6 mA more.
     - major
     - The unit pairs keep their size. The summing node is AC-coupled into
       the output buffer's pre-amplifier with a time constant of 0.5 ns or
       less.
     - dnl_mismatch; the offset term of the DNL budget, design notes,
       section 8
   * - B3
     - Groups 1, 2 and 3 cannot form 7, so each polarity group crosses 7
       twice a turn and at least 13 units change at eight steps. The best
       table gains only a factor of 1.11 (to about 0.29 LSB).
     - major
     - The table is no cure for the offset (see C5).
     - sweep at every corner
   * - B4
     - At slow, one output stage gives 0.14 to 0.17 V and stays linear. A
       16 um pair would need its gate at 1.1 V, and 32 to 64 um pairs reach
       a gain of only 2.0 to 2.5 at 5 GHz into 60 fF.
     - major
     - The output buffer has a pre-amplifier and an output stage, both
       AC-coupled, with their gates at a replica level. It still gives only
       0.09 to 0.13 V (C2).
     - output_swing row at every corner
   * - B5
     - The first cut draws 8.91 mA, and a copy of the output stage would
       take 11.06 mA.
     - major
     - The tails are back at 100 uA a unit at typ, and the output buffer
       draws 3.0 mA. The macro draws 9.61 mA at typ with its logic.
     - active_current at typ
   * - B6
     - The power-down table gave 1.6 uA to the cells, but the cells and
       drivers measured 3.4 uA at fast. With 2.0 uA analog the table summed
       to 5.5 uA.
     - minor
     - The power-down budget is re-split from measured shares: 3.4 uA
       cells, 0.9 uA analog, 0.7 uA margin.
     - powerdown_current at fast

4 Review of the output buffer
=============================

The output buffer as first designed for C1 and C2 added a second coupling
and a cross-coupled pair, which the plan did not have, so the change was
reviewed before it was taken further. The review read the specification and
the changed plan only, and worked each case with single-stage ngspice runs on
the kit at the sizes of the first cut, with the summing node driven by
current sources into its rppd loads and 180 fF.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - With 0.090 V peak differential at the summing node, out_p - out_n
       reaches 165 mV at slow, 147 mV at typ and 111 mV at fast, against
       0.2 V. The pre-amplifier gains only 1.04, 1.00 and 0.90 at 5 GHz,
       because the 0.55 kohm gate resistor of the second coupling sits
       almost directly across its 555 ohm load (the 435 fF coupling is
       73 ohm at 5 GHz), and the cross-coupled pair adds a loop gain of
       only 0.21 to 0.27.
     - blocker
     - The gates of both stages sit at a replica level one Vgs above a
       fixed source, the second coupling has 255 fF and 0.6 kohm, and the
       pairs are narrower. The output reaches 0.126 V at slow and 0.091 V at
       fast, so the row is missed (C2).
     - output_swing row at every corner
   * - D2
     - The input coupling's 0.55 kohm gate resistor appears across each
       147 ohm summing load at 5 GHz, so the summing-node amplitude falls
       by 20% (1.95 dB) at every corner. The loss is the same at every
       code, so DNL and spread do not move.
     - major
     - None found within the rows. The input coupling's resistor is
       0.35 kohm, so that a code step settles; it costs swing, which the
       output_swing row shows.
     - the summing-node amplitude of each code, printed by the sweep
   * - D3
     - The output stage's own offset is not removed by the couplings. In
       ten fixed-seed mismatch samples at slow, out_p - out_n carries -13.9
       to +16.7 mV of DC, and the high time of the output is off by -5.5 to
       +6.6 ps (up to 11.9 degrees of duty-cycle error). The offset is the
       same at every code, so DNL does not move.
     - major
     - None yet. The duty-cycle error is printed at every corner and in
       every sample (2.5 to 25.8 degrees at slow), with no limit. An offset
       loop or a limiting output stage would be needed.
     - duty_error_mismatch (16 samples at slow, printed)
   * - D4
     - With two couplings in cascade, an 11 mV differential DC step at the
       summing node leaves a crossing error that changes sign: at slow, -0.13
       LSB at 0.77 ns and a peak of -0.136 LSB at 0.97 ns on the rising
       edge, about 22% of the step against the 3.6% of one 0.24 ns pole.
     - minor
     - Both couplings have 0.15 ns. With 0.24 and 0.25 ns one sample
       gave 0.549 LSB, with 0.15 ns the worst is 0.441 LSB (rising) and
       0.468 LSB (falling).
     - dnl_mismatch and dnl_falling_mismatch (16 samples at slow)
   * - D5
     - A random seed set in the simulator's start-up file did not repeat the
       kit's mismatch draws (three runs gave +14.8, -15.0 and +9.3 mV), while
       a seed option inside the deck did.
     - minor
     - The sign-off run sets the seed option in the header of every deck,
       and each mismatch sample is a separate run of its own seed.
     - dnl_mismatch (16 samples, each repeatable)

The review also worked these cases, which did not fail: the cross-coupled
pair's loop gain stays below 0.27 at every frequency and corner, and none of
ten mismatch samples latched; the chain stays linear at fast with 0.11 V at
its input, with 0.015 LSB of delay change between 0.09 and 0.11 V; the tails
keep more than 0.1 V above vdss at slow; the output is within 1 LSB of its
phase 0.85 ns after release and at 90% of its amplitude after 1.4 ns; and the
coupled gates at vdd cost about 0.5 uA of leakage at fast.


5 Review of the landed design
=============================

The landed design (every row of the specification met, the array drawn) was
read as netlists and as the waveforms and logs of its CI sign-off run, with
the extracted array between schematic blocks. Each case below is measured.
The output chain, the duty-cycle loop and the output's wake in the rows
named were built for E1 to E4.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - In the 16 samples at slow the rising-to-falling edge spacing of the
       output is 2.5 to 25.7 degrees away from 180 (sample 4: 25.7 degrees,
       14.3 ps), 14 samples over 3.6 degrees. The output stage passes its
       own offset of about 15 mV linearly (D3).
     - major
     - A duty-cycle loop (rotator_duty_loop) senses the average of out_p -
       out_n through 12 kohm and its pair's gates, amplifies it in a 32 um by
       1.5 um pair (0.8 mV sigma) and steers a 20 uA sink pair into the two
       bias returns of the output stage's coupling. The trim nodes are held
       together by 0.25 pF, so a code step still settles through 0.15 ns.
     - duty_error at every corner and duty_error_mismatch in the 16 samples
       at slow, both gating at 3.6 degrees; the planted fault
       duty_loop_reversed
   * - E2
     - out_p - out_n reaches 0.126 / 0.111 / 0.091 V peak at the weakest
       code at slow / typ / fast, and 0.053 V at ss, 1.08 V, 105 C. The
       interstage coupling's 0.6 kohm sits across the 0.63 kohm load (D1),
       the input coupling's 0.35 kohm takes 20% off the summing node (D2),
       and the drawn array's 88.6 fF on each summing node takes 28%.
     - major
     - No design within the 10 mA reached 0.2 V. The gain table at 5 GHz came
       first (design notes, section 16), then three more attempts: a three-
       stage chain with long couplings reached 0.200 V at slow but gave 0.71
       LSB of DNL, a tapered three-stage chain with short couplings gained 1.24
       times at typ for 0.4 mA more, and coupling and summing-load sweeps
       gained at most 13%. The rows stay pending with their figures.
     - output_swing at every corner and output_swing_hot at ss, 1.08 V,
       105 C; the gain table in the design notes, section 16
   * - E3
     - After pd release out_p - out_n reaches 90% of its settled amplitude
       at 33 / 25 / 18 ns (slow / typ / fast), while the summing node takes
       7 / 5 / 4 ns. The wake rows pass because amplitude is taken at the
       summing node. The gate-bias replica (0.6 pF from 50 uA) holds the
       output back.
     - major
     - gbias is held at vdd in power-down with its replica branch open, so
       after release it only falls to its level and the couplings start
       charged, and its capacitor is 0.2 pF. The output tails are 8 um by 0.25
       um units, which keep the nb_out line's gate area.
     - output_wake at every corner (wake bench, out_wake_ns, at most 20 ns)
   * - E4
     - Over the 16 samples at slow, rising-edge DNL has a mean of 0.372 LSB
       and a standard deviation of 0.037, falling-edge DNL 0.396 and 0.037,
       so mean + 3 sigma is about 0.48 and 0.51 LSB. The offset term (0.10
       to 0.15 LSB against 0.08) and the output buffer's nominal share
       (about 0.07 LSB) are over the DNL budget.
     - major
     - No change aimed at DNL. With the duty-cycle loop and the capacitor
       between its trim nodes in place, the worst of the 16 samples fell to
       0.382 LSB rising and 0.363 LSB falling, and over 64 samples (make
       mismatch64) mean + 3 sigma is 0.391 and 0.393 LSB. Which change made
       the gain was not separated.
     - dnl_mismatch and dnl_falling_mismatch (16 samples at slow); the
       64-sample sweep at slow outside CI, in the datasheet
   * - E5
     - model_agreement compared phases referred to code 0, so the model's
       absolute phase, 29.2 degrees (16 ps) ahead of the transistors at
       typ, was not judged.
     - major
     - The weights are fitted to the output's phasor behind the pole's
       response at the clock frequency, and model and transistor phases are
       compared each referred to the I input. The model keeps 64 weights and
       one pole.
     - model_agreement at typ on absolute phase; tests/test_model.tcl
       (weights behind a pole, a common offset counted as error)
   * - E6
     - pd_n is driven by one inv_1 into 15 pins against the Liberty fanout
       limit of 8, and the controls that reset to 0 rely on one flip-flop
       reset delay between two reset paths.
     - minor
     - pd_n drives the clock stop and the synchronizer only (5 pins), each half
       of the control register has its own pd inverter, and the control
       register resets from the OR of rst_n and ctrl_release, one OR gate a
       half, so it can only reset after ctrl_release has fallen. The
       synchronizer's last stage is a dfrbpq_2.
     - logic_bench, logic_reset, logic_timed_slow and logic_timed_fast, the
       flow's slack rows; OpenSTA's max-fanout report on the routed netlist,
       which no longer names pd_n
   * - E7
     - The bias loop bench loaded its line copies with 30 output tail units
       and no foot switches, where the output buffer has 28.5 units on foot
       switches, so bias_phase_margin was not run with the real loads.
     - minor
     - Each copy of the bias loop bench carries the real input buffers, the
       array at the code-0 pattern, the output buffer and the duty-cycle loop
       on its lines. The margin moved by less than 0.01 degrees.
     - bias_phase_margin at every corner
   * - E8
     - The rotate bench took about 9.5 min at typ against its 6 min budget,
       and CI took 24 min 44 s on a clean clone against 30, before the
       benches of this work were added.
     - minor
     - The rotate decks run the power-down release and settling at reltol 1e-3
       and return to 1e-4 at the ramp, which cut about 15% of the macro deck's
       time points and moved no figure by more than 0.003 LSB. The bench still
       misses its 6 minute budget (design notes, section 3).
     - CPU time of each bench in the design notes, section 3; the CI run
       time

6 Review of the plan beyond the specification
=============================================

The plan's section on the output chain, the quadrature generator and the
drawn core was reviewed before design work from the specification, the plan,
the landed design and its sign-off waveforms, with short kit runs on the
output buffer and a model of ideal polyphase filters. Each finding changed
the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - Coupled straight from the pre-amplifier, whose loads sit 0.36 to
       0.39 V below vdd, the output stage's source falls to 0.053 / 0.137 /
       0.262 V (slow / typ / fast; 0.093 V at ss, 1.08 V, 105 C), so its
       tail is in triode at every corner, the cross-coupled pair loses its
       DC block and can latch, and a 15 mV code step leaves 33% at the
       output gates after 0.8 ns instead of 11%.
     - blocker
     - The interstage coupling stays at 0.15 ns and the duty-cycle loop trims
       through its bias returns. The output buffer's tails are 8 um by 0.25 um
       units, whose vdss of 0.13 V at slow leaves every tail of the output
       chain 100 mV or more above vdss there. The cross-coupled pair is kept,
       with its gates on the coupled nodes, so it has no DC loop.
     - the operating-point table at slow, typ, fast and the crossing in the
       design notes, section 16; output_wake for the coupling's wake
   * - F2
     - 0.2 V needs 1.6 / 1.8 / 2.2 times more gain at slow / typ / fast and
       3.8 times at ss, 1.08 V, 105 C, while the plan's measures give at
       most about 2.1 times together.
     - major
     - The gain table at 5 GHz per corner and crossing came first (design
       notes, section 16). A third stage with long couplings gave the gain but
       broke DNL, and one with short couplings gave 1.24 times for 0.4 mA. The
       rows stay pending.
     - output_swing at every corner and output_swing_hot at the crossing
   * - F3
     - The duty-cycle error has a part that changes with the code, 1.3
       degrees at slow and up to 3.6 degrees from a sample's mean, so a
       static loop with a 4 mV residue leaves 5.0 to 5.9 degrees in the worst
       samples.
     - major
     - The budget is the loop's residue plus the part that changes with the
       code, each measured in every sample (design notes, section 16). The
       loop's pair is 48 um2 and the trim nodes are tied by 0.25 pF, so the
       coupling keeps one dominant 0.15 ns high-pass.
     - duty_error_mismatch in the 16 samples with every code; the 64-sample
       statistics in the datasheet
   * - F4
     - A passive polyphase filter over omega R C of 0.74 to 1.32 needs three
       stages for 1 degree, and between the 50 ohm source and the input
       buffers' gates it passes 0.28 to 0.32 of the source (about 11 dB).
     - blocker
     - The quadrature generator is its own block with its own current and
       gain that restores 300 mV peak-to-peak at the rotator's inputs; the
       rotator keeps its 10 mA.
     - the quadrature bench at 4.5, 5.0 and 5.5 GHz at every corner and in
       16 samples at slow (rows quadrature_error, quadrature_imbalance,
       quadrature_amplitude, quadrature_error_mismatch and
       quadrature_current of the CI sign-off run)
   * - F5
     - The core is not linear in its input amplitude with mismatch: at 0.3
       of today's gate swing the offset term reaches 0.31 to 0.54 LSB. A
       sweep at slow with the clocks at 90 mV peak-to-peak gave 0.42 to
       0.95 LSB of rising-edge DNL in samples 1 to 6.
     - major
     - The generator restores the full amplitude at the rotator's inputs,
       and that amplitude becomes a row.
     - ``make swing90``, run once on the landed rotator (16 samples at
       slow, clocks at 90 mV peak-to-peak): rising-edge DNL 0.376 LSB mean
       and 0.462 LSB worst (sample 9), falling 0.446 LSB worst, duty-cycle
       error 3.3 to 10.9 degrees with 15 of 16 samples over 3.6 (at full
       swing 0.382 LSB, 0.363 LSB and 1.4 to 4.6 degrees). The AC-coupled
       output chain keeps DNL inside 0.5 LSB, unlike the first cut, but the
       duty-cycle error grows about threefold. The generator's amplitude is
       held by quadrature_amplitude

7 Review of the quadrature generator's plan
===========================================

The plan's concrete form of the quadrature generator (a three-stage polyphase
filter from the 50 ohm source, one CML post-amplifier a phase, an AC
coupling into the rotator's gates from a common-mode node 0.1 V below vdd, a
fourth bias branch that leaves the bias as a current, rotator_pq and its
rows and benches) was reviewed before design work from the specification and
that plan alone, with single-cell kit runs at the worst corners. Q1 to Q9 are
its findings.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - One post-amplifier a phase cannot give 3.3 at 5 GHz into the rotator's
       gates: the best pair found (120 um, 2.8 mA, 300 ohm) gave 2.27 at
       typ, and the 0.5 pF coupling into 58 fF costs another 0.95 dB.
     - blocker
     - Each phase runs a chain of small AC-coupled CML stages, each with a
       gain of 1.2 to 1.9 at 5 GHz (design notes, section 17).
     - quadrature_amplitude at every corner and frequency
   * - Q2
     - The filter passes 0.28 to 0.32 of the source only into small gates;
       with an 80 um pair it passes 0.16 to 0.19, so the chain gave 84 to
       180 mV peak-to-peak at the rotator's gates.
     - blocker
     - The filter sees only the first stage's small pair through a 150 fF
       coupling, and the first pair was halved to 8 um, which raised the
       filter's output by 1.7 dB.
     - quadrature_amplitude
   * - Q3
     - A linear chain cannot hold 1 dB: the post-amplifier's gain fell from
       2.50 at slow to 1.76 at fast and 0.55 dB more from 4.5 to 5.5 GHz,
       about 3.3 dB against a window of 2 dB.
     - blocker
     - Not fixed. Three recorded attempts (three, four and five stages, a
       limiting last stage, degeneration against the tilt) left 4.8 to
       5.8 dB of spread; a limiter that holds 1 dB needs about 9 to 10 mA
       against the 6 mA budget (design notes, section 17). The row carries
       out_of_reach and stays printed as unmet.
     - quadrature_amplitude, printed as unmet with its best figure
   * - Q4
     - With its gates DC-coupled at vdd - 0.1 V and a 0.47 V load drop, the
       post-amplifier's pair leaves saturation at fast (Vds about 0.12 V at
       the swing peak against vdss 0.22 V).
     - major
     - Every stage is AC-coupled and its gates return to a replica gbias
       that holds the pair sources near 0.25 V at slow and 0.45 V at fast.
     - quadrature rows at fast; the pairs' gate-drain voltage at the swing
       peak at fast in the design notes, section 17
   * - Q5
     - The tails sat 0.24 to 0.32 V up at slow against the 0.35 to 0.41 V
       that vdss, the foot switch and 0.1 V of margin need.
     - major
     - The replica gbias sets the pair sources, and tail units of 4 um by
       0.25 um stand on minimum-length foot switches. The first design's
       tails kept 101 mV or more above vdss at slow; the stiffer gbias of
       the final design sits 5 mV lower there, which takes the tails about
       4 mV lower, not simulated again.
     - quadrature rows at slow; the tail margins in the design notes,
       section 17
   * - Q6
     - The plan's benches would take CI to 174 to 180 CPU-minutes against
       150.
     - blocker
     - The array's own configuration replaces its three-corner sweep with
       an AC bench of its code weights (129 s of CPU for the whole
       configuration), and CI's time was measured, not estimated.
     - CI's wall and CPU time, recorded in the design notes, section 3
   * - Q7
     - rotator_pq carries no mismatch DNL, model agreement or current row,
       and draws about 15.5 mA at typ against the specification's 10 mA.
     - major
     - As the plan sets it: the rotator's mismatch is judged by its own
       sweep and the generator's by its 16 samples, the model is the
       rotator's, and the 10 mA row is the rotator's. rotator_pq's current
       with the logic counted is recorded in the datasheet, and the
       generator has its own 6 mA row.
     - quadrature_current; the datasheet's rotator_pq section
   * - Q8
     - The power-down margin is thin: two post-amplifier stacks leak 0.13 uA
       and a common-mode sink on a bare 8 um by 0.5 um mirror 0.25 uA at
       fast, 4.82 uA in all, and wider feet would pass 5 uA.
     - minor
     - Every tail and the common-mode sink stand on minimum-length foot
       switches of 1.25 um a unit; the generator leaks about 0.2 uA at fast.
     - powerdown_current_pq at fast
   * - Q9
     - With real loads three stages with poles at 6.4, 5.0 and 3.94 GHz
       leave 1.05 degrees at slow, 5.5 GHz.
     - minor
     - The poles are placed on the loaded network (notches near 3.8, 3.6
       and 6.3 GHz at typ with the first stage's gates).
     - quadrature_error at every corner and frequency

Cases checked and found to hold: omega R C spans 0.740 to 1.318 over the
locked corners and 4.5 to 5.5 GHz; the symmetric network leaves no
imbalance without mismatch; the gates' common mode recovers within a few mV
by 50 ns after release; the rotator's input buffers leak no more with their
gates at vdd in power-down; the iquad branch leaks 3 nA while clamped.

8 Review of the datasheet against the landed macro
==================================================

The datasheet's function section was read against a run of the macro as
shipped (code logic and drivers as kit transistors, the array extracted) at
typ, with 5 GHz I and Q sines of 300 mV peak-to-peak differential from 50 ohm
a side, 50 fF on each output and the code ramped through all 32 codes at two
code_clk cycles a code. That run is the review's, not one of the project's
benches, and its figures below are the review's measurements.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The datasheet said that the array never sees an intermediate code.
       The controls leave their register on one edge, but their drivers
       carry 1 to 8 tail switches, and the 16 controls of one change
       reached the array over 17 to 45 ps. In the clock period of the
       change from code 24 to 25, which swaps the 8-unit group against the
       1, 2 and 3-unit groups, the output's rising edge moved 0.92 LSB the
       wrong way, then 0.57 LSB past the new code's phase, and settled
       within about four clock periods. The settled phases met every row
       (DNL 0.29 LSB in that ramp). No row of the specification covers
       the transient, and the decode is glitch-free as the specification
       asks.
     - minor
     - No circuit change. The datasheet's function section now says that
       every control changes on one clock edge, that the controls of one
       change reach the array at slightly different times because the
       drivers' loads differ, and that the output phase can briefly pass
       outside the phases of the two codes during a change. It gives no
       figure for the transient, since no bench of the project's own
       measures it.
     - None: the project's benches read the output in settled windows
       only, so no run of its own shows the transient. logic_bench covers
       the change of the 16 controls at the register's outputs on one
       code_clk edge (each control once, no other pattern between), not
       their arrival at the array.
