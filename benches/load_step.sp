* RHOTA load and line steps

vin VIN vline {vdd}
vline vline 0 dc 0 pulse(0 0 1 1u 1u 1 2)
.include benches/rhota_env.spice

* Normal mode
.include benches/rhota_normal.spice

* Load from 0.1 to 5 mA in 1 us and back
iload VOUT 0 dc 100u pwl(0 100u 10u 100u 11u 5m 35u 5m 36u 100u)

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(VOUT) v(VALID) v(VIN)

* Step the load up and release it
tran 10n 60u
meas tran supply find v(VIN) at=1u
meas tran before find v(VOUT) at=9.9u
meas tran low min v(VOUT) from=10u to=35u
meas tran settled find v(VOUT) at=34.9u
meas tran high max v(VOUT) from=36u to=60u
let undershoot = (before - low) * 1000
let overshoot = (high - settled) * 1000
let load_regulation = (before - settled) * 1000
echo "undershoot_mv = $&undershoot"
echo "load_overshoot_mv = $&overshoot"
echo "load_regulation_mv = $&load_regulation"
wrdata load_step.dat v(VOUT)

* Keep the line levels for the runs below, as offsets from the corner's supply
let line_start_offset = 1.6 - supply
let line_top_offset = 1.95 - supply
set line_start = $&line_start_offset
set line_top = $&line_top_offset

* Step the load from nothing to 5 mA
alter iload dc = 0
alter @iload[pwl] = [ 0 0 10u 0 11u 5m 30u 5m ]
tran 10n 30u
meas tran idle find v(VOUT) at=9.9u
meas tran idle_low min v(VOUT) from=10u to=30u
let undershoot_no_load = (idle - idle_low) * 1000
echo "undershoot_no_load_mv = $&undershoot_no_load"

* Step the line from 1.6 to 1.95 V in 1 us and back, at each load
* Each figure is the largest excursion from the level before its edge, either way.
* The operating point is taken at 1.6 V, so the run starts settled.
alter vline dc = $line_start
alter @vline[pulse] = [ $line_start $line_top 5u 1u 1u 24u 1 ]
foreach load 0 100u 1m 5m
  alter iload dc = $load
  alter @iload[pwl] = [ 0 $load 1 $load ]
  tran 10n 55u
  meas tran line_before find v(VOUT) at=4.9u
  meas tran line_settled find v(VOUT) at=29.9u
  let rise_error = abs(v(VOUT) - line_before)
  let fall_error = abs(v(VOUT) - line_settled)
  meas tran rise_peak max rise_error from=5u to=30u
  meas tran fall_peak max fall_error from=30u to=55u
  let line_rise = rise_peak * 1000
  let line_fall = fall_peak * 1000
  let line_regulation = (line_settled - line_before) * 1000

  * Time VALID reads good while VOUT is more than 50 mV off
  let false_good = (v(VALID) gt 0.5 * v(VIN)) * (abs(v(VOUT) - line_before) gt 0.05)
  meas tran false_good_s integ false_good from=0 to=55u
  let line_false_good = false_good_s * 1e6
  echo "line_rise_mv = $&line_rise"
  echo "line_fall_mv = $&line_fall"
  echo "line_regulation_mv = $&line_regulation"
  echo "line_false_good_us = $&line_false_good"
  wrdata line_step_{$load}.dat v(VOUT) v(VIN) v(VALID)
end
.endc
.end
