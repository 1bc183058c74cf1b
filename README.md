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

RESULTS

## Use

You need the `signoff` command, which is installed on machines of this kind and is the project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending. You also need ngspice with XSPICE, Verilator, Icarus Verilog and Python 3 on the machine. Both commands below install the Python packages they import.

| Command | What it does |
|---|---|
| `make trim` | builds the trim logic for d_cosim and runs the trim search at typical, printing the code found and the output before and after trim |
| `make test` | runs the measurement tests, the logic smoke run and `signoff run` on every configuration in signoff/, then prints signoff/pending |
| `make crossings` | runs the short benches at the crossings outside the sign-off corners |

TIMING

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

## Files

| Folder | Content |
|---|---|
| circuits/ | one subcircuit a file, rhota.spice on top; rhota_divider.spice is written by generate_divider.py |
| benches/ | ngspice decks, the trim search's command bench and the measurement scripts |
| rtl/, cosim/ | trim logic and its d_cosim wrapper |
| signoff/ | the sign-off configuration, the copy of the locked limits and the open items |
| tests/ | tests of the measurement code, test inputs in tests/cases, planted faults in tests/faults |
| doc/ | design review table and design notes |
