* RHOTA start-up from a supply ramp

vin VIN 0 pwl(0 0 100u {vdd})
.include benches/rhota_env.spice

* Normal mode
.include benches/rhota_normal.spice

* Load of 1 mA at 1.2 V
rload VOUT 0 1.2k

.control
set wr_singlescale
set wr_vecnames
option numdgt=8

* Let the reference and bias rise with the supply
alter @vref[pwl] = [ 0 0 60u 1.0 1 1.0 ]
alter @ibias[pwl] = [ 0 0 60u 1u 1 1u ]

* Ramp from zero
tran 20n 300u uic
wrdata startup_wave.dat v(VOUT)
meas tran peak max v(VOUT) from=0 to=300u
.endc
.end
