* RHOTA test-mode comparator

.subckt rhota_comparator VIN VSS VOUT VTARGET CLK TEST CMP

* Gate the clock with TEST
* Gates are logic size unless noted.
* TEST drives the NMOS next to the output so that CLK toggling while idle draws nothing from VIN.
XGN1 CLKB TEST GNX VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic size, drives one small inverter
XGN2 GNX CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches the stacked device above
XGP1 CLKB CLK VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGP2 CLKB TEST VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XEN1 CLKE CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ discharges the tail and reset gates in a few ns
XEP1 CLKE CLKB VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ off while idle, 0.25 um cuts its leakage at ff hot from 90 nA to picoamperes
* Estimated wire load of the enable line
CCLKE CLKE VSS 5f

* Filter the target against kickback
* The input gate gives up about 30 fC at each clock edge. Seven 30 um MIM squares (11 pF even at low capacitance) over 37 pF of NMOS gate in the same footprint keep that below 1 mV behind the tester's 1 kohm.
XCF1 VTARGET VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ top plate c0 on VTARGET, the met3 plate on VSS shields it from the substrate
XCF2 VTARGET VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF3 VTARGET VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF4 VTARGET VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF5 VTARGET VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF6 VTARGET VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF7 VTARGET VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCG1 VSS VTARGET VSS VSS sky130_fd_pr__nfet_01v8 w=240 l=20 nf=24 ad=69.6 as=69.6 pd=480.58 ps=480.58 $ inverted at 1.2 V, 4800 um2 fits under the 6300 um2 of MIM
* Estimated wire loads of the input routes
CWOUT VOUT VSS 10f
CWTGT VTARGET VSS 10f

* Clock the StrongARM tail
XMT TAIL CLKE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, spreads the kick over about 10 ns so that the 1 kohm source helps, and cuts idle leakage

* Sense with the input pair
XM1 DP VOUT TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 8 um2 gives an offset sigma near 2 mV, margin on 3 mV, and the filter takes its larger kick
XM2 DQ VTARGET TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XM1

* Regenerate the decision
XM3 XN XP DP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.5 um2, its offset is divided by the input pair's gain
XM4 XP XN DQ VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XM3
XM5 XN XP VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.5 um2, acts only after the NMOS pair has set the sign
XM6 XP XN VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XM5

* Reset the latch nodes
XR1 XN CLKE VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 5 us of reset leaves ample time
XR2 XP CLKE VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches XR1
XR3 DP CLKE VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clears the memory of the last decision
XR4 DQ CLKE VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches XR3
* Estimated wire loads of the latch outputs
CWXN XN VSS 2f
CWXP XP VSS 2f

* Hold the decision in an SR latch
* XN and XP drive the bottom NMOS of each stack, whose inner node then sits at VSS in either state, so the latch load does not favour the last decision. The QB gate takes TEST as a third input, so the latch clears and CMP rests low while idle.
XSN1 SNX XN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic size, same input load as XSN4
XSN2 Q QB SNX VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic size, same as the device below it
XSP1 Q XN VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same input load as XSP4, long against idle leakage
XSP2 Q QB VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ off while idle, long against leakage
XSN4 SNY XP VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same input load as XSN1
XSN5 SNZ Q SNY VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSN6 QB TEST SNZ VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSP4 QB XP VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same input load as XSP1
XSP5 QB Q VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same drive as XSP2
XSP6 QB TEST VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Buffer the output
XON1 CMP QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives a logic input and its route
XOP1 CMP QB VIN VIN sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.4872 as=0.4872 pd=4.34 ps=4.34 $ off while idle, long against leakage

.ends rhota_comparator
