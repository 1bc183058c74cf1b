RHOTA supply feed-forward alone

* Supply, settled at vdd, then brought to 1.6 V and stepped to 1.95 V and back in 1 us
vsupply supply 0 pwl(0 {vdd} 20u {vdd} 40u 1.6 60u 1.6 61u 1.95 91u 1.95 92u 1.6 122u 1.6)
rsupply supply VIN 0.5

* Bias diode as in the amplifier
ibias VIN IBIAS 1u
xbias IBIAS IBIAS 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Pass gate held at its typical level below VIN
vgate VIN GATE 0.45

* Block, with its supply current sensed
vsense VIN VIN_BLOCK 0
.include circuits/rhota_feedforward.spice
xfeedforward VIN_BLOCK 0 GATE IBIAS rhota_feedforward

.control
set num_threads=1
option numdgt=8
save i(vgate) i(vsense)
tran 2n 122u

* Read the rest current and the current pushed into GATE at vdd
meas tran supply_rest avg i(vsense) from=10u to=20u
meas tran gate_rest avg i(vgate) from=10u to=20u
let rest = supply_rest * 1e9
let gate_idle = -gate_rest * 1e9
echo "rest_na = $&rest"
echo "gate_idle_na = $&gate_idle"

* Integrate the current into GATE over each edge, less the idle current at 1.6 and 1.95 V
let push = -i(vgate)
meas tran idle_low avg push from=55u to=60u
meas tran idle_high avg push from=86u to=91u
meas tran charge_up integ push from=60u to=61u
meas tran charge_down integ push from=91u to=92u
let gain_up = (charge_up - idle_low * 1u) / 0.35 * 1e12
let gain_down = -(charge_down - idle_high * 1u) / 0.35 * 1e12
echo "gain_up_pf = $&gain_up"
echo "gain_down_pf = $&gain_down"
.endc
.end
