* RHOTA pass device

.subckt rhota_pass VIN VSS GATE VOUT ISENSE

* Pass device
XMP VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8 W=5000 L=0.17 nf=500 ad=750 as=775 pd=5300 ps=5600 $ 5 mA at 1.6 V, ss, -40 C with GATE about 140 mV above the detector's low threshold; L=0.17 keeps the leakage at ff, 85 C, 1.95 V well under the 20 uA divider current

* Replica at 1/25
XMR ISENSE GATE VIN VIN sky130_fd_pr__pfet_01v8 W=400 L=0.17 nf=40 ad=60 as=62 pd=424 ps=448 $ 1/12.5 of the pass device, about 40 uA of adaptive bias at 1 mA in spite of its small VSD

* Miller capacitor
XCC0 VOUT GATE sky130_fd_pr__cap_mim_m3_1 W=30 L=30 $ 8 units of 30 x 30 um give 14.4 pF for pole splitting
XCC1 VOUT GATE sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCC2 VOUT GATE sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCC3 VOUT GATE sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCC4 VOUT GATE sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCC5 VOUT GATE sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCC6 VOUT GATE sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCC7 VOUT GATE sky130_fd_pr__cap_mim_m3_1 W=30 L=30

* Wire loads, estimated
CWG GATE VSS 300f $ estimate for the gate route across the pass array and to the amplifier and detector
CWO VOUT VSS 300f $ estimate for the output route

.ends rhota_pass
