rhota_detector supply current with the gate at mid-rail

* Supplies
vin VIN 0 {vdd}
vbench BENCH 0 {vdd}

* Gate held at mid-rail
vmid MID 0 {vdd/2}
rsource MID GATE 100k

* Bias from the bench supply, outside the VIN current
ibdet BENCH IBDET 50n

xdetector VIN 0 GATE IBDET VALID rhota_detector

* Logic input on VALID, powered from the bench supply
xloadp LOAD VALID BENCH BENCH sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xloadn LOAD VALID 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.control
set noaskquit
save i(vin) v(VALID) v(GATE)
echo "flag_idle: settling 200 us"
tran 0.5u 200u

* Average the supply current once the bias nodes have settled
meas tran iearly avg i(vin) from=100u to=150u
meas tran ilate avg i(vin) from=150u to=200u
meas tran valid_v find v(VALID) at=200u
let current_na = -ilate*1e9
let drift_na = (iearly - ilate)*1e9
echo "valid_idle_v = $&valid_v"
echo "drift_na = $&drift_na"
echo "current_na = $&current_na"
.endc

.end
