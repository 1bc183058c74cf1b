Design review
=============

The plan was reviewed before any circuit was built, against the specification and its limits, by readers who had no part in it. Each fault below was shown with a failing case, and the plan was changed to remove it. The last column names the bench or row that now covers the case. Cases 8 to 11 came from a second reading of the plan and were checked against the first cut. Cases 12 to 25 came from a third reading, of the plan for the drawn core, the model and the logic, and of the first cut measured by simulation. Cases 12 to 16 are faults of that plan and cases 17 to 25 faults of the first cut. Cases 26 to 43 came from a fourth reading, of the signed-off design and of the plan for light load, power-down and the drawn macro. Cases 26 to 38 are faults of the signed-off design and cases 39 to 43 faults of that plan. Case 44 came from start-up runs on supply ramps other than the start-up bench's. A case marked not built yet waits for the power-down mode, the drawn macro, or later work on the model, the comparator and the datasheet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 32 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - No load at tt. The pass device carries only the divider current, so its output pole sits below a fixed-bias crossover and the phase margin is near 10 degrees.
     - breaks a block
     - The amplifier is biased adaptively, 0.5 uA fixed plus a clamped copy of a replica of the pass device, so its crossover follows the output pole down to no load.
     - loop bench at 0 mA, row phase_margin_no_load; quiescent bench with row quiescent_settled
   * - 2
     - PSRR at 100 kHz at ff_hot. With the Miller capacitor from VOUT to the gate, VOUT/VIN is about f/UGF, and a 1 MHz crossover gives 19.5 dB.
     - breaks psrr_100k
     - Crossover at 1 mA of about 2.5 MHz at every corner, allowed by the adaptive bias, with the crossover kept under 0.6 of the output pole at every load.
     - psrr bench, row psrr_100k
   * - 3
     - ss_cold, 1.6 V, 5 mA. A pass device sized only for its dropout needs its gate near 0.15 V, under the detector's low threshold, so VALID reads dropout while the loop regulates.
     - breaks flag_good
     - The pass device is sized by the detector window, GATE at least 130 mV above the low threshold at that point. The amplifier's pull-down is not clamped, so the gate reaches VSS in dropout.
     - flag bench at 1.6 V, row flag_good
   * - 4
     - ss_cold, 1.6 V. Tap switches passing FB near 1.0 V are off or weak, so five in series reach hundreds of kilohms and the feedback pole falls to the crossover.
     - breaks phase_margin
     - FB is a fixed node with no switch. The trim units sit at the VSS end and an NMOS tree driven from VIN grounds the chosen tap.
     - loop bench at ss_cold; the trim bench's code sweep
   * - 5
     - Trim search at 200 kHz and 1 mA. The pass device cannot sink, so a 32 mV step down takes 3.2 us against a 2.5 us half period, and the search can end two codes from the closest.
     - breaks trim_code
     - The tester clock is 100 kHz, and RST_N is held low for two cycles after TEST rises so the jump to the middle tap settles first.
     - trim bench, row trim_code
   * - 6
     - Comparator kickback. Each input gives up about 8 fC when the tail turns on, which is about 8 mV on VTARGET behind 1 kohm and 1 pF.
     - breaks trim_code and trim_error
     - VTARGET gets filter capacitance inside the comparator, and the kick is budgeted at 1 mV or less.
     - kick bench, row comparator_kick
   * - 7
     - Rows flag_good and flag_dropout share one figure at different supplies, so a deck that sweeps VIN fails both on a working detector.
     - weakens the verification
     - Every deck sets VIN to {vdd} and prints each figure once for each load. Sweeps for plots print under other names.
     - flag bench
   * - 8
     - No bench checks that VALID falls when the gate saturates at the upper rail. A dead high-threshold inverter passes flag_good, flag_dropout and flag_current.
     - weakens the verification
     - The flag bench pulls VOUT up from outside with a PMOS until the pass gate sits at VIN, and VALID must read low.
     - flag bench, row flag_lost_upward
   * - 9
     - VALID at no load. Between 0.1 mA and no load the pass gate rises by about 130 mV at 85 C, above a high threshold sized only for 0.1 mA.
     - breaks the flag in use
     - The high-threshold PMOS is sized against the pass device's density at the divider current, and the flag bench adds a no-load run.
     - flag bench, row flag_no_load
   * - 10
     - The assembled core is never checked by LVS, so a missing GATE wire between blocks that each match would pass, and the GATE route capacitance would be missing from the extracted figures.
     - weakens the verification
     - The drawn core is one cell, rhota_core, holding the amplifier, the pass device with its capacitor and the detector, and DRC, LVS and extraction run on it. Its extracted netlist replaces the three blocks in the system benches.
     - signoff/rhota_core.toml (LVS of rhota_core); every system bench reads its extraction
   * - 11
     - Passives against transistors. Fast transistors with low Cc and high resistors raise the crossover, lower the output pole and the feedback pole together.
     - may break phase_margin
     - The crossings with passives opposed to the transistors, with resistors and capacitors set apart too, are run for the loop, load_step and psrr benches. The case did not fail on the schematic. On the circuit without the output bleed, with the feed-forward and the pull-down (`make crossings` at commit 2f7abb6, schematic), the least phase margin is 61.5 degrees at no load and 67.3 degrees from 0.1 to 5 mA, the least PSRR at 100 kHz and 1 mA 26.4 dB (ff, -40 C, 1.95 V) and the largest undershoot 140.2 mV (ff, 85 C, high resistors, low capacitors). The light-load line steps, one dropout peak and the pull-down's threshold at two cold crossings miss there and are listed in signoff/pending.
     - make crossings (benches/crossings.toml), outside CI
   * - 12
     - The row flag_current is held on rhota_detector. With the detector drawn only inside rhota_core, no bench holds a drawn rhota_detector, so the row fails or is read from the schematic.
     - breaks flag_current
     - rhota_detector is a cell of its own (VDET, VSS, GATE, IBDET, VALID), placed in rhota_core and listed with its own layout.
     - flag_idle and detector_window on the detector's own extraction; row detector_current in signoff/rhota_core.toml
   * - 13
     - Once rhota_pass is drawn, a fault patched into its schematic reaches no simulation, so the replica fault no longer fails phase_margin.
     - breaks the faults check
     - A fault in a drawn block patches the layout script and rebuilds the layout. Circuit faults go in the blocks that stay schematic.
     - tests/faults/replica_layout.patch (layout) and tests/faults/filter_pins.patch (comparator)
   * - 14
     - A fault inside a block moves the model fitted from that block with it, so a model fault of one short upper-leg unit is trimmed out and no binding row fails.
     - the model fault goes uncaught
     - The circuit fault that moves a figure of the model must also break a binding row. The planted fault puts the inversion of bit 4 on the bit 3 level of the tap tree. It moves the model's ratio at the middle code from 1.19995 to 1.16797 while the model still follows the transistors, and the search then lands 23 codes from the closest at tt.
     - faults check, tests/faults/tree_polarity.patch, row trim_code
   * - 15
     - Magic extracts one device per finger, so a 500-finger pass device becomes 500 instances and each trim run grows to several minutes.
     - breaks the CI time
     - The pass device and the replica are drawn in 25 um fingers, 200 and 16 of them.
     - CI time in the README
   * - 16
     - The schematic wrote the Miller capacitor as VOUT to GATE, which puts the MIM's top plate on VOUT, against a layout with the top plate on GATE.
     - breaks LVS
     - The schematic writes XCC GATE VOUT, and the metal3 bottom plate is on VOUT.
     - LVS of rhota_core
   * - 17
     - Dropout entered on a falling supply. At ff_hot and 5 mA, with VIN ramped down to 1.15 V, the pass gate stops at 0.45 V with VOUT at 1.07 V and VALID high, and a DC sweep finds VOUT = VIN - 7 mV between 1.2 and 1.34 V.
     - breaks the detector's purpose
     - The tail is copied from the folding bias, so it never exceeds the folding current, which is 1.33 times the tail. GATE then falls to 55 to 60 mV in dropout at ff_hot.
     - dropout_ramp bench, rows dropout_flag and dropout_peak
   * - 18
     - VALID through start-up. With the detector's bias lines still dead, VALID reads good at VIN = 0.78 to 1.08 V with VOUT under 0.7 V, then reads not good for 57 to 111 us after VOUT has settled.
     - breaks the flag in use
     - A ready stage holds VALID low until both bias lines are up, and a mirror of about twelve copies of IBDET pulls the PMOS bias line down at power-up. The IBDET bypass is 1.27 pF.
     - startup bench, rows startup_false_good and startup_valid_delay
   * - 19
     - The start-up bench took its final value from its own last 20 us, so a regulator stuck at 0 V or 0.3 V passed startup_peak and startup_time.
     - weakens the verification
     - The bench prints the final output against 1.200 V, and runs at no load and 5 mA as well as 1 mA.
     - startup bench, row startup_final
   * - 20
     - Headroom at 5 mA, 1.6 V, ss_cold. The folding sources sat 2.4 and 1.5 mV from triode because the cascode-bias NMOS was in triode.
     - may break regulation
     - The master mirror, folding sources and cascodes run at lower current density, and fixed currents of 0.25 uA and 2 uA hold the cascode biases at light load. The least margin at 5 mA and 1.6 V is 70.9 mV.
     - make headroom (benches/design.toml, row amp_headroom on the schematic, outside CI); margins in doc/design_notes.rst
   * - 21
     - The detector's hysteresis at VTH was 2 to 4 mV, because its keeper conducted only after HIGH had fallen by a threshold, and one mismatch sample at fs, -40 C, 1.15 V gave a second edge.
     - may break the flag
     - The HIGH keeper is a PMOS switch driven from XNOR, which conducts from the start, and the hysteresis at VTH is 4.9 to 32.7 mV over the corners.
     - detector_window with 10 mismatch samples, row flag_edges_mismatch
   * - 22
     - The search is a floor search, so at tt it leaves -3.72 mV where the middle code gives +0.28 mV.
     - weakens a main figure
     - A segment of two 1 kohm units in the divider's lower leg, shorted while TEST is low, lowers the output by half a code in test mode, so the floor search lands on the nearest code. The error after trim at 1 mA is 0.28 mV at tt.
     - trim bench, rows trim_code and trim_error; divider bench prints the shift
   * - 23
     - The trim logic runs while TEST is low, so a search released in normal mode finishes and puts a wrong code on the taps when TEST rises.
     - breaks the test procedure
     - TEST low clears the search asynchronously, as RST_N low does, so a search can neither run nor finish outside test mode. The release of RST_N and TEST is timed for recovery and removal in the flow, and synthesis may not use the lpflow cells.
     - logic bench (tb/), row logic_bench, with the sequences of TEST dropped after two decisions and RST_N released near a clock edge; flow rows flow_setup and flow_hold
   * - 24
     - The tests never exercise the current half of the Tian formula, and some trim-figure mutations pass them.
     - weakens the verification
     - A bilateral known-answer loop, and trim-figure tests with unequal steps in both orders, a sweep window that must hold its own code and a stimulus that must carry its XOR.
     - pytest, tests/test_measure.py
   * - 25
     - The loop bench gave no gain margin, and light-load behaviour was not judged (PSRR at 100 kHz is 4.1 dB at no load, and a 0 to 5 mA step undershoots 267.5 mV at tt).
     - weakens the datasheet
     - The loop bench prints the gain margin, held by a row of 10 dB. PSRR against load and the undershoot from no load go in the datasheet as limits of use.
     - loop bench, row gain_margin; the psrr and load_step benches print PSRR at no load and 0.1 mA and the undershoot from no load, which the datasheet gives as limits of use
   * - 26
     - Supply step of 1.6 to 1.95 V in 1 us and back. VOUT moved by +190 and -259 mV at no load and +97 and -122 mV at 0.1 mA (tt, extracted core), and VALID stayed high, because the gate moved inside the detector's window. A 0 to 5 mA step undershot 260 mV at ff_hot, and releasing 5 mA overshot 103 mV.
     - weakens regulation at light load
     - A supply feed-forward (rhota_feedforward) pushes or pulls the charge of a supply edge into the gate, outside the loop. A transient pull-down (rhota_pulldown) sinks from VOUT while FB stands above VREF and from the gate while FB stands below it, and neither block draws more than about 100 nA at rest. The rising line step at ff_hot and no load reads 61.8 mV against 60 mV and stands in signoff/pending after three recorded attempts.
     - load_step bench, rows line_step_rise, line_step_fall, undershoot_no_load and release_overshoot; feedforward and pulldown benches with rows on their gains, thresholds and rest currents
   * - 27
     - The 15 uA output bleed, added for a 22.6 us false good at the end of a 100 us ramp at no load at one crossing, raised the quiescent current from 32.5 to 51.2 uA at tt.
     - costs a third of the quiescent current
     - The bleed is removed, and the quiescent current at tt is 32.6 uA. Without it one crossing read a false good of 0.83 us, caused by the feed-forward's bias line starting late, which a kick on that line mends (design notes, Start-up at the crossings without the bleed).
     - quiescent bench, row quiescent_light (35 uA at tt); `make crossings` at commit 2f7abb6, row startup_false_good (0 us at every crossing), outside CI
   * - 28
     - The amplifier's offset fell as its drive rose at no load, and the amplifier with the pass device converged slowly at DC with the gate held, which a second DC state could explain.
     - possible start-up hazard
     - The cause is a local positive loop through the replica and the adaptive bias, with a gain of 2.02 at tt. The loop through the pass device and the divider is about ten thousand times stronger at the gate, so the regulator keeps one state, and the amplifier was not changed (design notes, Amplifier gain at no load).
     - dc_states bench, which settles the no-load regulator from the gate at VIN and at VSS, row dc_states (1 mV), also at the crossings
   * - 29
     - The trim logic releases its clear straight into its falling-edge flops, so a release inside the recovery window can leave a wrong bit with DONE high.
     - breaks the test procedure
     - A clear released through two falling-edge flops, with EN, and a gate-level simulation of the routed netlist. Not built yet, it comes with the power-down mode.
     - not built yet
   * - 30
     - The model row compares at its own fitting points only, and the model has no dropout, slew limit, VALID or enable. Its PSRR reads up to 2.4 dB optimistic at 1 kHz.
     - weakens the model
     - Model rows on PSRR, phase margin, load-step peak and DC off the fitting points, and equations for dropout, slew and enable. Not built yet.
     - not built yet
   * - 31
     - The detector's layout places a table of devices in rows and wires them through channels, a small general router, and its channels take 36% of rhota_core.
     - breaks the layout rule
     - The detector is redrawn by hand with the drawn macro. Not built yet.
     - not built yet
   * - 32
     - Magic's antenna check finds violations on four nets of the detector, on minimum gates tied to long metal3 tracks.
     - breaks manufacturability
     - Short gate-side tracks, jumpers or diodes, and an antenna check in make layout. Not built yet, it comes with the drawn macro.
     - not built yet
   * - 33
     - The pass device's n-tap and substrate rings are strapped in metal on one or two sides only.
     - latch-up risk when VOUT stands above a falling VIN
     - Both rings strapped on all four sides. Not built yet, it comes with the drawn macro.
     - not built yet
   * - 34
     - The wide-swing mirror has no dummies, the cascode pairs are separate arrays, and the detector's choke references sit far from their chokes.
     - adds systematic offset and spread
     - Dummies, interdigitated cascodes and chokes from one unit array. Not built yet, it comes with the drawn macro.
     - not built yet
   * - 35
     - `make trim` failed in a fresh clone, because nothing built the layout that the trim bench reads, and the README named no commands that set up and run the main job and the tests.
     - breaks the first use
     - `make trim` installs the Python packages and builds the layout, the model and the d_cosim library before it runs. The README's Use section opens with `make trim` and `make test`.
     - `make trim` in a fresh clone with an empty HOME at commit 2f7abb6, which built everything and ended with every trim row met at tt
   * - 36
     - After trim the error over 30 mismatch samples is wider than before trim, because the comparator's offset is about half a code.
     - weakens the main figure
     - A preamplifier or offset cancellation ahead of the StrongARM. Not built yet.
     - not built yet
   * - 37
     - Documents disagree between README, design notes and review, plot footers name a folder, and the line step, the release overshoot, noise, dropout voltage and the crossings' worst figures are unpublished.
     - weakens the datasheet
     - The line steps, the release overshoot and the undershoot from no load are now rows in the datasheet's Light load table, and the plots' footers name the sign-off run that made them. The remaining figures are not built yet.
     - doc/results.rst, written by doc/plots.py; the rest not built yet
   * - 38
     - RHOTA is not a placeable macro: the divider and the comparator are undrawn, nothing joins them with the core, and there is no LEF.
     - blocks integration
     - The drawn macro. Not built yet.
     - not built yet
   * - 39
     - The no-load line step is limited by the loop's bandwidth, which leaves about 0.13 V for a 1 us edge however fast the amplifier slews. A gate-to-VIN capacitor would be about 75 pF.
     - the line-step rows and the bleed's removal fail
     - An active feed-forward of VIN's slope into the gate, outside the loop, from a 1.5 pF sense MIM on each side and mirrors that rest off.
     - load_step bench, rows line_step_rise and line_step_fall at no load and 0.1 mA
   * - 40
     - After EN falls, READY's only pull-down loses its bias, so VALID floats high over a dead output.
     - the flag reports good on a dead rail
     - EN's complement pulls READY and VALID to VSS. Not built yet, it comes with the power-down mode.
     - not built yet
   * - 41
     - EN rising while TEST and RST_N are high restarts the search while VOUT is still rising.
     - breaks the test procedure
     - A search is armed only by RST_N held low while EN and TEST are high. Not built yet, it comes with the power-down mode.
     - not built yet
   * - 42
     - The power-down current from ngspice leaves out the trim logic's leakage.
     - the standby figure reads low
     - The flow bench prints the routed logic's leakage. Not built yet, it comes with the power-down mode.
     - not built yet
   * - 43
     - The new rows would add about 36 runs, and CI would reach about 40 minutes once every system bench reads the macro's extraction.
     - breaks the CI time
     - The line steps at four loads are folded into the load_step deck. Its ngspice CPU at tt on the extracted core, one run on one core, went from 118 and 141 s in two runs at commit abca776 to 167 and 181 s at commit a5b1c78, which also adds the feed-forward and the pull-down, for four line steps where there was one.
     - CI time in the README
   * - 44
     - On supply ramps other than 100 us, VALID can read high briefly, or rest near mid-rail, before VIN is in range.
     - weakens the flag
     - A limit of use. A ready stage watching VIN is not built yet.
     - datasheet, Valid flag
