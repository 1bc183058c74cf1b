Design notes
============

Each entry is a failure met while RHOTA was built, with its cause and the fix that is now in the circuit, bench or layout. The entries up to "Trapezoidal ringing on VALID" come from the first cut and give schematic figures. The later ones come from the repair of the detector and the amplifier and from the drawn core, and each says whether its figures are schematic or extracted. Figures of a single device or of one block alone come from ngspice sweeps made while designing. Figures of the regulator come from `signoff sim` runs of the bench named, and the final ones are in the README.

Pass device drive at ss, -40 C
------------------------------

A pass device of 3 mm at L = 0.15 um still needed VSG = 1.01 V for 5 mA at ss, -40 C and 1.6 V, because the threshold of pfet_01v8 is near -0.9 V there. The planned VSG of 0.95 V would take over 10 mm. The real requirement is the detector margin, GATE at least 130 mV above the low threshold VTL. The low-threshold inverter now has a wide NMOS (200/0.5 um, see below), which puts VTL at 0.42 V at ss and cold (detector_window bench), and the pass device is 5 mm at L = 0.17 um, which leaves its gate at 0.59 V there (pass device alone).

Pass device leakage at ff, 85 C, 1.95 V
---------------------------------------

At L = 0.15 um a 4 mm pass device already leaks 10 uA at VSG = 0 and VSD = 0.75 V, more than the divider's planned 5 uA. At no load the loop could not hold VOUT, and the high threshold of the detector could not be placed between the regulating gate and VIN. L = 0.17 um at 5 mm cuts the leakage to 0.55 uA for about 20 mV more VSG at ss and cold, and the divider runs at 20 uA, which keeps the pass device 36 times above its leakage at no load.

Cascode bias at full adaptive current
-------------------------------------

The first cascode bias diodes were W/L = 1/4 um devices. At 5 mA the master current reaches 60 uA, and their VSG rose (op runs of the loop at tt) until VBPC fell to 0.05 V and the folding sources left saturation. The bias diodes now run at eight times the current density of the cascodes, which gives about 75 mV of margin in weak inversion and more in strong inversion.

Replica current
---------------

The replica shares the pass gate but sits at a VSD of only about 0.1 V behind the current limiter, so at 1/25 of the pass width it gave 22 uA at 1 mA, not 40 uA. It is now 1/12.5 of the pass width, and the master current is 39 uA at 1 mA and tt.

Miller capacitor and PSRR
-------------------------

With 25 pF the crossover at 1 mA was 1.6 MHz and the PSRR at 100 kHz 24.2 dB at tt (loop and psrr benches, with stand-ins for the divider, comparator and detector), short of the 28 dB target. With 14.4 pF (over three times the 4.4 pF pass gate) the crossover is 2.8 MHz and the PSRR 28.8 dB at tt. In the final sign-off run the phase margin is at least 73 degrees from 0.1 to 5 mA and 66.6 degrees at no load.

Trim steps
----------

With 31 identical units the output moves as 1/R of the lower leg, so the steps ran from 2.3 mV at index 0 to 7.9 mV at index 31 and the range was -48 to +85 mV. The units are now graded in length, from 7.9 um next to tap 0 to 1.4 um next to tap 31, and the fixed part is trimmed by the 164 ohm switch path. The steps are 3.99 to 4.02 mV and the range is -64 to +60 mV at all three corners (divider alone, VOUT forced).

Tap switch resistance
---------------------

With one 10/0.15 um switch a level, the path reached 424 ohm, 1.35% of the lower leg at tap 31. The levels nearer VSS have fewer branches, so they now take 1, 1, 2, 2 and 4 parallel 15/0.15 um devices, and the path is at most 0.54% at ff_hot.

Code sweep in its own analyses
------------------------------

The first trim bench swept the 32 codes in 32 transients after the search. d_cosim drove its outputs only in the first analysis of an ngspice run, so every sweep point read the middle tap. The sweep now shares the search's transient, stepping the stored code every 10 us after the search is done.

Detector bias current
---------------------

The 50 nA source for the detector's chokes was first a 0.42/4 um PMOS on the 1 uA bias line, 1/19 of the bias diode's W/L. It gave 180 nA at tt, because a 0.42 um pfet_01v8 has a lower threshold than the 4 um diode. It is now 2/20 um (20 um is the longest length the models cover), which gives 58 nA at tt and 56 to 59 nA at ss, -40 C and ff, 85 C. The flag_idle bench feeds the specification's 50 nA. With 58 nA it reads 196 nA at ff_hot and 204 nA at fs, 85 C, 1.95 V, against 400 nA (one run outside CI).

Comparator latch memory
-----------------------

The first SR latch took the StrongARM outputs on the upper NMOS of its NAND stacks, so their gate load depended on the latch state and the comparator repeated its previous answer at 2 mV (kick bench). The outputs now drive the lower NMOS, whose inner node sits at VSS in either state.

