# RHOTA

RHOTA is a capless low-dropout regulator for SKY130. It delivers a trimmed 1.200 V at up to 5 mA from a 1.6 to 1.95 V supply, from -40 to 85 C, to the analog front end of an image sensor. A folded-cascode error amplifier with an NMOS input pair drives a 5 mm pfet_01v8 pass device, and a Miller capacitor of 14.4 pF from the output to the pass gate sets the dominant pole. The amplifier is biased adaptively by a replica of the pass device, so its bandwidth follows the output pole from no load to full load. A res_high_po divider with 32 graded taps of 4 mV closes the loop, and a regulation-valid detector built from choked inverters with lopsided thresholds watches the pass gate. In test mode a StrongARM comparator and a successive-approximation search in SystemVerilog find the trim code against the tester's target.

```
 VIN ──┬──────────────────────────┬───────────────────────────────┐
       │                          │                               │
 VREF ─┤ rhota_amp          GATE  │ rhota_pass                    │
 IBIAS─┤ folded cascode ──────────┼─► pfet_01v8, replica, Cc ─────┼── VOUT ──► 0 to 5 mA, 100 pF
       │ adaptive bias ◄──────────┼── ISENSE                      │
       └──┬─────────▲─────────────┘                               │
     IBDET│         │ FB                                          │
          │   rhota_divider ◄── VOUT                              │
          │   graded taps at VSS ◄── TRIM[4:0] ◄── rhota_trim ◄── CLK RST_N TEST TRIM_IN[4:0]
          ▼                                        ▲ CMP          │
   rhota_detector ──► VALID               rhota_comparator ◄──────┴── VOUT, VTARGET, CLK, TEST
```

## Results

