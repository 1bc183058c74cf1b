* RHOTA supply rejection

vin VIN 0 dc {vdd} ac 1
.include benches/rhota_env.spice

* Normal mode
.include benches/rhota_normal.spice

* Load
iload VOUT 0 dc 1m

.control
set wr_singlescale
set wr_vecnames
option numdgt=8

* Sweep VIN to VOUT at 1 mA
ac dec 20 10 100meg
let rejection = -db(v(VOUT))
meas ac psrr_1k find rejection at=1k
meas ac psrr_100k find rejection at=100k
echo "psrr_1k_db = $&psrr_1k"
echo "psrr_100k_db = $&psrr_100k"
wrdata psrr_curve.dat rejection

* Repeat at no load and 0.1 mA, where the output pole is low
alter iload dc = 0
ac dec 20 10 100meg
let rejection = -db(v(VOUT))
meas ac psrr_100k_no_load find rejection at=100k
echo "psrr_100k_db_no_load = $&psrr_100k_no_load"
alter iload dc = 100u
ac dec 20 10 100meg
let rejection = -db(v(VOUT))
meas ac psrr_100k_0p1 find rejection at=100k
echo "psrr_100k_db_0p1ma = $&psrr_100k_0p1"
.endc
.end