Comparator resolution and simulator tolerance
---------------------------------------------

At ngspice's default reltol the node voltages are good to about 1 mV, and three of five decisions at -1 mV read high (comparator bench). The comparator benches set reltol to 1e-5 and the trim bench to 1e-4, at which the 1 mV decisions are right.

Comparator kick and offset
--------------------------

With 11 pF of MIM on VTARGET and a fast tail, the kick was 1.23 mV. A weak tail (0.42/4 um) and an NMOS gate capacitor under the MIM bring it to 0.57 to 0.73 mV at the three corners. Input devices of 4 um2 gave an offset sigma of 2.5 to 2.8 mV in 10 and 20 samples, too close to 3 mV, so they are 8 um2 (1.8 to 1.9 mV). The offset figures come from 10 and 20 mismatch samples of the comparator bench, run outside CI.

Comparator idle leakage
-----------------------

The PMOS that are off while TEST is low leaked 237 nA at ff, 85 C at L = 0.15 um. At L = 0.25 um the idle current is 0.1 nA.

Detector high threshold at ff, 85 C
-----------------------------------

With a 50 um PMOS the high threshold sat 18 mV below the no-load gate at ff, 85 C, because the detector's PMOS decides at a VSD of about 0.4 V against the pass device's 0.75 V and gets less help from drain bias. At 120 um (0.42 nA/um at its threshold, a tenth of the pass device's no-load density) the spare at mean plus 3 sigma is 18.6 mV (30 mismatch samples of the detector_window bench at each corner and supply, run outside CI, against the pass device's gate alone).

Detector low threshold at ss, -40 C
-----------------------------------

At 120 um the low threshold's NMOS left too little spare under the 5 mA gate at ss and cold. It is now 200/0.5 um, and the spare at mean minus 3 sigma is 21.6 mV there (same mismatch runs). The series switches of both input inverters went from minimum size to 4 um wide, since at 1.15 V the minimum ones moved the thresholds by about 3 mV a sigma.

Detector chatter and bias kick
------------------------------

Each VALID edge moved IBDET by 20 mV and the PMOS bias line by 25 mV through the drains of the chokes, which shifted every choke current by tens of percent as the flag decided, and VALID chattered while the gate crept through a threshold. The bias lines now have 4 pF of MIM each, the PMOS bias leg runs at 50 nA, and one-unit keepers driven from VALID give the input inverters and the XNOR some hysteresis. The idle current rose from 113 to 150 nA at tt (flag_idle bench). The detector_window bench counts VALID edges on a slow ramp, and the flag_edges row holds them at four.

Trapezoidal ringing on VALID
----------------------------

With the default trapezoidal integration, the fast VALID edge rang to 2.17 V and -0.64 V in the window bench and showed as extra edges. The window bench integrates with Gear.

Amplifier state at low supply
-----------------------------

On a falling supply at ff_hot and 5 mA the pass gate stopped at 0.449 V with VOUT at 1.07 V and VALID high. As VIN fell, the NMOS sink that feeds the PMOS bias diode left saturation and the folding current dropped, while the tail, mirrored from the master current, stayed near the 85 uA clamp because GATE was low. Both input devices went into triode, FOLDA and FOLDB fell onto TAIL (0.11 V at ff_hot, 0.015 V at ss_cold), both PMOS cascodes cut off and GATE was left undriven. Operating points at 1.15 V showed the tail at 47.6 uA in triode and no current in the cascodes or the mirror. The same undriven GATE gave the DC solution with VOUT = VIN - 7 mV. The tail is now copied from the folding bias through its own diode, so it can never exceed the folding current, which is 1.33 times the tail. On the dropout_ramp bench at ff_hot (schematic) the flag at the end of the hold went from 0.99999 to 5.4e-6 of VIN and GATE from 0.449 to 0.055 V.

Amplifier headroom
------------------

At 5 mA, 1.6 V and ss_cold the folding sources had 2.4 and 1.5 mV of vds - vdsat and the cascode-bias NMOS XMQ0 was at -8.2 mV, in triode. The master mirror is wider (40 um), the folding sources are 120 um, the PMOS cascodes 80/0.5 um and their bias diode 1.5/0.5 um, so every copy runs at a lower vdsat. The first rebias left XMS1 at 27.7 mV at 0.1 mA and ss_cold, so fixed currents of 0.25 uA on VBPC and 2 uA on VBNC hold the cascode biases at light load. A larger 2 uA on VBPC left XMC1 at 13.6 mV at ff_hot, 1.95 V and no load. The least margins at 5 mA and 1.6 V are below (`make headroom`, benches/design.toml, schematic, at commit 2c2f22c).

