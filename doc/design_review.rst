Design review
=============

The plan was reviewed before any circuit was built, against the specification and its limits, by readers who had no part in it. Each fault below was shown with a failing case, and the plan was changed to remove it. The last column names the bench or row that now covers the case. Cases 8 to 11 came from a second reading of the plan and were checked against the first cut.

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
     - not built yet, listed in signoff/pending under drawn_core
   * - 11
     - Passives against transistors. Fast transistors with low Cc and high resistors raise the crossover, lower the output pole and the feedback pole together.
     - may break phase_margin
     - The crossings with passives opposed to the transistors, with resistors and capacitors set apart too, are run for the loop, load_step and psrr benches. The case did not fail on the schematic: the least phase margin was 64.0 degrees (ss, -40 C, low passives, no load) and the largest undershoot 139 mV (ff, 85 C, high resistors, low capacitors).
     - make crossings (benches/crossings.toml), outside CI
