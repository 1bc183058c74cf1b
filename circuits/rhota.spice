* RHOTA regulator

.subckt rhota VIN VSS VOUT VREF IBIAS VTARGET CLK TEST TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CMP VALID

* Loop
xamp VIN VSS VREF FB IBIAS ISENSE GATE IBDET rhota_amp
xpass VIN VSS GATE VOUT ISENSE rhota_pass
xdivider VIN VSS VOUT FB TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 rhota_divider

* Test mode and flag
xcomparator VIN VSS VOUT VTARGET CLK TEST CMP rhota_comparator
xdetector VIN VSS GATE IBDET VALID rhota_detector

.ends rhota