.. list-table::
   :header-rows: 1

   * - Devices
     - tt
     - ss_cold
     - ff_hot
   * - folding sources XMS1, XMS2
     - 87.7, 88.5 mV
     - 76.4, 75.7 mV
     - 91.3, 94.2 mV
   * - cascode-bias NMOS XMQ0
     - 103.9 mV
     - 70.9 mV
     - 145.2 mV
   * - output mirror XMW1, XMW2
     - 172.8, 171.7 mV
     - 145.3, 146.3 mV
     - 193.4, 190.2 mV
   * - tail XMT0
     - 142.0 mV
     - 140.2 mV
     - 142.5 mV
   * - every other device
     - over 140 mV
     - over 99 mV
     - over 145 mV

At light load the margins are thinner and were checked by operating points outside CI. At 0.1 mA and 1.6 V XMS1 has 36 to 49 mV at the three corners, and at no load, ff_hot and 1.95 V the output cascode XMC1 has 27.6 mV. That case cannot be mended in the amplifier, because the pass device leaves only 209 mV from GATE to VIN and XMS1 and XMC1 together need about 220 mV to keep 50 mV each.

Amplifier pull-down in dropout
------------------------------

After the repair GATE still sat at 67 to 72 mV in dropout at ff_hot, set by the triode drop of the output mirror (SINKA at 55 mV). The mirror XMW1 and XMW2 and the NMOS cascodes XMK1 and XMK2 are now 80/0.5 um, which keeps the cell's outline, and GATE is 55 to 60 mV at ff_hot (dropout_ramp, schematic), against a VTL near 0.19 V there.

Amplifier layout
----------------

The jogs from the diode-connected end strips missed the gate bars, so LVS found the diodes of VBT, IBIAS, VBNC, VBP and VBPC open. Each end strip now reaches its bar. The input pair's dummies had their gates on VSS and LVS did not drop them (16 nfets against 15), so each dummy now sits wholly on TAIL. Guard rings with metal on all four sides broke ct.2, mcon.2 and m1.1 at their corners, so they carry metal on the top and bottom sides only.

Hysteresis at the high threshold
--------------------------------

The keeper that holds HIGH was an NMOS switch driven from VALID with its source on HIGH, so it conducted only once HIGH had fallen by a threshold. The hysteresis at VTH was 2.8 mV at tt and 1.6 V (detector_window, schematic), against about 10 mV designed, and one mismatch sample at fs, -40 C, 1.15 V gave a second edge. The switch is now a PMOS driven from XNOR, which conducts from the start, and the hysteresis at VTH is 13.8 mV there. Over the three corners and supplies it is 4.9 to 31.9 mV with 10 mismatch samples on the schematic and 12.0 to 32.7 mV on the extracted detector, with four edges in every run. It is lowest at ff_hot and 1.95 V, where the high inverter's transfer is shallow. A keeper of two units gave 31 to 39 mV at every corner, far more than the 11 to 17 mV at VTL, so it stays at one unit.

VALID through start-up
----------------------

With its bias lines still dead, the detector's nodes floated and VALID followed VIN (0.777 V at VIN = 1.08 V with VOUT at 0.705 V, tt, 1 mA). PBIAS then took 70 us to slew 0.93 V across its 4 pF at 50 nA, so VALID read not good long after VOUT had settled. The first cut, run through the new start-up bench at tt, gives 32.3 to 32.8 us of false good and a delay of 80 to 86 us (schematic). A ready stage now compares a two-unit PMOS probe on PBIAS with a one-unit NMOS probe on IBDET and holds the output NOR low until both bias lines are up, and a 6/1 um mirror of about twelve copies of IBDET pulls PBIAS down until then. A 2 x 2 um gate capacitor holds READY at VSS during the ramp, because without it leakage set READY near 0.43 of VIN.

The delay at ss_cold was 50.3 us at 1 mA with six kick copies and a 2 pF IBDET bypass, over the 50 us limit. The IBDET bypass is now one 25 um unit (1.27 pF) and PBIAS keeps about 4 pF in four 22 um units, since a MIM unit is at most 30 um. The worst delay is 36.0 us on the schematic and 39.3 us on the extracted core at ss_cold, with no false good at any corner. The IBDET kick on the window bench grows from 1.2 to 2.6 mV with the smaller bypass (tt, 1.15 V). The ready probe adds 12.5 nA, so the detector draws 166 nA at tt (flag_idle).

Detector layout
---------------

One n-well spanned the empty width of a PMOS logic row and Magic reported nwell.4 (a well without a tap joined by metal). Each PMOS row's n-well now ends at its last device.

Pass array layout
-----------------

