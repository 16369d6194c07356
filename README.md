# 5-bit CML clock phase rotator on IHP SG13G2

The macro turns 5 GHz quadrature clocks into one 5 GHz clock whose phase is set by a 5-bit code, in 32 steps of
11.25 degrees (6.25 ps) at constant amplitude. It serves the clock-and-data-recovery loop of a 10 Gb/s optical
receiver. Every device is sg13_lv on one 1.2 V supply (1.08 to 1.32 V, -40 to 105 C). Power-down turns off every
tail and the reference, and the macro wakes at the code-0 phase.

## 1 Design

Two resistively loaded CML buffers drive a weighting array of 56 source-coupled unit pairs, split into four
polarity groups (+I, -I, +Q, -Q) of 14 units and into switch groups of 1, 2, 3 and 8 units. Every code turns on
exactly 26 units, taking current from the opposite-phase group instead of dummy switches, so the summing node carries
the same current at every code (the N1 + N2 + 2N3 mapping of the reference method). The summing node is AC-coupled
into the output buffer, a pre-amplifier and a CML output stage, so that the DC that the unit pairs' offsets put on
the summing node does not move the output crossings. A duty-cycle loop senses the average of out_p - out_n and trims
the output stage's input DC through the bias returns of its coupling, so that both output edges stay 180 degrees
apart. A beta-multiplier reference biases an amplifier that forces the
voltage across a replica rppd load, and cascoded mirrors copy its current to every tail, so the tail currents follow
the load resistors. The code logic on sg13g2_stdcell registers the code at 625 MHz, decodes it and registers the 16
controls again, so every control changes on one edge. The array is drawn (layout/rotator_array.tcl, Magic), and every
other block is a schematic.

The project has two top levels. `rotator` (spice/rotator.spice) takes I and Q clocks. `rotator_pq`
(spice/rotator_pq.spice) takes one differential clock and makes I and Q in its own quadrature generator,
`rotator_quadrature`: a three-stage polyphase filter of rppd and cap_cmim, then a chain of AC-coupled CML stages a phase
that restores the amplitude that the filter loses, into the rotator's clock pins. The generator's tails come from a
line of the rotator's bias that leaves it as a current (iquad), and `rotator` ties that line to vdd.

```
 clk_i_p/n --> [input buffer I] --+--> +I, -I groups --+
                                  |                    +--> summing node =||=> [pre-amplifier] =||=> [output stage] --> out_p/n
 clk_q_p/n --> [input buffer Q] --+--> +Q, -Q groups --+      (rppd loads)                   trim ^            |    50 fF per side
                                                                               [duty-cycle loop] <-------------+
                                         ^ 16 tail-switch controls
 code[4:0] --> [code register] --> [decoder] --> [control register] --> [pd gating] --> [drivers]
 code_clk --> [NAND2 clock stop] --> every flip-flop          pd --> reset, reference off, tails off
 [beta-multiplier reference] --> [replica-loop bias] --> tail lines of buffers and array
```

## 2 Results

The table gives every row of the specification and the project's own rows, with the worst figure over the corners
that each row names. The figures come from one sign-off run of CI (`.ci/run` on a clean clone, whose `signoff run`
ended SIGNOFF OPEN for signoff/rotator.toml, every open item on the pending list, and SIGNOFF PASS for
signoff/rotator_array.toml). Every bench that
holds the array (sweep, rotate, wake, powerdown, model, bias_loop) runs its extracted netlist (capacitance only)
between schematic blocks, which signoff reports as "on the schematic". The clocks are 5 GHz sines of 300 mV
peak-to-peak differential from 50 ohm. The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives every figure at
each corner and in the mismatch run, with the wake, power, output, duty-cycle loop, 64-sample statistics, input and
supply sensitivity and jitter estimate, and doc/design_notes.rst records how they were reached.

