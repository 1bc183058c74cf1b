RHOTA capless LDO regulator
===========================

RHOTA is a capless low-dropout regulator for SKY130. It delivers a trimmed 1.200 V at up to 5 mA to the analog front end of an image sensor, from a supply of 1.6 to 1.95 V and from -40 to 85 C. It needs no capacitor of its own at the output, and it is stable with the 100 pF that the front end presents.

A folded-cascode error amplifier with an NMOS input pair drives a 5 mm pfet_01v8 pass device, and a 14.4 pF Miller capacitor from the pass gate to the output sets the dominant pole. The amplifier is biased adaptively by a replica of the pass device, so its bandwidth follows the output pole from no load to full load. A res_high_po divider closes the loop, and a 5-bit code selects one of 32 taps at its ground end in steps of about 4 mV. A regulation-valid detector made of choked inverters with lopsided thresholds watches the pass gate and drives VALID. In test mode a StrongARM comparator compares the output with a target from the tester, and a successive-approximation search in the trim logic finds the code that you then store. Beside the core, a supply feed-forward (rhota_feedforward) pushes or pulls the charge of a supply edge into the pass gate, and a transient pull-down (rhota_pulldown) sinks current from VOUT while FB stands above VREF and from the pass gate while it stands below, after a load step. Both rest at about 0.1 uA, so the light-load transients hold without a standing output load.

.. code-block:: text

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
           │   graded taps at VSS ◄── TRIM[4:0] ◄── rhota_trim ◄── CLK RST_N TEST TRIM_IN[4:0]
           │                                         ▲ CMP            │
           └──────────────────────────── rhota_comparator ◄───────────┴── VOUT, VTARGET, CLK, TEST

Pins
----

The regulator (circuits/rhota.spice) has the pins from VIN to VALID below. TRIM_IN[4:0], RST_N and DONE are pins of the trim logic, rhota_trim, which drives TRIM[4:0] and reads CMP. Every logic pin swings from VSS to VIN.

.. list-table::
   :header-rows: 1
   :widths: 14 10 16 60

   * - Pin
     - Direction
     - Level
     - Function
   * - VIN
     - supply
     - 1.6 to 1.95 V
     - Supply of every block, the detector and the logic included
   * - VSS
     - ground
     - 0 V
     - Ground and substrate
   * - VOUT
     - output
     - 1.200 V
     - Regulated output, 0 to 5 mA into 100 pF
   * - VREF
     - input
     - 1.000 V
     - Reference from the chip's bandgap
   * - IBIAS
     - input
     - 1 uA
     - Bias current, which you source into an NMOS diode in rhota_amp
   * - VTARGET
     - input
     - 1.200 V
     - Tester's target for the comparator, from a 1 kohm source
   * - CLK
     - input
     - VIN logic
     - Tester clock, 100 kHz in test mode, held low in normal mode
   * - TEST
     - input
     - VIN logic
     - High hands the taps to the search, wakes the comparator and inserts the half-step segment
   * - TRIM4 to TRIM0
     - input
     - VIN logic
     - Tap code in use, two's complement, driven by rhota_trim
   * - CMP
     - output
     - VIN logic
     - Comparator result, high when VOUT is above VTARGET, read by rhota_trim
   * - VALID
     - output
     - VIN logic
     - High while the pass gate sits between the detector's thresholds, that is, while the loop regulates
   * - TRIM_IN4 to TRIM_IN0
     - input of rhota_trim
     - VIN logic
     - Stored trim code, passed to TRIM while TEST is low. Code 0 selects the middle tap.
   * - RST_N
     - input of rhota_trim
     - VIN logic
     - Low resets the search, and its release starts it
   * - DONE
     - output of rhota_trim
     - VIN logic
     - High once the search has made its five decisions

Application circuit
-------------------

Connect VOUT to the load with no further capacitor. The figures in this datasheet were simulated with exactly 100 pF on VOUT and with the sources below, which stand for the chip around RHOTA. Your sources should be no stiffer or faster than these where a figure depends on them, or you should repeat the benches with your own.

.. list-table::
   :header-rows: 1

   * - Pin
     - Testbench source
   * - VOUT
     - 100 pF to VSS and a current load of 0 to 5 mA
   * - VREF
     - 1.000 V through 1 kohm, with 1 pF to VSS at the pin
   * - IBIAS
     - 1 uA from a 1.8 V rail, with 100 Mohm in parallel
   * - VTARGET
     - 1.200 V through 1 kohm, also in normal mode
   * - CLK, TEST, TRIM4 to TRIM0
     - 10 kohm to VSS in normal mode, which holds code 0
   * - CLK, TEST, RST_N, TRIM_IN4 to TRIM_IN0
     - in the trim bench, 1 kohm sources with edges of 10 ns or less, and TRIM4 to TRIM0 driven from the logic through 500 ohm
   * - VALID, CMP
     - one logic inverter each (nfet_01v8 0.42/0.15 um, pfet_01v8 0.84/0.15 um)

