* RHOTA core gain from FB to VOUT

* Supplies and inputs
vin VIN 0 {vdd}
vref vref_source 0 1.0
rref vref_source VREF 1k
vbias vbias 0 1.8
ibias vbias IBIAS dc 1u
rbias vbias IBIAS 100meg

* Close the loop at DC only, through the divider's ratio and a filter far below 1 Hz
efeedback feedback_dc 0 VOUT 0 {1.0 / 1.2}
rfilter feedback_dc FEEDBACK 1g
cfilter FEEDBACK 0 1
vinject FB FEEDBACK dc 0 ac 1

xcore VIN VIN 0 VREF IBIAS FB GATE VOUT VALID rhota_core

* Load of 1 mA into 100 pF, and a logic input on VALID
cload VOUT 0 100p
iload VOUT 0 dc 1m
cvalid VALID 0 2f

.control
option numdgt=8
save v(VOUT) v(FB) v(GATE)
ac dec 10 1 10meg
let gain = db(v(VOUT) / v(FB))
meas ac gain_10hz find gain at=10
meas ac unity find frequency when gain=0
echo "gain_db = $&gain_10hz"
let unity_mhz = unity / 1e6
echo "unity_gain_mhz = $&unity_mhz"
.endc
.end