Each dummy's two source strips stood 0.22 um apart and both met the wide VIN bus, which broke met2.3a four times in Magic's rules. The two strips are joined in metal2. The via arrays of the VIN and VOUT buses were first drawn as one large via each, which Magic's resistance extraction reduces to a single node, so the buses carried no lateral current and the drops read 1.98 and 3.96 mV at 5 mA. With separate via squares on a 1.6 um pitch they read 0.91 mV on VIN and 1.13 mV on VOUT (rc extraction of rhota_pass alone, tt, 5 mA).

Core wiring vias
----------------

A metal3 wire painted over a via2 after it left the via's metal3 enclosure short, and a 0.7 um via2 was cut with too little enclosure, where the 0.6 um ones passed. A 3 x 5 um via3 onto the VIN bus came out as one long cut and broke via3.1_b. The core script paints vias after their wires, at 0.6 um, and joins the bus with eight via3 squares.

Route resistance
----------------

The drops below are estimated from the drawn widths and the sheet resistances (metal1 and metal2 0.125, metal3 and metal4 0.047, metal5 0.029 ohm a square), since the sign-off extraction is capacitance only.

.. list-table::
   :header-rows: 1

   * - Net
     - Route
     - Estimate
   * - VIN
     - 10 um bus of metal2, metal3 and metal4 under the pass array, then the source strips
     - 0.83 to 1.04 mV at 5 mA, 0.91 mV in an rc extraction of rhota_pass
   * - VOUT
     - drain strips to a 3 um metal2 bus and the metal3 sheet under the Miller capacitor
     - 0.6 to 1.2 mV at 5 mA, 1.13 mV in an rc extraction of rhota_pass
   * - GATE
     - 1.9 um metal1 bars along the array and a metal5 bar over the capacitor's top plates
     - about 10 ohm to the farthest finger, 40 ps against the 4.4 pF gate

Start-up at no load with high resistors
---------------------------------------

At the crossing of ff, 85 C and 1.95 V with high resistors and capacitors, the output at no load rode 18 to 25 mV above 1.200 V while VIN was still ramping (75 to 100 us into the 100 us ramp), and settled to 1.2011 V when the ramp ended (startup bench, `make crossings`, schematic). FB sat 17 to 21 mV above VREF, so the amplifier was at the end of its pull-up. At no load its output current is little more than its fixed bias, which cannot lift the gate as fast as VIN through the Miller capacitor, and the pass device passed a little more than the divider's 20 uA. The gate stayed inside the detector's window, so VALID read good for 22.62 us while VOUT was more than 20 mV from 1.200 V (4.25 us with high resistors and low capacitors). At 1 and 5 mA the same crossing read no false good.

A minimum load lowers the output that a given excess of pass current makes. Three attempts were run on the no-load ramp at that crossing, each with an ideal resistor from VOUT to VSS in a copy of the start-up deck:

.. list-table::
   :header-rows: 1

   * - Bleed
     - False good
     - Peak VOUT, 60 to 100 us
   * - none
     - 22.62 us
     - 1.2401 V
   * - 120 kohm, 10 uA
     - 1.56 us
     - 1.2332 V
   * - 80 kohm, 15 uA
     - 0 us
     - 1.2312 V
   * - 60 kohm, 20 uA
     - 0 us
     - 1.2297 V

The divider now carries a bleed of eight res_high_po segments, 80 kohm in all, from VOUT to VSS. On the schematic the false good is 0 us at every one of the eleven crossings, the worst VALID delay is 35.96 us at ss with low resistors and high capacitors, and the start-up peak is at most 1.2158 V (`signoff sim benches/crossings.toml startup`). The bleed raises the quiescent current at tt from 32.5 uA (CI run at commit 25f5ca1) to 51.2 uA (sign-off run at commit db98d28), both from the quiescent bench on the extracted core, against the specification's 80 uA, because the pass device and the adaptive bias both run higher at no load.

Trim transient step
-------------------

On the extracted core a trim run took about four times as long as on the schematic, since Magic gives one device a finger (440 in the core). The trim deck caps its step at 100 ns rather than 20 ns. On the same extracted netlist the codes, outputs and sweep were equal to the printed digit at tt, ss_cold, ff_hot and two mismatch samples, and a run took 1 min 32 s instead of 2 min 34 s.

Nearest-code search
-------------------

The search kept the largest code whose output was at most the target, so every trimmed part sat on average half a step low. At 1 mA the error after trim was -3.67, -3.99 and -3.44 mV at tt, ss_cold and ff_hot, where the middle code alone gave about 0 mV, and -5.85 to 2.07 mV over ten mismatch samples at tt (trim bench, extracted core, CI run at commit 25f5ca1). The divider now has a segment of two 1 kohm units in parallel between the tap tree and VSS, which four 15/0.15 um switches short while TEST is low. In test mode it lowers the output by 1.93 mV at the middle code (divider bench, tt, schematic divider, sign-off run at commit db98d28), and the search then keeps the code nearest the target. The shift grows with the output as (VOUT/VFB - 1) squared, from 0.90 mV at code -16 to 3.26 mV at code +15, but only its value near 1.200 V counts, and there it is half a step at every corner because it is a ratio of the same units. The steps in normal mode are 3.99 to 4.00 mV at tt, as before. While TEST is high the output reads half a step low, so the trim bench takes the output after trim from its code sweep in normal mode. The error after trim is now 0.28, -0.04 and 0.50 mV at the three corners, with the code nearest the target at each, and -4.08 to 5.09 mV over the 30 mismatch samples (trim bench, extracted core, sign-off run at commit db98d28, which also holds the output bleed described above).

