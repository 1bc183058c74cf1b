* RHOTA error amplifier

.subckt rhota_amp VIN VSS VREF FB IBIAS ISENSE GATE IBDET

* Reference bias
XMB0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode for the 1 uA bias, long for matching
XMB1 VBP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA into the PMOS bias diode
XMB2 VBP VBP VIN VIN sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ PMOS bias diode at 1 uA

* Detector bias
XMD0 IBDET VBP VIN VIN sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 58 nA at tt, W/L of 1/20 of the bias diode; at 0.42 um wide the narrow-width shift gave 180 nA

* Fixed share of the master current
XMF0 MASTER VBP VIN VIN sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 uA, keeps the loop alive at no load

* Adaptive share, clamped
XML0 MASTER VBP ISENSE VIN sky130_fd_pr__pfet_01v8 W=60 L=0.5 nf=4 ad=8.7 as=13.05 pd=62.6 ps=93.9 $ caps the master current near 75 uA (77 uA at 5 mA, 71 uA in dropout at 1.15 V, tt)

* Master diode
XMM0 MASTER MASTER VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ carries the fixed and the replica share, unit for every copy below

* Tail
XMT0 TAIL MASTER VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ tail equal to the master current

* Input pair
XMI1 FOLDA VREF TAIL VSS sky130_fd_pr__nfet_01v8 W=40 L=1 nf=4 ad=5.8 as=8.7 pd=42.6 ps=63.9 $ near weak inversion up to the 39 uA a side of full load, 40 um2 for offset
XMI2 FOLDB FB TAIL VSS sky130_fd_pr__nfet_01v8 W=40 L=1 nf=4 ad=5.8 as=8.7 pd=42.6 ps=63.9 $ matches XMI1

* Folding bias
XMP0 VBPF MASTER VSS VSS sky130_fd_pr__nfet_01v8 W=2.5 L=1 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ a quarter of the master current
XMP1 VBPF VBPF VIN VIN sky130_fd_pr__pfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ a quarter of each folding source

* Folding sources
XMS1 FOLDA VBPF VIN VIN sky130_fd_pr__pfet_01v8 W=20 L=1 nf=2 ad=2.9 as=5.8 pd=21.2 ps=42.4 $ equal to the tail, so a lost loop leaves no opposing current
XMS2 FOLDB VBPF VIN VIN sky130_fd_pr__pfet_01v8 W=20 L=1 nf=2 ad=2.9 as=5.8 pd=21.2 ps=42.4 $ matches XMS1

* PMOS cascode bias
XMQ0 VBPC MASTER VSS VSS sky130_fd_pr__nfet_01v8 W=2.5 L=1 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ a quarter of the master current
XMQ1 VBPC VBPC VIN VIN sky130_fd_pr__pfet_01v8 W=2.5 L=1 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ eight times the cascodes' current density, margin for the folding sources

* NMOS cascode bias
XMN0 VBNC VBPF VIN VIN sky130_fd_pr__pfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ a quarter of the master current
XMN1 VBNC VBNC VSS VSS sky130_fd_pr__nfet_01v8 W=1.25 L=1 ad=0.36 as=0.36 pd=3.08 ps=3.08 $ eight times the cascodes' current density, margin for the mirror

* PMOS cascodes
XMC1 GATE VBPC FOLDA VIN sky130_fd_pr__pfet_01v8 W=20 L=0.5 nf=2 ad=2.9 as=5.8 pd=21.2 ps=42.4 $ output side
XMC2 MIRROR VBPC FOLDB VIN sky130_fd_pr__pfet_01v8 W=20 L=0.5 nf=2 ad=2.9 as=5.8 pd=21.2 ps=42.4 $ mirror side

* NMOS cascodes
XMK1 GATE VBNC SINKA VSS sky130_fd_pr__nfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ output side
XMK2 MIRROR VBNC SINKB VSS sky130_fd_pr__nfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ mirror side

* Wide-swing mirror
XMW1 SINKA MIRROR VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ unclamped pull-down, takes GATE to VSS in dropout
XMW2 SINKB MIRROR VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ mirror input on the FB side

.ends rhota_amp
