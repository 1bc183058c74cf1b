RHOTA transient pull-down alone

* Supply, reference and bias
vin VIN 0 {vdd}
vsupply VIN VIN_BLOCK 0
vref vref_source 0 1.0
rref vref_source VREF 1k
vbias vbias 0 {vdd}
ibias vbias IBIAS 1u
xbias IBIAS IBIAS 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Feedback node through the divider's 10 kohm and 50 kohm
vfb fb_source 0 1.0
rfb fb_source FB 8.33k

* Output held at 1.2 V
vout VOUT 0 1.2

* Pass gate at its no-load level
* One 25 um finger of the pass device carries 1/200 of the divider's 20 uA into 1.2 V, and egate sets its gate to the level at which the 5 mm device idles, behind a 1 ms filter that keeps the loop quiet in the transient. vgate then holds GATE there so that its current can be read.
vfinger_reference FINGER_REFERENCE 0 1.2
ifinger FINGER 0 100n
xfinger FINGER GATE_IDLE VIN VIN sky130_fd_pr__pfet_01v8 W=25 L=0.17 ad=7.25 as=7.25 pd=50.58 ps=50.58
egate GATE_DRIVE 0 FINGER FINGER_REFERENCE 100
rgate GATE_DRIVE GATE_IDLE 1meg
cgate GATE_IDLE 0 1n
vgate GATE 0 1.3

.include circuits/rhota_pulldown.spice
xpulldown VIN_BLOCK 0 VOUT FB VREF IBIAS GATE rhota_pulldown

.control
option numdgt=8
save v(GATE_IDLE) i(vsupply) i(vout) i(vgate)

* Hold the gate at its idle level
op
let gate_idle = v(GATE_IDLE)
alter vgate dc = $&gate_idle

* Sweep FB across VREF
dc vfb 0.7 1.3 0.2m
let output_sink = -1e6 * i(vout)
let gate_sink = -1e6 * i(vgate)

* Take each threshold at 1 uA of sink
meas dc fb_high when output_sink=1 cross=1
meas dc fb_low when gate_sink=1 cross=1

* Read each sink 30 mV and 50 mV beyond VREF
meas dc output_sink_30 find output_sink at=1.03
meas dc gate_sink_50 find gate_sink at=0.95
let threshold_high = (fb_high - 1.0) * 1000
let threshold_low = (1.0 - fb_low) * 1000
echo "threshold_high_mv = $&threshold_high"
echo "output_sink_30mv_ua = $&output_sink_30"
echo "threshold_low_mv = $&threshold_low"
echo "gate_sink_50mv_ua = $&gate_sink_50"

* Read the rest current from a settled transient
alter vfb dc = 1.0
tran 10n 20u
meas tran supply_current avg i(vsupply) from=15u to=20u
let rest = supply_current * 1e9
echo "rest_current_na = $&rest"
.endc
.end
