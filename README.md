# RHOTA

RHOTA is a capless low-dropout regulator for SKY130. It delivers a trimmed 1.200 V at up to 5 mA from a 1.6 to 1.95 V supply, from -40 to 85 C, to the analog front end of an image sensor. A folded-cascode error amplifier with an NMOS input pair drives a 5 mm pfet_01v8 pass device, and a Miller capacitor of 14.4 pF from the pass gate to the output sets the dominant pole. The amplifier is biased adaptively by a replica of the pass device, so its bandwidth follows the output pole from no load to full load. A res_high_po divider with 32 graded taps of 4 mV closes the loop, and a regulation-valid detector built from choked inverters with lopsided thresholds watches the pass gate. In test mode a StrongARM comparator and a successive-approximation search in SystemVerilog find the trim code against the tester's target.

![rhota_core layout](doc/rhota_core.png)

The drawn core, rhota_core, is 256.5 x 251.1 um. The detector is drawn as a cell of its own and placed along the bottom, the amplifier sits at the left, and the pass device with its replica in the middle of the array sits under the Miller capacitor at the right. layout/rhota_core.tcl builds it in Magic from the kit's device generators (`make layout`, `make picture` for the image above).

```
 VIN ──┬───────────────── rhota_core ─────────────────────────────┐
       │ ┌──────────────────────────────────────────────────────┐ │
 VREF ─┼─┤ rhota_amp          GATE     rhota_pass               │ │
 IBIAS─┼─┤ folded cascode ───────────► pfet_01v8, replica, Cc ──┼─┼── VOUT ──► 0 to 5 mA, 100 pF
       │ │ adaptive bias ◄──────────── ISENSE                   │ │
       │ │       │ IBDET     GATE                               │ │
       │ │       ▼            ▼                                 │ │
 VDET ─┼─┤ rhota_detector (own cell) ──────────────────────────┼─┼── VALID
       │ └───────▲──────────────────────────────────────────────┘ │
       │         │ FB                                             │
       │   rhota_divider ◄── VOUT                                 │
       │   graded taps at VSS ◄── TRIM[4:0] ◄── rhota_trim ◄── CLK RST_N TEST TRIM_IN[4:0]
       │                                         ▲ CMP            │
       └──────────────────────────── rhota_comparator ◄───────────┴── VOUT, VTARGET, CLK, TEST
```

## Key features

- Output error after trim of -6.3 to +3.4 mV at 1 mA over three corners and 30 mismatch samples, and at most 4.1 mV from 0.1 to 5 mA
- Stable from no load to 5 mA with 100 pF, phase margin of at least 64 degrees and gain margin of at least 22 dB
- Quiescent current of 32 uA at no load and tt, of which the detector draws 166 nA
- VALID flags dropout on a falling supply and a loop lost upward, and at the sign-off corners it stays low through power-up until the output has settled
- Trim range of -64 to +60 mV in 4 mV steps, searched in test mode through the on-chip comparator
- Drawn core and detector, DRC clean in the kit's KLayout deck and Magic's rules and matched by LVS

## Results

The figures below come from the CI run of 2026-12-22 at commit 4e5b6ea, in which `make test` ran `signoff run signoff/rhota.toml` and `signoff run signoff/rhota_core.toml` in a fresh clone. `signoff run signoff/rhota.toml` at commit 2c2f22c on 2026-12-21 and the CI run at commit 25f5ca1, after changes to comments and documents only, gave the same figures. The corners are tt (1.8 V, 27 C), ss_cold (1.6 V, -40 C, high passives) and ff_hot (1.95 V, 85 C, low passives). Min and max are taken over the three corners and every load and supply that the row names. Typ is the figure at tt, or its range where tt has several loads. The trim rows add 10 fixed-seed mismatch samples at each corner, and so does the edge count marked so.

The source column says which netlists the bench simulated. "Extracted core" means Magic's extraction of rhota_core, with the divider and the comparator as schematics, as the specification keeps them. `signoff` prints "met on the schematic" for these rows, because it marks any row whose bench holds a schematic block that way. The netlist that each run used is its cells.spice, and for these benches it holds the extracted rhota_core. "Extracted detector" means rhota_detector's own extraction, and "schematic" a bench of blocks that stay schematic. Nothing comes from a model yet.

