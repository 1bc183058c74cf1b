* RHOTA drawn core

.subckt rhota_core VIN VDET VSS VREF IBIAS FB GATE VOUT VALID

* Loop
xamp VIN VSS VREF FB IBIAS ISENSE GATE IBDET rhota_amp
xpass VIN VSS GATE VOUT ISENSE rhota_pass

* Flag on its own supply
xdetector VDET VSS GATE IBDET VALID rhota_detector

.ends rhota_core
