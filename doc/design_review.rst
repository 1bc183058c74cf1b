Design review
=============

The plan was reviewed before any circuit was built, against the specification and its limits, by readers who had no part in it. Each fault below was shown with a failing case, and the plan was changed to remove it. The last column names the bench or row that now covers the case. Cases 8 to 11 came from a second reading of the plan and were checked against the first cut. Cases 12 to 25 came from a third reading, of the plan for the drawn core, the model and the logic, and of the first cut measured by simulation. Cases 12 to 16 are faults of that plan and cases 17 to 25 faults of the first cut.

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
     - The crossings with passives opposed to the transistors, with resistors and capacitors set apart too, are run for the loop, load_step and psrr benches. The case did not fail on the schematic. On the circuit with the output bleed (`make crossings` at commit 120266e, schematic) the least phase margin is 65.5 degrees (ss, -40 C, low passives, no load), the least PSRR at 100 kHz 26.6 dB (ff, -40 C, 1.95 V) and the largest undershoot 131.9 mV (ff, 85 C, high resistors, low capacitors). Every row of every bench is met at the eleven crossings.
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
