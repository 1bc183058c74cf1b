* RHOTA supply feed-forward

.subckt rhota_feedforward VIN VSS GATE IBIAS

* Take the reference bias
XMB0 VBP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 21 nA from the 1 uA diode, 6.3 um2 of gate on IBIAS
XMB1 VBP VBP VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB2 VBP VBP VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB3 VBP VBP VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB4 VBP VBP VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Bypass the bias line
* Both loops take their loads from VBP. Without this capacitor a kick on one load's drain reaches the other loop through VBP, and both oscillate at idle after a 10 mV supply step.
XCB0 VBP VIN sky130_fd_pr__cap_mim_m3_1 W=20 L=20 $ 0.8 pF to VIN, which the bias follows

* Detect the bias
* READY rises once two bias units carry more than a quarter-size copy of XMB0, which is within about 25 mV of VBP's settled level.
XMY0 READY VBP VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMY1 READY VBP VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMY2 READY IBIAS READY_STACK1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ four in series, about 5 nA, the block's only standing cost of the start-up path
XMY3 READY_STACK1 IBIAS READY_STACK2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMY4 READY_STACK2 IBIAS READY_STACK3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMY5 READY_STACK3 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMY6 READY_N READY VIN VIN sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMY7 READY_N READY VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, for a threshold well above READY's leakage level before the bias is up
XMY8 VSS READY VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate capacitor that holds READY at VSS while the supply ramps

* Start the bias line
* VBP follows VIN through its bypass while the supply ramps, and XMB0 alone took until 94 us of a 100 us ramp to bring it down, so the push mirror copied the ramp into GATE with no rest offset. Pull VBP down with about ten copies of XMB0 until READY rises.
XMK0 KICK IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=2 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ about 200 nA, 0.21 of the 1 uA diode
XMK1 VBP READY_N KICK VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ half a micron long to keep its leakage out of VBP at ff and hot

* Copy the bias in units of 5 nA
* Every multi-finger device is written one instance a finger. ngspice bins these models on the instance's total width, which moved the mirror ratios by up to half against single fingers, and at L=8 several fingers fail the model check (negative Vsat).
* The four units on PUSH give 21 nA and the two on FEED 10.5 nA, more than the copies draw at rest, so both output mirrors idle at zero and only an edge turns them on.
XMR1 RISE_DRIVE VBP VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three units load the rising loop
XMR2 RISE_DRIVE VBP VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR3 RISE_DRIVE VBP VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMF2 FALL_DRIVE VBP VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ six units, 31 nA, lift FALL_DRIVE in time at ss, -40 C
XMF3 FALL_DRIVE VBP VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMF4 FALL_DRIVE VBP VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMF5 FALL_DRIVE VBP VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMF6 FALL_DRIVE VBP VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMF7 FALL_DRIVE VBP VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP0 PUSH VBP VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ four units, above the copy's 12 nA at rest
XMP1 PUSH VBP VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2 PUSH VBP VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP3 PUSH VBP VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD0 FEED VBP VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two units, above the follower's 2.5 nA at rest
XMD1 FEED VBP VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Sense a rising supply
XCR0 RISE_CAP VIN sky130_fd_pr__cap_mim_m3_1 W=27 L=27 $ 1.5 pF, 0.5 uA on a 1 us edge of 350 mV
XRR0 RISE_CAP RISE VSS sky130_fd_pr__res_high_po w=0.35 l=36 $ 40 kohm, puts a zero at 2.7 MHz that damps the loop

* Hold RISE with a flipped follower
XMR0 RISE_DRIVE IBIAS RISE VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ common gate on the amplifier's bias, holds RISE near 0.1 V at 16 nA
XMR4 RISE RISE_DRIVE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ two small units keep RISE_DRIVE light
XMR5 RISE RISE_DRIVE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMR6 PUSH RISE_DRIVE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ half the sink, 12 nA at rest with its higher drain voltage

* Push into the gate
XMP4 PUSH PUSH VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP5 GATE PUSH VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 24 units, 6.7 uA on a 1 us edge, short for a light PUSH node
XMP6 GATE PUSH VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP7 GATE PUSH VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP8 GATE PUSH VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP9 GATE PUSH VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP10 GATE PUSH VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP11 GATE PUSH VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP12 GATE PUSH VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP13 GATE PUSH VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP14 GATE PUSH VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP15 GATE PUSH VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP16 GATE PUSH VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP17 GATE PUSH VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP18 GATE PUSH VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP19 GATE PUSH VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP20 GATE PUSH VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP21 GATE PUSH VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP22 GATE PUSH VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP23 GATE PUSH VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP24 GATE PUSH VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP25 GATE PUSH VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP26 GATE PUSH VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP27 GATE PUSH VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP28 GATE PUSH VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Sense a falling supply
XCF0 FALL_CAP VIN sky130_fd_pr__cap_mim_m3_1 W=27 L=27 $ 1.5 pF, matched to the rising side
XRF0 FALL_CAP FALL VSS sky130_fd_pr__res_high_po w=0.35 l=36 $ 40 kohm, damps the loop as on the rising side

* Hold FALL with a super source follower
XMF0 FALL_DRIVE FALL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds FALL near 0.45 V against VSS
XMF1 FALL FALL VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeps 2.5 nA in the follower and clamps FALL on a rising edge; at 7 nA the loop kept ringing after a supply step
XMF8 FEED FALL_DRIVE FALL VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small, so FALL_DRIVE swings fast

* Pull from the gate
XMD2 FEED FEED VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD3 SINK FEED VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three units here and four below, a gain of 12
XMD4 SINK FEED VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD5 SINK FEED VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN0 SINK SINK VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN1 GATE SINK VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ four units, long against the gate's wide voltage range
XMN2 GATE SINK VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN3 GATE SINK VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN4 GATE SINK VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Add the wire loads
* These capacitors are estimates before layout, 20 fF for the route to the pass gate and 10 fF for the bias line.
CWGATE GATE VSS 20f
CWBIAS IBIAS VSS 10f

.ends rhota_feedforward
