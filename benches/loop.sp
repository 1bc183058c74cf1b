* RHOTA loop gain

* Supplies and inputs
vin VIN 0 {vdd}
vref vref_src 0 1.0
rref vref_src VREF 1k
vbias vbias 0 1.8
ibias vbias IBIAS dc 1u
rbias vbias IBIAS 100meg

* Logic inputs held low
rclk CLK 0 1k
rtest TEST 0 1k
rt4 TRIM4 0 1k
rt3 TRIM3 0 1k
rt2 TRIM2 0 1k
rt1 TRIM1 0 1k
rt0 TRIM0 0 1k
vtgt vtgt_src 0 1.2
rtgt vtgt_src VTARGET 1k

* Regulator, with the loop opened at FB by a Tian probe
xcore VIN VIN 0 VREF IBIAS FBA GATE VOUT VALID rhota_core
xdivider VIN 0 VOUT FBD TEST TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 rhota_divider
xcomparator VIN 0 VOUT VTARGET CLK TEST CMP rhota_comparator
xfeedforward VIN 0 GATE IBIAS rhota_feedforward
xpulldown VIN 0 VOUT FBD VREF IBIAS GATE rhota_pulldown
vprobe FBA FBD dc 0 ac 0
iprobe 0 FBA dc 0 ac 0

* Load
cload VOUT 0 100p
iload VOUT 0 dc 0
cvalid VALID 0 2f
ccmp CMP 0 2f

.control
set wr_singlescale
set wr_vecnames
option numdgt=8

* Run both injections at each load
foreach load 0 100u 1m 5m
  alter iload dc = $load
  alter vprobe ac = 1
  alter iprobe ac = 0
  ac dec 40 100 1g
  wrdata loop_voltage_{$load}.dat v(FBA) v(FBD)
  alter vprobe ac = 0
  alter iprobe ac = 1
  ac dec 40 100 1g
  wrdata loop_current_{$load}.dat i(vprobe)
  destroy all
end
.endc
.end
