rhota_detector thresholds on a slow gate ramp

* Supplies
vin VIN 0 {vdd}
vbench BENCH 0 {vdd}
vhalf HALF 0 {vdd/2}

* Gate ramped up and back down, 5 ms each way
vramp RAMP 0 pwl(0 0 0.2m 0 5.2m {vdd} 5.4m {vdd} 10.4m 0)
rsource RAMP GATE 10k

* Bias from the bench supply
ibdet BENCH IBDET 50n

xdetector VIN 0 GATE IBDET VALID rhota_detector

* Logic input on VALID
xloadp LOAD VALID BENCH BENCH sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xloadn LOAD VALID 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Integrate with Gear. Trapezoidal ringing on the fast VALID edge overshoots the rails and shows as false edges.
.options method=gear

.control
set noaskquit
save v(GATE) v(VALID) v(HALF)
echo "detector_window: ramping the gate"
tran 1u 10.4m 0 1u

* Take each threshold where VALID crosses mid-rail
meas tran low_rising find v(GATE) when v(VALID)=v(HALF) rise=1
meas tran high_rising find v(GATE) when v(VALID)=v(HALF) fall=1
meas tran high_falling find v(GATE) when v(VALID)=v(HALF) rise=2
meas tran low_falling find v(GATE) when v(VALID)=v(HALF) fall=2

* Count VALID edges, which must be four on one sweep without chatter
let above = v(VALID) gt v(HALF)
let count = length(above)
let later = above[1,count-1]
let earlier = above[0,count-2]
let edges = mean(abs(later - earlier)) * (count - 1)

* Report the two edges on which VALID falls, the others under their own names
echo "vtl_v = $&low_falling"
echo "vth_v = $&high_rising"
echo "vtl_rising_gate_v = $&low_rising"
echo "vth_falling_gate_v = $&high_falling"
echo "valid_edges = $&edges"
.endc

.end