| Row | Limit | Figure | Corner of the figure | Source | Status |
|---|---|---|---|---|---|
| dnl | at most 0.5 LSB, every corner, extracted array | 0.345 LSB | slow (typ 0.307, fast 0.294) | extracted array | met, 0.155 LSB margin |
| inl | at most 1 LSB, every corner | 0.196 LSB | slow | extracted array | met, 0.804 LSB margin |
| amplitude_spread | at most 1 dB, every corner | 0.700 dB | slow (typ 0.695, fast 0.691) | extracted array | met, 0.300 dB margin |
| dnl_mismatch | at most 0.5 LSB in each of 16 samples, slow | 0.388 LSB | slow, sample 15 | extracted array | met, 0.112 LSB margin |
| dnl_stretch | at most 0.25 LSB, typ (stretch) | 0.307 LSB | typ | extracted array | missed (stretch, gates nothing) |
| rotation_typical | 32 codes within 1 LSB, typ | 32 | typ | extracted array | met |
| rotation | 32 codes within 1 LSB, every corner | 32 | every corner | extracted array | met |
| active_current | at most 10 mA, typ | 9.71 mA | typ | extracted array, logic as transistors | met, 0.29 mA margin |
| wake_phase | at most 1 LSB 50 ns after release | 0.042 LSB | fast (typ 0.034, slow 0.020) | extracted array | met, 0.958 LSB margin |
| wake_amplitude | at least 0.9 of settled, 50 ns after release | 0.9988 | every corner | extracted array | met, 0.099 margin |
| powerdown_current | at most 5 uA, fast | 4.44 uA | fast | extracted array | met, 0.56 uA margin |
| reference_startup | at most 20 ns | 5.15 ns | slow (typ 3.71, fast 2.07) | schematic | met, 14.85 ns margin |
| model_agreement | at most 2 degrees, typ | 0.33 deg | typ (code 14) | model against extracted array, absolute phase | met, 1.67 degree margin |
| logic_bench | no failed check | 0 | one run (RTL, gates, gates with slow and fast delays) | logic netlist | met |
| logic_reset | no unknown output after pd | 0 | one run | gate netlist in Icarus | met |
| flow_violations | no routing violation | 0 | one run | routed logic | met |
| setup_slack_slow, hold_slack_slow | at least 0 ns, 5% derate | 0.060 and 0.453 ns | slow Liberty | routed logic | met |
| setup_slack_fast, hold_slack_fast | at least 0 ns, 5% derate | 0.697 and 0.159 ns | fast Liberty | routed logic | met |

The project's own rows are below. The array's own configuration (signoff/rotator_array.toml) holds the DNL of the
extracted array's code weights at 5 GHz by AC analysis between the transistor buffers (0.285 LSB at every corner, row
weights_dnl), with DRC clean, LVS matched and its planted layout fault caught. The array measures 124.53 by 38.94 um.