Model on a false solution
-------------------------

The first model let the amplifier's offset run on as a straight line beyond its four characterised drives. At tt the operating point put VOUT at 0 V with the gate about a kilovolt above VIN, and after the first load step VOUT fell to -104 V before it jumped to 1.20028 V at 95 us. The model bench refused the run, since the output still moved by 2580 mV in its settling window. The offset curve now bends to a bound over 0.1 V of drive beyond its end points. A weak clamp at each rail (1 mS above a 10 mV knee) gives the gate a DC path from the all-zero first guess, which at ss_cold had left a singular matrix. The model then agrees with the transistors within 0.00005 mV at tt (model bench, sign-off run at commit db98d28). The failing figures come from the model bench at tt while it was being written.

Gate capacitance of the model
-----------------------------

The gate-to-VIN capacitance was first read from the VIN source current with the gate driven, and came out at -6.47 pF at tt, because that current also carries the transconductance of the amplifier and the pass device. It is now read from the gate current while VIN alone moves with the gate held, and is 5.23 pF at 1 mA and tt (model bench, schematic pass device, sign-off run at commit db98d28).

Slow convergence of the amplifier alone
---------------------------------------

With rhota_amp driving rhota_pass's gate and the gate held, Newton took about 250 iterations at every DC point, 4232 for 17 points of the FB sweep, and the model bench spent 47 of its 57 s there at tt (schematic blocks, while the bench was being written). Holding the replica's drain instead converged in 321 iterations. A later look on the extracted core found that the nodes that fail to settle are FOLDA, FOLDB, TAIL, MIRROR, SINKA and SINKB, while the bias lines settle, and that with ISENSE held at its operating voltage the amplifier converges in 19 iterations (582 at 1.65 V). The replica's own loop is open while the gate is held, so it is not the cause, which was not found. The bench sweeps in nested loops with one start for each and fewer points, which brings a corner to 18 to 20 s. In the closed loop and in every transient the regulator converges normally.

Model divider with the bleed
----------------------------

When the 80 kohm bleed joined the divider, the fit took the whole VOUT current as the upper leg's, and its own check stopped the bench because the upper leg appeared to move by 14.1% between codes. A 1 uA probe into FB now separates the upper leg from the bleed, and the model carries the bleed as a conductance of its own (12.50 uS at tt, sign-off run at commit db98d28).

Timing derate in the SDC
------------------------

`set_timing_derate -early 0.95 -late 1.05` as one command stopped synthesis at read_sdc with STA-0110, because OpenSTA takes one of -early and -late in each command. The SDC gives them in two commands, and both survive into 6_final.sdc.

Unknown bits in the reset test
------------------------------

Icarus Verilog 13 reported an element of an unpacked array of outputs as unknown while every bit was 0, and the first reset test counted 20 unknown bits of 5376. Each copy's outputs are copied into a packed vector before they are checked, and the count is 0.

Amplifier gain at no load with the replica following
----------------------------------------------------

The model bench reads the amplifier's gain from FB to the gate current with the replica taking its current from the same gate. At no load it comes out negative, -1505 at tt and -4774 at ff_hot with the output bleed (model bench, schematic blocks, sign-off run at commit db98d28), and -1637 at tt and -72285 at ss_cold without it, while ff_hot gives +409 (model bench, the same blocks, while the bleed was being removed). The cause is a local positive loop: a lower gate raises the replica's current, the master current and the amplifier's bias, and at no load the bias moves the output current more than the lost drive does. With FB and VOUT held and the replica's drain split off on a copy of the extracted core, the gain around gate, replica, master and amplifier output is 2.02 at tt, 0.94 at ss_cold and 0.44 at ff_hot, and 0.71 to 2.36 at the crossings ff 1.6 V 85 C, ff 1.95 V -40 C and ss 1.6 V 85 C. Above 1 the amplifier's output conductance turns negative (-14.9 nS at tt).

