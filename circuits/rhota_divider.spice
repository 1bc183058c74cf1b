* RHOTA trimmed feedback divider
* Written by circuits/generate_divider.py

.subckt rhota_divider VIN VSS VOUT FB TEST TRIM4 TRIM3 TRIM2 TRIM1 TRIM0

* Complement the trim bits
* Minimum-length inverters on VIN, PMOS at twice the NMOS, each loaded by up to 0.4 pF of switch gates.
xinvp4 trim4_b TRIM4 VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinvn4 trim4_b TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvp3 trim3_b TRIM3 VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinvn3 trim3_b TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvp2 trim2_b TRIM2 VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinvn2 trim2_b TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvp1 trim1_b TRIM1 VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinvn1 trim1_b TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvp0 trim0_b TRIM0 VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinvn0 trim0_b TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvptest test_b TEST VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinvntest test_b TEST VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Build the upper leg
* Every resistor is one 1.41/3.14 um unit of 1 kohm, 220 ohm of it in the two heads.
* The 1.41 um width keeps edge variation and mismatch low, and the length sets the value.
* Ten units give 10 kohm from VOUT to FB, so 20 uA flows at 1.2 V.
xrup0 VOUT up1 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrup1 up1 up2 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrup2 up2 up3 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrup3 up3 up4 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrup4 up4 up5 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrup5 up5 up6 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrup6 up6 up7 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrup7 up7 up8 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrup8 up8 up9 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrup9 up9 FB VSS sky130_fd_pr__res_high_po w=1.41 l=3.14

* Build the fixed part of the lower leg
* 37 units and one of 4.43 um from FB to tap 31, less the switch path, set tap 31 at 1.260 V.
xrlow0 FB low1 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrlow1 low1 low2 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrlow2 low2 low3 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrlow3 low3 low4 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrlow4 low4 low5 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrlow5 low5 low6 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrlow6 low6 low7 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrlow7 low7 low8 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrlow8 low8 low9 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrlow9 low9 low10 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrlow10 low10 low11 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrlow11 low11 low12 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrlow12 low12 low13 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrlow13 low13 low14 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrlow14 low14 low15 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrlow15 low15 low16 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrlow16 low16 low17 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrlow17 low17 low18 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrlow18 low18 low19 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrlow19 low19 low20 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrlow20 low20 low21 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrlow21 low21 low22 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrlow22 low22 low23 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrlow23 low23 low24 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrlow24 low24 low25 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrlow25 low25 low26 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrlow26 low26 low27 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrlow27 low27 low28 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrlow28 low28 low29 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrlow29 low29 low30 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrlow30 low30 low31 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrlow31 low31 low32 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrlow32 low32 low33 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrlow33 low33 low34 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrlow34 low34 low35 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrlow35 low35 low36 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrlow36 low36 low37 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrlow37 low37 tap31 VSS sky130_fd_pr__res_high_po w=1.41 l=4.43 $ remainder to tap 31