| Row | Limit | Figure | Corner of the figure | Source | Status |
|---|---|---|---|---|---|
| dnl_falling | at most 0.5 LSB, every corner | 0.347 LSB | slow | extracted array | met, 0.153 LSB margin |
| dnl_falling_mismatch | at most 0.5 LSB in each of 16 samples, slow | 0.374 LSB | slow, sample 4 | extracted array | met, 0.126 LSB margin |
| output_swing | at least 0.2 V peak differential at the weakest code | 0.069 V | fast (slow 0.116, typ 0.103) | extracted array | unmet, pending |
| output_swing_hot | as output_swing, ss, 1.08 V, 105 C | 0.051 V | slow at 105 C | extracted array | unmet, pending |
| output_wake | at most 20 ns from pd release to 90% of the output swing | 9.8 ns | slow (typ 6.4, fast 5.2) | extracted array | met, 10.2 ns margin |
| duty_error | at most 3.6 degrees, every corner | 0.67 deg | slow (typ 0.32, fast 0.19) | extracted array | met, 2.93 degree margin |
| duty_error_mismatch | at most 3.6 degrees in each of 16 samples, slow | 3.24 deg | slow, sample 8 | extracted array | met, 0.36 degree margin |
| duty_loop_phase_margin | at least 45 degrees, every corner | 52.3 deg | slow (typ 60.7, fast 71.7) | schematic | met, 7.3 degree margin |
| duty_loop_startup | at most 50 ns from pd release | 32.1 ns | slow (typ 29.3, fast 19.0) | schematic | met, 17.9 ns margin |
| duty_loop_residue | at most 2 mV left of 15 mV of output offset | 0.94 mV | fast | schematic | met, 1.06 mV margin |
| bias_phase_margin | at least 45 degrees, every corner | 81.3 deg | typ (slow 83.4, fast 81.4) | bias and its real loads, extracted array | met, 36.3 degree margin |
| active_current_logic | at least 0.1 mA, typ | 0.58 mA | typ | schematic (logic) | met |
| model_dnl | at most 0.5 LSB, every corner | 0.316 LSB | slow (typ 0.309, fast 0.303) | model fitted to the extracted array | met, 0.184 LSB margin |
| model_inl | at most 1 LSB, every corner | 0.171 LSB | typ | model fitted to the extracted array | met, 0.829 LSB margin |
| logic_timed_slow, logic_timed_fast | no failed check on the routed netlist with slow and fast delays | 0 | one run | routed logic | met |
| clock_stop_alone | exactly one cell on code_clk after the flow | 1 | one run | routed logic | met |
| quadrature_error | at most 1 degree at 4.5, 5.0 and 5.5 GHz, every corner | 0.40 deg | typ, 5.5 GHz (slow 0.31, fast 0.25) | quadrature bench, extracted array in the load | met, 0.60 degree margin |
| quadrature_imbalance | at most 0.25 dB, same points | 0.0047 dB | slow, 5.5 GHz | quadrature bench | met, 0.245 dB margin |
| quadrature_amplitude | within 1 dB of 300 mV peak-to-peak, same points | 2.99 dB (423 mV) | slow, 4.5 GHz (221 to 423 mV over the points) | quadrature bench | unmet, out of reach, pending |
| quadrature_error_mismatch | at most 2 degrees in each of 16 samples, slow, 5 GHz | 1.14 deg | slow, sample 15 | quadrature bench | met, 0.86 degree margin |
| quadrature_current | at most 6 mA, typ | 5.78 mA | typ | quadrature bench | met, 0.22 mA margin |
| dnl_pq, dnl_falling_pq | at most 0.5 LSB, every corner | 0.357 and 0.367 LSB | slow | rotator_pq sweep, extracted array | met, 0.133 LSB margin |
| inl_pq | at most 1 LSB, every corner | 0.204 LSB | slow | rotator_pq sweep | met, 0.796 LSB margin |
| amplitude_spread_pq | at most 1 dB, every corner | 0.714 dB | typ | rotator_pq sweep | met, 0.286 dB margin |
| output_swing_pq | at least 0.2 V at the weakest code | 0.070 V | fast (slow 0.140, typ 0.118) | rotator_pq sweep | unmet, pending |
| duty_error_pq | at most 3.6 degrees, every corner | 0.93 deg | slow (typ 0.13, fast 0.06) | rotator_pq sweep | met, 2.67 degree margin |
| wake_phase_pq, wake_amplitude_pq | at most 1 LSB and at least 0.9, 50 ns after release | 0.144 LSB and 1.00 | slow | rotator_pq wake, extracted array | met, 0.856 LSB and 0.100 margin |
| output_wake_pq | at most 20 ns | 13.6 ns | slow (typ 6.6, fast 5.2) | rotator_pq wake | met, 6.4 ns margin |
| powerdown_current_pq | at most 5 uA, fast | 4.67 uA | fast | rotator_pq, logic as transistors | met, 0.33 uA margin |

The active current is the macro deck's 9.13 mA plus 0.58 mA of the logic run as kit transistors through the same code
ramp. The output buffer does not reach 0.2 V: its six attempts and the gain table at 5 GHz are in the design notes,
sections 9 and 16. The 16 mismatch samples at slow are new draws in this run, because the four devices of the
generator's bias line change the order of the fixed-seed draws, and none keeps more than 3.24 degrees of duty-cycle
error. The earlier draw had one sample at 4.61 degrees, and 1 of 64 in the 64-sample run of `make mismatch64`, whose
DNL has a mean plus three standard deviations of 0.391 LSB rising and 0.393 LSB falling. The quadrature generator's
amplitude at the rotator's pins spreads over 221 to 423 mV against 267 to 337 mV, which three recorded attempts and
their analysis show out of reach within its 6 mA (design notes, section 17). rotator_pq draws 14.8 mA at typ in its
sweep (analog core, generator and its line, controls from the bench), 15.4 mA with the logic's 0.58 mA, while the
10 mA row is the rotator's. A row marked pending is listed in signoff/pending with its reason, as is the planted fault that
reverses the duty-cycle loop against duty_error: the output then stops crossing zero and the sweep gives no figure,
which signoff counts as no change from pass to fail, while the same patch fails duty_loop_residue.

## 3 Ports

