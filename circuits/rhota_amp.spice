* RHOTA error amplifier

.subckt rhota_amp VIN VSS VREF FB IBIAS ISENSE GATE IBDET

* Take the reference bias
XMB0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode for the 1 uA bias, long for matching
XMB1 VBP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB2 VBP VBP VIN VIN sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Source the detector bias
XMD0 IBDET VBP VIN VIN sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 57 nA at tt, W/L of 1/20 of the bias diode; at 0.42 um wide the narrow-width shift gave 180 nA

* Add the fixed share of the master current
XMF0 MASTER VBP VIN VIN sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 uA, keeps the loop alive at no load

* Add the replica share, clamped
XML0 MASTER VBP ISENSE VIN sky130_fd_pr__pfet_01v8 W=60 L=0.5 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 $ caps the master current near 75 uA

* Mirror the master current into the PMOS biases
XMM0 MASTER MASTER VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ wide for a low vdsat in every copy
XMP0 VBPF MASTER VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMQ0 VBPC MASTER VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Bias the folding sources
XMP1 VBPF VBPF VIN VIN sky130_fd_pr__pfet_01v8 W=20 L=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* Fold the input
XMS1 FOLDA VBPF VIN VIN sky130_fd_pr__pfet_01v8 W=120 L=1 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06 $ 1.33 times the tail, at a low vdsat for the cascode headroom
XMS2 FOLDB VBPF VIN VIN sky130_fd_pr__pfet_01v8 W=120 L=1 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06

* Copy a quarter of a folding source into the tail
* The tail is taken from the folding bias, not from the master, so that it can never exceed the folding current.
* At a low VIN the folding sources lose their headroom first, and a larger tail would pull both folding nodes down and leave GATE undriven.
XMT2 VBT VBPF VIN VIN sky130_fd_pr__pfet_01v8 W=30 L=1 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16
XMT1 VBT VBT VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMT0 TAIL VBT VSS VSS sky130_fd_pr__nfet_01v8 W=30 L=1 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16

* Compare FB with VREF
XMI1 FOLDA VREF TAIL VSS sky130_fd_pr__nfet_01v8 W=40 L=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ near weak inversion at full load, 40 um2 for offset
XMI2 FOLDB FB TAIL VSS sky130_fd_pr__nfet_01v8 W=40 L=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* Bias the PMOS cascodes
XMQ1 VBPC VBPC VIN VIN sky130_fd_pr__pfet_01v8 W=1.5 L=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 13 times the cascodes' current density, 0.2 V of VSD for the folding sources at full load
XMQ2 VBPC IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fixed 0.25 uA, widens the folding sources' VSD at light load

* Bias the NMOS cascodes
XMN0 VBNC VBPF VIN VIN sky130_fd_pr__pfet_01v8 W=20 L=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XMN1 VBNC VBNC VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ high current density, headroom for the wide-swing mirror
XMN2 VBNC VBP VIN VIN sky130_fd_pr__pfet_01v8 W=8 L=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ fixed 2 uA, keeps that headroom at light load

* Cascode the folding nodes
XMC1 GATE VBPC FOLDA VIN sky130_fd_pr__pfet_01v8 W=80 L=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ wide for a low VSG
XMC2 MIRROR VBPC FOLDB VIN sky130_fd_pr__pfet_01v8 W=80 L=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9

* Cascode the mirror
XMK1 GATE VBNC SINKA VSS sky130_fd_pr__nfet_01v8 W=80 L=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ wide, so that GATE reaches VSS in dropout
XMK2 MIRROR VBNC SINKB VSS sky130_fd_pr__nfet_01v8 W=80 L=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9

* Mirror the FB side onto GATE
XMW1 SINKA MIRROR VSS VSS sky130_fd_pr__nfet_01v8 W=80 L=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ unclamped pull-down, near weak inversion for a small triode drop in dropout
XMW2 SINKB MIRROR VSS VSS sky130_fd_pr__nfet_01v8 W=80 L=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9

.ends rhota_amp
