* RHOTA model against a known answer

.include rhota_model.spice
.include card.spice
.param rhota_trim=0

* Supply, reference and load
vin VIN 0 1.8
vref VREF 0 1.0
iload VOUT 0 dc 1m
cload VOUT 0 100p
xmodel VIN 0 VOUT VREF rhota_model

.control
option numdgt=10

* Output at index 16 and three loads, then at index 0
op
let known_1ma = v(VOUT)
print known_1ma
alter iload dc = 100u
op
let known_0p1ma = v(VOUT)
print known_0p1ma
alter iload dc = 5m
op
let known_5ma = v(VOUT)
print known_5ma
alter iload dc = 1m
alterparam rhota_trim=-16
reset
op
let known_index0_1ma = v(VOUT)
print known_index0_1ma
.endc
.end
