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
     - The drawn array gets a configuration of kind analog whose row holds
       DNL to 0.5 LSB over 32 codes at every corner, with the extracted
       array between the transistor buffers, and the DNL budget gets a
       wiring entry. Until then the dnl row stays pending.
     - not built yet: signoff/pending lists the drawn array and its analog
       configuration, and the dnl row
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