* Lay the trim string
* Each step is graded so the output moves by 4 mV a code, since VOUT goes as 1/R of the lower leg.
* Lengths run from 7.9 um next to tap 0 to 1.4 um next to tap 31, 277.9 ohm of each in the heads.
xrtrim31 tap31 tap30 VSS sky130_fd_pr__res_high_po w=1.41 l=1.41 $ 602 ohm for 4 mV from tap 30 to 31
xrtrim30 tap30 tap29 VSS sky130_fd_pr__res_high_po w=1.41 l=1.49 $ 621 ohm for 4 mV from tap 29 to 30
xrtrim29 tap29 tap28 VSS sky130_fd_pr__res_high_po w=1.41 l=1.58 $ 641 ohm for 4 mV from tap 28 to 29
xrtrim28 tap28 tap27 VSS sky130_fd_pr__res_high_po w=1.41 l=1.67 $ 662 ohm for 4 mV from tap 27 to 28
xrtrim27 tap27 tap26 VSS sky130_fd_pr__res_high_po w=1.41 l=1.76 $ 684 ohm for 4 mV from tap 26 to 27
xrtrim26 tap26 tap25 VSS sky130_fd_pr__res_high_po w=1.41 l=1.86 $ 707 ohm for 4 mV from tap 25 to 26
xrtrim25 tap25 tap24 VSS sky130_fd_pr__res_high_po w=1.41 l=1.97 $ 731 ohm for 4 mV from tap 24 to 25
xrtrim24 tap24 tap23 VSS sky130_fd_pr__res_high_po w=1.41 l=2.08 $ 757 ohm for 4 mV from tap 23 to 24
xrtrim23 tap23 tap22 VSS sky130_fd_pr__res_high_po w=1.41 l=2.2 $ 784 ohm for 4 mV from tap 22 to 23
xrtrim22 tap22 tap21 VSS sky130_fd_pr__res_high_po w=1.41 l=2.32 $ 813 ohm for 4 mV from tap 21 to 22
xrtrim21 tap21 tap20 VSS sky130_fd_pr__res_high_po w=1.41 l=2.45 $ 843 ohm for 4 mV from tap 20 to 21
xrtrim20 tap20 tap19 VSS sky130_fd_pr__res_high_po w=1.41 l=2.59 $ 874 ohm for 4 mV from tap 19 to 20
xrtrim19 tap19 tap18 VSS sky130_fd_pr__res_high_po w=1.41 l=2.74 $ 908 ohm for 4 mV from tap 18 to 19
xrtrim18 tap18 tap17 VSS sky130_fd_pr__res_high_po w=1.41 l=2.89 $ 944 ohm for 4 mV from tap 17 to 18
xrtrim17 tap17 tap16 VSS sky130_fd_pr__res_high_po w=1.41 l=3.05 $ 981 ohm for 4 mV from tap 16 to 17
xrtrim16 tap16 tap15 VSS sky130_fd_pr__res_high_po w=1.41 l=3.23 $ 1022 ohm for 4 mV from tap 15 to 16
xrtrim15 tap15 tap14 VSS sky130_fd_pr__res_high_po w=1.41 l=3.41 $ 1064 ohm for 4 mV from tap 14 to 15
xrtrim14 tap14 tap13 VSS sky130_fd_pr__res_high_po w=1.41 l=3.61 $ 1109 ohm for 4 mV from tap 13 to 14
xrtrim13 tap13 tap12 VSS sky130_fd_pr__res_high_po w=1.41 l=3.82 $ 1158 ohm for 4 mV from tap 12 to 13
xrtrim12 tap12 tap11 VSS sky130_fd_pr__res_high_po w=1.41 l=4.04 $ 1209 ohm for 4 mV from tap 11 to 12
xrtrim11 tap11 tap10 VSS sky130_fd_pr__res_high_po w=1.41 l=4.28 $ 1264 ohm for 4 mV from tap 10 to 11
xrtrim10 tap10 tap9 VSS sky130_fd_pr__res_high_po w=1.41 l=4.54 $ 1323 ohm for 4 mV from tap 9 to 10
xrtrim9 tap9 tap8 VSS sky130_fd_pr__res_high_po w=1.41 l=4.81 $ 1386 ohm for 4 mV from tap 8 to 9
xrtrim8 tap8 tap7 VSS sky130_fd_pr__res_high_po w=1.41 l=5.1 $ 1453 ohm for 4 mV from tap 7 to 8
xrtrim7 tap7 tap6 VSS sky130_fd_pr__res_high_po w=1.41 l=5.42 $ 1526 ohm for 4 mV from tap 6 to 7
xrtrim6 tap6 tap5 VSS sky130_fd_pr__res_high_po w=1.41 l=5.76 $ 1604 ohm for 4 mV from tap 5 to 6
xrtrim5 tap5 tap4 VSS sky130_fd_pr__res_high_po w=1.41 l=6.13 $ 1689 ohm for 4 mV from tap 4 to 5
xrtrim4 tap4 tap3 VSS sky130_fd_pr__res_high_po w=1.41 l=6.52 $ 1780 ohm for 4 mV from tap 3 to 4
xrtrim3 tap3 tap2 VSS sky130_fd_pr__res_high_po w=1.41 l=6.95 $ 1879 ohm for 4 mV from tap 2 to 3
xrtrim2 tap2 tap1 VSS sky130_fd_pr__res_high_po w=1.41 l=7.42 $ 1986 ohm for 4 mV from tap 1 to 2
xrtrim1 tap1 tap0 VSS sky130_fd_pr__res_high_po w=1.41 l=7.92 $ 2103 ohm for 4 mV from tap 0 to 1

