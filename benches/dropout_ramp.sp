* RHOTA dropout on a falling supply

* Ramp VIN to 1.15 V in 300 us, hold for 100 us and ramp back
vin VIN 0 pwl(0 {vdd} 20u {vdd} 320u 1.15 420u 1.15 720u {vdd} 800u {vdd})
.include benches/rhota_env.spice

* Normal mode
.include benches/rhota_normal.spice

iload VOUT 0 dc 100u

.control
option numdgt=8

* Run the ramp at 0.1 and 5 mA
foreach load 100u 5m
  alter iload dc = $load
  tran 100n 800u
  let valid_share = v(VALID) / v(VIN)
  meas tran valid_end find valid_share at=419u
  meas tran gate_end find v(xrhota.GATE) at=419u
  meas tran vout_end find v(VOUT) at=419u
  meas tran vout_peak max v(VOUT) from=20u to=800u
  echo "valid_frac_end = $&valid_end"
  echo "vout_max_v = $&vout_peak"
  echo "gate_end_v = $&gate_end"
  echo "vout_end_v = $&vout_end"
  destroy all
end
.endc
.end
