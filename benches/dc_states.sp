* RHOTA no-load states from two gate starts

vin VIN 0 {vdd}
.include benches/rhota_env.spice

* Normal mode
.include benches/rhota_normal.spice

* Hold the pass gate at a rail for the initial point
* The start is an .ic released into a transient, not a .nodeset for op. Plain Newton fails here from VSS
* and wanders for about a thousand iterations from VIN, and the gmin and source stepping that op then
* falls back on discard a nodeset, so both starts would report one point whatever the circuit does.
.param gate_start={vdd}
.ic v(xrhota.GATE)={gate_start}

.control
option numdgt=8
save v(VOUT) v(xrhota.GATE)

* Drop the transient fallback of the operating point
* A failed initial point then stops its run, and the figures that depend on it print no number.
optran 1 1 1 0 0 0

* Settle from the gate at VIN
* The figures come from the vectors, because meas rounds its results to seven digits. The drift is the
* span of VOUT over the last 50 us, with the points before that window moved 10 V out of the way.
tran 50n 150u
let last = length(v(VOUT)) - 1
let vout_high = v(VOUT)[last]
let gate_high = v(xrhota.GATE)[last]
let window = time ge 100u
let highest = vecmax(v(VOUT) * window - 10 * (1 - window))
let lowest = vecmin(v(VOUT) * window + 10 * (1 - window))
let drift_high = (highest - lowest) * 1000
set high_plot = $curplot

* Settle from the gate at VSS
* Start an empty plot, so that a second run that fails cannot be read from the first.
setplot new
alterparam gate_start=0
reset
tran 50n 150u
let last = length(v(VOUT)) - 1
let vout_low = v(VOUT)[last]
let gate_low = v(xrhota.GATE)[last]
let window = time ge 100u
let highest = vecmax(v(VOUT) * window - 10 * (1 - window))
let lowest = vecmin(v(VOUT) * window + 10 * (1 - window))
let drift_low = (highest - lowest) * 1000

* Compare the two states
let vout_high = {$high_plot}.vout_high
let gate_high = {$high_plot}.gate_high
let drift_high = {$high_plot}.drift_high
let difference = abs(vout_low - vout_high) * 1000
echo "vout_difference_mv = $&difference"
echo "vout_gate_high_v = $&vout_high"
echo "vout_gate_low_v = $&vout_low"
echo "gate_from_high_v = $&gate_high"
echo "gate_from_low_v = $&gate_low"
echo "settle_drift_high_mv = $&drift_high"
echo "settle_drift_low_mv = $&drift_low"
.endc
.end