Power-up
--------

RHOTA has no enable. It starts by itself as VIN rises, with TEST low, CLK stopped and the stored code on TRIM_IN. The start-up bench ramps VIN from 0 V to its full value in 100 us, while VREF and IBIAS rise from zero to their full values over the first 60 us, at no load, 1 mA and 5 mA and at each corner. The output rises with VIN and settles within 20 mV of its final value before the ramp ends. The peak, the settling time and the final output are in the Regulation table under Electrical characteristics.

.. figure:: startup.png

   Start-up at 1 mA and tt. VALID stays low until VOUT has settled.

Faster and slower supply ramps fail parts of this behaviour (see Limits of use).

Valid flag
----------

VALID reads high while the pass gate sits between the detector's two thresholds, which is the case whenever the loop regulates, from no load to 5 mA and from 1.6 to 1.95 V. It reads low when the gate saturates at either rail. The gate falls to VSS in dropout, when VIN is too low to hold 1.200 V at the load current, and rises to VIN when the output is pulled up from outside and the loop is lost upward.

On the start-up bench's 100 us ramps a ready stage holds VALID low until the detector's own bias lines are up, so that VALID does not read high while VOUT is still away from 1.200 V. VALID then rises a short delay after VOUT has settled. The start-up bench measures the time for which VALID reads high while VOUT is more than 20 mV from 1.200 V (once VIN is above 0.6 V), and the delay from VOUT settled to VALID high, at no load, 1 mA and 5 mA. Both are in the Valid flag table. The bench reads VALID as high above VIN/2. Before the ready stage takes hold, VALID rises part of the way to that level (the start-up plot shows it at tt), so read VALID with an input that switches near VIN/2. On slower or faster ramps, or when VREF and IBIAS arrive after VIN, this fails: VALID can read high briefly, or rest near mid-rail, while VIN is still below its range. Qualify VALID with a supply monitor of your own during power-up.

In dropout the dropout_ramp bench ramps VIN from its corner value down to 1.15 V in 300 us, holds it for 100 us and ramps it back, at 0.1 and 5 mA. VALID is low at the end of the hold at every corner, and VOUT never rises above 1.22 V on the way down or back. The delay from the start of dropout to VALID falling was not measured, only the state at the end of the hold. The flag bench also holds VIN at 1.15 V from the operating point on and finds VALID low.

Trim in test mode
-----------------

Every part is trimmed once by the production tester, at 1 mA, against the tester's 1.200 V on VTARGET. The tap index is TRIM xor 10000, so code 0 selects the middle tap and an untrimmed part starts at its nominal output. A higher code gives a higher output, over a range of -64 to +60 mV about the middle tap (codes -16 to +15). The search is held at its reset state while TEST is low, so it can neither run nor finish outside test mode.

.. list-table::
   :header-rows: 1
   :widths: 6 47 47

   * - Step
     - Tester
     - RHOTA
   * - 1
     - Set VTARGET to 1.200 V, load VOUT with 1 mA, set TEST high and RST_N low, and run CLK at 100 kHz for two cycles.
     - The taps go to the middle index, the comparator is clocked and the output settles at the middle code.
   * - 2
     - Release RST_N between two falling edges of CLK and clock six more cycles.
     - The comparator decides on each rising edge, and the search keeps or clears one bit on each falling edge, from the most significant down. DONE rises after the fifth decision.
   * - 3
     - Read TRIM[4:0] while DONE is high, store it in the chip's memory for TRIM_IN[4:0], drive TRIM_IN with it and set TEST low.
     - The taps follow TRIM_IN, the comparator is idle and the half-step segment is shorted.

The search is a floor search, which keeps the largest index whose output is at most the target. While TEST is high a half-step segment in the divider lowers the output by half a code, so the search of the shifted output lands on the code nearest 1.200 V once TEST falls. Note that the output read in test mode is therefore half a code below the trimmed output. Judge the trim in normal mode, after step 3. VALID can be read in every step. Take RST_N low before TEST rises, as step 1 does. A search released by TEST alone while CLK is high takes its first decision from a comparator that has not settled on the middle code.

The clock is 100 kHz because the pass device cannot sink current. After a trial code lowers the output, VOUT settles only as fast as the load discharges the 100 pF, and the 5 us half period leaves room for the largest first step at 1 mA. The two reset cycles let the output settle after the jump from TRIM_IN to the middle tap.

The trim bench runs this sequence through the trim logic, compiled by Verilator and joined to the transistors by d_cosim, and then steps through all 32 codes in normal mode in the same run.