The macro has the ports below.

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.20 V nominal, 1.08 to 1.32 V |
| clk_i_p, clk_i_n | input | 5 GHz I clock, 300 mV peak-to-peak differential, common mode vdd - 0.10 V, from 50 ohm |
| clk_q_p, clk_q_n | input | as I, lagging it by 90 degrees |
| out_p, out_n | output | rotated 5 GHz clock, CML, loaded by 50 fF per side |
| code0 to code4 | input | phase code, sampled on the rising edge of code_clk |
| code_clk | input | 625 MHz register clock |
| pd | input | power-down, active high, asynchronous |

Code k lags code 0 by k x 11.25 degrees. Phase is that of out_p - out_n referred to clk_i_p - clk_i_n.

rotator_pq has the same ports, with one clock pair in place of the I and Q pairs.

| Port | Direction | Description |
|---|---|---|
| clk_p, clk_n | input | 4.5 to 5.5 GHz clock, 300 mV peak-to-peak differential, common mode vdd - 0.10 V, from 50 ohm |

The phase of rotator_pq is that of out_p - out_n referred to clk_p - clk_n.

## 4 Use

The sign-off tool `signoff` is needed to run the benches and the sign-off. It is installed on the project's
machines; `signoff help` describes it. Only a last line of SIGNOFF PASS from `signoff run` means the design is
signed off. SIGNOFF OPEN means that everything still failing stands in signoff/pending.

The main job runs the rotate bench at the typical corner: power-down release, then a code ramp through the logic at
625 MHz, printing the phase of each code and the figures of the rotation rows.

    make rotate

The tests (the phase, model fit, tracking, jitter and datasheet table measurements, and the SPICE view of the
logic checked in ngspice) run with

    make test

`.ci/run` builds everything from source (the logic and its SPICE views, the sweep pattern, the array's layout and the
Verilog-A model), runs `make test` and then `signoff run` on each configuration in signoff/. It also needs ngspice,
Yosys (with read_slang), Icarus Verilog, Magic, KLayout, OpenVAF, OpenROAD with OpenSTA and the OpenROAD flow scripts
($FLOW_HOME), and the IHP SG13G2 kit under $PDK_ROOT.

The targets below are run by hand and are not part of CI. Their results are recorded in the design notes and the
datasheet.

| Target | What it does |
|---|---|
| `make quadrature` | the quadrature generator into the rotator core at typ, at 4.5, 5.0 and 5.5 GHz |
| `make sweep-pq` | rotator_pq through all 32 codes at typ |
| `make swing90` | sweep bench in 16 samples at slow with the I and Q clocks at 90 mV peak-to-peak |
| `make tracking` | fits the model at typ and runs it in a bang-bang loop, 100 ppm offset and fixed phase |
| `make mismatch64` | sweep bench in 64 fixed-seed samples at slow, and the datasheet's statistics table |
| `make supply` | output delay and summing-node amplitude along a slow vdd ramp at typ |
| `make sensitivity` | sweep bench with quadrature error, Q amplitude imbalance and clock frequency moved |
| `make noise` | the noise bench at each corner, for the jitter estimate |
| `make datasheet-tables plots` | datasheet tables and plots from the last `signoff run` (installs matplotlib in a venv under build/) |
| `make logic-bench reset-test logic-flow` | the logic's testbench, reset test and flow outside sign-off |
| `make layout layout-png` | draws the array and renders doc/rotator_array_layout.png |

## 5 Files

The repository holds the views below.

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block, the two top levels (rotator.spice, rotator_pq.spice) and the d_cosim view of the logic |
| layout/ | the array's Magic Tcl script and its KLayout helpers |
| rtl/ | code logic and control drivers in SystemVerilog, their wrapper for the flow, and the d_cosim wrapper |
| model/ | the Verilog-A model |
| benches/ | ngspice decks, one a bench, with their shared sources, and the tracking loop's logic |
| tb/ | the logic's self-checking testbench and reset test, with their scripts |
| flow/ | configuration, constraints and script of the stock OpenROAD flow on the logic |
| tools/ | phase measurement, bench post-processing, model fit, tracking and jitter measurement, datasheet tables and plots, SPICE conversion of the logic and the sweep pattern generator |
| tests/ | tests of the measurements, their inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | sign-off configurations (the macro and the drawn array), the locked limits and the pending list |
| doc/ | datasheet with its generated tables and plots, design review, design notes and the layout picture |