| Parameter | Min | Typ | Max | Limit | Source |
|---|---|---|---|---|---|
| Output error after trim, 1 mA | -3.99 mV | -3.67 mV | -3.44 mV | within 20 mV | extracted core |
| Output error after trim, 1 mA, with mismatch | -6.25 mV | | 3.40 mV | within 20 mV | extracted core |
| Search result against the closest code | 1 code | 1 code | 1 code | at most 1 code | extracted core |
| Output error before trim, 1 mA, with mismatch | -3.32 mV | | 3.03 mV | within 40 mV (stretch) | extracted core |
| Output error after trim, 0.1 to 5 mA | -4.06 mV | -3.80 to -3.42 mV | -3.15 mV | within 20 mV | extracted core |
| Phase margin, 0.1 to 5 mA | 71.07 deg | 71.07 to 80.88 deg | 81.96 deg | at least 45 deg | extracted core |
| Phase margin, no load | 64.01 deg | 64.01 deg | 66.96 deg | at least 45 deg | extracted core |
| Gain margin, no load to 5 mA | 22.02 dB | 22.44 to 24.67 dB | 25.80 dB | at least 10 dB | extracted core |
| Undershoot, 0.1 to 5 mA in 1 us | 81.6 mV | 112.6 mV | 141.2 mV | at most 250 mV | extracted core |
| Supply rejection at 100 kHz, 1 mA | 28.38 dB | 29.65 dB | 30.18 dB | at least 20 dB | extracted core |
| Supply rejection at 1 kHz, 1 mA | 58.03 dB | 59.94 dB | 59.94 dB | at least 50 dB (stretch) | extracted core |
| Start-up peak, 100 us ramp, 1 mA | 1.2120 V | 1.2120 V | 1.2144 V | at most 1.3 V | extracted core |
| Start-up time to within 20 mV, 1 mA | 60.6 us | 65.7 us | 74.1 us | at most 150 us | extracted core |
| Output after start-up, no load to 5 mA | -0.06 mV | 0.20 to 0.53 mV | 0.84 mV | within 20 mV | extracted core |
| VALID good while VOUT is off by over 20 mV, start-up | 0 us | 0 us | 0 us | 0 us | extracted core |
| VALID delay after VOUT settles, start-up | 11.2 us | 20.6 to 26.3 us | 39.3 us | at most 50 us | extracted core |
| VALID in regulation, 1.6 and 1.95 V, no load to 5 mA | 0.99999 of VIN | 1 of VIN | 1 of VIN | at least 0.9 of VIN | extracted core |
| VALID in dropout at 1.15 V | 5.5e-9 of VIN | 3.1e-8 of VIN | 5.4e-6 of VIN | at most 0.1 of VIN | extracted core |
| VALID at the end of a supply ramp down to 1.15 V | 5.4e-9 of VIN | 3.1e-8 of VIN | 5.4e-6 of VIN | at most 0.1 of VIN | extracted core |
| VOUT peak on that ramp, down and back | 1.2000 V | 1.2000 to 1.2040 V | 1.2053 V | at most 1.22 V | extracted core |
| VALID with the gate saturated at VIN | 1.1e-8 of VIN | 2.3e-8 of VIN | 3.8e-6 of VIN | at most 0.1 of VIN | extracted core |
| Detector current, input at mid-rail | 159.3 nA | 166.3 nA | 190.7 nA | at most 400 nA | extracted detector |
| VALID edges on a 10 ms gate ramp, 1.15 to 1.95 V | 4 | 4 | 4 | exactly 4 | extracted detector |
| The same with mismatch | 4 | | 4 | exactly 4 | extracted detector |
| Quiescent current, no load, tt | | 32.47 uA | | at most 80 uA | extracted core |
| Comparator kick on VTARGET, 1 kohm | 0.567 mV | 0.649 mV | 0.725 mV | at most 1 mV | schematic |
| Wrong comparator decisions, 1 to 3 mV apart | 0 | 0 | 0 | 0 | schematic |
| Trim step, VOUT driven | 3.985 mV | 3.995 to 4.007 mV | 4.021 mV | 3.5 to 4.5 mV | schematic |
| Core gain from FB to VOUT, 1 mA, 10 Hz | 72.9 dB | 78.5 dB | 86.6 dB | at least 70 dB | extracted core alone |

