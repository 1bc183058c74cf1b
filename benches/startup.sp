* RHOTA start-up from a supply ramp

vin VIN 0 pwl(0 0 100u {vdd})
.include benches/rhota_env.spice

* Normal mode
.include benches/rhota_normal.spice

* Load, set for each run below
rload VOUT 0 1e12

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(VOUT) v(VALID) v(VIN)

* Let the reference and bias rise with the supply
alter @vref[pwl] = [ 0 0 60u 1.0 1 1.0 ]
alter @ibias[pwl] = [ 0 0 60u 1u 1 1u ]

* Ramp from zero with no load
echo "startup: no load"
tran 20n 300u uic
wrdata startup_no_load.dat v(VOUT) v(VALID) v(VIN)

* Ramp again with 1 mA at 1.2 V
echo "startup: 1 mA"
alter rload = 1.2k
tran 20n 300u uic
wrdata startup_1ma.dat v(VOUT) v(VALID) v(VIN)

* Ramp again with 5 mA at 1.2 V
echo "startup: 5 mA"
alter rload = 240
tran 20n 300u uic
wrdata startup_5ma.dat v(VOUT) v(VALID) v(VIN)
.endc
.end