The table is the specification table of `signoff run signoff/rhota.toml`, run on 2026-12-21 at commit 221882e and again, with the same figures, at commit 5797a07, whose changes are comments only. Every figure comes from the schematic netlists of the five analog blocks, with junction areas and estimated wire loads, and the trim logic in d_cosim through Verilator. The corners are tt (1.8 V, 27 C), ss_cold (1.6 V, -40 C, high passives) and ff_hot (1.95 V, 85 C, low passives), and the trim rows add 10 fixed-seed mismatch samples at each corner. Nothing is drawn or extracted yet, so the rows that the specification judges extracted are shown here on the schematic. The verdict of that run is SIGNOFF OPEN: the rows without a figure belong to parts that are not built yet and stand in signoff/pending.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Output error after trim, at 1 mA | at least -20, at most 20 mV | -4 mV | ss_cold | met on the schematic |
| Output error after trim, at 1 mA, with mismatch | at least -20, at most 20 mV | -3.98 mV | ss_cold sample 8 | met on the schematic |
| Search result against the code whose output is closest to 1.200 V, without mismatch | at most 1 codes | 1 codes | tt | met on the schematic |
| Output error before trim, at 1 mA, with mismatch | at least -40, at most 40 mV | -5.74 mV | ff_hot sample 10 | met on the schematic (stretch) |
| Output error after trim, 0.1 to 5 mA, typical | at least -20, at most 20 mV | -3.8 mV | tt | met on the schematic |
| Output error after trim, 0.1 to 5 mA | at least -20, at most 20 mV | -4.07 mV | ss_cold | met on the schematic |
| Loop phase margin, 0.1 to 5 mA | at least 45 deg | 73.41 deg | tt | met on the schematic |
| Undershoot for a 0.1 to 5 mA step in 1 us into 100 pF | at most 250 mV | 134.63 mV | ff_hot | met on the schematic |
| Supply rejection at 100 kHz and 1 mA | at least 20 dB | 27.062 dB | ff_hot | met on the schematic |
| Supply rejection at 1 kHz and 1 mA | at least 50 dB | 58.949 dB | ff_hot | met on the schematic (stretch) |
| Output peak while the supply ramps from 0 to VIN in 100 us, 1 mA load | at most 1.3 V | 1.2019 V | ff_hot | met on the schematic |
| From the start of that ramp until the output stays within 20 mV of its final value | at most 150 us | 85.13 us | ss_cold | met on the schematic |
| Valid flag in regulation, 1.6 to 1.95 V, 0.1 to 5 mA | at least 0.9 of VIN | 0.99999 of VIN | ff_hot vdd=1.6 | met on the schematic |
| Valid flag in dropout at 1.15 V, up to 5 mA | at most 0.1 of VIN | 5.3916e-06 of VIN | ff_hot vdd=1.15 | met on the schematic |
| Detector supply current with its input at mid-rail, bias excluded | at most 400 nA | 171.29 nA | ff_hot | met on the schematic |
| Quiescent current at no load, comparator idle | at most 80 uA | 26.8 uA | tt | met on the schematic |
| Verilog-A model against the transistors, output voltage at 0.1, 1 and 5 mA | at most 3 mV | not built yet |  | not measured |
| Failed cases of the self-checking trim-logic bench | at most 0 cases | not built yet |  | not measured |
| Outputs still unknown after reset, in Icarus | at most 0 outputs | not built yet |  | not measured |
| Routing, DRC and antenna violations of the trim logic's layout | at most 0 violations | not built yet |  | not measured |
| Worst setup slack, slow and fast corners, 5% derate | at least 0 ns | not built yet |  | not measured |
| Worst hold slack, slow and fast corners, 5% derate | at least 0 ns | not built yet |  | not measured |
| Loop phase margin with no load, where the pass device carries only the divider current | at least 45 deg | 66.58 deg | ss_cold | met on the schematic |
| Valid flag in regulation with no load | at least 0.9 of VIN | 0.99999 of VIN | ff_hot vdd=1.6 | met on the schematic |
| Valid flag with VOUT pulled up from outside until the pass gate saturates at VIN | at most 0.1 of VIN | 3.8472e-06 of VIN | ff_hot vdd=1.6 | met on the schematic |
| VALID edges while the detector's input ramps from VSS to VIN and back in 10 ms, which is four with no chatter | at least 4, at most 4 edges | 4 edges | tt vdd=1.15 | met on the schematic |
| Output drift over the window in which the quiescent current is averaged | at most 1 mV | 0 mV | tt | met on the schematic |
| Kick on VTARGET at the comparator pin, 1 kohm source | at most 1 mV | 0.725 mV | ff_hot | met on the schematic |
| Wrong comparator decisions for inputs 1 to 3 mV apart, read at the falling edge and at the end of reset | at most 0 decisions | 0 decisions | tt | met on the schematic |

## Use

You need the `signoff` command, which is installed on machines of this kind and is the project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending. You also need ngspice with XSPICE, Verilator, Icarus Verilog and Python 3 on the machine. Both commands below install the Python packages they import.

| Command | What it does |
|---|---|
| `make trim` | builds the trim logic for d_cosim and runs the trim search at typical, printing the code found and the output before and after trim |
| `make test` | runs the measurement tests, the logic smoke run and `signoff run` on every configuration in signoff/, then prints signoff/pending |
| `make crossings` | runs the short benches at the crossings outside the sign-off corners |

On a machine with 8 cores, `make test` in a fresh clone took 4.5 minutes (273 s) at commit 5797a07, and 6 minutes on a busier machine. Most of that time goes to the 33 trim searches of the sign-off run, at three corners with 10 mismatch samples at each.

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

circuits/rhota.spice holds the five analog blocks and takes TRIM[4:0] as pins. TRIM_IN[4:0], RST_N and DONE are pins of rhota_trim, which the trim bench joins to the analog top through d_cosim.

## Files

| Folder | Content |
|---|---|
| circuits/ | one subcircuit a file, rhota.spice on top; rhota_divider.spice is written by generate_divider.py |
| benches/ | ngspice decks, the trim search's command bench and the measurement scripts |
| rtl/, cosim/ | trim logic and its d_cosim wrapper |
| signoff/ | the sign-off configuration, the copy of the locked limits and the open items |
| tests/ | tests of the measurement code, test inputs in tests/cases, planted faults in tests/faults |
| doc/ | design review table and design notes |
