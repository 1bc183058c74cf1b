* RHOTA regulation-valid flag

vin VIN 0 {vdd}
.include benches/rhota_env.spice

* Normal mode
.include benches/rhota_normal.spice

* Loads of 0.1, 1 and 5 mA, then none
iload VOUT 0 dc 100u pwl(0 100u 100u 100u 101u 1m 200u 1m 201u 5m 300u 5m 301u 0)

* Pull VOUT up from outside until the loop is lost upward
vpush push_gate 0 pwl(0 {vdd} 400u {vdd} 410u 0)
xpush VOUT push_gate VIN VIN sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
option numdgt=8

* Step through the cases
tran 20n 500u
let valid_share = v(VALID) / v(VIN)
meas tran frac_0p1 find valid_share at=99u
meas tran frac_1 find valid_share at=199u
meas tran frac_5 find valid_share at=299u
meas tran frac_0 find valid_share at=399u
meas tran frac_up find valid_share at=499u
meas tran gate_up find v(xrhota.GATE) at=499u
meas tran vin_end find v(VIN) at=499u
echo "valid_frac = $&frac_0p1"
echo "valid_frac = $&frac_1"
echo "valid_frac = $&frac_5"
echo "valid_frac_no_load = $&frac_0"
echo "valid_frac_lost_up = $&frac_up"
let gate_headroom = (vin_end - gate_up) * 1000
echo "gate_headroom_lost_up_mv = $&gate_headroom"
.endc
.end
