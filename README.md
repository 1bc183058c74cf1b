# RHOTA

RHOTA is a capless low-dropout regulator for SKY130. It delivers a trimmed 1.200 V at up to 5 mA from a 1.6 to 1.95 V supply, from -40 to 85 C, to the analog front end of an image sensor. A folded-cascode error amplifier with an NMOS input pair drives a 5 mm pfet_01v8 pass device, and a Miller capacitor of 14.4 pF from the pass gate to the output sets the dominant pole. The amplifier is biased adaptively by a replica of the pass device, so its bandwidth follows the output pole from no load to full load. A res_high_po divider with 32 graded taps of 4 mV closes the loop, and a regulation-valid detector built from choked inverters with lopsided thresholds watches the pass gate. Beside the core, a supply feed-forward pushes or pulls the charge of a supply edge into the pass gate, and a transient pull-down acts on VOUT and the gate while the output stands away from its level after a load step, so the light-load transients hold without a standing output bleed. In test mode a StrongARM comparator and a successive-approximation search in SystemVerilog find the code nearest the tester's target, helped by a half-step segment that the divider switches in while TEST is high. A Verilog-A model, fitted from block runs at each corner, carries the records that are too long for the transistors. The user's guide is doc/datasheet.rst.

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
       │ └───────▲───────────────────▲───────────────▲──────────┘ │
       │         │ FB                │ GATE          │ VOUT, GATE │
       ├─────────┼─► rhota_feedforward   rhota_pulldown ◄── FB    │
       │         │   VIN's slope         load steps               │
       │   rhota_divider ◄── VOUT                                 │
       │   graded taps, half step ◄── TRIM[4:0] ◄── rhota_trim ◄── CLK RST_N TEST TRIM_IN[4:0]
       │                                         ▲ CMP            │
       └──────────────────────────── rhota_comparator ◄───────────┴── VOUT, VTARGET, CLK, TEST