.. figure:: code_sweep.png

   Output at 1 mA at every code in normal mode, at the three corners, with 1.200 V and the trim range at tt marked.

Electrical characteristics
--------------------------

The corners are tt (1.8 V, 27 C, typical passives), ss_cold (1.6 V, -40 C, high resistors and capacitors) and ff_hot (1.95 V, 85 C, low resistors and capacitors). Rows with mismatch add 10 fixed-seed samples at each corner they name. The Source column gives the netlists that the bench simulated, read from each run's cells.spice. "Extracted core" is the capacitance extraction of the drawn rhota_core with the divider and the comparator as schematics, which is how the specification keeps them. "Extracted detector" is the extraction of rhota_detector alone, and "schematic" is a bench of blocks that stay schematic. Row model_agreement sets the model beside the transistors, and the logic rows come from the RTL and its routed layout. Every other figure comes from a transistor bench. The Limit column gives the specification's limit or the project's own row, and a stretch limit gates nothing.

.. include:: results.rst

.. figure:: trim_error.png

   Error at 1 mA before and after trim, at each corner without mismatch (filled) and in the mismatch samples (open).

Load step
~~~~~~~~~

.. figure:: load_step.png

   VOUT at tt as the load steps from 0.1 to 5 mA in 1 us and back.

Line step
~~~~~~~~~

.. figure:: line_step.png

   VOUT at tt and no load as VIN steps from 1.6 to 1.95 V in 1 us and back.

Supply rejection
~~~~~~~~~~~~~~~~

.. figure:: psrr.png

   Supply rejection at 1 mA and tt, with the specification's limits at 1 kHz and 100 kHz.

Limits of use
-------------

The rows above hold from 0.1 to 5 mA where they name a load range, and the rows of the Light load group hold from no load to 5 mA. The divider draws 20 uA from VOUT in every state, so the pass device never runs below that even when your load is zero.

Supply steps. A supply edge of 1.6 to 1.95 V in 1 us, or back, moves VOUT by at most 49.9 mV falling and 54.7 mV rising at every corner and load, with one exception: at ff_hot and no load the rising edge moves it by 61.5 mV, above the project's 60 mV (sign-off run at commit 2f7abb6, extracted core). The figures for each corner are in the Light load table. At the crossings outside the sign-off corners the line steps at no load and 0.1 mA reach 65.0 mV rising and 106.2 mV falling (`make crossings`, schematic), so keep supply edges on VIN slower than 1 us or keep a load of at least 1 mA where your front end cannot take that.

PSRR at light load. At no load the output pole and the crossover both fall, and the rejection at 100 kHz falls with them. The Light load table gives it at no load and at 0.1 mA at each corner. If your load spends time below 0.1 mA, supply ripple near 100 kHz will reach VOUT with little attenuation. The PSRR against load through the model is under Model.

Recovery from dropout. At the crossing of sf, -40 C and 1.6 V the output peaks at 1.223 V at 0.1 mA as VIN ramps back up out of dropout, above the project's 1.22 V, while the sign-off corners stay at or below 1.218 V (`make crossings` at commit 2f7abb6, schematic), because the pull-down's comparators lose their headroom below a VIN of about 1.5 V there.

Supply ramps. Start-up was shown on 100 us ramps only, at the three corners and at eleven crossings of process, supply, temperature and passives (`make crossings` at commit 2f7abb6, schematic), with VREF and IBIAS rising over the first 60 us. A faster ramp can take VOUT above 1.220 V, at 5 mA as well as at no load, with VALID high while VIN is still rising. A slower ramp also fails the power-up behaviour of VALID described under Valid flag.

Layout
------

The drawn core, rhota_core, holds the amplifier, the pass device with its replica and Miller capacitor, and the detector, which is a cell of its own placed along the bottom. The divider and the comparator stay schematic. layout/rhota_core.tcl builds the core in Magic from the kit's device generators (`make layout`), and `make picture` draws the image below. Both drawn cells are DRC clean in the kit's KLayout deck and in Magic's rules and match their schematics in LVS. The area of each is in the Area table under Electrical characteristics.

.. figure:: rhota_core.png

   rhota_core. The amplifier is at the left, the pass array with its replica in the middle under the Miller capacitor at the right, and the detector along the bottom.

Model
-----

model/rhota.va is a Verilog-A model of the regulator for OpenVAF (`make model` compiles it into build/model/rhota.osdi). Its ports are VIN, VSS, VOUT and VREF, and the trim code is the parameter trim, from -16 to +15. It holds the divider's ratio at each of the 32 codes, the amplifier's offset, gain and transconductance, the pass device's current, transconductance and output conductance at four gate drives, the capacitances at the gate and the output, and a bleed conductance, which the fit finds near zero now that the divider has no bleed (12 pS at tt in the sign-off run at commit 9a4e26e). It holds while the loop regulates and has no dropout, current limit or reverse current. circuits/rhota_model.spice wraps it as a cell whose card comes from `.param rhota_*` lines.

