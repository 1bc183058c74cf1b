* rhota_detector regulation-valid detector

.subckt rhota_detector VIN VSS GATE IBDET VALID

* Bias from IBDET
* The choke family is built from one unit of W=1 L=8, so every mirror ratio is a count of units.
XMNB IBDET IBDET VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32 $ four units so a four-unit choke copies the full 50 nA
XMNL PBIAS IBDET VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32 $ four units, 50 nA, so PBIAS recovers from a kick within a microsecond
XMPB PBIAS PBIAS VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=8 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32 $ four units, matched to each PMOS choke

* Bias line bypass
* Hold both bias lines against the charge that the chokes and keepers dump when their drains swing. Without it a VALID edge moves IBDET by 20 mV and PBIAS by 25 mV, which shifts every choke current by tens of percent just as the flag decides.
XCNB IBDET VSS sky130_fd_pr__cap_mim_m3_1 w=44 l=44 $ about 4 pF, four times the gate load on IBDET
XCPB PBIAS VIN sky130_fd_pr__cap_mim_m3_1 w=44 l=44 $ about 4 pF, referred to VIN so the PMOS chokes follow the supply

* Low threshold inverter, choked high
XMPCL LOW_TOP PBIAS VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=8 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32 $ choke, 50 nA
XMPIL LOW GATE LOW_TOP VIN sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch, wide enough to stay out of the way at VTL on a 1.15 V supply
XMNIL LOW GATE VSS VSS sky130_fd_pr__nfet_01v8 w=200 l=0.5 nf=20 ad=58 as=58 pd=411.6 ps=411.6 $ wide and 0.5 long, keeps VTL under the 5 mA gate at ss and cold and above 150 mV at ff and hot

* High threshold inverter, choked low
XMPIH HIGH GATE VIN VIN sky130_fd_pr__pfet_01v8 w=120 l=0.17 nf=12 ad=34.8 as=34.8 pd=247 ps=247 $ pass device length and 10 um fingers at 0.42 nA/um, a tenth of its no-load density
XMNIH HIGH GATE HIGH_FOOT VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch, wide enough to stay out of the way at VTH on a 1.15 V supply
XMNCH HIGH_FOOT IBDET VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32 $ choke, 50 nA

* Input hysteresis driven back from VALID
* Add one unit of current to each input inverter on the side that holds the present state, so a gate creeping through a threshold trips the flag once. VTH moves toward VIN by nVt*ln(4/3) while VALID is high, and VTL rises by nVt*ln(5/4) while it is low.
XMPHKC HIGH_KEEP PBIAS VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit, 12.5 nA
XMNHK HIGH_KEEP VALID HIGH VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum size, conducts only once HIGH has left VIN
XMPLKC LOW_KEEP PBIAS VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit, 12.5 nA
XMPLK LOW VALID LOW_KEEP VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum size

* Complement of the low inverter, choked low
XMPLN LOW_N LOW VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum size
XMNLN LOW_N LOW LOW_N_FOOT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum size
XMCLN LOW_N_FOOT IBDET VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32 $ choke, 50 nA

* Complement of the high inverter, choked high
XMCHN HIGH_N_TOP PBIAS VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=8 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32 $ choke, 50 nA
XMPHN HIGH_N HIGH HIGH_N_TOP VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum size
XMNHN HIGH_N HIGH VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum size

* XNOR pull-up
XMPX1 XNOR_UP1 LOW VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum size
XMPX2 XNOR HIGH XNOR_UP1 VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum size
XMPX3 XNOR_UP2 LOW_N VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum size
XMPX4 XNOR HIGH_N XNOR_UP2 VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum size

* XNOR pull-down, choked low
XMNX1 XNOR LOW XNOR_DN1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum size
XMNX2 XNOR_DN1 HIGH_N XNOR_FOOT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum size
XMNX3 XNOR LOW_N XNOR_DN2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum size
XMNX4 XNOR_DN2 HIGH XNOR_FOOT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum size
XMCX XNOR_FOOT IBDET VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32 $ choke, 50 nA

* XNOR keepers driven back from VALID
* Feed a quarter of the choke current back into XNOR, so the flag has hysteresis at VTH at the corners where the HIGH keeper engages only after XNOR has moved.
XMPKC XNOR_KEEP_UP PBIAS VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit, 12.5 nA
XMPK XNOR VALID XNOR_KEEP_UP VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum size
XMNK XNOR VALID XNOR_KEEP_DN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum size
XMNKC XNOR_KEEP_DN IBDET VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit, 12.5 nA

* Output inverter, choked high
* The choke sits on the pull-up, so VALID falls at full strength when the gate saturates and rises at 50 nA.
XMCO VALID_TOP PBIAS VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=8 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32 $ choke, 50 nA
XMPO VALID XNOR VALID_TOP VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum size
XMNO VALID XNOR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum size

.ends rhota_detector