`signoff run signoff/rhota_core.toml` ends in SIGNOFF PASS. Both drawn cells are DRC clean in the kit's KLayout deck and in Magic's rules and match their schematics in LVS. rhota_core covers 64,403 um2, of which rhota_detector takes 27,571 um2. `signoff run signoff/rhota.toml` ends in SIGNOFF OPEN, because the Verilog-A model, the logic's bench and reset test and its OpenROAD flow are not built yet. They stand in signoff/pending with the datasheet and their planted faults. The faults check plants two faults and both are caught: the replica drawn ten times too wide in the layout fails the phase margin, and the comparator's filter capacitor with its pins out of order fails the kick.

The amplifier's headroom is checked on the schematic by `make headroom`, since an extracted netlist does not name the devices. The least vds - vdsat at 5 mA and 1.6 V is 70.9 mV, at ss_cold. `make crossings` runs the short benches outside CI at eleven crossings of process, supply, temperature and passives. One row misses there, the false good at no load during a fast supply ramp at ff, 85 C with high passives, and it stands in signoff/pending with its figure. doc/design_notes.rst has the cause.

## Use

You need the `signoff` command, which is installed on machines of this kind and is the project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending. You also need ngspice with XSPICE, Verilator, Icarus Verilog, Magic, Netgen, KLayout, the sky130A kit under PDK_ROOT and Python 3 on the machine. The commands below install the Python packages they import.

| Command | What it does |
|---|---|
| `make layout` | draws rhota_core and rhota_detector into build/layout with Magic |
| `make trim` | builds the trim logic for d_cosim and runs the trim search at typical, printing the code found and the output before and after trim |
| `make test` | draws the layout, runs the measurement tests, the logic smoke run and `signoff run` on every configuration in signoff/, then prints signoff/pending |
| `make headroom` | prints the amplifier's vds - vdsat margins on the schematic |
| `make crossings` | runs the short benches at the crossings outside the sign-off corners |
| `make picture` | draws doc/rhota_core.png from the built layout |

On a machine with 8 cores, `.ci/run` in a fresh clone took 10.4 minutes (626 s) at commit 4e5b6ea and 10.8 minutes (649 s) at commit 25f5ca1. The sign-off of rhota.toml took 568 s of it, most of which goes to the 33 trim searches on the extracted core, at three corners with 10 mismatch samples at each.


## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VIN | supply | 1.6 to 1.95 V | supply of every block |
| VSS | ground | 0 V | |
| VOUT | output | 1.200 V | regulated output, 0 to 5 mA into 100 pF |
| VREF | input | 1.000 V | reference from the chip's bandgap |
| IBIAS | input | 1 uA | bias current into an NMOS diode in rhota_amp |
| TRIM_IN[4:0] | input | VIN logic | stored trim code, two's complement, 0 selects the middle tap |
| TEST | input | VIN logic | 1 hands the taps to the search and wakes the comparator |
| CLK | input | VIN logic | tester clock, 100 kHz |
| RST_N | input | VIN logic | low resets the search, a rising edge starts it |
| VTARGET | input | 1.200 V | tester's target for the comparator, 1 kohm source |
| TRIM[4:0] | output | VIN logic | code in use, the search result once DONE is high |
| DONE | output | VIN logic | search finished |
| VALID | output | VIN logic | high while the pass gate sits between its rails |

circuits/rhota.spice holds rhota_core, rhota_divider and rhota_comparator and takes TRIM[4:0] as pins. TRIM_IN[4:0], RST_N and DONE are pins of rhota_trim, which the trim bench joins to the analog top through d_cosim. rhota_core's own ports are VIN, VDET (the detector's supply, joined to VIN in rhota.spice), VSS, VREF, IBIAS, FB, GATE, VOUT and VALID, and rhota_detector's are VDET, VSS, GATE, IBDET and VALID.

## Files

| Folder | Content |
|---|---|
| circuits/ | one subcircuit a file, rhota.spice on top; rhota_divider.spice is written by generate_divider.py |
| layout/ | the Magic script of the core, one file a drawn block, and the picture script |
| benches/ | ngspice decks, the trim search's command bench, the measurement scripts, and the crossings and design-time configurations |
| rtl/, cosim/ | trim logic and its d_cosim wrapper |
| signoff/ | the models and core configurations, the copy of the locked limits and the open items |
| tests/ | tests of the measurement code, test inputs in tests/cases, planted faults in tests/faults |
| doc/ | design review table, design notes and the layout picture |
