* RHOTA transient pull-down and slew boost

.subckt rhota_pulldown VIN VSS VOUT FB VREF IBIAS GATE

* Bias the comparator tails
* Every bias unit is W=0.5 L=20 on the amplifier's 1 uA diode, about 17.5 nA. A unit sinks only what its drain is offered, so the units on the drive nodes carry no more than leakage at rest.
XMBH0 TAIL_HIGH IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBL0 TAIL_LOW IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBL1 TAIL_LOW IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Sense the pass current
* The replica raises the overshoot tail with the load, so the comparator is fast when a release starts from a heavy load and idles on its bias unit at no load.
XMRL REPLICA_TOP VSS VIN VIN sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the block to 15 to 38 uA with the gate at VSS; uncapped, the pair ran in strong inversion there and fired with FB 100 mV below VREF at ss, -40 C
XMRP REPLICA GATE REPLICA_TOP VIN sky130_fd_pr__pfet_01v8 W=1 L=0.17 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pass device length
XMRD REPLICA REPLICA VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRS0 REPLICA IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ two bias units soak the replica's current at no load
XMRS1 REPLICA IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRH0 TAIL_HIGH REPLICA VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRH1 TAIL_HIGH REPLICA VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Compare FB with VREF for the overshoot
* Five output units against a four-unit diode put the threshold where the FB side carries 5/4 of the VREF side. Every mirror unit is W=1 L=2.
XMHF HIGH_N FB TAIL_HIGH VSS sky130_fd_pr__nfet_01v8 W=12 L=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ W/L of 6 keeps the pair near weak inversion on the boosted tail, so the mirror ratio still sets the threshold
XMHR HIGH_REF VREF TAIL_HIGH VSS sky130_fd_pr__nfet_01v8 W=12 L=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMHD0 HIGH_REF HIGH_REF VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHD1 HIGH_REF HIGH_REF VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHD2 HIGH_REF HIGH_REF VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHD3 HIGH_REF HIGH_REF VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHC0 HIGH_N HIGH_REF VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHC1 HIGH_N HIGH_REF VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHC2 HIGH_N HIGH_REF VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHC3 HIGH_N HIGH_REF VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHC4 HIGH_N HIGH_REF VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Drive the output pull-down
* The excess of the FB side flows in the diode XMHZ, so the pull-down follows the overdrive and stops with the pair's current. Every PMOS on HIGH_N and LOW_N is 0.25 um long: at 0.15 um a unit leaked 99 nA at ff, 85 C, and at 0.5 um it needed about 0.1 V more gate swing at ss, -40 C.
XMHZ HIGH_N HIGH_N VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHP0 HIGH_DRIVE HIGH_N VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHP1 HIGH_DRIVE HIGH_N VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHP2 HIGH_DRIVE HIGH_N VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHP3 HIGH_DRIVE HIGH_N VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHP4 HIGH_DRIVE HIGH_N VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHP5 HIGH_DRIVE HIGH_N VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHP6 HIGH_DRIVE HIGH_N VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHP7 HIGH_DRIVE HIGH_N VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHP8 HIGH_DRIVE HIGH_N VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHP9 HIGH_DRIVE HIGH_N VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHP10 HIGH_DRIVE HIGH_N VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHP11 HIGH_DRIVE HIGH_N VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHP12 HIGH_DRIVE HIGH_N VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHP13 HIGH_DRIVE HIGH_N VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHP14 HIGH_DRIVE HIGH_N VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHP15 HIGH_DRIVE HIGH_N VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHP16 HIGH_DRIVE HIGH_N VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHP17 HIGH_DRIVE HIGH_N VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHP18 HIGH_DRIVE HIGH_N VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHP19 HIGH_DRIVE HIGH_N VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHP20 HIGH_DRIVE HIGH_N VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHP21 HIGH_DRIVE HIGH_N VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHP22 HIGH_DRIVE HIGH_N VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHP23 HIGH_DRIVE HIGH_N VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHG HIGH_DRIVE HIGH_DRIVE VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHS HIGH_DRIVE IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ bias unit, takes the copies' leakage at rest
XMHO VOUT HIGH_DRIVE VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* Compare FB with VREF for the undershoot
* Three output units against a two-unit diode put the threshold where the VREF side carries 3/2 of the FB side.
XCL TAIL_LOW VOUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ couples a falling VOUT onto the tail, which raises the pair's current about e-fold every 40 mV
XMLF LOW_REF FB TAIL_LOW VSS sky130_fd_pr__nfet_01v8 W=4 L=6 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ W=4 against 12 in the overshoot pair keeps the drain on LOW_N small
XMLR LOW_N VREF TAIL_LOW VSS sky130_fd_pr__nfet_01v8 W=4 L=6 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLD0 LOW_REF LOW_REF VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLD1 LOW_REF LOW_REF VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLC0 LOW_N LOW_REF VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLC1 LOW_N LOW_REF VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLC2 LOW_N LOW_REF VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Drive the gate pull-down
XMLZ LOW_N LOW_N VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLP0 LOW_DRIVE LOW_N VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLP1 LOW_DRIVE LOW_N VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLP2 LOW_DRIVE LOW_N VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLP3 LOW_DRIVE LOW_N VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLP4 LOW_DRIVE LOW_N VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLP5 LOW_DRIVE LOW_N VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLG LOW_DRIVE LOW_DRIVE VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLS LOW_DRIVE IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ bias unit, takes the copies' leakage at rest
XMLX LOW_DRIVE TAIL_LOW VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears the drive when a rising VOUT lifts the tail and leaves LOW_N without a pull-up
XMLO GATE LOW_DRIVE VSS VSS sky130_fd_pr__nfet_01v8 W=15 L=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58

* Add the wire loads
* These capacitors are estimates before layout, 10 fF for the FB and VREF routes from the core and 1 fF for each comparator output.
cwirefb FB VSS 10f
cwireref VREF VSS 10f
cwirehigh HIGH_N VSS 1f
cwirelow LOW_N VSS 1f

.ends rhota_pulldown