* Ground the chosen tap
* Every path has one switch a level. Levels near VSS have fewer branches, so they
* take 1, 1, 2, 2 and 4 parallel 15/0.15 um devices, which keeps a path below 0.7% of the lower leg.
* The tap index is TRIM xor 10000, so the bit 4 level takes its gates in reverse.

* Switch on bit 0
xsw0_0 tap0 trim0_b sel0_0 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xsw0_1 tap1 TRIM0 sel0_0 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xsw0_2 tap2 trim0_b sel0_1 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xsw0_3 tap3 TRIM0 sel0_1 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xsw0_4 tap4 trim0_b sel0_2 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xsw0_5 tap5 TRIM0 sel0_2 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xsw0_6 tap6 trim0_b sel0_3 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xsw0_7 tap7 TRIM0 sel0_3 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xsw0_8 tap8 trim0_b sel0_4 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xsw0_9 tap9 TRIM0 sel0_4 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xsw0_10 tap10 trim0_b sel0_5 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xsw0_11 tap11 TRIM0 sel0_5 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xsw0_12 tap12 trim0_b sel0_6 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xsw0_13 tap13 TRIM0 sel0_6 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xsw0_14 tap14 trim0_b sel0_7 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xsw0_15 tap15 TRIM0 sel0_7 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xsw0_16 tap16 trim0_b sel0_8 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xsw0_17 tap17 TRIM0 sel0_8 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xsw0_18 tap18 trim0_b sel0_9 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xsw0_19 tap19 TRIM0 sel0_9 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xsw0_20 tap20 trim0_b sel0_10 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xsw0_21 tap21 TRIM0 sel0_10 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xsw0_22 tap22 trim0_b sel0_11 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xsw0_23 tap23 TRIM0 sel0_11 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xsw0_24 tap24 trim0_b sel0_12 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xsw0_25 tap25 TRIM0 sel0_12 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xsw0_26 tap26 trim0_b sel0_13 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xsw0_27 tap27 TRIM0 sel0_13 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xsw0_28 tap28 trim0_b sel0_14 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xsw0_29 tap29 TRIM0 sel0_14 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xsw0_30 tap30 trim0_b sel0_15 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xsw0_31 tap31 TRIM0 sel0_15 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58

* Switch on bit 1
xsw1_0 sel0_0 trim1_b sel1_0 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xsw1_1 sel0_1 TRIM1 sel1_0 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xsw1_2 sel0_2 trim1_b sel1_1 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xsw1_3 sel0_3 TRIM1 sel1_1 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xsw1_4 sel0_4 trim1_b sel1_2 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xsw1_5 sel0_5 TRIM1 sel1_2 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xsw1_6 sel0_6 trim1_b sel1_3 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xsw1_7 sel0_7 TRIM1 sel1_3 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xsw1_8 sel0_8 trim1_b sel1_4 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xsw1_9 sel0_9 TRIM1 sel1_4 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xsw1_10 sel0_10 trim1_b sel1_5 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xsw1_11 sel0_11 TRIM1 sel1_5 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xsw1_12 sel0_12 trim1_b sel1_6 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xsw1_13 sel0_13 TRIM1 sel1_6 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xsw1_14 sel0_14 trim1_b sel1_7 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xsw1_15 sel0_15 TRIM1 sel1_7 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58