The loop through the pass device and the divider is about ten thousand times stronger at the gate (-168 uS against -15 nS at tt), so the regulator keeps one DC state. With the gate held by a source and swept from VSS to VIN, and the rest of the loop closed, the amplifier's current into the gate crosses zero once at every corner and crossing named above, at the settled gate. The dc_states bench settles the no-load regulator from the gate at VIN and at VSS, and row dc_states holds the two outputs within 1 mV (0.00015 mV at tt in the first run of the deck). Removing the fixed 0.25 uA on VBPC (XMQ2) would bring the local gain to 0.61 at tt, but it undoes the light-load headroom repair above, so the amplifier was not changed.

Two starts at no load
---------------------

The two-start deck first solved the operating point twice with a nodeset on the gate at VIN and at VSS. On a latch of two cross-coupled stages the nodeset chose the state only when plain Newton converged, and gmin or source stepping put both starts on the metastable point. On the regulator plain Newton never converged from VSS and needed about 1040 iterations from VIN, so op always fell back on gmin stepping, which discards the nodeset, and the two starts agreed whatever the circuit did. The deck now holds the gate at a rail with .ic for the initial point, where the solution is unique, releases it into a 150 us transient, and turns off the transient fallback of the operating point so that a failed start prints no figure.

Supply feed-forward
-------------------

A supply step of 1.6 to 1.95 V in 1 us moved VOUT by +210.9 and -256.2 mV at no load and tt, and by +107.8 and -142.8 mV at 0.1 mA (load_step bench, extracted core, no bleed). The gate follows only about a quarter of the step through Cgs against Cc, and at light load the loop is too slow to move it back. An ideal current of K dVIN/dt into GATE, outside the loop, showed what a feed-forward must deliver: K = 15 pF left about 47 mV each way, K = 20 pF left 14 mV on the edge but a 99 mV dip after the rising edge, and K = 19 pF with a first-order lag of 50, 100 and 150 ns left 27, 38 and 48 mV (regulator on the extracted core at tt and no load, runs made while designing). The gain must be close to (Cc + C_gate) and the response fast.

A sense MIM into a diode that idles at a small keep-alive was too slow. The diode's node must move by nVt ln(I_signal/I_rest) before it carries the edge's current, and with an ideal 19 pF mirror the no-load step was 121 and 115 mV at 7 nA of keep-alive, 95 and 89 mV at 23 nA and 68 and 62 mV at 74 nA. rhota_feedforward therefore holds each sense node with a small local loop, a flipped follower for a rising supply and a super source follower for a falling one, and mirrors the loop's current into GATE through mirrors whose input units are offered less current than their bias units supply, so both outputs rest off. Four failures were met on the way:

* The undamped flipped follower relaxation-oscillated, with 67 uA spikes into GATE. A 40 kohm res_high_po in series with each sense MIM damps it.
* The two loops share one bias line, and after a 10 mV supply step both oscillated without end through it. A 0.8 pF MIM from the bias line to VIN stops it.
* At ss_cold the falling loop's 21 nA load gave a response time of 287 ns and -73 mV at 0.1 mA. Six units (31 nA) give 105 ns and -34 mV.
* ngspice bins a multi-finger device on its total width, so nf devices gave a rising gain of 7.2 pF where single fingers gave 16.5 pF (ss_cold), and pfet_01v8 at L = 8 um with more than one finger fails the model's check. Every unit is an instance of its own, as Magic extracts them.

The push gain still depends on the gate's distance from VIN, 19.7 pF at ss_cold (0.73 V) and 13.8 pF at ff_hot (0.21 V), so ss_cold is slightly over-compensated and ff_hot under-compensated. The block draws 85 to 90 nA from VIN at rest, in its two sense loops and its bias line, and nothing into or out of GATE (0.02 nA at tt). These figures come from ngspice runs of the regulator on the extracted core at the three corners while the block was designed; the sign-off figures are in the README.

Load-step pull-down
-------------------

Without the bleed a step from no load to 5 mA undershot 278.0, 216.8 and 318.3 mV at tt, ss_cold and ff_hot, and a release from 5 to 0.1 mA overshot 90.3, 69.2 and 110.0 mV (regulator on the extracted core, runs made while designing). On the release the pass current follows the falling load until its last few hundred microamperes, and then VOUT jumps by about 76 mV in 0.27 us, because the adaptive bias falls with the pass current and the loop slows just as the error appears. Only 7.6 pC of excess charge reaches the 100 pF, so a pull-down of a few hundred microamperes that acts within a fraction of a microsecond is enough.

rhota_pulldown compares FB with VREF in two small comparators biased from the IBIAS line. Each threshold is a ratio of unit mirror devices (5 to 4 above VREF, 3 to 2 below), and each output is a current that grows with the overdrive, which drives an NMOS pull-down on VOUT or on GATE. These failures were met on the way:

