* RHOTA load and line steps

vin VIN vline {vdd}
vline vline 0 dc 0 pulse(0 0 1 1u 1u 1 2)
.include benches/rhota_env.spice

* Normal mode
.include benches/rhota_normal.spice

* Load from 0.1 to 5 mA in 1 us and back
iload VOUT 0 dc 100u pwl(0 100u 40u 100u 41u 5m 80u 5m 81u 100u)

.control
set wr_singlescale
set wr_vecnames
option numdgt=8

* Step the load
tran 10n 120u
meas tran supply find v(VIN) at=1u
meas tran before find v(VOUT) at=39.9u
meas tran low min v(VOUT) from=40u to=80u
meas tran settled find v(VOUT) at=79.9u
meas tran high max v(VOUT) from=81u to=120u
meas tran after find v(VOUT) at=119.9u
let undershoot = (before - low) * 1000
let overshoot = (high - settled) * 1000
let load_regulation = (before - settled) * 1000
echo "undershoot_mv = $&undershoot"
echo "load_overshoot_mv = $&overshoot"
echo "load_regulation_mv = $&load_regulation"
wrdata load_step.dat v(VOUT)

* Step the line from 1.6 to 1.95 V in 1 us and back, at 1 mA
alter iload dc = 1m
alter @iload[pwl] = [ 0 1m 1 1m ]
let line_start = 1.6 - supply
let line_top = 1.95 - supply
alter @vline[pulse] = [ $&line_start $&line_top 40u 1u 1u 39u 1 ]
tran 10n 120u
meas tran line_before find v(VOUT) at=39.9u
meas tran line_high max v(VOUT) from=40u to=80u
meas tran line_top_settled find v(VOUT) at=79.9u
meas tran line_low min v(VOUT) from=81u to=120u
let line_overshoot = (line_high - line_before) * 1000
let line_undershoot = (line_top_settled - line_low) * 1000
let line_regulation = (line_top_settled - line_before) * 1000
echo "line_overshoot_mv = $&line_overshoot"
echo "line_undershoot_mv = $&line_undershoot"
echo "line_regulation_mv = $&line_regulation"

* Step the load from nothing to 5 mA in 1 us, at the corner's supply
alter @vline[pulse] = [ 0 0 1 1u 1u 1 2 ]
alter @iload[pwl] = [ 0 0 40u 0 41u 5m 80u 5m 81u 0 ]
tran 10n 80u
meas tran idle find v(VOUT) at=39.9u
meas tran idle_low min v(VOUT) from=40u to=80u
let undershoot_no_load = (idle - idle_low) * 1000
echo "undershoot_no_load_mv = $&undershoot_no_load"
.endc
.end