```

## Key features

- Output error after trim of -3.6 to +3.0 mV at 1 mA over three corners and 30 mismatch samples, and within 0.8 mV from 0.1 to 5 mA at the three corners, with the search landing on the code nearest 1.200 V
- Stable from no load to 5 mA with 100 pF, phase margin of at least 63.9 degrees and gain margin of at least 21.9 dB
- Quiescent current of 32.6 uA at no load and tt, with no output bleed, of which the detector draws 166 nA on a 50 nA bench bias, and more on the amplifier's own, and the feed-forward and the pull-down about 90 nA each
- A 350 mV supply edge in 1 us moves VOUT by at most 54.7 mV from no load to 5 mA at every corner, except 61.5 mV on the rising edge at ff_hot and no load, and a step from no load to 5 mA undershoots at most 221 mV
- VALID flags dropout on a falling supply and a loop lost upward, and on the start-up bench's 100 us supply ramps stays low through power-up until the output has settled
- Trim range of -64 to +60 mV in 4 mV steps, searched in test mode through the on-chip comparator by synthesisable trim logic that closes timing on sky130_fd_sc_hd
- Drawn core and detector, DRC clean in the kit's KLayout deck and Magic's rules and matched by LVS
- Verilog-A model, fitted from block runs at each corner, within 0.0085 mV of the transistors

## Results

The figures below come from `signoff run signoff/rhota.toml` at commit 2f7abb6 on 2026-12-22, which ended in SIGNOFF OPEN with one row open, line_step_rise at ff_hot and no load, listed in signoff/pending. The cell areas come from `signoff run signoff/rhota_core.toml` at the same commit, which ended in SIGNOFF PASS. The corners are tt (1.8 V, 27 C), ss_cold (1.6 V, -40 C, high passives) and ff_hot (1.95 V, 85 C, low passives). Min and max are taken over the three corners and every load and supply that the row names. Typ is the figure at tt, or its range where tt has several loads. The rows marked with mismatch add 10 fixed-seed samples at each corner. doc/datasheet.rst gives the same figures by block, with plots, and doc/results.rst is written from the same run by doc/plots.py.

The source column says which netlists the bench simulated. "Extracted core" means Magic's extraction of rhota_core, with the divider, the comparator, the feed-forward and the pull-down as schematics. The specification keeps the divider and the comparator schematic, and the feed-forward and the pull-down are not drawn yet. `signoff` prints "met on the schematic" for these rows, because it marks any row whose bench holds a schematic block that way. The netlist that each run used is its cells.spice, and for these benches it holds the extracted rhota_core. "Extracted detector" means rhota_detector's own extraction, and "schematic" a bench of blocks that stay schematic. The model row compares the Verilog-A model with the transistor regulator on the extracted core, and the logic rows come from the RTL in Icarus and from the routed layout of the OpenROAD flow.

| Parameter | Min | Typ | Max | Limit | Source |
|---|---|---|---|---|---|
| Output error after trim, 1 mA | -0.04 mV | 0.28 mV | 0.5 mV | -20 to 20 mV | extracted core |
| Output error after trim, 1 mA, with mismatch | -3.58 mV |  | 3.01 mV | -20 to 20 mV | extracted core |
| Search result against the closest code | 0 codes | 0 codes | 0 codes | at most 1 code | extracted core |
| Output error before trim, 1 mA, with mismatch | -4.88 mV |  | 2.64 mV | -40 to 40 mV (stretch) | extracted core |
| Output error after trim, 0.1 to 5 mA | -0.11 mV | 0.15 to 0.53 mV | 0.79 mV | -20 to 20 mV | extracted core |
| Phase margin, 0.1 to 5 mA | 70.83 deg | 70.83 to 79.02 deg | 80.46 deg | at least 45 deg | extracted core |
| Phase margin, no load | 63.94 deg | 63.94 deg | 66.88 deg | at least 45 deg | extracted core |
| Gain margin, no load to 5 mA | 21.86 dB | 21.86 to 25.54 dB | 27.91 dB | at least 10 dB | extracted core |
| Undershoot, 0.1 to 5 mA in 1 us | 82.01 mV | 113.15 mV | 139.25 mV | at most 250 mV | extracted core |
| Supply rejection at 100 kHz, 1 mA | 28.36 dB | 29.64 dB | 30.17 dB | at least 20 dB | extracted core |
| Supply rejection at 1 kHz, 1 mA | 57.82 dB | 59.80 dB | 59.80 dB | at least 50 dB (stretch) | extracted core |
| Quiescent current, no load, tt |  | 32.64 uA |  | at most 80 uA, and 35 uA (project) | extracted core |
| VOUT excursion, VIN 1.6 to 1.95 V in 1 us, no load to 5 mA | 10.11 mV | 10.75 to 46.54 mV | 61.47 mV | at most 60 mV (project), open | extracted core |
| VOUT excursion, VIN 1.95 to 1.6 V in 1 us, no load to 5 mA | 10.27 mV | 10.63 to 35.00 mV | 49.87 mV | at most 60 mV (project) | extracted core |
| Undershoot, no load to 5 mA in 1 us | 170.19 mV | 201.96 mV | 221.00 mV | at most 250 mV (project) | extracted core |
| Overshoot, 5 to 0.1 mA in 1 us | 36.39 mV | 41.17 mV | 42.60 mV | at most 60 mV (project) | extracted core |
| VOUT of the two no-load operating points, apart | 0.00003 mV | 0.00003 mV | 0.00089 mV | at most 1 mV (project) | extracted core |
| Start-up peak, 100 us ramp, 1 mA | 1.2082 V | 1.2082 V | 1.2100 V | at most 1.3 V | extracted core |
| Start-up time to within 20 mV, 1 mA | 60.81 us | 65.91 us | 74.15 us | at most 150 us | extracted core |
| Output after start-up, no load to 5 mA | -0.10 mV | 0.15 to 0.48 mV | 0.78 mV | -20 to 20 mV | extracted core |
| VALID good while VOUT is off by over 20 mV, start-up | 0 us | 0 us | 0 us | at most 0 us | extracted core |
| VALID delay after VOUT settles, start-up | 8.38 us | 14.6 to 26.12 us | 39.26 us | at most 50 us | extracted core |
| VALID in regulation, 1.6 and 1.95 V, 0.1 to 5 mA | 0.99999 of VIN | 1 of VIN | 1 of VIN | at least 0.9 of VIN | extracted core |
| VALID in dropout at 1.15 V | 5.5e-09 of VIN | 3.1e-08 of VIN | 5.4e-06 of VIN | at most 0.1 of VIN | extracted core |
| VALID at the end of a supply ramp down to 1.15 V | 5.4e-09 of VIN | 3.1e-08 of VIN | 5.4e-06 of VIN | at most 0.1 of VIN | extracted core |
| VOUT peak on that ramp, down and back | 1.2004 V | 1.2026 to 1.2058 V | 1.2179 V | at most 1.22 V | extracted core |
| VALID with the gate saturated at VIN | -1.1e-08 of VIN | -1.1e-08 to 2.3e-08 of VIN | 3.8e-06 of VIN | at most 0.1 of VIN | extracted core |
| Detector current, input at mid-rail, IBDET 50 nA from the bench | 159.32 nA | 166.29 nA | 190.7 nA | at most 400 nA | extracted detector |
| VALID edges on a 10 ms gate ramp, 1.15 to 1.95 V | 4 edges | 4 edges | 4 edges | exactly 4 edges | extracted detector |
| The same with mismatch | 4 edges |  | 4 edges | exactly 4 edges | extracted detector |
| Feed-forward charge gain, rising and falling 1 us edges | 14.85 pF | 15.98 and 18.10 pF | 18.32 pF | 12 to 24 pF (project) | schematic |
| Feed-forward supply current at rest | 89.97 nA | 89.97 nA | 99.42 nA | at most 150 nA (project) | schematic |
| Pull-down threshold on VOUT, FB above VREF | 7.29 mV | 8.82 mV | 9.00 mV | 6 to 50 mV (project) | schematic |
| Pull-down threshold on the gate, FB below VREF | 24.20 mV | 28.36 mV | 65.19 mV | at least 6 mV (project) | schematic |
| Pull-down threshold on VOUT, with mismatch | 5.04 mV |  | 13.17 mV | 6 to 50 mV (project), open | schematic, CI run at 7c25b69 |
| Pull-down threshold on the gate, with mismatch | 20.26 mV |  | 160.9 mV | at least 6 mV (project) | schematic, CI run at 7c25b69 |
| Feed-forward supply current at rest, with mismatch | 78.58 nA |  | 105.45 nA | at most 150 nA (project) | schematic, CI run at 7c25b69 |
| Pull-down supply current at rest | 87.36 nA | 87.36 nA | 96.55 nA | at most 150 nA (project) | schematic |
| Comparator kick on VTARGET, 1 kohm | 0.567 mV | 0.649 mV | 0.725 mV | at most 1 mV | schematic |
| Wrong comparator decisions, 1 to 3 mV apart | 0 decisions | 0 decisions | 0 decisions | at most 0 decisions | schematic |
| Smallest trim step, VOUT driven | 3.9825 mV | 3.9934 mV | 3.9934 mV | at least 3.5 mV | schematic |
| Largest trim step, VOUT driven | 3.9978 mV | 4.0045 mV | 4.0187 mV | at most 4.5 mV | schematic |
| Model against transistors, VOUT at 0.1, 1 and 5 mA | 0.0002 mV | 0.0002 mV | 0.0084 mV | at most 3 mV | model and extracted core |
| Failed cases of the trim logic's testbench |  | 0 cases |  | at most 0 cases | RTL in Icarus |
| Outputs unknown after reset, Icarus |  | 0 outputs |  | at most 0 outputs | RTL in Icarus |
| Routing, DRC and antenna violations of the trim logic |  | 0 violations |  | at most 0 violations | routed layout |
| Setup slack, slow and fast, 5% derate |  | 26.805 ns |  | at least 0 ns | routed layout |
| Hold slack, slow and fast, 5% derate |  | 0.2682 ns |  | at least 0 ns | routed layout |

At light load the psrr bench gives 5.2, 5.5 and 4.7 dB at 100 kHz at no load and 15.5, 16.4 and 14.2 dB at 0.1 mA (tt, ss_cold, ff_hot, extracted core, same run), which the datasheet gives as limits of use.

`signoff run signoff/rhota_core.toml` ends in SIGNOFF PASS. Both drawn cells are DRC clean in the kit's KLayout deck and in Magic's rules and match their schematics in LVS. rhota_core covers 64,403 um2, of which rhota_detector takes 27,571 um2. The faults check of rhota.toml plants six faults and catches each: the replica drawn ten times too wide in the layout fails the phase margin, the comparator's filter capacitor with its pins out of order fails the kick, the inversion of trim bit 4 put on the bit 3 level of the tap tree fails trim_code (and moves the model's ratio at each code), a trim logic whose TEST hold acts only on a clock edge fails the logic bench, the feed-forward's two sense copies with their drains exchanged fail its rising gain, and a pull-down mirror unit with its drain on the diode node fails the pull-down's threshold.

The amplifier's headroom is checked on the schematic by `make headroom`, since an extracted netlist does not name the devices. The least vds - vdsat at 5 mA and 1.6 V is 70.9 mV, at ss_cold (commit 2c2f22c). `make crossings` runs the short benches outside CI at eleven crossings of process, supply, temperature and passives, on the schematic. At commit 2f7abb6 it reads no start-up false good at any crossing without the output bleed. It misses the line steps at no load and 0.1 mA (up to 65.0 mV rising and 106.2 mV falling), one dropout peak (1.2230 V at sf, -40 C, 1.6 V) and the pull-down's threshold at two cold crossings (4.75 mV), which stand in signoff/pending. doc/design_review.rst gives the worst figures.

## Use

Two commands set up a fresh machine and run RHOTA, and both work with an empty HOME. Each first checks for the tools below and installs the Python packages that the measurements import (numpy, scipy, pytest and matplotlib).

| Command | What it does and prints |
|---|---|
| `make trim` | The main job. Draws the layout, compiles the model and the trim logic for d_cosim, and runs the trim search at tt on the extracted core with its 10 mismatch samples. It prints the bench's figures for each run (the code found, the error before and after trim) and one line for each trim row, met or missed, with its worst figure. |
| `make test` | The tests. The same set-up, then the d_cosim smoke run, the measurement tests and `signoff run` on every configuration in signoff/. Each sign-off ends in its verdict line, and the command ends by printing signoff/pending. `.ci/run` calls it. |

You need the `signoff` command, which is installed on machines of this kind and is the project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending. You also need ngspice with XSPICE, Verilator, Icarus Verilog, Magic, Netgen, KLayout, OpenVAF, OpenROAD and Yosys with the OpenROAD flow scripts under FLOW_HOME, the sky130A kit under PDK_ROOT and Python 3 on the machine.

| Command | What it does |
|---|---|
| `make layout` | draws rhota_core and rhota_detector into build/layout with Magic |
| `make model` | compiles model/rhota.va with OpenVAF into build/model |
| `make logic` | runs the trim logic's testbench and reset test in Icarus |
| `make flow` | takes the trim logic through the OpenROAD flow on sky130_fd_sc_hd and prints violations and slack |
| `make model-sweeps` | records the trim transfer over temperature and the PSRR against load through the model |
| `make datasheet` | writes the datasheet's tables and plots from the last sign-off run |
| `make headroom` | prints the amplifier's vds - vdsat margins on the schematic |
| `make crossings` | runs the short benches at the crossings outside the sign-off corners |
| `make picture` | draws doc/rhota_core.png from the built layout |

On a machine with 8 cores, `.ci/run` in a fresh clone beside a copy of the shared documents, with CI=true and an empty HOME, took 29.0 minutes (1738 s) at commit 7c25b69. It ended with rhota.toml in SIGNOFF OPEN, whose two open rows (line_step_rise and pulldown_threshold_mismatch) are listed in signoff/pending, and rhota_core.toml in SIGNOFF PASS. Its figures equal those of the sign-off run at 2f7abb6 above, and it adds the three mismatch rows of the feed-forward and the pull-down, which the table gives from this CI run. The sign-off of rhota.toml took 1343 s for its rows and 351 s for the six planted faults. An earlier CI run at d1dc848, without those rows, took 23.2 minutes (1392 s). The commits after 7c25b69 change documents and the wording of one row's reason in signoff/pending only.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VIN | supply | 1.6 to 1.95 V | supply of every block |
| VSS | ground | 0 V | |
| VOUT | output | 1.200 V | regulated output, 0 to 5 mA into 100 pF |
| VREF | input | 1.000 V | reference from the chip's bandgap |
| IBIAS | input | 1 uA | bias current into an NMOS diode in rhota_amp |
| TRIM_IN[4:0] | input | VIN logic | stored trim code, two's complement, 0 selects the middle tap |
| TEST | input | VIN logic | 1 hands the taps to the search, wakes the comparator and lowers VOUT by half a code; 0 holds the search in reset |
| CLK | input | VIN logic | tester clock, 100 kHz |
| RST_N | input | VIN logic | low resets the search, a rising edge starts it |
| VTARGET | input | 1.200 V | tester's target for the comparator, 1 kohm source |
| TRIM[4:0] | output | VIN logic | code in use, the search result once DONE is high |
| DONE | output | VIN logic | search finished |
| CMP | output | VIN logic | comparator decision, high while VOUT is above VTARGET, read by rhota_trim |
| VALID | output | VIN logic | high while the pass gate sits between its rails |

circuits/rhota.spice holds rhota_core, rhota_divider and rhota_comparator and takes TRIM[4:0] and CMP as pins. TRIM_IN[4:0], RST_N and DONE are pins of rhota_trim, which the trim bench joins to the analog top through d_cosim. rhota_core's own ports are VIN, VDET (the detector's supply, joined to VIN in rhota.spice), VSS, VREF, IBIAS, FB, GATE, VOUT and VALID, and rhota_detector's are VDET, VSS, GATE, IBDET and VALID.

## Files

| Folder | Content |
|---|---|
| circuits/ | one subcircuit a file, rhota.spice on top; rhota_divider.spice is written by generate_divider.py |
| layout/ | the Magic script of the core, one file a drawn block, and the picture script |
| benches/ | ngspice decks, the trim search's command bench, the measurement scripts, and the crossings and design-time configurations |
| rtl/, cosim/, tb/, flow/ | trim logic, its d_cosim wrapper, its testbench and reset test, and its OpenROAD configuration, SDC and script |
| model/ | Verilog-A model, its characterisation bench and fit, and the model records |
| signoff/ | the models and core configurations, the copy of the locked limits and the open items |
| tests/ | tests of the measurement code, test inputs in tests/cases, planted faults in tests/faults |
| doc/ | datasheet with its plots and the script that makes them, design review table, design notes and the layout picture |