The model bench (model/characterise.py) fits every parameter at each corner from runs of the blocks alone: the divider at all 32 codes, rhota_amp driving the gate of rhota_pass with VOUT held, and the pass device's gate swept at five VSD values. It then runs the model and the whole transistor regulator (extracted core) through the same load steps, and row model_agreement holds the largest difference in VOUT at 0.1, 1 and 5 mA within the specification's 3 mV. The figures are in the Model and trim logic table.

Records that are too long for the transistors go through the model. `make model-sweeps` characterises the blocks at tt and -40, 27 and 85 C (model/sweeps.toml, schematic blocks) and runs the model through every code and a supply sweep. The tables below come from that run at commit db98d28.

.. list-table:: Output at 1 mA through the model
   :header-rows: 1

   * - Temperature
     - Code -16
     - Code 0
     - Code +15
     - Smallest and largest step
   * - -40 C
     - 1.13630 V
     - 1.20021 V
     - 1.26038 V
     - 3.990 and 4.029 mV
   * - 27 C
     - 1.13630 V
     - 1.20028 V
     - 1.26026 V
     - 3.994 and 4.005 mV
   * - 85 C
     - 1.13633 V
     - 1.20041 V
     - 1.26023 V
     - 3.979 and 4.010 mV

Through the model, a stored code moves the output by at most 0.2 mV from -40 to 85 C, so a code found at one temperature holds over the range.

.. list-table:: PSRR through the model at tt, 1 kHz and 100 kHz
   :header-rows: 1

   * - Load
     - -40 C
     - 27 C
     - 85 C
   * - no load
     - 48.8 and 9.1 dB
     - 48.4 and 8.6 dB
     - 47.5 and 7.8 dB
   * - 0.1 mA
     - 55.2 and 16.6 dB
     - 55.8 and 16.8 dB
     - 55.6 and 16.4 dB
   * - 1 mA
     - 60.9 and 29.9 dB
     - 62.2 and 30.1 dB
     - 62.6 and 29.9 dB
   * - 5 mA
     - 63.8 and 35.1 dB
     - 64.6 and 34.8 dB
     - 64.7 and 34.4 dB

At 1 mA and tt the model gives 30.1 dB at 100 kHz against 29.7 dB from the transistors' psrr bench, and 62.2 dB at 1 kHz against 59.8 dB, so the model reads up to 2.4 dB optimistic at low frequency.

Trim logic
----------

rtl/rhota_trim.sv is the search, in synthesisable SystemVerilog. It decides on the falling edge of CLK, and TEST low clears it asynchronously as RST_N low does. tb/rhota_trim_tb.sv checks it in Icarus Verilog around a behavioural divider and comparator: targets across and beyond the trim range in 0.25 mV steps, ties between codes, steps from 3.5 to 4.5 mV, comparator offsets of either sign, TEST dropped during a search, RST_N released within 1 ns of a clock edge, and TRIM_IN passing through in normal mode, 4889 cases in all. tb/rhota_trim_reset_tb.sv drives every combination of the inputs and counts the output bits still unknown after reset. Both run by `make logic`.

`make flow` takes the logic through the kit's stock OpenROAD flow on sky130_fd_sc_hd with a 10 MHz clock, a 5% derate, the lpflow cells marked dont_use and recovery and removal checks on the release of RST_N and TEST. It reports the routing, DRC and antenna violations and the worst setup and hold slack at the slow (ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V) libraries, each read in its own timing session. The results are in the Model and trim logic table.

Views
-----

.. list-table::
   :header-rows: 1

   * - View
     - Files
     - State
   * - Schematic
     - circuits/, one hand-written SPICE subcircuit a block, circuits/rhota.spice on top
     - complete, simulated by every bench
   * - Layout
     - layout/rhota_core.tcl and the block scripts beside it, built into build/layout by `make layout`
     - rhota_core and rhota_detector drawn, divider and comparator schematic only
   * - Verilog-A model
     - model/rhota.va for OpenVAF, with circuits/rhota_model.spice and the fit in model/
     - fitted at each corner by the model bench, DC agreement held by row model_agreement
   * - Trim logic RTL
     - rtl/rhota_trim.sv, with cosim/rhota_trim_cosim.v for d_cosim, tb/ and flow/
     - simulated with the transistors in the trim bench, checked by its own testbench and taken through OpenROAD

The tables and plots of this datasheet, the layout picture aside, are written by doc/plots.py from one sign-off run (`python3 doc/plots.py build/signoff/rhota`), which it names in each plot and at the head of the tables. The Light load table comes from the same run, from figures that the psrr and load_step benches print beside their rows.