* Switch on bit 2
xsw2_0a sel1_0 trim2_b sel2_0 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xsw2_0b sel1_0 trim2_b sel2_0 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xsw2_1a sel1_1 TRIM2 sel2_0 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xsw2_1b sel1_1 TRIM2 sel2_0 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xsw2_2a sel1_2 trim2_b sel2_1 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xsw2_2b sel1_2 trim2_b sel2_1 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xsw2_3a sel1_3 TRIM2 sel2_1 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xsw2_3b sel1_3 TRIM2 sel2_1 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xsw2_4a sel1_4 trim2_b sel2_2 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xsw2_4b sel1_4 trim2_b sel2_2 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xsw2_5a sel1_5 TRIM2 sel2_2 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xsw2_5b sel1_5 TRIM2 sel2_2 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xsw2_6a sel1_6 trim2_b sel2_3 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xsw2_6b sel1_6 trim2_b sel2_3 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xsw2_7a sel1_7 TRIM2 sel2_3 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xsw2_7b sel1_7 TRIM2 sel2_3 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58

* Switch on bit 3
xsw3_0a sel2_0 trim3_b sel3_0 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xsw3_0b sel2_0 trim3_b sel3_0 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xsw3_1a sel2_1 TRIM3 sel3_0 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xsw3_1b sel2_1 TRIM3 sel3_0 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xsw3_2a sel2_2 trim3_b sel3_1 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xsw3_2b sel2_2 trim3_b sel3_1 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xsw3_3a sel2_3 TRIM3 sel3_1 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xsw3_3b sel2_3 TRIM3 sel3_1 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58

* Switch on bit 4
xsw4_0a sel3_0 TRIM4 foot VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xsw4_0b sel3_0 TRIM4 foot VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xsw4_0c sel3_0 TRIM4 foot VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xsw4_0d sel3_0 TRIM4 foot VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xsw4_1a sel3_1 trim4_b foot VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xsw4_1b sel3_1 trim4_b foot VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xsw4_1c sel3_1 trim4_b foot VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xsw4_1d sel3_1 trim4_b foot VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58

* Lower the output by half a code in test mode
* Two units in parallel add 0.05 of the upper leg to the lower leg, which moves VOUT by half of
* the 4 mV step at 1.200 V. The search keeps the largest code whose shifted output is at most the
* target, and that is the code nearest the target once TEST falls and the segment is shorted.
xrhalfa foot VSS VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrhalfb foot VSS VSS sky130_fd_pr__res_high_po w=1.41 l=3.14

* Short the segment in normal mode
* Four 15/0.15 um devices, as on bit 4, leave about 40 ohm in the leg.
xswtesta foot test_b VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xswtestb foot test_b VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xswtestc foot test_b VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xswtestd foot test_b VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58

* Add the wire loads
* These capacitors are estimates before layout, 20 fF for the FB route and 5 fF for each tap line.
cwirefb FB VSS 20f
cwiretap0 tap0 VSS 5f
cwiretap1 tap1 VSS 5f
cwiretap2 tap2 VSS 5f
cwiretap3 tap3 VSS 5f
cwiretap4 tap4 VSS 5f
cwiretap5 tap5 VSS 5f
cwiretap6 tap6 VSS 5f
cwiretap7 tap7 VSS 5f
cwiretap8 tap8 VSS 5f
cwiretap9 tap9 VSS 5f
cwiretap10 tap10 VSS 5f
cwiretap11 tap11 VSS 5f
cwiretap12 tap12 VSS 5f
cwiretap13 tap13 VSS 5f
cwiretap14 tap14 VSS 5f
cwiretap15 tap15 VSS 5f
cwiretap16 tap16 VSS 5f
cwiretap17 tap17 VSS 5f
cwiretap18 tap18 VSS 5f
cwiretap19 tap19 VSS 5f
cwiretap20 tap20 VSS 5f
cwiretap21 tap21 VSS 5f
cwiretap22 tap22 VSS 5f
cwiretap23 tap23 VSS 5f
cwiretap24 tap24 VSS 5f
cwiretap25 tap25 VSS 5f
cwiretap26 tap26 VSS 5f
cwiretap27 tap27 VSS 5f
cwiretap28 tap28 VSS 5f
cwiretap29 tap29 VSS 5f
cwiretap30 tap30 VSS 5f
cwiretap31 tap31 VSS 5f

.ends rhota_divider