* Plain comparators at about 40 nA did nothing, since their output slewed at about 1 V/us and the ff_hot overshoot stayed at 110.1 mV. The overshoot comparator's tail is now raised by a small replica of the pass device on GATE, so it is fast when a release starts from a heavy load and idles on its bias unit at no load.
* On/off pull-downs with a delay oscillated. A version with minimum-length drivers rang at about 3 MHz at ff_hot (93 mV overshoot, 92 mV dip). Outputs that follow the overdrive as a current settle.
* Ratios set by device width did not hold, because of narrow-width effects (thresholds of 7.7, 3.9 and 11.1 mV for a ratio of 1.6), and some finger sizes stopped ngspice with invalid model parameters. Every ratio is now a count of repeated unit instances.
* PMOS copies at L = 0.15 um leaked 99 nA a unit at ff_hot, a standing sink of about 7 uA on VOUT. They are 0.25 um long, and one bias unit on each drive node takes what leaks.
* The replica's boost on the undershoot comparator made a second DC state, GATE at 18 mV and VOUT at 1.79 V at tt and ss_cold. The replica feeds the overshoot tail only, and the undershoot tail is raised by a 30 x 30 um MIM from VOUT.
* That MIM then held the gate drive on after VOUT turned, and VOUT rebounded by 212 mV at tt after the step from no load. A lighter drive node and a switch that clears it once a rising VOUT lifts the tail remove the rebound.
* The replica with GATE at VSS drew 85 to 99 uA and fired the overshoot comparator 100 mV below VREF at ss_cold. A series PMOS with its gate at VSS caps it near 15 to 38 uA, at a cost of 3 to 5 mV of overshoot.

The block draws 87 to 97 nA at rest (pulldown bench), and its replica adds a current that grows with the load, about 4 uA at 5 mA and 15 to 38 uA with the gate at VSS. Ten mismatch samples of the pulldown bench at each corner, outside CI, put the overshoot threshold at 5.1 to 14.7 mV at FB. The gate pull-down's DC threshold is 65 mV at ff_hot, where only its transient path acts. Rows pulldown_threshold_mismatch, pulldown_gate_threshold_mismatch and feedforward_rest_mismatch now hold these figures with 10 samples at each corner in CI. The first misses: 2 of 30 samples put the overshoot threshold under the project's 6 mV, the lowest at 5.04 mV at ss_cold, because the pair's offset (sigma 1.9 to 2.5 mV at FB) eats most of the margin that the 5 to 4 ratio gives. It stands in signoff/pending with no attempt recorded yet. The gate threshold is at least 20.3 mV and the feed-forward's rest current at most 105.5 nA over the same samples (CI run at commit 7c25b69, schematic).

Line step at ff_hot and no load
-------------------------------

In the sign-off runs at commits 005a033 and 9a4e26e the largest VOUT excursion on the rising supply edge is 61.8 mV at ff_hot and no load, against the project's 60 mV, while every other corner and load is within 54.5 mV. The run starts from an operating point at 1.6 V, so the sense loops start from rest. A run that began with a falling edge 5 us earlier read 53.2 mV at the same point, because the rising gain is higher after a falling edge. The push gain falls where the gate sits close to VIN (13.8 pF at ff_hot against 19.7 pF at ss_cold), so every attempt below trades ff_hot against ss_cold, where the figure is the dip below the starting level after the rise.

.. list-table::
   :header-rows: 1

   * - Attempt
     - ff_hot, no load, rise
     - ss_cold, no load, dip after the rise
   * - 24 push units, as built
     - 61.8 mV from rest, 53.2 mV after a falling edge
     - 54.5 mV
   * - 28 push units
     - 41.6 mV after a falling edge
     - 71.1 mV
   * - 26 push units
     - 53.0 mV from rest
     - 65.8 mV
   * - 24 push units and their diode at L = 0.5 um
     - 54.0 mV from rest
     - 63.8 mV

The second attempt came from copies of the no-load line deck on the extracted core with both blocks, and the third from copies of the load_step bench on the extracted core at commit a5b1c78, all outside CI. The as-built ss_cold figure is from the same load_step deck (the earlier no-load deck gave 50.0 mV). In the feedforward bench, with the gate 0.45 V below VIN, the longer units raised the rising gain at ss_cold from 17.4 to 19.5 pF and left ff_hot at 14.8 pF, which widens the spread between corners. No attempt changes the falling edge or the load steps by more than 0.2 mV. Row line_step_rise stands in signoff/pending with its best figure, 61.8 mV, until the push gain no longer depends on the gate's distance from VIN.

Start-up at the crossings without the bleed
-------------------------------------------

