* RHOTA pass device

.subckt rhota_pass VIN VSS GATE VOUT ISENSE

* Pass device
XMP VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8 W=5000 L=0.17 nf=500 ad=750 as=775 pd=5300 ps=5600 $ 5 mA at ss, -40 C, 1.6 V with GATE at 0.59 V, 170 mV over the detector's low threshold
* L is 0.17 um, not the minimum, because at 0.15 um a 4 mm device already leaks 10 uA at ff, 85 C, 1.95 V, which outruns the divider current at no load.

* Replica
XMR ISENSE GATE VIN VIN sky130_fd_pr__pfet_01v8 W=400 L=0.17 nf=40 ad=60 as=62 pd=424 ps=448 $ 1/12.5 of the pass device, 39 uA of master current at 1 mA in spite of its small VSD

* Miller capacitor
XCC0 VOUT GATE sky130_fd_pr__cap_mim_m3_1 W=30 L=30 $ eight 30 x 30 um units, 14.4 pF, over three times the pass gate's 4.4 pF
XCC1 VOUT GATE sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCC2 VOUT GATE sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCC3 VOUT GATE sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCC4 VOUT GATE sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCC5 VOUT GATE sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCC6 VOUT GATE sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCC7 VOUT GATE sky130_fd_pr__cap_mim_m3_1 W=30 L=30

* Wire loads, estimated
CWG GATE VSS 300f $ gate route across the pass array, to the amplifier and the detector
CWO VOUT VSS 300f $ output route

.ends rhota_pass
