* RHOTA regulation-valid detector

.subckt rhota_detector VDET VSS GATE IBDET VALID

* Bias the chokes from IBDET
* The choke family is built from one unit of W=1 L=8, so every mirror ratio is a count of units. Every choke is four units (50 nA) and every keeper source one unit (12.5 nA). Switches and logic are minimum size unless noted.
XMNB IBDET IBDET VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32 $ four units so a four-unit choke copies the full 50 nA
XMNL PBIAS IBDET VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32 $ four units, 50 nA, so PBIAS recovers from a kick within a microsecond
XMPB PBIAS PBIAS VDET VDET sky130_fd_pr__pfet_01v8 w=4 l=8 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32 $ four units, matched to each PMOS choke

* Bypass the bias lines
* Hold both bias lines against the charge that the chokes and keepers dump when their drains swing. Without it a VALID edge moves IBDET by 20 mV and PBIAS by 25 mV, which shifts every choke current by tens of percent just as the flag decides.
XCNB IBDET VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ about 1.3 pF, so 58 nA charges IBDET within 25 us of a supply ramp
XCPB1 PBIAS VDET sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ four units of 22 um, about 4 pF, referred to VDET so the PMOS chokes follow the supply
XCPB2 PBIAS VDET sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCPB3 PBIAS VDET sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCPB4 PBIAS VDET sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* Sense the low threshold, choked high
XMPCL LOW_TOP PBIAS VDET VDET sky130_fd_pr__pfet_01v8 w=4 l=8 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32
XMPIL LOW GATE LOW_TOP VDET sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch, wide enough to stay out of the way at VTL on a 1.15 V supply
XMNIL LOW GATE VSS VSS sky130_fd_pr__nfet_01v8 w=200 l=0.5 nf=20 ad=58 as=58 pd=411.6 ps=411.6 $ wide and 0.5 long, keeps VTL under the 5 mA gate at ss and cold and above 150 mV at ff and hot

* Sense the high threshold, choked low
XMPIH HIGH GATE VDET VDET sky130_fd_pr__pfet_01v8 w=120 l=0.17 nf=12 ad=34.8 as=34.8 pd=247 ps=247 $ pass device length and 10 um fingers at 0.42 nA/um, a tenth of its no-load density
XMNIH HIGH GATE HIGH_FOOT VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch, wide enough to stay out of the way at VTH on a 1.15 V supply
XMNCH HIGH_FOOT IBDET VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32

* Feed the flag back as input hysteresis
* Add one unit of current to each input inverter on the side that holds the present state, so a gate creeping through a threshold trips the flag once. VTH moves toward VDET by nVt*ln(4/3) while VALID is high, and VTL rises by nVt*ln(5/4) while it is low.
* The HIGH keeper switch is a PMOS driven from XNOR, so it conducts fully while HIGH sits at VDET. An NMOS driven from VALID conducted only once HIGH had fallen by a threshold, which left 2 to 4 mV of hysteresis at VTH.
XMPHKC HIGH_KEEP PBIAS VDET VDET sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPHK HIGH XNOR HIGH_KEEP VDET sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPLKC LOW_KEEP PBIAS VDET VDET sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPLK LOW VALID LOW_KEEP VDET sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Complement the low inverter, choked low
XMPLN LOW_N LOW VDET VDET sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNLN LOW_N LOW LOW_N_FOOT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMCLN LOW_N_FOOT IBDET VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32

* Complement the high inverter, choked high
XMCHN HIGH_N_TOP PBIAS VDET VDET sky130_fd_pr__pfet_01v8 w=4 l=8 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32
XMPHN HIGH_N HIGH HIGH_N_TOP VDET sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNHN HIGH_N HIGH VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Pull XNOR up
XMPX1 XNOR_UP1 LOW VDET VDET sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPX2 XNOR HIGH XNOR_UP1 VDET sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPX3 XNOR_UP2 LOW_N VDET VDET sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPX4 XNOR HIGH_N XNOR_UP2 VDET sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Pull XNOR down, choked low
XMNX1 XNOR LOW XNOR_DN1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNX2 XNOR_DN1 HIGH_N XNOR_FOOT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNX3 XNOR LOW_N XNOR_DN2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNX4 XNOR_DN2 HIGH XNOR_FOOT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMCX XNOR_FOOT IBDET VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32

* Keep XNOR from VALID
* Feed a quarter of the choke current back into XNOR, so XNOR holds its state while LOW or HIGH passes through mid-rail.
XMPKC XNOR_KEEP_UP PBIAS VDET VDET sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPK XNOR VALID XNOR_KEEP_UP VDET sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNK XNOR VALID XNOR_KEEP_DN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNKC XNOR_KEEP_DN IBDET VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Drive VALID through a NOR, choked high
* The choke sits on the pull-up, so VALID falls at full strength when the gate saturates or the bias is down, and rises at 50 nA.
XMCO VALID_TOP PBIAS VDET VDET sky130_fd_pr__pfet_01v8 w=4 l=8 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32
XMPOR VALID_MID READY_N VALID_TOP VDET sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPO VALID XNOR VALID_MID VDET sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNO VALID XNOR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNOR VALID READY_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Detect the bias
* READY rises once the PMOS bias line carries half of the current that IBDET sets, which takes the charge of its bypass capacitor and so a bias that is really up. Until then READY_N, which follows VDET from the first volt of a supply ramp, holds VALID low.
XMPR READY PBIAS VDET VDET sky130_fd_pr__pfet_01v8 w=2 l=8 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ two units, 25 nA once the bias is up
XMNR READY IBDET VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPRI READY_N READY VDET VDET sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNRI READY_N READY VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, for a threshold well above READY's leakage level before the bias is up
XMCR VSS READY VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate capacitor that holds READY at VSS while the supply ramps

* Start the PMOS bias
* Pull PBIAS down with twelve more copies of IBDET until READY rises. Alone, the 50 nA leg took 70 us to slew PBIAS across its 4 pF.
XMNKM KICK IBDET VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ about 600 nA, short to keep its gate off the IBDET line
XMNKS PBIAS READY_N KICK VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ half a micron long to keep its leakage out of PBIAS at ff and hot

.ends rhota_detector
