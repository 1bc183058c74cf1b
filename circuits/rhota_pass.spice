* RHOTA pass device

.subckt rhota_pass VIN VSS GATE VOUT ISENSE

* Pass the load current
XMP VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8 W=5000 L=0.17 nf=200 ad=775 as=782.25 pd=5062 ps=5112.58 $ 5 mA at ss, -40 C, 1.6 V with GATE at 0.58 V, 160 mV over the detector's low threshold
* L is 0.17 um, not the minimum, because at 0.15 um a 4 mm device already leaks 10 uA at ff, 85 C, 1.95 V, which outruns the divider current at no load.
* Fingers are 25 um, the widest that pass the latch-up rule LU.3, so the extracted netlist stays near 200 devices and simulates in reasonable time.

* Sense the pass current
XMR ISENSE GATE VIN VIN sky130_fd_pr__pfet_01v8 W=400 L=0.17 nf=16 ad=62 as=62 pd=404.96 ps=404.96 $ 1/12.5 of the pass device, 39 uA of master current at 1 mA in spite of its small VSD
* The replica's fingers sit in the middle of the pass array and share its outer source strips, which sets its source area.

* Split the poles
XCC0 GATE VOUT sky130_fd_pr__cap_mim_m3_1 W=30 L=30 $ eight 30 x 30 um units, 14.4 pF, over three times the pass gate's 4.4 pF
XCC1 GATE VOUT sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCC2 GATE VOUT sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCC3 GATE VOUT sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCC4 GATE VOUT sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCC5 GATE VOUT sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCC6 GATE VOUT sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCC7 GATE VOUT sky130_fd_pr__cap_mim_m3_1 W=30 L=30
* The top plate (metal4) is written first, as LVS reads it, and sits on GATE so that the metal3 bottom plate's parasitic loads the low-impedance VOUT.

.ends rhota_pass