With the bleed removed, `make crossings` at commit a5b1c78 (schematic) read no false good on the 100 us ramp at ten of the eleven crossings, the bleed's own case at ff, 85 C, 1.95 V with high passives included, but 0.83 us at fs, 85 C, 1.95 V and no load. The cause was the feed-forward's bias line. VBP follows VIN through its 0.8 pF bypass while the supply ramps, and its one 21 nA unit brought it within 10 mV of its settled level only at 94 us. Until then the bias units carried almost nothing, so the rising loop's RISE node sat near 0.8 V instead of 0.13 V and the push mirror copied the ramp's current into GATE with no rest offset. At that crossing the push grew from 0.73 to 6.6 uA between 66 and 69.5 us, against at most 1.05 uA of pull from the amplifier at no load. GATE rose to 74 mV below VIN, VOUT fell to 0.976 V, overshot to 1.252 V once the gate pull-down caught it, and rang, and the detector's ready stage released VALID at 75.6 us in a dip to 1.169 V. The same start dipped VOUT to 0.906 V at ss, -40 C, 1.6 V with low resistors and high capacitors and to 0.989 V at ff, -40 C, 1.95 V, where the ready stage still held VALID low. These figures come from copies of the start-up deck at that crossing.

Removing the pull-down left the false good in place (0.99 us), while an ideal kick of 200 nA on VBP that stopped 15 mV short of its settled level removed it at every crossing and load in the same copies. rhota_feedforward now starts VBP as the detector starts PBIAS: a ready stage compares two bias units with a quarter-size copy of XMB0 and ends a kick of about ten copies of XMB0 once VBP is within about 25 mV of its level. The feed-forward's rest current rose from 84.7, 87.0 and 88.9 nA (feedforward bench at commit a5b1c78) to 90.0, 92.5 and 99.4 nA at tt, ss_cold and ff_hot (sign-off run at commit 2f7abb6), and its gains moved by less than 0.05 pF. `make crossings` at commit 2f7abb6 (schematic) then reads no false good at any crossing and load, with a worst VALID delay of 35.84 us (ss, -40 C, 1.6 V, low resistors and high capacitors) and a start-up peak of at most 1.2111 V at 1 mA. The rows that the crossings still miss are in signoff/pending.

Crossing misses without the bleed
---------------------------------

`make crossings` at commit 2f7abb6 (schematic) misses four rows that the sign-off corners meet. The line steps at no load and 0.1 mA reach 65.0 mV on the rising edge at ff, 85 C, 1.95 V with high passives and 106.2 mV on the falling edge at fs, 85 C, 1.95 V and 0.1 mA, with seven falling runs over 60 mV, all at no load or 0.1 mA and most at the hot crossings. The VOUT peak on the dropout ramp is 1.2230 V at sf, -40 C, 1.6 V and 0.1 mA, against 1.22 V, while the circuit with the bleed met it at every crossing. The output pull-down's threshold is 4.75 mV at fs, -40 C, 1.6 V and 5.59 mV at ff, -40 C, 1.95 V, against the project's 6 mV. No repair has been attempted yet, and all four stand in signoff/pending. The causes of the first two were found in copies of the decks at those crossings (schematic, commit 2f7abb6).

The dropout peak comes 54 us into the ramp back up, with VIN at 1.231 V and the gate at 0.19 V. Both comparators in rhota_pulldown lose their headroom on a low supply at sf, -40 C, because the PMOS diodes on the FB side need about 1.05 V and their drains fall onto the tails. Below a VIN of 1.45 V the gate pull-down XMLO then draws its full 3.2 to 3.5 uA from GATE, and below 1.50 V the output pull-down sinks up to 474 uA from VOUT, whatever FB reads. Coming out of dropout the amplifier's 3.49 uA into the gate is left with 0.34 uA, so the gate rises late and VOUT follows VIN. Without XMLO the peak is 1.2013 V, and without the block 1.2037 V. The feed-forward drives less than 1 nA into GATE on this ramp, and a 15 uA bleed restored as an ideal resistor moves the peak by 0.09 mV. The pull-down's comparators need a diode with less gate drop, or must be held off below a VIN of about 1.5 V.

The falling line step at fs, 85 C, 1.95 V and 0.1 mA is a rebound at 0.64 us into the edge, after a dip of 95.5 mV. The rising edge 24 us earlier leaves the feed-forward's falling loop away from rest (FALL 20 mV high, FALL_DRIVE at 0.04 V against 0.91 V), so the pull side stays off for the first 0.43 us, and the dip is what the amplifier alone leaves (95.6 mV without the feed-forward). The loop then catches up with a burst of 23.8 uA from GATE, against 6.8 uA for the rest of the edge, while XMLO draws 17.4 uA on the dip, and VOUT swings up by about 200 mV in 0.19 us. Without XMLO the rebound is 45 mV and with half the pull mirror 53 mV, but the dip stays near 95 mV, and a falling edge that starts from rest at 1.95 V leaves 42.6 mV. The crossing ss, 85 C, 1.6 V shows the same sequence (a dip of 91.2 mV and a rebound of 87.9 mV). The falling loop must return to rest within a few microseconds after a rising edge, with a stronger clamp on FALL than XMF1, before the pull gain or XMLO is changed.
