* RHOTA quiescent current

vin VIN 0 {vdd}
.include benches/rhota_env.spice

* Normal mode
.include benches/rhota_normal.spice

.control
option numdgt=8

* Settle with no load, then average the supply current
tran 50n 600u
meas tran supply avg i(vin) from=500u to=600u
meas tran vout_early find v(VOUT) at=500u
meas tran vout_late find v(VOUT) at=600u
let iq = -supply * 1e6
let drift = abs(vout_late - vout_early) * 1000
echo "iq_ua = $&iq"
echo "settle_drift_mv = $&drift"
.endc
.end
